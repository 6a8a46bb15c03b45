"""Terms of the real-number model from the block runs, and the figures of its records."""

import math

import numpy as np

from sespa_measure import crossings

GAIN_DEGREE = 6
GAIN_RESIDUAL_DB = 0.05
FAST_WINDOW = (1e-3, 0.25)
FAST_POINTS = 20
POLE_MISFIT = 0.15
TAIL_START = 16
TAIL_LENGTH = 40
TAIL_GRID = 400
SLOPE_SPAN = 0.5e-9
SLEW_WINDOW = (0.1, 0.5)
OUTPUT_LEAD = 1e-9
SWING_SHORT = 0.98
LARGE_WINDOW = (20e-9, 45e-9)
LEVEL_FLOOR = 0.5


class FitError(Exception):
    pass


# open-loop gain over output level

def gain_polynomial(levels, degree=GAIN_DEGREE, tolerance_db=GAIN_RESIDUAL_DB):
    """Coefficients, lowest order first, of the gain in dB over output level."""
    if len(levels) < degree + 2:
        raise FitError(f"{len(levels)} output levels, at least {degree + 2} are needed "
                       f"for a polynomial of degree {degree}")
    level = np.array(sorted(levels))
    gain_db = np.array([levels[key] for key in sorted(levels)])
    coefficients = np.polynomial.polynomial.polyfit(level, gain_db, degree)
    residual = gain_db - np.polynomial.polynomial.polyval(level, coefficients)
    worst = int(np.argmax(np.abs(residual)))
    if abs(residual[worst]) > tolerance_db:
        raise FitError(f"the gain polynomial misses {gain_db[worst]:.3f} dB at {level[worst]:+.2f} V "
                       f"by {residual[worst]:.3f} dB")
    return [float(value) for value in coefficients], float(level[0]), float(level[-1])


def feedback_factor(loop_gain, gain_db):
    """Feedback factor from the loop gain and the open-loop gain at the same output level."""
    if not math.isfinite(abs(loop_gain)) or abs(loop_gain) == 0:
        raise FitError(f"loop gain {loop_gain} is not a number")
    if abs(math.degrees(np.angle(loop_gain))) > 45:
        raise FitError(f"loop gain {loop_gain:.4g} at the lowest frequency is not negative feedback")
    beta = abs(loop_gain) / 10 ** (gain_db / 20)
    if not 0 < beta < 1:
        raise FitError(f"feedback factor {beta:.4g} from {abs(loop_gain):.4g} of loop gain and "
                       f"{gain_db:.2f} dB of open-loop gain")
    return beta


# phases of a transient record

class Phase:
    """One amplifying phase: time from the 50 % point of phi2, output and final value."""

    def __init__(self, wave, start, end, threshold=None):
        inside = (wave.time >= start) & (wave.time <= end - OUTPUT_LEAD)
        self.start = start
        self.end = end
        self.time = wave.time[inside] - start
        self.output = wave.column("outd")[inside]
        self.final = wave.at("outd", end - OUTPUT_LEAD)
        self.x4 = None
        if "g4" in wave.names:
            self.x4 = wave.level("g4", start) > 0 if threshold is None else \
                wave.at("g4", start) > threshold
        if self.time.size < 2:
            raise FitError(f"the phase at {start:.6e} s holds no record")

    @property
    def error(self):
        return self.output - self.final


def amplifying_phases(wave, threshold=None):
    rising, falling = crossings(wave, "phi2p", threshold)
    found = []
    for rise in rising:
        later = falling[falling > rise]
        if later.size:
            found.append(Phase(wave, float(rise), float(later[0]), threshold))
    if not found:
        raise FitError(f"{wave.path}: no complete phi2 phase")
    return found


# settling of one phase

def fast_window(phase, window=FAST_WINDOW):
    """Samples after the error first falls below window[1] of its largest value and
    before it first falls below window[0], where the loop's own pole dominates."""
    error = phase.error
    scale = np.max(np.abs(error))
    if scale == 0:
        raise FitError(f"the phase at {phase.start:.6e} s does not move")
    below_high = np.flatnonzero(np.abs(error) < window[1] * scale)
    below_low = np.flatnonzero(np.abs(error) < window[0] * scale)
    if not below_high.size or not below_low.size:
        raise FitError(f"the phase at {phase.start:.6e} s does not settle to "
                       f"{window[0]:g} of its largest error")
    first, last = below_high[0], below_low[0]
    if last - first < FAST_POINTS:
        raise FitError(f"the phase at {phase.start:.6e} s has {last - first} samples "
                       f"between {window[1]:g} and {window[0]:g} of its largest error")
    sign = np.sign(error[first:last])
    if np.any(sign != sign[0]):
        raise FitError(f"the error of the phase at {phase.start:.6e} s changes sign "
                       f"while it settles")
    return slice(first, last)


