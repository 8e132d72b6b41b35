import argparse
import math
import numbers
import sys
from dataclasses import dataclass
from pathlib import Path

TARGET_DBOHM = 78.0
CODE_COUNT = 16
NOMINAL_CODE = 8

AMPLITUDE_LOW_A = 5e-6
AMPLITUDE_HIGH_A = 10e-6
RATIO_TOLERANCE = 0.1

# two lanes on one trim word
LANE_SPLIT_DB = 0.8
WINDOW_DB = 1.5

# one sigma of the untrimmed gain's mismatch at a corner, 0.55 dB, set from the model bench's 40 seeds
# (0.53 dB), which read low: 120 seeds give 0.71 dB
GAIN_SIGMA_DB = 0.55

TABLE_PATH = Path(__file__).with_name("trim_table.csv")
TABLE_HEADER = "code,relative_db"
TABLE_COMMENT = "# written by python3 -m receiver.trim --table"


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class TrimResult:
    code: int
    gain_dbohm: float
    predicted_dbohm: float
    reading_low_v: float
    reading_high_v: float


@dataclass(frozen=True)
class TwoLaneTrim:
    code: int
    gain_a_dbohm: float
    gain_b_dbohm: float
    predicted_a_dbohm: float
    predicted_b_dbohm: float
    reading_low_a_v: float
    reading_high_a_v: float
    reading_low_b_v: float
    reading_high_b_v: float


def table_from_law():
    conductance_main = 1.0
    conductance_lsb = conductance_main / 15
    rf = [1 / (conductance_main + (15 - code) * conductance_lsb) for code in range(CODE_COUNT)]
    return [20 * math.log10(value / rf[NOMINAL_CODE]) for value in rf]


def _sixteen_numbers(values, source):
    if values is None:
        raise TrimError(f"{source} is missing")
    values = list(values)
    if len(values) != CODE_COUNT:
        raise TrimError(f"{source}: {len(values)} entries, expected {CODE_COUNT} (codes 0 to 15)")
    for code, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise TrimError(f"{source}: entry for code {code} is not a finite number: {value!r}")
    return values


def check_table(values, source="table"):
    values = _sixteen_numbers(values, source)
    for code in range(1, CODE_COUNT):
        if values[code] <= values[code - 1]:
            raise TrimError(
                f"{source}: not increasing at code {code} "
                f"({values[code - 1]:.4f} dB then {values[code]:.4f} dB)"
            )
    return [float(value) for value in values]


def load_table(path=None):
    path = TABLE_PATH if path is None else Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TrimError(f"cannot read trim table {path}: {error.strerror or error}") from error

    lines = [
        (number, line.strip())
        for number, line in enumerate(text.splitlines(), start=1)
        if line.strip() and not line.lstrip().startswith("#")
    ]
    if not lines or lines[0][1].replace(" ", "") != TABLE_HEADER:
        raise TrimError(f"{path}: the header must be '{TABLE_HEADER}'")

    values = []
    for number, line in lines[1:]:
        fields = [field.strip() for field in line.split(",")]
        try:
            if len(fields) != 2:
                raise ValueError
            code = int(fields[0])
            value = float(fields[1])
        except ValueError:
            raise TrimError(f"{path}, line {number}: cannot parse {line!r} as code,relative_db") from None
        if code != len(values):
            raise TrimError(f"{path}, line {number}: code {code} found where code {len(values)} was expected")
        values.append(value)

    return check_table(values, str(path))


def table_error_db(measured_dbohm, table=None):
    """Largest difference of a measured 16-code gain table, taken relative to code 8, from the shipped steps.

    Returns the difference in dB, signed, and its code.
    """
    table = load_table() if table is None else check_table(table, "table argument")
    measured = _sixteen_numbers(measured_dbohm, "the measured table")
    errors = [(measured[code] - measured[NOMINAL_CODE]) - (table[code] - table[NOMINAL_CODE])
              for code in range(CODE_COUNT)]
    code = max(range(CODE_COUNT), key=lambda index: abs(errors[index]))
    return errors[code], code


def _reading(value, amplitude_a, prefix=""):
    label = f"{prefix}reading at {amplitude_a * 1e6:g} uA"
    if value is None:
        raise TrimError(f"{label} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"{label} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"{label} is not finite: {value!r}")
    if value <= 0:
        raise TrimError(f"{label} is not positive: {value:g} V")
    return value


