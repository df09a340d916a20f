# Error model equations

from dataclasses import replace

import numpy as np
import pytest

import fresma_model as model
import noise

TAU = 5e-9
FAST_SLEW = model.Slew(rise=1e12, fall=1e12)


def single_pole(tau=TAU):
    # A zero on the input branch's pole cancels it, and the op-amp's pair sits far above
    return model.Loop(bandwidth=1 / tau, zero=1e12, pole=1e12, pair=1e15, quality=0.5)


def stage_loop():
    return model.Loop(bandwidth=2 * np.pi * 30e6, zero=2 * np.pi * 30e6, pole=2 * np.pi * 70e6,
                      pair=2 * np.pi * 250e6, quality=0.8)


def linear_curve(open_loop_gain=1000.0, level=0.6):
    output = np.arange(0.4, 1.4001, 0.02)
    return model.GainCurve(output, level - (output - level) / open_loop_gain)


def stage(pedestal=0.0):
    return model.Stage(
        capacitors=model.Capacitors(sampling=2e-12, feedback=1e-12, node=3e-12),
        curve=linear_curve(),
        loop=stage_loop(),
        slew=model.Slew(rise=60e6, fall=80e6),
        timing=model.Timing(clock_to_amplify=4e-9, sample_delay=0.5e-9),
        start=0.6,
        pedestal=pedestal,
    )


# Finite gain

def test_gain_error_of_a_thousand_at_a_third():
    assert model.gain_error(1000, 1 / 3) == pytest.approx(1 / (1 + 1000 / 3), rel=1e-12)
    assert model.gain_error(1000, 1 / 3) == pytest.approx(2.991e-3, abs=1e-6)


def test_static_output_solves_the_charge_balance():
    capacitors = model.Capacitors(sampling=2e-12, feedback=1e-12, node=3e-12)
    vin = np.array([0.7, 0.9, 1.1])
    found = model.static_output(vin, capacitors, linear_curve())
    exact = (0.9 - 2 * (vin - 0.9) + 3 * 0.6 / 1000) / (1 + 3 / 1000)
    assert found == pytest.approx(exact, abs=1e-9)


def test_static_gain_falls_short_by_the_gain_error():
    capacitors = model.Capacitors(sampling=2e-12, feedback=1e-12, node=3e-12)
    low, high = model.static_output([1.0, 0.8], capacitors, linear_curve())
    slope = (high - low) / (0.8 - 1.0)
    assert slope == pytest.approx(-2 * (1 - model.gain_error(1000, 1 / 3)), rel=1e-6)


def test_curve_gives_its_gain_and_unity_level():
    curve = linear_curve(open_loop_gain=1000, level=0.6003)
    assert curve.gain_at(0.9) == pytest.approx(1000, rel=1e-6)
    assert curve.least_gain() == pytest.approx(1000, rel=1e-6)
    assert curve.reset_level() == pytest.approx(0.6003, abs=1e-9)


@pytest.mark.parametrize("low_end, high_end", [(500, 2000), (2000, 500)])
def test_least_gain_is_the_smaller_in_both_orders(low_end, high_end):
    output = np.linspace(0.4, 1.4, 501)
    gain = low_end + (high_end - low_end) * (output - 0.4)
    inverting_input = 0.6 - np.concatenate([[0], np.cumsum(np.diff(output) / gain[1:])])

    # The gain runs linearly from one end to the other, so its least over 0.5 to 1.3 V is 650 either way
    assert model.GainCurve(output, inverting_input).least_gain() == pytest.approx(650, rel=0.01)


@pytest.mark.parametrize("bad", ["rising input", "nan", "short"])
def test_garbled_curve_fails(bad):
    output = np.arange(0.4, 1.4001, 0.02)
    inverting_input = 0.6 - (output - 0.6) / 1000
    if bad == "rising input":
        inverting_input = inverting_input[::-1]
    elif bad == "nan":
        inverting_input[5] = np.nan
    else:
        output, inverting_input = output[:4], inverting_input[:4]
    with pytest.raises(model.ModelError):
        model.GainCurve(output, inverting_input)


