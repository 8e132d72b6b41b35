import math
import subprocess
import sys
from pathlib import Path

import pytest

from receiver.trim import (
    TARGET_DBOHM,
    TrimError,
    load_table,
    spread_codes,
    table_error_db,
    table_from_law,
    trim,
)

ROOT = Path(__file__).resolve().parents[1]
LAW = table_from_law()


def part(gain_dbohm, offset_v=0.0):
    gain_ohm = 10 ** (gain_dbohm / 20)
    return lambda amplitude_a: amplitude_a * gain_ohm + offset_v


def readings(low, high):
    values = {5e-6: low, 10e-6: high}
    return lambda amplitude_a: values[amplitude_a]


def half_step_toward_target(table, code, error_db):
    if error_db > 0:
        neighbour = max(code - 1, 0)
        lower, upper = neighbour, max(code, 1)
    else:
        neighbour = min(code + 1, 15)
        lower, upper = min(code, 14), neighbour
    return (table[upper] - table[lower]) / 2


# table

def test_law_table_ends_and_steps():
    rf = [1 / (1 + (15 - code) / 15) for code in range(16)]
    assert rf[15] == pytest.approx(2 * rf[0])
    assert LAW[8] == 0.0
    assert LAW[0] == pytest.approx(20 * math.log10(22 / 30))
    assert LAW[15] == pytest.approx(20 * math.log10(22 / 15))
    steps = [upper - lower for lower, upper in zip(LAW, LAW[1:])]
    assert min(steps) == pytest.approx(0.2945, abs=1e-3)
    assert max(steps) == pytest.approx(0.5606, abs=1e-3)


def test_shipped_table_is_the_law():
    assert load_table() == pytest.approx(LAW, abs=1e-4)


def test_shipped_table_matches_its_generator():
    printed = subprocess.run(
        [sys.executable, "-m", "receiver.trim", "--table"],
        cwd=ROOT, capture_output=True, text=True, check=True,
    ).stdout
    assert printed == (ROOT / "receiver" / "trim_table.csv").read_text()
    assert printed.splitlines()[0] == "# written by python3 -m receiver.trim --table"
    assert printed.splitlines()[1] == "code,relative_db"


@pytest.mark.parametrize(
    "rows, message",
    [
        ([f"{code},{code * 0.4:.4f}" for code in range(15)], "15 entries"),
        ([f"{code},{code * 0.4:.4f}" for code in range(17)], "17 entries"),
        ([f"{code},{'n/a' if code == 3 else code * 0.4}" for code in range(16)], "cannot parse"),
        ([f"{code},{code * 0.4}" for code in range(16) if code != 5] + ["5,2.0"], "code 6 found"),
        ([f"{code},{-code * 0.4}" for code in range(16)], "not increasing"),
        ([f"{code},{0.4 if code == 9 else code * 0.4}" for code in range(16)], "not increasing at code 9"),
        ([f"{code},{'nan' if code == 2 else code * 0.4}" for code in range(16)], "not a finite number"),
    ],
)
def test_broken_table_file_raises(tmp_path, rows, message):
    path = tmp_path / "table.csv"
    path.write_text("# test table\ncode,relative_db\n" + "\n".join(rows) + "\n")
    with pytest.raises(TrimError, match=message):
        load_table(path)


