# Stage levels read from the bench include

import pytest

import levels


@pytest.mark.parametrize("text, value", [
    ("0.9", 0.9), ("200n", 200e-9), ("0.8m", 0.8e-3), ("0.8M", 0.8e-3), ("1.5meg", 1.5e6), ("10k", 1e4),
    ("2u", 2e-6), ("3p", 3e-12), ("1e-3", 1e-3), ("2.5e2n", 250e-9), ("125ns", 125e-9), ("-0.2", -0.2),
])
def test_spice_numbers_with_their_suffixes(text, value):
    assert levels.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["{vref09}", "", "n200", "0.9.1"])
def test_text_that_is_no_number_fails(text):
    with pytest.raises(levels.LevelError):
        levels.spice_number(text)


def write_deck(tmp_path, text):
    path = tmp_path / "levels.inc"
    path.write_text(text)
    return path


def test_parameters_are_read_from_their_lines(tmp_path):
    path = write_deck(tmp_path, "* Levels\n.param vref06=0.6\n.PARAM vref09 = 0.9\n.param fast_period=200n slow_period=800n\n"
                                ".param half={fast_period/2}\n.func ideal_out(vin) {vref09 - 2*(vin - vref09)}\n")
    assert levels.read(path, "vref06", "VREF09", "slow_period") == [0.6, 0.9, pytest.approx(800e-9)]


@pytest.mark.parametrize("name", ["settle_band", "half"])
def test_missing_or_unparsable_parameter_fails(tmp_path, name):
    path = write_deck(tmp_path, ".param vref09=0.9\n.param half={fast_period/2}\n* .param settle_band=0.8m\n")
    with pytest.raises(levels.LevelError, match=name):
        levels.read(path, name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(levels.LevelError):
        levels.read(tmp_path / "none.inc", "vref09")


def test_shared_levels_are_read():
    # Compare with the include itself, so that no level is typed again here
    given = levels.parameters(levels.STAGE_LEVELS)
    assert levels.VREF09 == levels.spice_number(given["vref09"])
    assert levels.FAST_PERIOD < levels.SLOW_PERIOD
    assert 0 < levels.SETTLE_BAND < 0.01