def test_output_beyond_the_curve_fails():
    with pytest.raises(model.ModelError):
        model.static_output([0.3], model.Capacitors(2e-12, 1e-12, 3e-12), linear_curve())


# Linear settling

def test_single_pole_settles_as_an_exponential():
    time = np.array([1, 2, 4]) * TAU
    output = model.response(time, 0.0, 1.0, single_pole(), FAST_SLEW)[0]
    assert 1 - output == pytest.approx(np.exp(-time / TAU), rel=1e-4)


def test_single_pole_settles_to_a_thousandth_in_tau_ln_1000():
    # The band is 0.1% of the 0.8 V step
    found = model.settling_time(0.5, 1.3, single_pole(), FAST_SLEW, band=0.8e-3)
    assert found == pytest.approx(TAU * np.log(1000), rel=1e-3)


def test_falling_step_settles_the_same_way():
    time = np.array([1, 3]) * TAU
    output = model.response(time, 1.3, 0.5, single_pole(), FAST_SLEW)[0]
    assert output - 0.5 == pytest.approx(0.8 * np.exp(-time / TAU), rel=1e-4)


def input_branch_error(time, loop, error):
    """Output error of the loop with its pair far away, from a start where X holds the whole output error.

    The error follows e0 (s + b) / (s^2 + s (p + K p/z) + K p), with b = p + K (p/z - 1).
    """
    bandwidth, zero, pole = loop.bandwidth, loop.zero, loop.pole
    first, second = np.roots([1, pole + bandwidth * pole / zero, bandwidth * pole])
    offset = pole + bandwidth * (pole / zero - 1)
    return error * ((first + offset) * np.exp(first * time) - (second + offset) * np.exp(second * time)).real / (first - second).real


def test_input_branch_gives_the_closed_loop_response():
    loop = replace(stage_loop(), pair=1e15, quality=0.5)
    time = np.linspace(0, 200e-9, 201)
    found = model.response(time, 0.9, 0.9 + 1e-3, loop, FAST_SLEW)[0] - (0.9 + 1e-3)
    assert found == pytest.approx(input_branch_error(time, loop, -1e-3), abs=2e-8)


def test_input_branch_starts_at_the_whole_error():
    # S_in has brought L to VIN, so the first stage sees K times the output error, and not p/z times more
    loop = replace(stage_loop(), pair=1e15, quality=0.5)
    moment = 1e-11
    moved = model.response([moment], 0.9, 0.9 + 1e-3, loop, FAST_SLEW)[0][0] - 0.9
    assert moved / moment == pytest.approx(loop.bandwidth * 1e-3, rel=1e-2)
    assert moved / moment != pytest.approx(loop.bandwidth * 1e-3 * loop.pole / loop.zero, rel=0.5)


def test_start_away_from_vin_settles_through_the_input_branch():
    # From the settled output with L short of VIN, the error is -K c g0 (exp(l1 t) - exp(l2 t)) / (l1 - l2)
    loop = replace(stage_loop(), pair=1e15, quality=0.5)
    first, second = np.roots([1, loop.pole + loop.bandwidth * loop.pole / loop.zero, loop.bandwidth * loop.pole])
    share = 1 - loop.zero / loop.pole
    time = np.linspace(0, 200e-9, 201)
    found = model.response(time, 0.9, 0.9, loop, FAST_SLEW, branch=-0.01)[0] - 0.9
    exact = (loop.bandwidth * share * 0.01 * (np.exp(first * time) - np.exp(second * time)) / (first - second)).real
    assert found == pytest.approx(exact, abs=2e-8)


def test_l_starts_where_f_pulls_it():
    # F steps from VREF09 to the output as S_fo closes, and X and L follow through Cf over C_X - Cs
    capacitors = model.Capacitors(sampling=2e-12, feedback=1e-12, node=3.5e-12)
    level = model.VREF09 + (0.57 - model.VREF09) / 1.5
    found = model.branch_start([0.7, 1.1], 0.57, capacitors)
    assert found == pytest.approx((level - np.array([0.7, 1.1])) * 3.5, rel=1e-12)