def test_table_without_header_raises(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("\n".join(f"{code},{code * 0.4}" for code in range(16)) + "\n")
    with pytest.raises(TrimError, match="header"):
        load_table(path)


def test_missing_table_file_raises(tmp_path):
    with pytest.raises(TrimError, match="cannot read"):
        load_table(tmp_path / "absent.csv")


def test_table_argument_is_checked():
    with pytest.raises(TrimError, match="15 entries"):
        trim(part(TARGET_DBOHM), table=LAW[:15])
    with pytest.raises(TrimError, match="not a finite number"):
        trim(part(TARGET_DBOHM), table=LAW[:15] + ["3.3"])


# known answers

def test_part_on_target_stays_at_code_8():
    result = trim(part(78.0), table=LAW)
    assert result.code == 8
    assert result.gain_dbohm == pytest.approx(78.0, abs=1e-9)
    assert result.predicted_dbohm == pytest.approx(78.0, abs=1e-9)
    assert result.reading_low_v == pytest.approx(5e-6 * 10 ** 3.9)
    assert result.reading_high_v == pytest.approx(10e-6 * 10 ** 3.9)


def test_gain_comes_from_the_difference_of_readings():
    result = trim(part(78.0, offset_v=0.5e-3), table=LAW)
    assert result.gain_dbohm == pytest.approx(78.0, abs=1e-9)
    assert result.code == 8


@pytest.mark.parametrize(
    "offset_db, code",
    [
        (-2.5, 13),
        (-3.0, 14),
        (-3.3, 15),
        (+2.5, 1),
        (+2.8, 0),
        (+1.0, 5),
        (-1.0, 10),
    ],
)
def test_parts_off_target_move_toward_the_ends(offset_db, code):
    result = trim(part(78.0 + offset_db), table=LAW)
    assert result.code == code
    assert result.predicted_dbohm == pytest.approx(78.0 + offset_db + LAW[code])
    error = result.predicted_dbohm - TARGET_DBOHM
    assert abs(error) <= half_step_toward_target(LAW, code, error)


@pytest.mark.parametrize("code", range(16))
def test_every_code_is_reached(code):
    result = trim(part(TARGET_DBOHM - LAW[code]), table=LAW)
    assert result.code == code
    assert result.predicted_dbohm == pytest.approx(TARGET_DBOHM)


def test_default_table_is_the_shipped_file():
    assert trim(part(75.5)).code == trim(part(75.5), table=LAW).code == 13


def test_law_tester_ends_within_half_a_step():
    conductance_main = 1 / 1600.0
    conductance_lsb = conductance_main / 15
    rf = [1 / (conductance_main + (15 - code) * conductance_lsb) for code in range(16)]

    for tenth in range(-28, 37):
        gain_code8 = 10 ** ((TARGET_DBOHM - tenth / 10) / 20)
        result = trim(lambda amplitude_a: amplitude_a * gain_code8 + 0.2e-3)

        trimmed = 20 * math.log10(gain_code8 * rf[result.code] / rf[8])
        error = trimmed - TARGET_DBOHM
        assert trimmed == pytest.approx(result.predicted_dbohm, abs=1e-3)
        assert abs(error) <= half_step_toward_target(LAW, result.code, error) + 1e-3


# bad readings

@pytest.mark.parametrize(
    "low, high, message",
    [
        (None, 0.0794, "reading at 5 uA is missing"),
        (0.0397, None, "reading at 10 uA is missing"),
        ("0.0397", 0.0794, "reading at 5 uA is not a number"),
        (0.0397, "79.4 mV", "reading at 10 uA is not a number"),
        (float("nan"), 0.0794, "reading at 5 uA is not finite"),
        (0.0397, float("inf"), "reading at 10 uA is not finite"),
        (True, 0.0794, "reading at 5 uA is not a number"),
        (-0.0397, 0.0794, "reading at 5 uA is not positive"),
        (0.0397, -0.0794, "reading at 10 uA is not positive"),
        (0.0, 0.0794, "reading at 5 uA is not positive"),
        (0.0397, 0.0, "reading at 10 uA is not positive"),
        (0.0397, 0.794, "ratio of 20.000"),
        (0.397, 0.0794, "ratio of 0.200"),
        (0.0397, 0.0596, "ratio of 1.501"),
        (0.0397, 0.0840, "ratio of 2.116"),
    ],
)
def test_bad_readings_raise(low, high, message):
    with pytest.raises(TrimError, match=message):
        trim(readings(low, high), table=LAW)


def test_ratio_inside_tolerance_is_accepted():
    assert trim(readings(0.0397, 0.0397 * 2.09), table=LAW).code in range(16)
    assert trim(readings(0.0397, 0.0397 * 1.91), table=LAW).code in range(16)


@pytest.mark.parametrize("gain_dbohm", [80.9, 85.0, 74.3, 70.0])
def test_correction_beyond_the_span_raises(gain_dbohm):
    with pytest.raises(TrimError, match="beyond the table's span of -2.84 to \\+3.61 dB"):
        trim(part(gain_dbohm), table=LAW)


def test_trim_error_is_a_value_error():
    assert issubclass(TrimError, ValueError)


# measured table against the shipped steps

def bits_reversed(code):
    return int(f"{code:04b}"[::-1], 2)


def test_table_error_of_a_part_on_the_law_is_zero():
    error, _ = table_error_db([78.0 + value for value in LAW], LAW)
    assert error == pytest.approx(0.0, abs=1e-12)


def test_table_error_finds_one_code_off():
    measured = [78.0 + value for value in LAW]
    measured[3] += 0.3
    assert table_error_db(measured, LAW) == (pytest.approx(0.3), 3)


def test_table_error_is_relative_to_code_8():
    measured = [78.0 + value for value in LAW]
    measured[8] += 0.3
    error, code = table_error_db(measured, LAW)
    assert error == pytest.approx(-0.3)
    assert code != 8


@pytest.mark.parametrize("first, second", [((3, 0.2), (12, -0.4)), ((3, -0.4), (12, 0.2))])
def test_table_error_picks_the_largest_of_either_sign(first, second):
    measured = [78.0 + value for value in LAW]
    for code, offset in (first, second):
        measured[code] += offset
    error, code = table_error_db(measured, LAW)
    assert abs(error) == pytest.approx(0.4)
    assert code == (first[0] if abs(first[1]) > abs(second[1]) else second[0])


def test_table_error_of_a_part_with_its_bits_reversed():
    measured = [78.0 + LAW[bits_reversed(code)] for code in range(16)]
    error, _ = table_error_db(measured, LAW)
    assert abs(error) > 2.0


@pytest.mark.parametrize("measured, message", [
    (None, "missing"),
    ([78.0] * 15, "15 entries"),
    ([78.0] * 15 + ["x"], "not a finite number"),
    ([78.0] * 15 + [math.nan], "not a finite number"),
])
def test_table_error_rejects_a_bad_measurement(measured, message):
    with pytest.raises(TrimError, match=message):
        table_error_db(measured, LAW)


# codes of the mismatch spread

def test_spread_codes_of_a_centred_part():
    assert spread_codes(78.0, 0.0) == (8, 8)
    assert spread_codes(78.0, 1.6) == (4, 12)


def test_spread_codes_follow_the_measured_gain():
    # the steps are 0.3 dB at the low codes and 0.55 dB at the high ones, so a part 1 dB high
    # reaches code 0 from 80.6 dBOhm and code 9 from 77.4
    assert spread_codes(79.0, 1.6) == (0, 9)
    assert spread_codes(77.0, 1.6) == (6, 14)


def test_spread_codes_stay_within_the_sixteen_codes():
    assert spread_codes(75.0, 1.6) == (11, 15)
    assert spread_codes(81.5, 1.6) == (0, 3)


def test_spread_codes_refuse_garbled_input():
    for gain in (None, "78", float("nan"), True):
        with pytest.raises(TrimError):
            spread_codes(gain, 1.6)
    for spread in (-0.1, float("inf"), None):
        with pytest.raises(TrimError):
            spread_codes(78.0, spread)
