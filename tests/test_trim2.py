import math

import pytest

from receiver.trim import (
    LANE_SPLIT_DB,
    TARGET_DBOHM,
    WINDOW_DB,
    TrimError,
    table_from_law,
    trim,
    trim_two_lanes,
)

LAW = table_from_law()


def part(gain_dbohm):
    gain_ohm = 10 ** (gain_dbohm / 20)
    return lambda amplitude_a: amplitude_a * gain_ohm


def readings(low, high):
    values = {5e-6: low, 10e-6: high}
    return lambda amplitude_a: values[amplitude_a]


def nearest_by_hand(correction_db):
    return min(range(16), key=lambda code: abs(LAW[code] - correction_db))


def test_the_constants():
    assert LANE_SPLIT_DB == 0.8
    assert WINDOW_DB == 1.5
    assert TARGET_DBOHM == 78.0


# equal lanes

@pytest.mark.parametrize("tenth", range(-28, 37))
def test_equal_lanes_take_the_code_of_one_lane(tenth):
    gain = TARGET_DBOHM - tenth / 10
    single = trim(part(gain), table=LAW)
    both = trim_two_lanes(part(gain), part(gain), table=LAW)
    assert both.code == single.code
    assert both.predicted_a_dbohm == both.predicted_b_dbohm == pytest.approx(single.predicted_dbohm)


def test_equal_lanes_known_answer():
    result = trim_two_lanes(part(76.0), part(76.0), table=LAW)
    # +2 dB lies between code 12 (+1.743) and code 13 (+2.240), nearer 13
    assert result.code == 13
    assert result.gain_a_dbohm == pytest.approx(76.0, abs=1e-9)
    assert result.gain_b_dbohm == pytest.approx(76.0, abs=1e-9)
    assert result.predicted_a_dbohm == pytest.approx(76.0 + LAW[13])
    assert result.reading_low_a_v == pytest.approx(5e-6 * 10 ** 3.8)
    assert result.reading_high_b_v == pytest.approx(10e-6 * 10 ** 3.8)


# lanes apart

def test_lanes_apart_are_centred_on_their_mean():
    gain_a, gain_b = 77.0, 76.4
    # the worse lane is smallest when the mean lands nearest the target
    expected = nearest_by_hand(TARGET_DBOHM - (gain_a + gain_b) / 2)
    assert expected == 11
    assert trim(part(gain_a), table=LAW).code == 10
    assert trim(part(gain_b), table=LAW).code == 12

    result = trim_two_lanes(part(gain_a), part(gain_b), table=LAW)
    assert result.code == expected
    assert result.gain_a_dbohm == pytest.approx(gain_a, abs=1e-9)
    assert result.gain_b_dbohm == pytest.approx(gain_b, abs=1e-9)
    assert result.predicted_a_dbohm - TARGET_DBOHM == pytest.approx(+0.2734, abs=1e-3)
    assert result.predicted_b_dbohm - TARGET_DBOHM == pytest.approx(-0.3266, abs=1e-3)


@pytest.mark.parametrize(
    "gain_a, gain_b, code, error_a, error_b",
    [
        # upward end: +3.2 dB and +2.5 dB, code 15 would leave lane b 0.83 dB high
        (74.8, 75.5, 14, -0.4339, +0.2661),
        # downward end: code 2 would leave lane a 0.505 dB high, code 1 leaves lane b 0.4995 dB low
        (80.6, 79.9, 1, +0.2005, -0.4995),
    ],
)
def test_lanes_at_the_ends_of_the_span(gain_a, gain_b, code, error_a, error_b):
    result = trim_two_lanes(part(gain_a), part(gain_b), table=LAW)
    assert result.code == code
    assert result.predicted_a_dbohm - TARGET_DBOHM == pytest.approx(error_a, abs=1e-3)
    assert result.predicted_b_dbohm - TARGET_DBOHM == pytest.approx(error_b, abs=1e-3)
    assert result.predicted_a_dbohm == pytest.approx(gain_a + LAW[code])
    assert result.predicted_b_dbohm == pytest.approx(gain_b + LAW[code])


def test_lane_beyond_the_single_span_is_kept_within_the_window():
    # trim() refuses 74.3 dBOhm, but code 15 leaves both lanes within 0.4 dB of the target
    with pytest.raises(TrimError, match="beyond the table's span"):
        trim(part(74.3), table=LAW)
    result = trim_two_lanes(part(74.3), part(75.0), table=LAW)
    assert result.code == 15
    assert result.predicted_a_dbohm - TARGET_DBOHM == pytest.approx(-0.3734, abs=1e-3)
    assert result.predicted_b_dbohm - TARGET_DBOHM == pytest.approx(+0.3266, abs=1e-3)


