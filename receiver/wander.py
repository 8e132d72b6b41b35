import sys
from dataclasses import dataclass

import numpy as np

from receiver import measure, stimulus
from receiver.measure import MeasureError
from receiver.sim import SimError, figure, read_columns


@dataclass(frozen=True)
class Run:
    symbol: int
    first: int
    stop: int
    droop: float
    after: float
    after_bit: int


def long_runs(bits, length):
    """(first, stop, symbol) of every run of at least length equal bits."""
    bits = measure.check_bits(bits)
    if isinstance(length, bool) or not isinstance(length, int) or length < 2:
        raise MeasureError(f"run length must be an integer of 2 or more, got {length!r}")
    changes = np.flatnonzero(np.diff(bits)) + 1
    starts = np.concatenate(([0], changes))
    stops = np.concatenate((changes, [bits.size]))
    return [(int(first), int(stop), int(bits[first])) for first, stop in zip(starts, stops) if stop - first >= length]


def levels(t, v, bits, bit_period, t_first):
    """Each bit's level at the best phase of the eye over all of them, and that eye."""
    opening = measure.eye(t, v, bits, bit_period, t_first)
    times = t_first + (np.arange(len(bits)) + opening.phase) * bit_period
    return np.interp(times, np.asarray(t, dtype=float), np.asarray(v, dtype=float)), opening


def droop(values, symbol):
    """Largest fall toward the threshold from the furthest level reached earlier in the run."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError("a run needs two levels or more")
    away = values if symbol else -values
    return float(np.max(np.maximum.accumulate(away) - away))


def eye_centres(values, bits, window):
    """Middle between the mean one and the mean zero of each run of window consecutive bits."""
    values = np.asarray(values, dtype=float)
    bits = measure.check_bits(bits)
    if values.shape != bits.shape:
        raise MeasureError(f"{values.size} levels for {bits.size} bits")
    if isinstance(window, bool) or not isinstance(window, int) or window < 2:
        raise MeasureError(f"window must be an integer of 2 or more, got {window!r}")
    if bits.size < window:
        raise MeasureError(f"{bits.size} bits are fewer than a window of {window}")
    kernel = np.ones(window)
    ones = np.convolve(bits, kernel, mode="valid")
    if np.any(ones == 0) or np.any(ones == window):
        raise MeasureError(f"a window of {window} bits holds only one symbol")
    one_sum = np.convolve(values * bits, kernel, mode="valid")
    zero_sum = np.convolve(values * (1 - bits), kernel, mode="valid")
    return (one_sum / ones + zero_sum / (window - ones)) / 2


def wander(t, v, bits, bit_period, t_first, length=stimulus.RUN_BITS, window=stimulus.PRBS_PERIOD):
    """Droop of every run of at least length bits, and the largest shift of the eye centre after it.

    The eye centre is taken over windows of one pattern period. Each holds every bit of the period once with
    the same neighbours, so the pattern's intersymbol interference is alike in all of them. The shift after a
    run is the largest of the windows that follow it, against the window just ahead of it, and is positive
    when the centre has moved the way the run drooped, which takes margin from the run's own symbol.
    """
    bits = measure.check_bits(bits)
    runs = long_runs(bits, length)
    if not runs:
        raise MeasureError(f"the bits hold no run of {length} equal bits")
    values, opening = levels(t, v, bits, bit_period, t_first)

    results = []
    for index, (first, stop, symbol) in enumerate(runs):
        previous = runs[index - 1][1] if index else 0
        following = runs[index + 1][0] if index + 1 < len(runs) else bits.size
        if first - previous < window or following - stop < window:
            raise MeasureError(f"the run from bit {first} needs {window} bits on either side before another run")
        ahead = eye_centres(values[first - window:first], bits[first - window:first], window)[0]
        centres = eye_centres(values[stop:following], bits[stop:following], window) - ahead
        largest = int(np.argmax(np.abs(centres)))
        results.append(Run(symbol=symbol, first=first, stop=stop, droop=droop(values[first:stop], symbol),
                           after=float(-centres[largest] if symbol else centres[largest]),
                           after_bit=largest + window // 2))
    return results, opening


def post():
    time, (outp, outn) = read_columns("wander.txt", 2)
    differential = outp - outn
    bits = stimulus.wander_bits()
    period = stimulus.BIT_PERIOD

    # the pattern opens with the function bench's own bits, so it is aligned on them
    start = measure.align(time, differential, stimulus.prbs_bits(), period, stimulus.LEAD)
    compared = bits[stimulus.RUN_IN_BITS:]
    first = start + stimulus.RUN_IN_BITS * period
    runs, opening = wander(time, differential, compared, period, first)

    # bit_errors samples at mid-bit, so its start is moved to put that sample at the eye's best phase
    errors, count = measure.bit_errors(time, differential, compared, period, first + (opening.phase - 0.5) * period)

    print(f"# eye over {count} bits: {opening.height * 1e3:.1f} mV, {opening.width:.2f} UI, phase {opening.phase:.2f}")
    for run in runs:
        print(f"# {run.stop - run.first} {'ones' if run.symbol else 'zeros'} from bit {run.first}: "
              f"droop {run.droop * 1e3:.2f} mV, eye centre {run.after * 1e3:.2f} mV at {run.after_bit} bits after")
    figure("wander_mv", measure.worst([run.droop * 1e3 for run in runs], "max")[0])
    figure("after_mv", measure.worst([run.after * 1e3 for run in runs], "max")[0])
    figure("bit_errors", errors)
    figure("bits_compared", count)


def main():
    try:
        post()
    except (SimError, MeasureError) as error:
        print(f"wander: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
