# Fresma error model

from dataclasses import dataclass, replace

import numpy as np
from scipy import interpolate, linalg, optimize

import levels
import noise

VREF09 = levels.VREF09
BAND = levels.SETTLE_BAND
NOMINAL_GAIN = 2.0


class ModelError(RuntimeError):
    pass


# Parameters

@dataclass(frozen=True)
class Capacitors:
    """Cs, Cf and the whole capacitance C_X on the summing node, in F."""
    sampling: float
    feedback: float
    node: float

    @property
    def gain(self):
        return self.sampling / self.feedback

    @property
    def beta(self):
        return self.feedback / self.node

    @property
    def branch_ratio(self):
        """Pole over zero of the input branch, C_X / (C_X - Cs)."""
        return self.node / (self.node - self.sampling)


@dataclass(frozen=True)
class Loop:
    """Amplify loop gain T(s) = K (1 + s/z) / (s (1 + s/p) (1 + s/(w Q) + s^2/w^2)) above the dominant pole, in rad/s.

    The zero z and the pole p belong to the input branch, where Cs meets X through S_in and the source resistance,
    so p/z is C_X / (C_X - Cs). The pair w, Q holds the op-amp's poles beyond the dominant one.
    """
    bandwidth: float
    zero: float
    pole: float
    pair: float
    quality: float

    def gain(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return (self.bandwidth * (1 + s / self.zero)
                / (s * (1 + s / self.pole) * (1 + s / (self.pair * self.quality) + (s / self.pair) ** 2)))

    @property
    def crossover(self):
        """Frequency in Hz where |T| falls through 1."""
        low, high = self.bandwidth / (2 * np.pi) / 1e3, self.bandwidth / (2 * np.pi) * 1e3
        return optimize.brentq(lambda f: abs(self.gain(f)) - 1, low, high, xtol=1e-3)

    def at(self, level):
        return self


LOOP_FIELDS = ("bandwidth", "zero", "pole", "pair", "quality")


class Loops:
    """Loops fitted at several output levels, each parameter taken linearly between the levels that bracket the output."""

    def __init__(self, fitted):
        if not fitted:
            raise ModelError("no fitted loop")
        self.levels = np.array(sorted(fitted), dtype=float)
        self.loops = [fitted[level] for level in sorted(fitted)]

    def at(self, level):
        return Loop(**{name: float(np.interp(level, self.levels, [getattr(loop, name) for loop in self.loops]))
                       for name in LOOP_FIELDS})


@dataclass(frozen=True)
class Slew:
    """Output slew rates in V/s."""
    rise: float
    fall: float


@dataclass(frozen=True)
class Timing:
    """Delays from the 50% points of CLK to the start of amplify (P2 at 50%) and to the sampling instant, in s."""
    clock_to_amplify: float
    sample_delay: float

    def window(self, period):
        """Time from the start of amplify to the sampling instant at a clock period."""
        window = np.asarray(period, dtype=float) / 2 - self.clock_to_amplify + self.sample_delay
        if np.any(window <= 0):
            raise ModelError(f"no amplify window left at a period of {np.min(period) * 1e9:.1f} ns")
        return window


class GainCurve:
    """Op-amp inverting input against output, from a DC sweep with INP at VREF06."""

    def __init__(self, output, inverting_input):
        output = np.asarray(output, dtype=float)
        inverting_input = np.asarray(inverting_input, dtype=float)
        if output.ndim != 1 or output.shape != inverting_input.shape or output.size < 8:
            raise ModelError("the op-amp curve needs eight points or more, as pairs of output and input")
        if not (np.all(np.isfinite(output)) and np.all(np.isfinite(inverting_input))):
            raise ModelError("the op-amp curve holds a value that is not finite")
        order = np.argsort(output)
        output, inverting_input = output[order], inverting_input[order]
        if np.any(np.diff(output) <= 0):
            raise ModelError("the op-amp curve repeats an output level")
        if np.any(np.diff(inverting_input) >= 0):
            raise ModelError("the op-amp curve is not monotonic: its input must fall as its output rises")
        self.output = output
        self.inverting_input = inverting_input
        self.spline = interpolate.CubicSpline(output, inverting_input)
        self.slope = self.spline.derivative()

    @property
    def span(self):
        return float(self.output[0]), float(self.output[-1])

    def input_at(self, vout):
        low, high = self.span
        vout = np.asarray(vout, dtype=float)
        if np.any(vout < low) or np.any(vout > high):
            raise ModelError(f"output beyond the op-amp curve's {low:.3f} to {high:.3f} V")
        return self.spline(vout)

    def gain_at(self, vout):
        """Incremental gain dVout/dVin at an output level."""
        self.input_at(vout)
        return -1 / self.slope(np.asarray(vout, dtype=float))

    def least_gain(self, low=0.5, high=1.3):
        levels = np.linspace(low, high, 161)
        return float(np.min(self.gain_at(levels)))

    def reset_level(self):
        """Output, and X, of the op-amp closed in unity gain by S_az."""
        low, high = self.span

        def offset(level):
            return float(self.spline(level)) - level

        if offset(low) * offset(high) > 0:
            raise ModelError("the op-amp curve holds no unity-gain level")
        return optimize.brentq(offset, low, high, xtol=1e-10)


@dataclass(frozen=True)
class Reset:
    """What the reset phase leaves on X as S_az opens, per volt of the previous output above the unity-gain level.

    X starts each reset off its unity-gain level by an amount that grows with the previous output, and the reset
    loop then pulls it back. The part left is taken to scale with the previous output's distance from that level.
    It is measured at one clock, as X against the closing of S_az less X as S_az opens, and a faster clock
    cuts the reset short by half the change in period, because S_az's edges follow CLK's at fixed delays.
    """
    time: np.ndarray
    left: np.ndarray
    closed: float
    period: float

    def left_at(self, period):
        closed = self.closed - (self.period - np.asarray(period, dtype=float)) / 2
        if np.any(closed <= 0):
            raise ModelError(f"no reset phase left at a period of {np.min(period) * 1e9:.1f} ns")
        return np.interp(closed, self.time, self.left, right=0.0)


@dataclass(frozen=True)
class Stage:
    capacitors: Capacitors
    curve: GainCurve
    loop: Loop
    slew: Slew
    timing: Timing
    start: float
    pedestal: float = 0.0
    reset: Reset = None

    def left_on_node(self, previous, period):
        """Charge left on X from the sample before, as a voltage, at a clock period."""
        if self.reset is None:
            return np.zeros_like(np.asarray(previous, dtype=float))
        return self.reset.left_at(period) * (np.asarray(previous, dtype=float) - self.curve.reset_level())


# Static transfer

def ideal_output(vin, gain=NOMINAL_GAIN):
    return VREF09 - gain * (np.asarray(vin, dtype=float) - VREF09)


def gain_error(open_loop_gain, beta):
    """Relative shortfall of the closed-loop gain, 1 / (1 + A beta)."""
    return 1 / (1 + open_loop_gain * beta)


def static_output(vin, capacitors, curve, left=0.0):
    """Settled output from the charge kept on X.

    Cf (V - VREF09) = -Cs (VIN - VREF09) + C_X (INN(V) - X0 - left), where X0 is the unity-gain level
    frozen on X, left what an unfinished reset adds to it, and INN(V) the op-amp input that holds V.
    """
    reset = curve.reset_level()
    low, high = curve.span
    vin, left = np.broadcast_arrays(np.atleast_1d(np.asarray(vin, dtype=float)), np.asarray(left, dtype=float))

    def balance(level, vin, left):
        return (capacitors.feedback * (level - VREF09) + capacitors.sampling * (vin - VREF09)
                - capacitors.node * (float(curve.spline(level)) - reset - left))

    found = []
    for each, offset in zip(vin, left):
        if balance(low, each, offset) * balance(high, each, offset) > 0:
            raise ModelError(f"VIN of {each:.4f} V drives the output beyond the op-amp curve")
        found.append(optimize.brentq(balance, low, high, args=(each, offset), xtol=1e-10))
    return np.array(found)


# Settling

def slew_time(step, rate):
    return abs(step) / rate


class Settling:
    """The slew-limited amplify loop, stepped exactly in time, a row for each start and target.

    The states, about the settled output r, are the first stage's integrator w, the output y, its rate over the
    pair's frequency, and g, L's distance from VIN referred to the output (over Cf / C_X). The first stage
    integrates the error at X at K, no faster than the slew rates, and the pair carries w to y. X holds the output
    error and the share Cs / C_X = 1 - z/p of g, e = (y - r) + (1 - z/p) g, and L charges towards VIN through
    S_in and the source, dg/dt = (p/z) dy/dt - p g. The branch argument gives g as amplify starts.
    """

    def __init__(self, start, target, loop, slew, branch=0.0):
        self.start, self.target, self.branch = (
            np.ravel(values) for values in np.broadcast_arrays(np.atleast_1d(np.asarray(start, dtype=float)),
                                                                 np.atleast_1d(np.asarray(target, dtype=float)),
                                                                 np.atleast_1d(np.asarray(branch, dtype=float))))
        loops = [loop.at(level) for level in self.target]
        values = {name: np.array([getattr(each, name) for each in loops], dtype=float) for name in LOOP_FIELDS}
        if min(slew.rise, slew.fall) <= 0 or not all(np.all(value > 0) for value in values.values()):
            raise ModelError("the loop and slew parameters must be positive")
        self.slew = slew
        bandwidth, zero, pole, pair, quality = (values[name] for name in LOOP_FIELDS)
        share = 1 - zero / pole

        # Build the loop about its settled state
        self.system = np.zeros((self.target.size, 4, 4))
        self.system[:, 0, 1] = -bandwidth
        self.system[:, 0, 3] = -bandwidth * share
        self.system[:, 1, 2] = pair
        self.system[:, 2, 0] = pair
        self.system[:, 2, 1] = -pair
        self.system[:, 2, 2] = -pair / quality
        self.system[:, 3, 2] = pole / zero * pair
        self.system[:, 3, 3] = -pole
        self.demand = self.system[:, 0, :].copy()
        decay = -np.linalg.eigvals(self.system).real
        if np.any(decay <= 0):
            raise ModelError("the fitted amplify loop is unstable in closed loop")
        self.slowest = float(np.max(1 / decay.min(axis=1)))

        # Step finely against the demand, which moves at up to K p/z times the output's rate
        # Both kinds of step are exact, so only the switch between slewing and the linear loop needs the fine step.
        self.step = 0.02 / float(np.max(bandwidth * np.maximum(1.0, pole / zero)))
        self.reach = self.transient_growth()

    def transitions(self, interval):
        """Linear and slewing transitions over an interval, the latter with its response to a unit slew rate."""
        count = self.target.size
        held = np.zeros((count, 5, 5))
        held[:, :4, :4] = self.system
        held[:, 0, :] = 0
        held[:, 0, 4] = 1
        ramp = linalg.expm(held * interval)
        return linalg.expm(self.system * interval), ramp[:, :4, :4], ramp[:, :4, 4]

    def transient_growth(self):
        """Largest demand over all later times that the linear loop can draw from a state of unit size, for each row."""
        # Sample ten of the slowest time constants in 2000 steps
        times = np.linspace(0, 10 * self.slowest, 2001)
        step = linalg.expm(self.system * times[1])
        propagated = np.broadcast_to(np.eye(4), self.system.shape).copy()
        largest = np.zeros(self.target.size)
        for _ in times:
            rows = np.einsum("ri,rij->rj", self.demand, propagated)
            largest = np.maximum(largest, np.linalg.norm(rows, axis=1))
            propagated = np.einsum("rij,rjk->rik", step, propagated)
        return largest

    def initial(self):
        offset = self.start - self.target
        return np.stack([offset, offset, np.zeros_like(offset), self.branch], axis=1)

    def output(self, state):
        return self.target + state[:, 1]

    def advance(self, state, transitions):
        """State after one interval, exact in the linear loop and exact while slewing."""
        linear, held, ramp = transitions
        demand = np.einsum("ri,ri->r", self.demand, state)
        rate = np.clip(demand, -self.slew.fall, self.slew.rise)
        slewing = rate != demand
        stepped = np.einsum("rij,rj->ri", linear, state)
        slewed = np.einsum("rij,rj->ri", held, state) + ramp * rate[:, None]
        return np.where(slewing[:, None], slewed, stepped)

    def trajectory(self, step, count):
        """Output at 0, step, ... count steps, a row for each start and target."""
        transitions = self.transitions(step)
        state = self.initial()
        found = np.empty((self.target.size, count + 1))
        found[:, 0] = self.output(state)
        for index in range(1, count + 1):
            state = self.advance(state, transitions)
            found[:, index] = self.output(state)
        return found

    def at(self, time):
        """Output at rising times, a row for each start and target."""
        time = np.atleast_1d(np.asarray(time, dtype=float))
        if time.ndim != 1 or np.any(time < 0) or np.any(np.diff(time) < 0):
            raise ModelError("response times must start at 0 or later and rise")
        transitions = self.transitions(self.step)
        state = self.initial()
        now = 0.0
        found = np.empty((self.target.size, time.size))
        for index, wanted in enumerate(time):
            for _ in range(int((wanted - now) / self.step)):
                if self.quiet(state):
                    break
                state = self.advance(state, transitions)
                now += self.step
            if wanted > now:
                state, now = self.advance(state, self.transitions(wanted - now)), wanted
            found[:, index] = self.output(state)
        return found

    def quiet(self, state):
        """True once the linear loop can no longer draw a demand near the slew limit from any row's state."""
        return bool(np.all(2 * self.reach * np.linalg.norm(state, axis=1) < min(self.slew.rise, self.slew.fall)))


def branch_start(vin, start, capacitors):
    """L's distance from VIN as amplify starts, referred to the output, for the branch state of Settling.

    S_fo puts F at the output's level, and X and L, floating on Cs, follow F's step through Cf before the
    source can move any charge: L starts at VREF09 + Cf (start - VREF09) / (C_X - Cs), whatever VIN is.
    """
    level = VREF09 + capacitors.feedback * (start - VREF09) / (capacitors.node - capacitors.sampling)
    return (level - np.asarray(vin, dtype=float)) / capacitors.beta


def response(time, start, target, loop, slew, branch=0.0):
    """Output of the slew-limited amplify loop at the given times, a row for each start and target."""
    return Settling(start, target, loop, slew, branch).at(time)


def settling_time(start, target, loop, slew, band=BAND, branch=0.0):
    """Time after which the output stays within band of its final value."""
    settling = Settling(start, target, loop, slew, branch)
    span = 30 * settling.slowest + slew_time(np.max(np.abs(np.asarray(target) - start)), min(slew.rise, slew.fall))
    step = min(settling.step, span / 10000)
    count = int(np.ceil(span / step))
    distance = np.abs(settling.trajectory(step, count)[0] - target) - band
    outside = np.flatnonzero(distance > 0)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == count:
        raise ModelError("the loop does not settle within its span")
    return float(step * (last + distance[last] / (distance[last] - distance[last + 1])))


# End of the amplify phase

def end_of_phase(vin, stage, window, left=0.0):
    """Sampled output: settled level, what the loop has left at the sampling instant, and the pedestal."""
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    window = np.broadcast_to(np.asarray(window, dtype=float), vin.shape)
    settled = static_output(vin, stage.capacitors, stage.curve, left)
    times, index = np.unique(window, return_inverse=True)
    late = response(times, stage.start, settled, stage.loop, stage.slew, branch_start(vin, stage.start, stage.capacitors))
    return late[np.arange(vin.size), index.ravel()] + stage.pedestal


def end_of_sequence(vin, stage, windows, period, first=VREF09):
    """Sampled outputs of a run of samples at a clock period, each reset leaving on X its share of the sample before."""
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    windows = np.broadcast_to(np.asarray(windows, dtype=float), vin.shape)
    previous = end_of_phase([first], stage, windows[0])[0]
    found = np.empty(vin.size)
    for index, (level, window) in enumerate(zip(vin, windows)):
        found[index] = end_of_phase([level], stage, window, stage.left_on_node(previous, period))[0]
        previous = found[index]
    return found


def pedestal(measured, stage, window):
    """Sampled output at VIN = VREF09 that the loop model leaves unexplained (S_az charge and clock feedthrough)."""
    measured = np.atleast_1d(np.asarray(measured, dtype=float))
    if measured.size == 0 or not np.all(np.isfinite(measured)):
        raise ModelError("the pedestal run gave no finite sample")
    modelled = end_of_phase(np.full(measured.shape, VREF09), replace(stage, pedestal=0.0), window)
    return float(np.mean(measured - modelled))


def largest_distance(modelled, measured):
    modelled = np.atleast_1d(np.asarray(modelled, dtype=float))
    measured = np.atleast_1d(np.asarray(measured, dtype=float))
    if modelled.shape != measured.shape or modelled.size == 0:
        raise ModelError(f"{modelled.size} modelled samples against {measured.size} measured")
    if not (np.all(np.isfinite(modelled)) and np.all(np.isfinite(measured))):
        raise ModelError("a sample is not finite")
    return float(np.max(np.abs(modelled - measured)))


# Sampling noise

def sampling_noise(parts, capacitors):
    """Input-referred and output rms noise of a sample, from the parts of the noise estimate."""
    if not parts or not all(np.isfinite(value) and value >= 0 for value in parts.values()):
        raise ModelError("the noise estimate gave no parts, or a part that is not a finite rms")
    total = noise.input_referred(parts)
    return total, total * capacitors.gain


# Parameters from block simulations

def measured_crossover(frequency, loop_gain):
    """Last frequency where the measured |T| falls through 1, in Hz."""
    magnitude = np.log(np.abs(loop_gain))
    falls = np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))
    if falls.size == 0:
        raise ModelError("the loop gain never falls through 1")
    last = falls[-1]
    share = magnitude[last] / (magnitude[last] - magnitude[last + 1])
    return float(np.exp(np.log(frequency[last]) + share * np.log(frequency[last + 1] / frequency[last])))