def test_loop_crosses_over_where_its_gain_is_one():
    loop = stage_loop()
    assert abs(loop.gain(loop.crossover)) == pytest.approx(1, rel=1e-6)
    assert loop.crossover > 30e6


def test_loops_are_taken_between_their_levels():
    low, high = stage_loop(), replace(stage_loop(), bandwidth=2 * np.pi * 40e6, zero=2 * np.pi * 34e6)
    loops = model.Loops({0.5: low, 1.3: high})
    middle = loops.at(0.9)
    assert middle.bandwidth == pytest.approx(2 * np.pi * 35e6, rel=1e-12)
    assert middle.zero == pytest.approx(2 * np.pi * 32e6, rel=1e-12)
    assert loops.at(0.2) == low and loops.at(1.6) == high


def test_unstable_loop_fails():
    # A crossover far above a sharp pair leaves no phase
    loop = replace(stage_loop(), bandwidth=2 * np.pi * 300e6, pair=2 * np.pi * 100e6, quality=5.0)
    with pytest.raises(model.ModelError, match="unstable"):
        model.response([1e-9], 0.5, 1.3, loop, FAST_SLEW)


# Slew

def test_slew_of_0p8_v_at_40_v_per_us_takes_20_ns():
    assert model.slew_time(0.8, 40e6) == pytest.approx(20e-9, rel=1e-12)
    assert model.slew_time(-0.8, 40e6) == pytest.approx(20e-9, rel=1e-12)


def slewed_settling(step, rate, tau):
    """Slew until the single pole asks less than the rate, then settle linearly into the band."""
    return (step - rate * tau) / rate + tau * np.log(rate * tau / model.BAND)


def test_slewing_output_ramps_at_its_rate():
    output = model.response([10e-9], 0.5, 1.3, single_pole(0.5e-9), model.Slew(rise=40e6, fall=80e6))[0]
    assert output[0] == pytest.approx(0.5 + 0.4, abs=1e-6)


def test_slewed_step_settles_at_the_known_time():
    found = model.settling_time(0.5, 1.3, single_pole(0.5e-9), model.Slew(rise=40e6, fall=80e6))
    assert found == pytest.approx(slewed_settling(0.8, 40e6, 0.5e-9), abs=0.05e-9)
    assert found == pytest.approx(20e-9, abs=1.5e-9)


@pytest.mark.parametrize("rise, fall", [(40e6, 20e6), (20e6, 40e6)])
def test_each_direction_uses_its_own_rate(rise, fall):
    loop, slew = single_pole(0.5e-9), model.Slew(rise=rise, fall=fall)
    assert model.settling_time(0.5, 1.3, loop, slew) == pytest.approx(slewed_settling(0.8, rise, 0.5e-9), abs=0.05e-9)
    assert model.settling_time(1.3, 0.5, loop, slew) == pytest.approx(slewed_settling(0.8, fall, 0.5e-9), abs=0.05e-9)


def test_start_level_reaches_the_settled_time():
    # Starting nearer the target only shortens the slew
    loop, slew = single_pole(0.5e-9), model.Slew(rise=40e6, fall=80e6)
    assert model.settling_time(0.6, 1.3, loop, slew) == pytest.approx(slewed_settling(0.7, 40e6, 0.5e-9), abs=0.05e-9)


@pytest.mark.parametrize("mistake", ["crossover doubled", "crossover halved", "slew rates swapped"])
def test_known_answers_catch_a_wrong_model(mistake):
    loop, slew = single_pole(0.5e-9), model.Slew(rise=40e6, fall=20e6)
    linear = single_pole()
    if mistake == "crossover doubled":
        loop, linear = (replace(each, bandwidth=2 * each.bandwidth) for each in (loop, linear))
    elif mistake == "crossover halved":
        loop, linear = (replace(each, bandwidth=each.bandwidth / 2) for each in (loop, linear))
    else:
        slew = model.Slew(rise=slew.fall, fall=slew.rise)
    print(f"checking the known answers against a model with its {mistake}")

    # The rising slewed step catches every mistake, and the linear step the crossover
    rising = model.settling_time(0.5, 1.3, loop, slew)
    assert rising != pytest.approx(slewed_settling(0.8, 40e6, 0.5e-9), abs=0.05e-9)
    if mistake != "slew rates swapped":
        assert model.settling_time(0.5, 1.3, linear, FAST_SLEW, band=0.8e-3) != pytest.approx(TAU * np.log(1000), rel=1e-3)