def time_constant(phase):
    """Time constant and the error extrapolated to the phase start, by a
    straight-line fit of the log of the error."""
    window = fast_window(phase)
    time, error = phase.time[window], phase.error[window]
    slope, intercept = np.polyfit(time, np.log(np.abs(error)), 1)
    if slope >= 0:
        raise FitError(f"the error of the phase at {phase.start:.6e} s does not decay")
    misfit = np.max(np.abs(np.log(np.abs(error)) - (slope * time + intercept)))
    if misfit > POLE_MISFIT:
        raise FitError(f"the error of the phase at {phase.start:.6e} s does not settle as one "
                       f"pole (it strays {misfit:.3f} from a straight line in log)")
    return -1 / slope, float(np.sign(error[0]) * math.exp(intercept))


def amplitude(phase, tau):
    """Error extrapolated to the phase start for a known time constant."""
    window = fast_window(phase)
    time, error = phase.time[window], phase.error[window]
    shape = np.exp(-time / tau)
    # relative weights, so every sample counts alike in the log domain
    weight = 1 / np.abs(error)
    return float(np.sum(weight ** 2 * error * shape) / np.sum(weight ** 2 * shape ** 2))


def share_and_delay(tau, steps):
    """Share of the held sample that the output takes when phi2 rises, and the
    delay before the loop acts, from two or more small steps in one range.

    Each step is (extrapolated error at the start, final value, held sample).
    The output starts at share * held and follows the loop after the delay, so
    the error extrapolated from the loop's own pole is
    -(final - share * held) * exp(delay / tau), which is linear in
    exp(delay / tau) and its product with share. A kick of the new sample
    through Cf would scale with the final value as the delay does, so small
    steps cannot tell the two apart, and the delay holds both. Where the kick
    wins, the delay is negative, a lead of the loop.
    """
    if len(steps) < 2:
        raise FitError(f"{len(steps)} small steps, at least 2 are needed for share and delay")
    error, final, held = (np.array(column, dtype=float) for column in zip(*steps))
    system = np.column_stack([-final, held])
    if np.linalg.matrix_rank(system / np.abs(system).max(axis=0), tol=1e-6) < 2:
        raise FitError("the small steps do not tell the held sample and the final value apart")
    (factor, share_factor), _, _, _ = np.linalg.lstsq(system, error, rcond=None)
    if factor <= 0:
        raise FitError(f"the small steps give an extrapolation factor of {factor:.4g}")
    share = share_factor / factor
    if not 0 < share < 1:
        raise FitError(f"the load share {share:.4g} lies outside 0 to 1")
    return share, tau * math.log(factor)


def slew_rate(phase, tau, delay, target):
    """Slew rate from the steepest part of a large step once the loop acts.

    The model's slope is slew * tanh((target - output) / (slew * tau)), with
    target the ideal output, which an overrange step never reaches, so the
    steepest slope is corrected by the tanh at its distance from target.
    """
    time, output = phase.time, phase.output
    span = max(1, int(round(SLOPE_SPAN / np.median(np.diff(time)))))
    middle = time[span:-span]
    slope = (output[2 * span:] - output[:-2 * span]) / (time[2 * span:] - time[:-2 * span])
    # only where the output has covered SLEW_WINDOW of its way, past the
    # kick of the phi2 edge and before the swing limit bends it
    start = float(np.interp(delay, time, output))
    covered = (output[span:-span] - start) / (phase.final - start)
    toward = slope * np.sign(target - output[span:-span])
    toward[(middle < delay + SLOPE_SPAN) | (covered < SLEW_WINDOW[0])
           | (covered > SLEW_WINDOW[1])] = 0
    index = int(np.argmax(toward))
    steepest = float(toward[index])
    error = abs(target - output[index + span])
    if steepest <= 0:
        raise FitError(f"the phase at {phase.start:.6e} s does not move toward {target:+.3f} V")

    # slew * tau * u = error with tanh(u) = steepest * tau * u / error, u > 0
    ratio = steepest * tau / error
    if ratio > 0.9:
        raise FitError(f"the steepest slope of the phase at {phase.start:.6e} s is met "
                       f"{error * 1e3:.1f} mV from its target, too near to be a slew")
    low, high = 1e-9, 1 / ratio
    for _ in range(100):
        guess = (low + high) / 2
        low, high = (guess, high) if math.tanh(guess) > ratio * guess else (low, guess)
    return error / (tau * low)


def large_step_time_constant(phase, window=LARGE_WINDOW):
    """Time constant of a large step's error from 20 ns to 45 ns after the
    phase start, where the slewing is over and the error still stands well
    above the slow tail: a straight-line fit of the log of the error."""
    inside = (phase.time >= window[0]) & (phase.time <= window[1])
    time, error = phase.time[inside], phase.error[inside]
    if time.size < FAST_POINTS:
        raise FitError(f"the phase at {phase.start:.6e} s holds too few points from "
                       f"{window[0] * 1e9:.0f} ns to {window[1] * 1e9:.0f} ns")
    if np.any(error == 0) or np.any(np.sign(error) != np.sign(error[0])):
        raise FitError(f"the error of the phase at {phase.start:.6e} s changes sign from "
                       f"{window[0] * 1e9:.0f} ns to {window[1] * 1e9:.0f} ns")
    slope, _ = np.polyfit(time, np.log(np.abs(error)), 1)
    if slope >= 0:
        raise FitError(f"the error of the phase at {phase.start:.6e} s does not decay")
    return -1 / slope


