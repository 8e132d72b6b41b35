import math
import numbers
from dataclasses import dataclass

import numpy as np

CUTOFF_DB = 3.0
EYE_PHASES = 100
ALIGN_STEPS = 100
ALIGN_MIN_BITS = 16
ALIGN_MIN_CORRELATION = 0.5
ALIGN_PLATEAU = 0.01


class MeasureError(ValueError):
    pass


class NeverSettles(MeasureError):
    pass


@dataclass(frozen=True)
class Eye:
    height: float
    width: float
    phase: float


# input checks

def _vector(values, name, complex_values=False):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=complex if complex_values else float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a NaN or infinite value")
    return array


def _series(x, y, x_name, y_name, complex_values=False, minimum=2):
    x = _vector(x, x_name)
    y = _vector(y, y_name, complex_values)
    if x.size != y.size:
        raise MeasureError(f"{x_name} has {x.size} points and {y_name} has {y.size}")
    if x.size < minimum:
        raise MeasureError(f"{x_name} has {x.size} points, at least {minimum} are needed")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{x_name} is not strictly increasing")
    return x, y


def _scalar(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite: {value!r}")
    if positive and value <= 0:
        raise MeasureError(f"{name} must be positive, got {value:g}")
    return value


def _frequencies(f, y, y_name, complex_values):
    f, y = _series(f, y, "f", y_name, complex_values)
    if f[0] <= 0:
        raise MeasureError("frequencies must be positive")
    return f, y


def check_bits(bits):
    if bits is None:
        raise MeasureError("bits is missing")
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError("bits must be a non-empty list of 0 and 1")
    if array.dtype.kind not in "biuf" or not np.all((array == 0) | (array == 1)):
        raise MeasureError("bits must hold only 0 and 1")
    return array.astype(int)


def _covered(times, t, what):
    slack = 1e-9 * (t[-1] - t[0])
    if times.min() < t[0] - slack or times.max() > t[-1] + slack:
        raise MeasureError(
            f"{what} needs the waveform from {times.min():.6g} s to {times.max():.6g} s, "
            f"it spans {t[0]:.6g} s to {t[-1]:.6g} s"
        )


# amplitude

def amplitude(t, v, freq):
    t, v = _series(t, v, "t", "v")
    freq = _scalar(freq, "freq", positive=True)

    periods = math.floor((t[-1] - t[0]) * freq + 1e-6)
    if periods < 1:
        raise MeasureError(f"record of {t[-1] - t[0]:.4g} s is shorter than one period at {freq:.4g} Hz")

    # uniform grid over the last whole periods
    span = periods / freq
    start = max(t[-1] - span, t[0])
    points = int(min(max(np.count_nonzero(t >= start), 64 * periods), 1 << 20))
    grid = start + span * np.arange(points) / points
    samples = np.interp(grid, t, v)

    phasor = np.exp(-2j * np.pi * periods * np.arange(points) / points)
    return float(2 * abs(np.dot(samples, phasor)) / points)


# frequency response

def _response_db(f, h, f_ref):
    f, h = _frequencies(f, h, "h", complex_values=True)
    f_ref = _scalar(f_ref, "f_ref", positive=True)
    if not f[0] <= f_ref <= f[-1]:
        raise MeasureError(f"f_ref {f_ref:.4g} Hz is outside the sweep {f[0]:.4g} to {f[-1]:.4g} Hz")

    log_f = np.log10(f)
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(np.abs(h))
    reference = float(np.interp(math.log10(f_ref), log_f, level))
    if not math.isfinite(reference):
        raise MeasureError(f"response is zero at f_ref {f_ref:.4g} Hz")
    return f, log_f, level, f_ref, reference


def _log_crossing(inside, outside, target):
    (x_in, y_in), (x_out, y_out) = inside, outside
    fraction = (y_in - target) / (y_in - y_out)
    return float(10 ** (x_in + fraction * (x_out - x_in)))


def bandwidth(f, h, f_ref):
    f, log_f, level, f_ref, reference = _response_db(f, h, f_ref)
    target = reference - CUTOFF_DB

    for index in np.flatnonzero(f > f_ref):
        if level[index] <= target:
            if f[index - 1] <= f_ref:
                inside = (math.log10(f_ref), reference)
            else:
                inside = (log_f[index - 1], level[index - 1])
            return _log_crossing(inside, (log_f[index], level[index]), target)
    raise MeasureError(f"response never falls {CUTOFF_DB:g} dB below its level at {f_ref:.4g} Hz above that frequency")


def low_cutoff(f, h, f_ref):
    f, log_f, level, f_ref, reference = _response_db(f, h, f_ref)
    target = reference - CUTOFF_DB

    for index in np.flatnonzero(f < f_ref)[::-1]:
        if level[index] <= target:
            if f[index + 1] >= f_ref:
                inside = (math.log10(f_ref), reference)
            else:
                inside = (log_f[index + 1], level[index + 1])
            return _log_crossing(inside, (log_f[index], level[index]), target)
    raise MeasureError(f"response never falls {CUTOFF_DB:g} dB below its level at {f_ref:.4g} Hz below that frequency")


# noise

def integrated_noise(f, density, f_low, f_high):
    f, density = _frequencies(f, density, "density", complex_values=False)
    if np.any(density < 0):
        raise MeasureError("density holds a negative value")
    f_low = _scalar(f_low, "f_low", positive=True)
    f_high = _scalar(f_high, "f_high", positive=True)
    if f_low >= f_high:
        raise MeasureError(f"f_low {f_low:.4g} Hz is not below f_high {f_high:.4g} Hz")

    # allow a relative 1e-9 at the ends, because a sweep printed with fewer digits can land a hair inside them
    tolerance = 1e-9
    if f_low < f[0] * (1 - tolerance) or f_high > f[-1] * (1 + tolerance):
        raise MeasureError(
            f"range {f_low:.4g} to {f_high:.4g} Hz is not covered by the sweep {f[0]:.4g} to {f[-1]:.4g} Hz"
        )
    f_low = max(f_low, f[0])
    f_high = min(f_high, f[-1])

    power = density ** 2
    inside = (f > f_low) & (f < f_high)
    x = np.concatenate(([f_low], f[inside], [f_high]))
    y = np.concatenate(([np.interp(f_low, f, power)], power[inside], [np.interp(f_high, f, power)]))
    return float(math.sqrt(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2))


# loop stability

def phase_margin(f, loop_gain):
    if loop_gain is not None and np.asarray(loop_gain).dtype.kind in "biuf":
        raise MeasureError("loop_gain must be complex, a magnitude alone has no phase")
    f, gain = _frequencies(f, loop_gain, "loop_gain", complex_values=True)

    # catch a return ratio taken with the wrong sign before it reads as a large margin
    if abs(np.angle(gain[0])) > math.pi / 2:
        raise MeasureError(
            f"loop gain has a phase of {math.degrees(np.angle(gain[0])):.0f} degrees at {f[0]:.4g} Hz, "
            "expected near 0 for T = -v_returned/v_injected"
        )

    with np.errstate(divide="ignore"):
        level = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    margins = []
    for index in np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0)):
        fraction = level[index] / (level[index] - level[index + 1])
        crossing = phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append(180 + crossing)
    if not margins:
        raise MeasureError("loop gain magnitude never crosses 1 downward")
    return float(min(margins))