def trapezoid(first_rate, second_rate, first_sign):
    """0.5 V, a ramp of 0.8 V at the first rate, a hold, and a ramp back at the second rate."""
    time = np.linspace(0, 200e-9, 4001)
    up = np.clip((time - 20e-9) * first_rate, 0, 0.8)
    down = np.clip((time - 100e-9) * second_rate, 0, 0.8)
    start = 0.5 if first_sign > 0 else 1.3
    return time, start + first_sign * (up - down)


def test_slew_rates_in_both_orders():
    time, output = trapezoid(40e6, 25e6, +1)
    found = model.slew_rates(time, output, 1e-9)
    assert (found.rise, found.fall) == (pytest.approx(40e6, rel=1e-3), pytest.approx(25e6, rel=1e-3))
    time, output = trapezoid(25e6, 40e6, -1)
    found = model.slew_rates(time, output, 1e-9)
    assert (found.rise, found.fall) == (pytest.approx(40e6, rel=1e-3), pytest.approx(25e6, rel=1e-3))


def test_slew_transient_without_a_falling_edge_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(model.ModelError):
        model.slew_rates(time, 0.5 + np.clip((time - 20e-9) * 40e6, 0, 0.8), 1e-9)


@pytest.mark.parametrize("bad", ["nan", "time backwards", "short"])
def test_garbled_slew_transient_fails(bad):
    time, output = trapezoid(40e6, 25e6, +1)
    if bad == "nan":
        output[100] = np.nan
    elif bad == "time backwards":
        time[100], time[101] = time[101], time[100]
    else:
        time, output = time[:5], output[:5]
    with pytest.raises(model.ModelError):
        model.slew_rates(time, output, 1e-9)


# Loop fit

def measured_loop(dc=1000.0, first=2 * np.pi * 30e3, zero=2 * np.pi * 30e6, pole=2 * np.pi * 70e6,
                  pair=2 * np.pi * 250e6, quality=0.8):
    frequency = np.logspace(3, 10, 351)
    s = 2j * np.pi * frequency
    return frequency, dc * (1 + s / zero) / ((1 + s / first) * (1 + s / pole) * (1 + s / (pair * quality) + (s / pair) ** 2))


def test_fit_recovers_the_input_branch_and_the_pair():
    frequency, loop_gain = measured_loop()
    loop, misfit = model.fit_loop(frequency, loop_gain, 70 / 30)
    assert loop.bandwidth == pytest.approx(1000 * 2 * np.pi * 30e3, rel=1e-3)
    assert loop.zero == pytest.approx(2 * np.pi * 30e6, rel=1e-3)
    assert loop.pole == pytest.approx(2 * np.pi * 70e6, rel=1e-3)
    assert loop.pair == pytest.approx(2 * np.pi * 250e6, rel=1e-3)
    assert loop.quality == pytest.approx(0.8, rel=1e-3)
    assert misfit < 1e-3


def test_fit_finds_a_pair_below_the_input_branch_pole():
    # In slow mode the op-amp's pair can sit near or below the input branch's pole
    frequency, loop_gain = measured_loop(dc=400.0, pair=2 * np.pi * 60e6, quality=1.1)
    loop, _ = model.fit_loop(frequency, loop_gain, 70 / 30)
    assert (loop.pair, loop.quality) == (pytest.approx(2 * np.pi * 60e6, rel=1e-3), pytest.approx(1.1, rel=1e-3))


def test_fit_with_the_branch_pole_below_its_zero_fails():
    frequency, loop_gain = measured_loop()
    with pytest.raises(model.ModelError, match="above its zero"):
        model.fit_loop(frequency, loop_gain, 0.8)