def fit_loop(frequency, loop_gain, ratio, reach=3.0):
    """Loop fitted as T0 (1 + s/z) / ((1 + s/p1)(1 + s/p)(1 + s/(w Q) + s^2/w^2)) up to reach times the crossover.

    The input branch's pole p is ratio times its zero, C_X / (C_X - Cs) from the capacitors, so that the fit
    cannot trade it against the op-amp's pair where the two lie close, as they do in slow mode.
    Returns the loop, with K = T0 p1, and the rms of the fit's log error.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape or frequency.size < 20:
        raise ModelError("the loop gain needs twenty points or more on one frequency grid")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise ModelError("the loop gain holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(loop_gain == 0):
        raise ModelError("the loop gain needs a rising, positive frequency grid and no zero gain")
    if not ratio > 1:
        raise ModelError(f"the input branch's pole must lie above its zero, not at {ratio:.3f} times it")
    crossover = measured_crossover(frequency, loop_gain)
    inside = frequency <= reach * crossover
    if np.count_nonzero(inside) < 20:
        raise ModelError("fewer than twenty loop-gain points below the fitted band's top")
    s = 2j * np.pi * frequency[inside]
    measured = loop_gain[inside]

    def shape(logs):
        dc, first, zero, pair, quality = np.exp(logs)
        return (dc * (1 + s / zero)
                / ((1 + s / first) * (1 + s / (ratio * zero)) * (1 + s / (pair * quality) + (s / pair) ** 2)))

    def misfit(logs):
        error = np.log(shape(logs) / measured)
        return np.concatenate([error.real, error.imag])

    # Start from a zero at half the crossover and the op-amp's pair four times above it
    dc = abs(measured[0])
    angular = 2 * np.pi * crossover
    guess = np.log([dc, angular / dc, angular / 2, 4 * angular, 0.7])
    fitted = optimize.least_squares(misfit, guess, x_scale=1.0, xtol=1e-12, ftol=1e-12, max_nfev=4000)
    if not fitted.success:
        raise ModelError(f"the loop fit failed: {fitted.message}")
    dc, first, zero, pair, quality = np.exp(fitted.x)
    rms = float(np.sqrt(np.mean(fitted.fun ** 2)))
    if rms > 0.05:
        raise ModelError(f"the loop fit misses the measured gain by {rms:.3f} rms in its log")
    return Loop(bandwidth=dc * first, zero=zero, pole=ratio * zero, pair=pair, quality=quality), rms


def slew_rates(time, output, width):
    """Steepest rise and fall of an output, each averaged over width."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.ndim != 1 or time.shape != output.shape or time.size < 10:
        raise ModelError("a slew transient needs ten points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(output))) or np.any(np.diff(time) <= 0):
        raise ModelError("a slew transient holds a value that is not finite, or its time does not rise")
    if time[-1] - time[0] < 4 * width:
        raise ModelError("the slew transient is too short for its averaging width")
    grid = np.linspace(time[0], time[-1] - width, int(20 * (time[-1] - time[0]) / width))
    slope = (np.interp(grid + width, time, output) - np.interp(grid, time, output)) / width
    rise, fall = float(slope.max()), float(-slope.min())
    if rise <= 0 or fall <= 0:
        raise ModelError("the slew transient lacks a rising or a falling edge")
    return Slew(rise=rise, fall=fall)


def edges(time, signal, rising):
    """Times where a clock crosses half its swing."""
    middle = (np.max(signal) + np.min(signal)) / 2
    above = signal > middle
    found = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    share = (middle - signal[found]) / (signal[found + 1] - signal[found])
    return time[found] + share * (time[found + 1] - time[found])


def reset_relaxation(time, node, switch, amplify, previous, reset_level, period, guard=0.5e-9):
    """What a reset leaves on X, per volt of the previous output, from X and S_az's gate over a run.

    amplify holds the starts of the amplify phases whose resets are read, and previous the output before each
    of those resets. X is read guard before S_az opens, ahead of the charge that S_az's own edge puts on X,
    and the resets are averaged.
    """
    time, node, switch = (np.asarray(values, dtype=float) for values in (time, node, switch))
    amplify, previous = (np.atleast_1d(np.asarray(values, dtype=float)) for values in (amplify, previous))
    if time.ndim != 1 or node.shape != time.shape or switch.shape != time.shape or np.any(np.diff(time) <= 0):
        raise ModelError("the reset waveform needs X and S_az's gate on one rising time grid")
    if amplify.shape != previous.shape or amplify.size == 0:
        raise ModelError("each reset needs the output before it")
    closes, opens = edges(time, switch, True), edges(time, switch, False)
    spans = []
    for start in amplify:
        ended = opens[opens < start]
        begun = closes[closes < ended[-1]] if ended.size else closes[:0]
        if begun.size == 0:
            raise ModelError(f"no whole reset before the amplify phase at {start * 1e9:.1f} ns")
        spans.append((begun[-1], ended[-1]))
    closed = min(end - begun for begun, end in spans) - guard
    if closed < period / 4:
        raise ModelError(f"S_az stays closed for {closed * 1e9:.1f} ns only")

    # Scale each reset by its swing
    grid = np.linspace(0, closed, 1001)
    left = []
    for (begun, end), level in zip(spans, previous):
        swing = level - reset_level
        if abs(swing) < 0.05:
            raise ModelError(f"an output of {level:.3f} V before a reset leaves too little swing to scale by")
        final = np.interp(end - guard, time, node)
        left.append((np.interp(begun + grid, time, node) - final) / swing)
    return Reset(time=grid, left=np.mean(left, axis=0), closed=closed, period=period)
