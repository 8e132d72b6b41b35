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


def prbs_bits():
    pattern = prbs7(PRBS_PERIOD)
    return pattern[-RUN_IN_BITS:] + pattern * 2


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


def source_line(name, plus, minus, points):
    words = " ".join(f"{time:.4e} {value:.4e}" for time, value in points)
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


def main(arguments=None):
    parser = argparse.ArgumentParser(description="write the PRBS7 photodiode source")
    parser.add_argument("--output", default=str(Path(__file__).resolve().parent.parent / "benches" / "prbs7.inc"))
    options = parser.parse_args(arguments)
    Path(options.output).write_text(prbs_include())
    return 0


if __name__ == "__main__":
    sys.exit(main())
