import argparse
import sys
from pathlib import Path

from receiver.measure import prbs7

BIT_PERIOD = 1e-9
EDGE = 125e-12
MEAN = 12e-6
SWING = 20e-6
LEAD = 20e-9
PRBS_PERIOD = 127
COMPARED_BITS = 2 * PRBS_PERIOD
# the pattern's tail is sent ahead of the compared bits to fill the chain
RUN_IN_BITS = 8
RUN_BITS = 72
# the baseline moves furthest 0.3 to 0.5 us after a run and takes about 3 us to come back
WANDER_GAP_PERIODS = 24
WANDER_TAIL_PERIODS = 8


def prbs_bits():
    pattern = prbs7(PRBS_PERIOD)
    return pattern[-RUN_IN_BITS:] + pattern * 2


def wander_bits():
    """The function bench's bits, RUN_BITS ones, WANDER_GAP_PERIODS periods, RUN_BITS zeros and WANDER_TAIL_PERIODS periods.

    A period ends in seven ones and starts with six zeros, which count toward the runs, so each run is exactly
    RUN_BITS long between two changes.
    """
    pattern = prbs7(PRBS_PERIOD)
    closing_ones = pattern[::-1].index(0)
    opening_zeros = pattern.index(1)
    return (prbs_bits() + [1] * (RUN_BITS - closing_ones) + pattern * WANDER_GAP_PERIODS
            + [0] * (RUN_BITS - opening_zeros) + pattern * WANDER_TAIL_PERIODS)


def prbs_points(bits, mean=MEAN, swing=SWING, lead=LEAD, bit_period=BIT_PERIOD, edge=EDGE):
    """PWL corners of an NRZ current that starts at its mean; a linear ramp of 125 ps is 100 ps from 10 to 90%."""
    low, high = mean - swing / 2, mean + swing / 2
    points = [(0.0, mean)]
    level = mean
    for index, bit in enumerate(bits):
        start = lead + index * bit_period
        target = high if bit else low
        if target != level:
            points.append((start - edge / 2, level))
            points.append((start + edge / 2, target))
            level = target
    points.append((lead + len(bits) * bit_period, level))
    return points


def source_line(name, plus, minus, points, time_digits=4, value_digits=4):
    words = " ".join(f"{time:.{time_digits}e} {value:.{value_digits}e}" for time, value in points)
    lines = [f"{name} {plus} {minus} pwl("]
    chunk = []
    for pair in words.split(" "):
        chunk.append(pair)
        if len(chunk) == 8:
            lines.append("+ " + " ".join(chunk))
            chunk = []
    if chunk:
        lines.append("+ " + " ".join(chunk))
    lines.append("+ )")
    return "\n".join(lines)


def prbs_include():
    bits = prbs_bits()
    return "\n".join([
        "* written by python3 -m receiver.stimulus; do not edit",
        f"* PRBS7 at 1 Gb/s, {RUN_IN_BITS} run-in bits then two periods, 20 uApp on a 12 uA mean, 100 ps edges",
        f".param prbs_lead={LEAD:g} prbs_bits={len(bits)} prbs_run_in={RUN_IN_BITS}",
        source_line("ipd", "cathode", "iin", prbs_points(bits)),
        "",
    ])


def wander_include():
    bits = wander_bits()
    return "\n".join([
        "* written by python3 -m receiver.stimulus --wander; do not edit",
        f"* PRBS7 at 1 Gb/s, {RUN_IN_BITS} run-in bits and two periods, then runs of {RUN_BITS} ones and {RUN_BITS} "
        f"zeros {WANDER_GAP_PERIODS} periods apart and {WANDER_TAIL_PERIODS} periods, 20 uApp on a 12 uA mean, "
        "100 ps edges",
        f".param wander_lead={LEAD:g} wander_bits={len(bits)} wander_run_in={RUN_IN_BITS}",
        source_line("ipd", "cathode", "iin", prbs_points(bits)),
        "",
    ])


def main(arguments=None):
    benches = Path(__file__).resolve().parent.parent / "benches"
    parser = argparse.ArgumentParser(description="write the PRBS7 photodiode source")
    parser.add_argument("--wander", action="store_true", help="write the long-run source of the wander bench")
    parser.add_argument("--output")
    options = parser.parse_args(arguments)
    if options.wander:
        text, output = wander_include(), benches / "wander.inc"
    else:
        text, output = prbs_include(), benches / "prbs7.inc"
    Path(options.output or output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