def test_fit_that_misses_the_measured_gain_fails():
    # A second doublet, two decades below the crossover, is beyond the fitted shape
    frequency, loop_gain = measured_loop()
    loop_gain = loop_gain * (1 + 1j * frequency / 2e6) / (1 + 1j * frequency / 4e6)
    with pytest.raises(model.ModelError):
        model.fit_loop(frequency, loop_gain, 70 / 30)


def test_measured_crossover_takes_the_last_fall():
    frequency, loop_gain = measured_loop()
    found = model.measured_crossover(frequency, loop_gain)
    assert found == pytest.approx(model.fit_loop(frequency, loop_gain, 70 / 30)[0].crossover, rel=2e-3)


@pytest.mark.parametrize("bad", ["nan", "never below one", "short", "frequency backwards"])
def test_garbled_loop_gain_fails(bad):
    frequency, loop_gain = measured_loop()
    if bad == "nan":
        loop_gain[40] = np.nan
    elif bad == "never below one":
        loop_gain = loop_gain / np.abs(loop_gain) * 2
    elif bad == "short":
        frequency, loop_gain = frequency[:10], loop_gain[:10]
    else:
        frequency = frequency[::-1]
    with pytest.raises(model.ModelError):
        model.fit_loop(frequency, loop_gain, 70 / 30)


# End of phase

def test_amplify_window_from_the_clock_edges():
    timing = model.Timing(clock_to_amplify=4e-9, sample_delay=0.5e-9)
    assert timing.window(200e-9) == pytest.approx(96.5e-9, rel=1e-12)
    with pytest.raises(model.ModelError):
        timing.window(6e-9)


def test_long_window_leaves_the_static_output_and_pedestal():
    found = model.end_of_phase([0.7, 1.1], stage(pedestal=-1.5e-3), 2e-6)
    expected = model.static_output([0.7, 1.1], stage().capacitors, stage().curve) - 1.5e-3
    assert found == pytest.approx(expected, abs=1e-7)


def test_short_window_leaves_the_loop_behind():
    short, long = model.end_of_phase([0.7, 0.7], stage(), [20e-9, 2e-6])
    assert long - short > 5e-3


def test_pedestal_is_what_the_model_leaves_at_vref09():
    windows = np.array([96.5e-9, 96.5e-9, 96.5e-9])
    modelled = model.end_of_phase(np.full(3, 0.9), stage(), windows)
    assert model.pedestal(modelled - 1.5e-3, stage(), windows) == pytest.approx(-1.5e-3, abs=1e-9)
    assert model.pedestal(modelled + 2.0e-3, stage(), windows) == pytest.approx(2.0e-3, abs=1e-9)


def relaxing_reset(swing, amplitude=0.05, decay=12e-9, closed=96e-9, period=200e-9):
    """X and S_az's gate over four resets, X starting amplitude times the swing above 0.6 V and relaxing."""
    time = np.arange(0, 4 * period, 0.1e-9)
    since = np.mod(time - 5e-9, period)
    shut = since < closed
    node = 0.6 + np.where(shut, amplitude * swing * np.exp(-since / decay), 0.0)
    starts = 5e-9 + period * np.arange(1, 4) + closed + 3e-9
    return time, node, np.where(shut, 1.8, 0.0), starts


def test_reset_leaves_its_relaxation_at_a_faster_clock():
    time, node, switch, starts = relaxing_reset(0.3)
    reset = model.reset_relaxation(time, node, switch, starts, [0.9, 0.9, 0.9], 0.6, 200e-9)
    assert reset.left_at(200e-9) == pytest.approx(0.0, abs=1e-9)

    # At 8 MHz S_az opens 37.5 ns sooner, so X is read that much earlier on its relaxation
    # The gate's edges fall between two points of the waveform, which leaves half a point of doubt.
    read = reset.closed - 37.5e-9
    assert reset.left_at(125e-9) == pytest.approx(0.05 * (np.exp(-read / 12e-9) - np.exp(-reset.closed / 12e-9)), rel=1e-2)
    assert reset.left_at(400e-9) == 0.0
    with pytest.raises(model.ModelError):
        reset.left_at(2e-9)