def level_term(tau_large, tau, level, span):
    """K of the time constant tau (1 + K min(level, span)^2) that a step to an
    output level takes, from the small-step tau and a large step's."""
    if abs(level) < 0.1:
        raise FitError(f"a large step that ends at {level:+.3f} V cannot give the level term")
    term = (tau_large / tau - 1) / level ** 2
    if 1 + term * span ** 2 < LEVEL_FLOOR:
        raise FitError(f"the large step's time constant {tau_large * 1e9:.3f} ns against "
                       f"{tau * 1e9:.3f} ns would shorten a full-scale step's by more than half")
    return term


def doublet(phase, tau, step):
    """Time constant and weight of the slow pole-zero pair from the tail of a
    small step held long enough to settle.

    From TAIL_START time constants on, where the loop's own pole has decayed
    by more than a million, the error is fitted as b exp(-t / slow) plus a
    constant over a grid of slow time constants. In the model the slow share
    follows the output through a pole at slow, which leaves
    -weight * step * slow / (slow - tau) * exp(-t / slow) of error.
    """
    inside = phase.time >= TAIL_START * tau
    time, tail = phase.time[inside], phase.error[inside]
    if time.size < FAST_POINTS or time[-1] - time[0] < TAIL_LENGTH * tau:
        raise FitError(f"the phase at {phase.start:.6e} s is too short for the tail of a doublet")

    # the constant takes up what the end of the hold leaves of the tail
    best = None
    for slow in np.geomspace(2 * tau, (time[-1] - time[0]) / 3, TAIL_GRID):
        basis = np.column_stack([np.exp(-(time - time[0]) / slow), np.ones_like(time)])
        coefficients, _, _, _ = np.linalg.lstsq(basis, tail, rcond=None)
        residual = float(np.sum((basis @ coefficients - tail) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(slow), float(coefficients[0]) * math.exp(time[0] / slow))
    _, slow, amount = best
    return slow, -amount * (slow - tau) / (step * slow)


def swing(phase, target):
    """The output that an overrange sample stops at, short of its target."""
    if abs(phase.final) > SWING_SHORT * abs(target):
        raise FitError(f"the overrange sample reaches {phase.final:+.4f} V of its "
                       f"{target:+.3f} V target, so the swing is beyond the test")
    return phase.final


# figures of the records

def errors_at(phase, instants):
    """Distance from the final value at each instant after the phase start (V)."""
    result = {}
    for name, instant in instants.items():
        if not phase.time[0] <= instant <= phase.time[-1]:
            raise FitError(f"{name} is wanted {instant * 1e9:.1f} ns into a phase of "
                           f"{phase.time[-1] * 1e9:.1f} ns")
        result[name] = abs(float(np.interp(instant, phase.time, phase.output)) - phase.final)
    return result


def relative_agreement(model, transistors, names):
    """Distance of the model's error from the transistors' at each instant,
    in percent of the transistors' error."""
    result = {}
    for name in names:
        if name not in model or name not in transistors:
            raise FitError(f"no error at {name} to compare")
        if transistors[name] <= 0:
            raise FitError(f"the transistors' error at {name} is {transistors[name]:.3g} V, "
                           f"so no relative agreement can be taken")
        result[name] = abs(model[name] - transistors[name]) / transistors[name] * 100
    return result


def sfdr(samples, cycles):
    """Spurious-free dynamic range (dB) of a coherently sampled record holding
    cycles periods of the input, from its largest spur outside DC and the input bin."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 16:
        raise FitError(f"{count} samples are too few for a spectrum")
    if not 0 < cycles < count / 2:
        raise FitError(f"{cycles} cycles in {count} samples is not below Nyquist")
    if math.gcd(cycles, count) != 1:
        raise FitError(f"{cycles} cycles in {count} samples repeat the same sample phases")
    if not np.all(np.isfinite(samples)):
        raise FitError("the record holds a value that is not a number")
    magnitude = np.abs(np.fft.rfft(samples))
    fundamental = magnitude[cycles]
    spurs = np.delete(magnitude[1:], cycles - 1)
    worst = int(np.argmax(spurs))
    worst_bin = worst + 1 if worst + 1 < cycles else worst + 2
    if fundamental == 0:
        raise FitError("the record holds no input tone")
    if spurs[worst] == 0:
        raise FitError("the record holds no spur at all, so its SFDR is not defined")
    return 20 * math.log10(fundamental / spurs[worst]), worst_bin