def double_injection(voltage_ratio, current_ratio):
    """Loop gain T = (Tv Ti - 1) / (Tv + Ti + 2) from one voltage and one current injection at one point.

    Tv = -v_returned / v_forward under the voltage injection, Ti = -i_returned / i_forward under the
    current injection, with i_forward flowing from the injection node into the loop input and
    i_returned from the driving side into the node.
    """
    tv = _vector(voltage_ratio, "voltage_ratio", complex_values=True)
    ti = _vector(current_ratio, "current_ratio", complex_values=True)
    if tv.shape != ti.shape:
        raise MeasureError(f"voltage_ratio has {tv.size} points and current_ratio {ti.size}")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("Tv + Ti + 2 is zero, the two injections do not describe one loop")
    return (tv * ti - 1) / denominator


def peaking_db(f, h):
    """Rise of |h| above its level at the lowest frequency, in dB; zero for a response that only falls."""
    f, h = _frequencies(f, h, "h", complex_values=True)
    magnitude = np.abs(h)
    if magnitude[0] == 0:
        raise MeasureError(f"response is zero at {f[0]:.4g} Hz")
    return float(max(0.0, 20 * math.log10(magnitude.max() / magnitude[0])))


# data pattern

def prbs7(n_bits, seed=0x7F):
    if isinstance(n_bits, bool) or not isinstance(n_bits, numbers.Integral) or n_bits < 1:
        raise MeasureError(f"n_bits must be a positive integer, got {n_bits!r}")
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral) or not 1 <= seed <= 0x7F:
        raise MeasureError(f"seed must be a non-zero 7-bit integer, got {seed!r}")

    state = int(seed)
    sequence = []
    for _ in range(n_bits):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        sequence.append(bit)
    return sequence