@pytest.mark.parametrize("how", ["no reset", "no swing"])
def test_unreadable_reset_fails(how):
    time, node, switch, starts = relaxing_reset(0.3)
    previous = [0.9, 0.9, 0.9]
    if how == "no reset":
        switch = np.zeros_like(switch)
    else:
        previous = [0.6, 0.61, 0.6]
    with pytest.raises(model.ModelError):
        model.reset_relaxation(time, node, switch, starts, previous, 0.6, 200e-9)


def test_unfinished_reset_moves_the_output_by_c_x_over_cf():
    capacitors = stage().capacitors
    clean, moved = model.static_output([0.9, 0.9], capacitors, stage().curve, [0.0, 1e-4])
    assert moved - clean == pytest.approx(-1e-4 * capacitors.node / capacitors.feedback, rel=0.01)


def test_sequence_carries_each_sample_into_the_next_reset():
    time, node, switch, starts = relaxing_reset(0.3)
    reset = model.reset_relaxation(time, node, switch, starts, [0.9, 0.9, 0.9], stage().curve.reset_level(), 200e-9)
    with_reset = replace(stage(), reset=reset)
    inputs, windows = np.array([1.02, 0.84, 1.1]), np.full(3, 2e-6)

    # At the measured clock nothing is left, and at 8 MHz each sample moves with the one before
    assert model.end_of_sequence(inputs, with_reset, windows, 200e-9) == pytest.approx(model.end_of_phase(inputs, stage(), windows), abs=1e-8)
    found = model.end_of_sequence(inputs, with_reset, windows, 125e-9)
    previous = np.concatenate([model.end_of_phase([model.VREF09], stage(), 2e-6), found[:-1]])
    left = reset.left_at(125e-9) * (previous - stage().curve.reset_level())
    assert found == pytest.approx(model.end_of_phase(inputs, stage(), windows, left), abs=1e-8)
    assert np.all(np.abs(found - model.end_of_phase(inputs, stage(), windows)) > 1e-5)


def test_largest_distance_in_both_orders():
    assert model.largest_distance([1.0, 1.002], [1.001, 1.0]) == pytest.approx(2e-3, abs=1e-12)
    assert model.largest_distance([1.002, 1.0], [1.0, 1.001]) == pytest.approx(2e-3, abs=1e-12)
    assert model.largest_distance([0.998], [1.0]) == pytest.approx(2e-3, abs=1e-12)


@pytest.mark.parametrize("modelled, measured", [([1.0, 1.0], [1.0]), ([1.0, np.nan], [1.0, 1.0]), ([], [])])
def test_mismatched_samples_fail(modelled, measured):
    with pytest.raises(model.ModelError):
        model.largest_distance(modelled, measured)


# Sampling noise

def test_ktc_of_one_picofarad_reaches_the_output_doubled():
    capacitors = model.Capacitors(sampling=1e-12, feedback=0.5e-12, node=2e-12)
    referred, output = model.sampling_noise({"kT/C on Cs": noise.ktc_noise(1e-12, 300 - 273.15)}, capacitors)
    assert referred * 1e6 == pytest.approx(64.4, abs=0.05)
    assert output == pytest.approx(2 * referred, rel=1e-12)


def test_noise_parts_add_as_powers():
    capacitors = model.Capacitors(sampling=1.2e-12, feedback=0.6e-12, node=2.1e-12)
    referred, _ = model.sampling_noise({"one": 30e-6, "other": 40e-6}, capacitors)
    assert referred == pytest.approx(50e-6, rel=1e-12)


@pytest.mark.parametrize("parts", [{}, {"one": np.nan}, {"one": -1e-6}])
def test_bad_noise_parts_fail(parts):
    with pytest.raises(model.ModelError):
        model.sampling_noise(parts, model.Capacitors(1.2e-12, 0.6e-12, 2.1e-12))
