import math

import pytest

from receiver import drift
from receiver.sim import SimError

TESTER = drift.condition_name(*drift.TESTER)
ENDS = [drift.condition_name(*end) for end in drift.ENDS]


def row(reference, *ends):
    return {TESTER: reference, **dict(zip(ENDS, ends))}


# dB difference

def test_drift_is_the_ratio_in_db():
    assert drift.drift_db(1000.0, 1000.0) == 0.0
    assert drift.drift_db(1000.0, 2000.0) == pytest.approx(20 * math.log10(2))
    assert drift.drift_db(1000.0, 900.0) == pytest.approx(-0.9151, abs=1e-4)


@pytest.mark.parametrize("value", [None, 0.0, -5.0, math.nan, math.inf])
def test_a_bad_gain_fails(value):
    with pytest.raises(SimError):
        drift.drift_db(1000.0, value)
    with pytest.raises(SimError):
        drift.drift_db(value, 1000.0)


# table

def test_every_end_is_taken_against_the_tester_condition():
    table = drift.drifts({"tt_typ": row(1000.0, 1000.0, 1100.0, 900.0, 1000.0)})
    assert table["tt_typ"][ENDS[0]] == 0.0
    assert table["tt_typ"][ENDS[1]] == pytest.approx(0.8279, abs=1e-4)
    assert table["tt_typ"][ENDS[2]] == pytest.approx(-0.9151, abs=1e-4)


def test_a_missing_end_fails():
    gains = row(1000.0, 1000.0, 1000.0, 1000.0, 1000.0)
    del gains[ENDS[3]]
    with pytest.raises(SimError, match=ENDS[3]):
        drift.drifts({"ss_bcs": gains})


def test_a_missing_tester_value_fails():
    gains = row(1000.0, 1000.0, 1000.0, 1000.0, 1000.0)
    del gains[TESTER]
    with pytest.raises(SimError):
        drift.drifts({"ss_bcs": gains})


# worst drift

def test_the_worst_is_a_falling_gain_when_it_falls_most():
    table = drift.drifts({"tt_typ": row(1000.0, 1050.0, 1000.0, 1000.0, 1000.0),
                          "ss_bcs": row(1000.0, 1000.0, 900.0, 1000.0, 1000.0)})
    part, end, value = drift.worst(table)
    assert (part, end) == ("ss_bcs", ENDS[1])
    assert value < 0


def test_the_worst_is_a_rising_gain_when_it_rises_most():
    table = drift.drifts({"tt_typ": row(1000.0, 1000.0, 1000.0, 1000.0, 1150.0),
                          "ss_bcs": row(1000.0, 950.0, 1000.0, 1000.0, 1000.0)})
    part, end, value = drift.worst(table)
    assert (part, end) == ("tt_typ", ENDS[3])
    assert value > 0


def test_no_drift_fails():
    with pytest.raises(SimError):
        drift.worst({})


# conditions

def test_every_part_has_its_own_resistor_and_capacitor_corner():
    corner = drift.corner("ss", "bcs", 1.14, 0)
    assert (corner["process"], corner["res"], corner["cap"], corner["vdd"], corner["temp"]) == ("ss", "bcs", "bcs", 1.14, 0)
    assert len({drift.part_name(*part) for part in drift.PARTS}) == 7