# split between the lanes

@pytest.mark.parametrize("gain_a, gain_b", [(78.4, 77.59), (77.59, 78.4)])
def test_lanes_too_far_apart_are_refused(gain_a, gain_b):
    with pytest.raises(TrimError) as error:
        trim_two_lanes(part(gain_a), part(gain_b), table=LAW)
    message = str(error.value)
    assert "0.810 dB apart" in message
    assert f"{gain_a:.2f} dBOhm (a)" in message
    assert f"{gain_b:.2f} dBOhm (b)" in message


@pytest.mark.parametrize("gain_a, gain_b", [(78.4, 77.61), (77.61, 78.4)])
def test_lanes_just_inside_the_split_are_accepted(gain_a, gain_b):
    result = trim_two_lanes(part(gain_a), part(gain_b), table=LAW)
    # mean 78.005 dBOhm stays at code 8
    assert result.code == 8
    assert result.predicted_a_dbohm == pytest.approx(gain_a)
    assert result.predicted_b_dbohm == pytest.approx(gain_b)


# window

@pytest.mark.parametrize(
    "gain_a, gain_b, figures",
    [
        (73.0, 73.5, "code 15 leaves 1.67 dB"),
        (73.5, 73.0, "code 15 leaves 1.67 dB"),
        (83.0, 82.4, "code 0 leaves 2.31 dB"),
    ],
)
def test_lanes_beyond_the_span_are_refused(gain_a, gain_b, figures):
    with pytest.raises(TrimError) as error:
        trim_two_lanes(part(gain_a), part(gain_b), table=LAW)
    message = str(error.value)
    assert figures in message
    assert f"{abs(gain_a - gain_b):.3f} dB apart" in message
    assert f"{gain_a:.2f} dBOhm (a)" in message and f"{gain_b:.2f} dBOhm (b)" in message
    assert "within 1.5 dB of 78 dBOhm" in message


# bad readings

GOOD = (0.0397, 0.0794)


@pytest.mark.parametrize("lane", ["a", "b"])
@pytest.mark.parametrize(
    "low, high, message",
    [
        (None, 0.0794, "reading at 5 uA is missing"),
        (0.0397, None, "reading at 10 uA is missing"),
        ("0.0397", 0.0794, "reading at 5 uA is not a number"),
        (0.0397, "79.4 mV", "reading at 10 uA is not a number"),
        (True, 0.0794, "reading at 5 uA is not a number"),
        (math.nan, 0.0794, "reading at 5 uA is not finite"),
        (0.0397, math.inf, "reading at 10 uA is not finite"),
        (-0.0397, 0.0794, "reading at 5 uA is not positive"),
        (0.0397, 0.0, "reading at 10 uA is not positive"),
        (0.0397, 0.794, "ratio of 20.000"),
        (0.0397, 0.0596, "ratio of 1.501"),
    ],
)
def test_bad_readings_name_their_lane(lane, low, high, message):
    bad = readings(low, high)
    good = readings(*GOOD)
    measure_a, measure_b = (bad, good) if lane == "a" else (good, bad)
    with pytest.raises(TrimError, match=f"^lane {lane}: .*{message}"):
        trim_two_lanes(measure_a, measure_b, table=LAW)


def test_both_lanes_bad_names_lane_a_first():
    with pytest.raises(TrimError, match="^lane a: reading at 5 uA is missing"):
        trim_two_lanes(readings(None, 0.0794), readings(0.0397, None), table=LAW)


def test_table_argument_is_checked():
    with pytest.raises(TrimError, match="15 entries"):
        trim_two_lanes(part(78.0), part(78.0), table=LAW[:15])


# lane names

@pytest.mark.parametrize(
    "gain_a, gain_b",
    [(77.0, 76.4), (74.8, 75.5), (80.6, 79.9), (78.4, 77.61), (76.13, 76.9), (79.05, 78.3), (75.0, 74.3)],
)
def test_code_does_not_depend_on_the_lane_names(gain_a, gain_b):
    forward = trim_two_lanes(part(gain_a), part(gain_b), table=LAW)
    backward = trim_two_lanes(part(gain_b), part(gain_a), table=LAW)
    assert forward.code == backward.code
    assert forward.predicted_a_dbohm == pytest.approx(backward.predicted_b_dbohm)
    assert forward.predicted_b_dbohm == pytest.approx(backward.predicted_a_dbohm)


def test_default_table_is_the_shipped_file():
    assert trim_two_lanes(part(77.0), part(76.4)).code == 11
