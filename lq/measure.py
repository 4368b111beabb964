"""Measurements on bench records: sample points, sine fits, gain, THD and step figures."""

import dataclasses
import math

import numpy as np
from scipy import optimize

LOAD_RESISTANCE = 400e3
SAMPLE_DELAY = 0.45
COHERENCE_TOLERANCE = 1e-9
HALF_POWER = 1 / math.sqrt(2)
STEP_WINDOW = slice(40, 80)


class MeasurementError(ValueError):
    """A record that is missing, garbled or unfit for the measurement asked of it."""


def _array(values, what, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise MeasurementError(f"{what} needs a 1-D record of at least {minimum} values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{what} holds NaN or infinite values")
    return array


def _whole(number, what, minimum):
    if isinstance(number, bool) or not np.isfinite(number) or number != int(number) or int(number) < minimum:
        raise MeasurementError(f"{what} must be a whole number of at least {minimum}, got {number!r}")
    return int(number)


def _positive(number, what):
    if isinstance(number, bool) or not np.isfinite(number) or number <= 0:
        raise MeasurementError(f"{what} must be a positive finite number, got {number!r}")
    return float(number)


def _timeline(time, value):
    time = _array(time, "time", 2)
    value = _array(value, "value", 2)
    if time.size != value.size:
        raise MeasurementError(f"time has {time.size} points and the value {value.size}")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return time, value


def output_current(iout, vmid):
    """Current out of IOUT through the ADC load, in amperes."""
    return (np.asarray(iout, dtype=float) - np.asarray(vmid, dtype=float)) / LOAD_RESISTANCE


def samples(time, value, first, period, count):
    """The value at first + k * period, k = 0 .. count - 1, by linear interpolation."""
    time, value = _timeline(time, value)
    period = _positive(period, "period")
    count = _whole(count, "count", 1)
    if not np.isfinite(first):
        raise MeasurementError(f"first sample instant {first!r} is not finite")
    instants = first + period * np.arange(count)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasurementError(f"sample instants {instants[0]:.6g} .. {instants[-1]:.6g} s run outside "
                               f"the record {time[0]:.6g} .. {time[-1]:.6g} s")
    return np.interp(instants, time, value)


# Clock phase

def falling_edges(time, clock):
    """Middle of every falling edge of the clock, taken where it crosses half its swing."""
    time, clock = _timeline(time, clock)
    if np.ptp(clock) == 0:
        raise MeasurementError("the clock never switches")
    level = (clock.max() + clock.min()) / 2
    index = np.nonzero((clock[:-1] >= level) & (clock[1:] < level))[0]
    if index.size == 0:
        raise MeasurementError("the clock has no falling edge")
    fraction = (clock[index] - level) / (clock[index] - clock[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_sample_instants(time, clock, period):
    """The output-phase sample instants (0.45 period after each falling edge) that lie in the record."""
    period = _positive(period, "period")
    edges = falling_edges(time, clock)
    spacing = np.diff(edges) / period
    if np.any(np.abs(spacing - 1) > 0.01):
        raise MeasurementError(f"clock falling edges are {spacing.min():.4g} .. {spacing.max():.4g} periods apart, not 1")
    instants = edges + SAMPLE_DELAY * period
    return instants[instants <= time[-1]]


def check_phase(time, clock, instants, period):
    """Raise unless every instant lies 0.45 period (within 1 %) after a clock falling edge."""
    expected = clock_sample_instants(time, clock, period)
    instants = _array(instants, "sample instants")
    if expected.size == 0:
        raise MeasurementError("the record holds no output-phase sample instant")
    position = np.searchsorted(expected, instants)
    before = expected[np.clip(position - 1, 0, expected.size - 1)]
    after = expected[np.clip(position, 0, expected.size - 1)]
    error = np.minimum(np.abs(instants - before), np.abs(instants - after)) / period
    if np.any(error > 0.01):
        worst = instants[np.argmax(error)]
        raise MeasurementError(f"sample instant {worst:.9g} s is {error.max():.3g} periods off the output phase "
                               f"({SAMPLE_DELAY} period after a clock falling edge)")


# Sine fit, gain and THD

@dataclasses.dataclass(frozen=True)
class SineFit:
    """x[n] = dc + sum over h of amplitude[h] * cos(2 pi h f n + phase[h]), h = 1 the fundamental."""

    dc: float
    amplitude: dict
    phase: dict
    residual_rms: float
    nyquist: frozenset = frozenset()


def _cycles(count, f_over_fs):
    if not 0 < f_over_fs < 0.5:
        raise MeasurementError(f"f/fs = {f_over_fs!r} is not between 0 and 0.5")
    cycles = count * f_over_fs
    if abs(cycles - round(cycles)) > COHERENCE_TOLERANCE:
        raise MeasurementError(f"the record is not coherent: {count} samples hold {cycles:.9g} periods")
    if round(cycles) < 1:
        raise MeasurementError(f"{count} samples hold no whole period at f/fs = {f_over_fs:g}")
    return round(cycles)


def _folded_bin(order, cycles, count):
    bin_index = order * cycles % count
    return min(bin_index, count - bin_index)


def sine_fit(x, f_over_fs, harmonics=1, max_residual=0.1):
    """Least-squares fit of DC and harmonics at a known frequency on a coherent record.

    harmonics is the highest order fitted or a collection of orders that includes 1. The fit raises when
    the residual rms exceeds max_residual times the fundamental's rms, which no working filter output does.
    """
    x = _array(x, "sine fit record", 8)
    count = x.size
    cycles = _cycles(count, float(f_over_fs))
    orders = list(range(1, harmonics + 1)) if isinstance(harmonics, int) else sorted(set(harmonics))
    if not orders or orders[0] != 1:
        raise MeasurementError(f"harmonic orders {orders} must start at the fundamental, 1")

    bins = {}
    for order in orders:
        bin_index = _folded_bin(order, cycles, count)
        clash = [other for other, taken in bins.items() if taken == bin_index]
        if bin_index == 0 or clash:
            onto = "DC" if bin_index == 0 else f"harmonic {clash[0]}"
            raise MeasurementError(f"harmonic {order} folds onto {onto} in this record, so it can't be fitted apart")
        bins[order] = bin_index

    # Design matrix
    angle = 2 * np.pi * float(f_over_fs) * np.arange(count)
    columns, layout = [np.ones(count)], []
    for order in orders:
        columns.append(np.cos(order * angle))
        has_sine = 2 * bins[order] != count
        if has_sine:
            columns.append(np.sin(order * angle))
        layout.append((order, has_sine))
    if count < len(columns) + 2:
        raise MeasurementError(f"{count} samples are too few for {len(columns)} fitted terms")
    if np.ptp(x) == 0:
        raise MeasurementError("the record is constant")

    matrix = np.column_stack(columns)
    solution = np.linalg.lstsq(matrix, x, rcond=None)[0]
    residual_rms = float(np.sqrt(np.mean((x - matrix @ solution) ** 2)))

    amplitude, phase, position = {}, {}, 1
    for order, has_sine in layout:
        cosine = solution[position]
        sine = solution[position + 1] if has_sine else 0.0
        position += 2 if has_sine else 1
        amplitude[order] = float(math.hypot(cosine, sine))
        phase[order] = float(math.atan2(-sine, cosine))

    fundamental_rms = amplitude[1] / math.sqrt(2)
    if not residual_rms <= max_residual * fundamental_rms:
        raise MeasurementError(f"the fit leaves a residual of {residual_rms:.4g} rms against a tone of "
                               f"{fundamental_rms:.4g} rms, so the record is garbled or not a tone at f/fs = {f_over_fs:g}")
    nyquist = frozenset(order for order, has_sine in layout if not has_sine)
    return SineFit(float(solution[0]), amplitude, phase, residual_rms, nyquist)


def gain_db(output_samples, input_amplitude, f_over_fs):
    """Gain in dB of the fitted output tone over the input tone's peak amplitude."""
    input_amplitude = _positive(input_amplitude, "input amplitude")
    return 20 * math.log10(sine_fit(output_samples, f_over_fs).amplitude[1] / input_amplitude)


def thd_dbc(samples, f_over_fs, harmonics=None):
    """Power of harmonics 2 .. harmonics over the fundamental, in dBc.

    By default every harmonic at or below Nyquist is taken. Each harmonic is measured at the bin it
    folds to in the sampled record. One that folds onto DC or the fundamental is left out, because it
    can't be told from the offset or the tone, and one that folds onto an earlier harmonic's bin is
    counted once there.
    """
    x = _array(samples, "THD record", 8)
    cycles = _cycles(x.size, float(f_over_fs))
    highest = (x.size // 2) // cycles if harmonics is None else _whole(harmonics, "highest harmonic", 2)

    orders, taken = [1], {_folded_bin(1, cycles, x.size)}
    for order in range(2, highest + 1):
        bin_index = _folded_bin(order, cycles, x.size)
        if bin_index != 0 and bin_index not in taken:
            orders.append(order)
            taken.add(bin_index)
    if len(orders) == 1:
        raise MeasurementError(f"no harmonic up to {highest} has a bin of its own in this record")

    fit = sine_fit(x, f_over_fs, orders)

    def power(order):
        return fit.amplitude[order] ** 2 * (1 if order in fit.nyquist else 0.5)

    return 10 * math.log10(sum(power(order) for order in orders[1:]) / power(1))


# Step response

def _step(response, minimum, baseline=0.0):
    response = _array(response, "step response", minimum)
    if not np.isfinite(baseline):
        raise MeasurementError(f"step baseline {baseline!r} is not finite")
    return response


def step_final(response):
    """Mean of samples 40 .. 79 after the step."""
    return float(_step(response, 80)[STEP_WINDOW].mean())


def tail_pp(response):
    """Peak-to-peak of samples 40 .. 79 after the step."""
    return float(np.ptp(_step(response, 80)[STEP_WINDOW]))


def _height(response, baseline):
    height = response[STEP_WINDOW].mean() - baseline
    if height == 0:
        raise MeasurementError("the step response never leaves its baseline")
    return height


def settle_cycles(response, baseline, tolerance=0.01):
    """First n after which every sample stays within tolerance of the step height of the final value."""
    response = _step(response, 80, baseline)
    height = _height(response, baseline)
    final = response[STEP_WINDOW].mean()
    outside = np.nonzero(np.abs(response - final) > tolerance * abs(height))[0]
    if outside.size == 0:
        return 0
    if outside[-1] == response.size - 1:
        raise MeasurementError(f"the step response is still outside {tolerance:.0%} at its last sample")
    return int(outside[-1] + 1)


def overshoot(response, baseline):
    """Largest excursion beyond the final value in the step's direction, over the step height."""
    response = _step(response, 80, baseline)
    height = _height(response, baseline)
    final = response[STEP_WINDOW].mean()
    return max(0.0, float(np.max((response - final) / height)))


def half_power_frequency(magnitude, points=4000):
    """First f/fs in (0, 0.5] where magnitude(f/fs) falls to 1/sqrt(2), by root finding."""
    grid = np.linspace(0.5 / points, 0.5, points)
    values = np.array([magnitude(f) for f in grid])
    if not np.all(np.isfinite(values)):
        raise MeasurementError("the frequency response is not finite")
    below = np.nonzero(values < HALF_POWER)[0]
    if below.size == 0:
        raise MeasurementError("the response never falls 3 dB below its DC value")
    upper = grid[below[0]]
    lower = grid[below[0] - 1] if below[0] else 0.0
    return optimize.brentq(lambda f: magnitude(f) - HALF_POWER, lower, upper, xtol=1e-12)


def fs_over_fo(response, baseline):
    """fs/fo of the -3 dB point of the impulse response h[n] = s[n] - s[n-1], s[-1] = baseline."""
    response = _step(response, 60, baseline)
    impulse = np.diff(np.concatenate(([baseline], response)))
    direct = impulse.sum()
    if direct == 0:
        raise MeasurementError("the impulse response has no DC gain")
    index = np.arange(impulse.size)

    def magnitude(f_over_fs):
        return abs(np.sum(impulse * np.exp(-2j * np.pi * f_over_fs * index))) / abs(direct)

    return 1 / half_power_frequency(magnitude)


def settle_time(time, value, start, tolerance=0.01, final_share=0.05):
    """Time after start until value stays within tolerance of its final value (the mean of the
    record's last final_share), measured to the last sample outside the band."""
    time, value = _timeline(time, value)
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"start {start:g} s lies outside the record {time[0]:g}..{time[-1]:g} s")
    tail = time >= time[-1] - final_share * (time[-1] - start)
    final = value[tail].mean()
    if final == 0:
        raise MeasurementError("the final value is 0, so a relative band has no width")
    if np.ptp(value[tail]) > tolerance * abs(final):
        raise MeasurementError("the record ends before the value has settled")
    after = time >= start
    outside = np.flatnonzero(after & (np.abs(value - final) > tolerance * abs(final)))
    return 0.0 if outside.size == 0 else float(time[outside[-1]] - start)