# eye and errors

def eye(t, v, bits, bit_period, t_start):
    t, v = _series(t, v, "t", "v")
    bits = check_bits(bits)
    bit_period = _scalar(bit_period, "bit_period", positive=True)
    t_start = _scalar(t_start, "t_start")
    ones = bits == 1
    if ones.all() or not ones.any():
        raise MeasureError("the eye needs both ones and zeros among the bits")

    phases = np.arange(EYE_PHASES) / EYE_PHASES
    times = t_start + (np.arange(bits.size)[:, None] + phases[None, :]) * bit_period
    _covered(times, t, f"eye over {bits.size} bits")
    samples = np.interp(times, t, v)

    opening = samples[ones].min(axis=0) - samples[~ones].max(axis=0)
    best = int(np.argmax(opening))
    height = float(opening[best])

    # open run around the best phase, wrapping at the UI edge
    is_open = opening > 0
    if not is_open[best]:
        run = 0
    elif is_open.all():
        run = EYE_PHASES
    else:
        run = 1
        for direction in (1, -1):
            step = direction
            while is_open[(best + step) % EYE_PHASES]:
                run += 1
                step += direction
    return Eye(height=height, width=run / EYE_PHASES, phase=best / EYE_PHASES)


def bit_errors(t, v, bits, bit_period, t_start, threshold=0.0):
    t, v = _series(t, v, "t", "v")
    bits = check_bits(bits)
    bit_period = _scalar(bit_period, "bit_period", positive=True)
    t_start = _scalar(t_start, "t_start")
    threshold = _scalar(threshold, "threshold")

    times = t_start + (np.arange(bits.size) + 0.5) * bit_period
    _covered(times, t, f"sampling {bits.size} bits")
    received = np.interp(times, t, v) > threshold
    return int(np.count_nonzero(received != (bits == 1))), int(bits.size)


