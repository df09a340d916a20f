# Model sweeps and their plots

import csv

import pytest

import fresma_model as model
import sweep
import sweep_plots
from test_model import stage


def test_sweep_covers_the_range_and_clocks(tmp_path):
    sweep.sweep(stage(pedestal=-1.5e-3), 1, tmp_path)
    with open(tmp_path / "sweep_fast.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == len(sweep.INPUTS) * len(sweep.CLOCKS_MHZ)
    assert {float(row["vin_v"]) for row in rows} == set(sweep.INPUTS)

    # At the slowest clock the loop has settled, leaving the static error and the pedestal
    middle = [row for row in rows if float(row["clock_mhz"]) == 1.0 and float(row["vin_v"]) == 0.9]
    settled = model.static_output([0.9], stage().capacitors, stage().curve)[0]
    assert float(middle[0]["error_mv"]) == pytest.approx(1e3 * (settled - 0.9) - 1.5, abs=1e-3)


def test_faster_clock_leaves_more_error(tmp_path):
    sweep.sweep(stage(), 1, tmp_path)
    with open(tmp_path / "sweep_fast.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    worst = {clock: max(abs(float(row["error_mv"])) for row in rows if float(row["clock_mhz"]) == clock)
             for clock in (1.0, 8.0)}
    assert worst[8.0] > worst[1.0]


def test_plots_need_every_corner(tmp_path):
    (tmp_path / "spec" / "model_sweep" / "tt").mkdir(parents=True)
    assert sweep_plots.main([str(tmp_path), str(tmp_path / "plots")]) == 1
    assert not (tmp_path / "plots").exists()


@pytest.mark.parametrize("text", ["", "mode,clock_mhz,vin_v\nfast,5,abc\n"])
def test_garbled_sweep_table_fails(tmp_path, text):
    path = tmp_path / "sweep_fast.csv"
    path.write_text(text)
    with pytest.raises(SystemExit):
        sweep_plots.numbers(sweep_plots.table(path), "vin_v")


def test_missing_sweep_table_fails(tmp_path):
    with pytest.raises(SystemExit):
        sweep_plots.table(tmp_path / "sweep_fast.csv")