def _gain(measure, lane=None):
    """Gain at code 8 in dBOhm, the slope of the two readings, and the readings themselves."""
    prefix = "" if lane is None else f"lane {lane}: "
    low = _reading(measure(AMPLITUDE_LOW_A), AMPLITUDE_LOW_A, prefix)
    high = _reading(measure(AMPLITUDE_HIGH_A), AMPLITUDE_HIGH_A, prefix)

    # a unit slip or a clipped output shows up as a ratio away from the drive ratio
    expected = AMPLITUDE_HIGH_A / AMPLITUDE_LOW_A
    ratio = high / low
    if abs(ratio - expected) > RATIO_TOLERANCE:
        raise TrimError(
            f"{prefix}readings of {low:.4g} V and {high:.4g} V have a ratio of {ratio:.3f}, "
            f"outside {expected:g} +- {RATIO_TOLERANCE:g} (unit slip or clipped output)"
        )

    gain_ohm = (high - low) / (AMPLITUDE_HIGH_A - AMPLITUDE_LOW_A)
    return 20 * math.log10(gain_ohm), low, high


def trim(measure, table=None):
    table = load_table() if table is None else check_table(table)
    gain_dbohm, low, high = _gain(measure)

    # span of the table
    nominal = table[NOMINAL_CODE]
    lowest = table[0] - nominal - (table[1] - table[0]) / 2
    highest = table[-1] - nominal + (table[-1] - table[-2]) / 2
    correction = TARGET_DBOHM - gain_dbohm
    if not lowest <= correction <= highest:
        raise TrimError(
            f"measured gain {gain_dbohm:.2f} dBOhm needs a correction of {correction:+.2f} dB, "
            f"beyond the table's span of {lowest:+.2f} to {highest:+.2f} dB"
        )

    code = nearest_code(gain_dbohm, table)
    return TrimResult(code, gain_dbohm, gain_dbohm + table[code] - nominal, low, high)


def trim_two_lanes(measure_a, measure_b, table=None):
    """Shared code of a two-lane part, read with both lanes enabled. The code keeps the worse lane's predicted
    error smallest, the lower code on a tie."""
    table = load_table() if table is None else check_table(table)
    gain_a, low_a, high_a = _gain(measure_a, "a")
    gain_b, low_b, high_b = _gain(measure_b, "b")

    split = abs(gain_a - gain_b)
    if split > LANE_SPLIT_DB:
        raise TrimError(
            f"lane gains of {gain_a:.2f} dBOhm (a) and {gain_b:.2f} dBOhm (b) at code {NOMINAL_CODE} are "
            f"{split:.3f} dB apart, more than the {LANE_SPLIT_DB:g} dB one trim word can serve"
        )

    nominal = table[NOMINAL_CODE]

    def worse_error(code):
        return max(abs(gain + table[code] - nominal - TARGET_DBOHM) for gain in (gain_a, gain_b))

    code = min(range(CODE_COUNT), key=worse_error)
    if worse_error(code) > WINDOW_DB:
        raise TrimError(
            f"lane gains of {gain_a:.2f} dBOhm (a) and {gain_b:.2f} dBOhm (b), {split:.3f} dB apart, "
            f"have no code within {WINDOW_DB:g} dB of {TARGET_DBOHM:g} dBOhm on both lanes "
            f"(code {code} leaves {worse_error(code):.2f} dB on the worse lane)"
        )

    return TwoLaneTrim(code, gain_a, gain_b, gain_a + table[code] - nominal, gain_b + table[code] - nominal,
                       low_a, high_a, low_b, high_b)


def nearest_code(gain_dbohm, table):
    """The code whose predicted gain, the code-8 gain moved by the table's steps, lies nearest the target."""
    nominal = table[NOMINAL_CODE]
    return min(range(CODE_COUNT), key=lambda index: abs(gain_dbohm + table[index] - nominal - TARGET_DBOHM))


def spread_codes(gain_dbohm, spread_db, table=None):
    """Lowest and highest code that the procedure picks for parts whose gain at code 8 lies up to spread_db
    above and below gain_dbohm, kept within the 16 codes."""
    table = load_table() if table is None else check_table(table)
    if isinstance(gain_dbohm, bool) or not isinstance(gain_dbohm, numbers.Real) or not math.isfinite(gain_dbohm):
        raise TrimError(f"gain is not a finite number: {gain_dbohm!r}")
    if isinstance(spread_db, bool) or not isinstance(spread_db, numbers.Real) or not 0 <= spread_db < 10:
        raise TrimError(f"spread must lie from 0 to 10 dB: {spread_db!r}")
    return nearest_code(gain_dbohm + spread_db, table), nearest_code(gain_dbohm - spread_db, table)


def format_table(values):
    rows = [TABLE_COMMENT, TABLE_HEADER]
    rows += [f"{code},{value:.4f}" for code, value in enumerate(values)]
    return "\n".join(rows) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m receiver.trim")
    parser.add_argument("--table", action="store_true", help="print the relative-step table of the trim law as CSV")
    options = parser.parse_args(arguments)
    if not options.table:
        parser.error("nothing to do; use --table")
    sys.stdout.write(format_table(table_from_law()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