def align(t, v, bits, bit_period, t_first, max_delay_bits=4):
    t, v = _series(t, v, "t", "v")
    bits = check_bits(bits)
    bit_period = _scalar(bit_period, "bit_period", positive=True)
    t_first = _scalar(t_first, "t_first")
    if isinstance(max_delay_bits, bool) or not isinstance(max_delay_bits, numbers.Integral) or max_delay_bits < 0:
        raise MeasureError(f"max_delay_bits must be a non-negative integer, got {max_delay_bits!r}")
    if t_first < t[0]:
        raise MeasureError(f"t_first {t_first:.6g} s is before the waveform starts at {t[0]:.6g} s")

    # candidate delays in bits, wide enough to hold the whole plateau of a delay near either end
    delays = np.arange(-ALIGN_STEPS // 2, (max_delay_bits + 1) * ALIGN_STEPS + ALIGN_STEPS // 2) / ALIGN_STEPS
    count = min(bits.size, math.floor((t[-1] - t_first) / bit_period - delays[-1] - 0.5) + 1)
    if count < ALIGN_MIN_BITS:
        raise MeasureError(
            f"waveform holds {max(count, 0)} bits after a delay of {delays[-1]:g} bits, "
            f"at least {ALIGN_MIN_BITS} are needed"
        )
    sent = bits[:count] - bits[:count].mean()
    if not sent.any():
        raise MeasureError("the sent bits are all equal, a delay can't be found")

    times = t_first + (np.arange(count)[None, :] + delays[:, None] + 0.5) * bit_period
    samples = np.interp(times, t, v)
    samples -= samples.mean(axis=1, keepdims=True)
    norm = np.sqrt(np.sum(samples ** 2, axis=1) * np.sum(sent ** 2))
    correlation = np.divide(samples @ sent, norm, out=np.zeros_like(norm), where=norm > 0)

    best = int(np.argmax(correlation))
    if correlation[best] <= ALIGN_MIN_CORRELATION:
        raise MeasureError(
            f"no delay up to {max_delay_bits} bits correlates with the sent bits "
            f"(best {correlation[best]:.2f}, {ALIGN_MIN_CORRELATION} needed)"
        )

    # centre of the flat top, where every delay samples inside the eye
    floor = correlation[best] - ALIGN_PLATEAU
    first = last = best
    while first > 0 and correlation[first - 1] >= floor:
        first -= 1
    while last < delays.size - 1 and correlation[last + 1] >= floor:
        last += 1
    return float(t_first + (delays[first] + delays[last]) / 2 * bit_period)


# start-up

def settle_time(t, v, reference, band, t_from, t_to):
    """Time after t_from from which v stays within band of reference up to t_to; an error if it never does."""
    t, v = _series(t, v, "t", "v")
    reference = _scalar(reference, "reference")
    band = _scalar(band, "band", positive=True)
    t_from = _scalar(t_from, "t_from")
    t_to = _scalar(t_to, "t_to")
    if not t[0] <= t_from < t_to <= t[-1]:
        raise MeasureError(f"window {t_from:.4g} to {t_to:.4g} s is not inside the record")

    inside = (t >= t_from) & (t <= t_to)
    times, values = t[inside], v[inside]
    outside = np.abs(values - reference) > band
    if outside[-1]:
        raise NeverSettles(f"never settles: {values[-1]:.4g} at {t_to:.4g} s is outside {reference:.4g} +- {band:.4g}")
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    return float(times[last + 1] - t_from)


# two lanes

def difference_pp(t_first, v_first, t_second, v_second, t_from, t_to):
    """Peak-to-peak of the second waveform less the first, on the second's time points from t_from to t_to."""
    t_first, v_first = _series(t_first, v_first, "t_first", "v_first")
    t_second, v_second = _series(t_second, v_second, "t_second", "v_second")
    t_from = _scalar(t_from, "t_from")
    t_to = _scalar(t_to, "t_to")
    if t_to <= t_from:
        raise MeasureError(f"window {t_from:.4g} to {t_to:.4g} s is empty")
    for t, name in ((t_first, "first"), (t_second, "second")):
        if t_from < t[0] or t_to > t[-1]:
            raise MeasureError(f"window {t_from:.4g} to {t_to:.4g} s is not inside the {name} record "
                               f"({t[0]:.4g} to {t[-1]:.4g} s)")
    inside = (t_second >= t_from) & (t_second <= t_to)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("the window holds fewer than 2 points")
    difference = v_second[inside] - np.interp(t_second[inside], t_first, v_first)
    return float(difference.max() - difference.min())


def peak(f, magnitude, f_low, f_high):
    """Largest magnitude from f_low to f_high and its frequency."""
    f, magnitude = _frequencies(f, magnitude, "magnitude", False)
    f_low = _scalar(f_low, "f_low", positive=True)
    f_high = _scalar(f_high, "f_high", positive=True)
    if not f[0] <= f_low < f_high <= f[-1]:
        raise MeasureError(f"band {f_low:.4g} to {f_high:.4g} Hz is not inside the sweep "
                           f"({f[0]:.4g} to {f[-1]:.4g} Hz)")
    inside = (f >= f_low) & (f <= f_high)
    index = int(np.argmax(np.where(inside, magnitude, -np.inf)))
    return float(magnitude[index]), float(f[index])


# corner selection

def worst(values, pick):
    if pick not in ("min", "max"):
        raise MeasureError(f"pick must be 'min' or 'max', got {pick!r}")
    if values is None:
        raise MeasureError("values is missing")
    values = list(values)
    if not values:
        raise MeasureError("values is empty")
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or math.isnan(value):
            raise MeasureError(f"value {index} is not a number: {value!r}")

    choose = min if pick == "min" else max
    index = choose(range(len(values)), key=lambda position: values[position])
    return float(values[index]), index
