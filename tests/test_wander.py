import math
import re
from pathlib import Path

import numpy as np
import pytest

from receiver import stimulus, wander
from receiver.measure import MeasureError, prbs7

ROOT = Path(__file__).resolve().parent.parent
PERIOD = stimulus.BIT_PERIOD
SWING = 0.08
EDGE_UI = 0.02


def staircase(levels, start, step=50e-12):
    """A waveform that holds each bit's level flat between short linear edges."""
    knots_t, knots_v = [start - PERIOD], [levels[0]]
    for index, level in enumerate(levels):
        knots_t += [start + (index + EDGE_UI / 2) * PERIOD, start + (index + 1 - EDGE_UI / 2) * PERIOD]
        knots_v += [level, level]
    knots_t.append(start + (len(levels) + 2) * PERIOD)
    knots_v.append(levels[-1])
    t = np.arange(0.0, knots_t[-1], step)
    return t, np.interp(t, knots_t, knots_v)


def drooping_levels(bits, taus, after, swing=SWING, rising=False, settling=0.0):
    """Levels with an exponential droop over each long run and a baseline shift held from its end on.

    taus and after give each run's time constant and shift in the runs' order, and the first bit after
    every change falls short of its level by settling.
    """
    bits = np.asarray(bits)
    sign = np.where(bits == 1, 1.0, -1.0)
    levels = sign * swing
    changed = np.concatenate(([False], bits[1:] != bits[:-1]))
    runs = wander.long_runs(bits, stimulus.RUN_BITS)
    for (first, stop, symbol), tau, shift in zip(runs, taus, after):
        decay = np.exp(-np.arange(stop - first) * PERIOD / tau)
        levels[first:stop] = sign[first] * swing * ((2 - decay) if rising else decay)
        levels[stop:] -= sign[first] * shift
    return levels - changed * sign * settling


def expected_droop(tau, swing=SWING, skipped=0):
    return swing * (math.exp(-skipped * PERIOD / tau) - math.exp(-(stimulus.RUN_BITS - 1) * PERIOD / tau))


def measured(levels, bits, delay=0.3e-9):
    t, v = staircase(levels, delay)
    return wander.wander(t, v, bits, PERIOD, delay)


COMPARED = stimulus.wander_bits()[stimulus.RUN_IN_BITS:]
ONES, ZEROS = wander.long_runs(COMPARED, stimulus.RUN_BITS)


# run finding

def test_long_runs_of_the_wander_pattern():
    assert [ONES[2], ZEROS[2]] == [1, 0]
    assert ONES[1] - ONES[0] == ZEROS[1] - ZEROS[0] == stimulus.RUN_BITS
    assert wander.long_runs(COMPARED, 8) == [ONES, ZEROS]


def test_long_runs_at_the_ends():
    assert wander.long_runs([1, 1, 1, 0, 1, 0, 0, 0], 3) == [(0, 3, 1), (5, 8, 0)]
    assert wander.long_runs([0, 1, 0, 1], 2) == []


def test_long_runs_rejects_garbled_bits():
    for bits in ([], [0, 2, 1], "0101"):
        with pytest.raises(MeasureError):
            wander.long_runs(bits, 3)
    with pytest.raises(MeasureError):
        wander.long_runs([0, 1], 1)


# droop and eye centre

def test_droop_is_positive_toward_the_threshold_for_either_symbol():
    values = np.array([0.08, 0.079, 0.076, 0.077])
    assert wander.droop(values, 1) == pytest.approx(0.004)
    assert wander.droop(-values, 0) == pytest.approx(0.004)
    assert wander.droop(-values, 1) == pytest.approx(0.001)


def test_droop_counts_from_the_furthest_earlier_level():
    assert wander.droop([0.074, 0.08, 0.077, 0.079, 0.075], 1) == pytest.approx(0.005)
    assert wander.droop([-0.08, -0.083, -0.087], 0) == 0.0
    with pytest.raises(MeasureError):
        wander.droop([0.08], 1)


def test_eye_centre_is_the_middle_of_the_symbol_means():
    values = [0.07, -0.09, 0.09, -0.05, 0.08]
    bits = [1, 0, 1, 0, 1]
    assert wander.eye_centres(values, bits, 4) == pytest.approx([0.005, 0.0075])
    assert wander.eye_centres(values, bits, 5) == pytest.approx([0.005])


def test_eye_centre_of_a_period_ignores_the_pattern():
    bits = np.array(prbs7(127) * 3)
    settled = np.concatenate(([False], bits[1:] == bits[:-1]))
    pattern_levels = np.where(bits == 1, 0.08, -0.07) * np.where(settled, 1.0, 0.9)
    centres = wander.eye_centres(pattern_levels, bits, 127)
    assert centres == pytest.approx(np.full(centres.size, centres[0]), abs=1e-15)
    assert wander.eye_centres(pattern_levels + 0.002, bits, 127) - centres == pytest.approx(0.002, abs=1e-15)


def test_eye_centre_rejects_bad_input():
    with pytest.raises(MeasureError):
        wander.eye_centres([0.1, 0.2], [1, 0, 1], 2)
    with pytest.raises(MeasureError):
        wander.eye_centres([0.1, 0.1, -0.1], [1, 1, 0], 2)
    with pytest.raises(MeasureError):
        wander.eye_centres([0.1, -0.1], [1, 0], 3)
    with pytest.raises(MeasureError):
        wander.eye_centres([0.1, -0.1], [1, 0], 1)


# whole pattern

def test_exponential_droop_and_shift_of_both_runs():
    levels = drooping_levels(COMPARED, taus=(1e-6, 0.4e-6), after=(0.003, 0.005))
    runs, opening = measured(levels, COMPARED)
    assert [run.symbol for run in runs] == [1, 0]
    assert runs[0].droop == pytest.approx(expected_droop(1e-6), rel=1e-6)
    assert runs[1].droop == pytest.approx(expected_droop(0.4e-6), rel=1e-6)
    # the second shift is taken against the first, which is still held when the zeros arrive
    assert runs[0].after == pytest.approx(0.003, rel=1e-6)
    assert runs[1].after == pytest.approx(0.005, rel=1e-6)
    assert 0 < opening.phase < 1


def test_shift_after_is_the_largest_excursion_not_the_overshoot():
    levels = drooping_levels(COMPARED, taus=(1e-6, 1e-6), after=(0.0, 0.0))
    for first, stop, symbol in (ONES, ZEROS):
        sign = 1 if symbol else -1
        levels[stop:stop + 500] -= sign * 0.005
        levels[stop + 500:stop + 1000] += sign * 0.001
    runs, _ = measured(levels, COMPARED)
    for run in runs:
        assert run.after == pytest.approx(0.005, rel=1e-6)
        assert run.after_bit < 500


def test_one_stray_bit_moves_the_centre_by_its_share_of_a_symbol_mean():
    levels = drooping_levels(COMPARED, taus=(1e-6, 1e-6), after=(0.0, 0.0))
    stray = ONES[1] + 300
    levels[stray] -= 0.0128
    runs, _ = measured(levels, COMPARED)
    # a period holds 64 ones and 63 zeros
    assert runs[0].after == pytest.approx(0.0128 / 2 / (64 if COMPARED[stray] else 63), rel=1e-6)
    assert runs[1].after == pytest.approx(0.0, abs=1e-12)


def test_a_run_too_near_the_end_fails():
    bits = COMPARED[:ZEROS[1] + 100]
    with pytest.raises(MeasureError, match="on either side"):
        measured(drooping_levels(bits, (1e-6, 1e-6), (0.0, 0.0)), bits)


def test_a_short_first_bit_is_no_droop():
    # the first bit after an edge is 10 mV short, more than the droop, and is left behind
    levels = drooping_levels(COMPARED, taus=(1e-6, 1e-6), after=(0.002, 0.002), settling=0.01)
    runs, _ = measured(levels, COMPARED)
    for run in runs:
        assert run.droop == pytest.approx(expected_droop(1e-6, skipped=1), rel=1e-6)
        assert run.after == pytest.approx(0.002, rel=1e-6)


def test_a_level_that_moves_away_from_the_threshold():
    levels = drooping_levels(COMPARED, taus=(1e-6, 1e-6), after=(-0.002, -0.002), rising=True)
    runs, _ = measured(levels, COMPARED)
    for run in runs:
        assert run.droop == 0.0
        assert run.after == pytest.approx(-0.002, rel=1e-6)


def test_twice_the_swing_gives_twice_the_droop():
    single, _ = measured(drooping_levels(COMPARED, (1e-6, 1e-6), (0.003, 0.003)), COMPARED)
    double, _ = measured(drooping_levels(COMPARED, (1e-6, 1e-6), (0.006, 0.006), swing=2 * SWING), COMPARED)
    for one, two in zip(single, double):
        assert two.droop == pytest.approx(2 * one.droop, rel=1e-6)
        assert two.after == pytest.approx(2 * one.after, rel=1e-6)


def test_no_long_run_fails():
    bits = stimulus.prbs_bits()[stimulus.RUN_IN_BITS:]
    levels = np.where(np.array(bits) == 1, SWING, -SWING)
    with pytest.raises(MeasureError, match="no run"):
        measured(levels, bits)


# post step on a written waveform

def write_waveform(folder, levels_all, delay=0.35e-9, common=0.95, glitches=()):
    start = stimulus.LEAD + delay
    t, v = staircase(levels_all, start)
    for index in glitches:
        middle = (t > start + (index + 0.4) * PERIOD) & (t < start + (index + 0.6) * PERIOD)
        v[middle] = -v[middle]
    np.savetxt(folder / "wander.txt", np.column_stack([t, common + v / 2, t, common - v / 2]), fmt="%.9e")


def full_levels(taus, after):
    bits = stimulus.wander_bits()
    run_in = np.where(np.array(bits[:stimulus.RUN_IN_BITS]) == 1, SWING, -SWING)
    return np.concatenate([run_in, drooping_levels(bits[stimulus.RUN_IN_BITS:], taus, after)])


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


@pytest.mark.parametrize("taus", [(1e-6, 0.5e-6), (0.5e-6, 1e-6)])
def test_post_takes_the_worse_run_in_either_order(run_folder, capsys, taus):
    after = (0.002, 0.004) if taus[0] > taus[1] else (0.004, 0.002)
    write_waveform(run_folder, full_levels(taus, after))
    assert wander.main() == 0
    printed = figures(capsys.readouterr().out)
    assert printed["wander_mv"] == pytest.approx(expected_droop(0.5e-6) * 1e3, rel=1e-3)
    assert printed["after_mv"] == pytest.approx(4.0, rel=1e-3)
    assert printed["bit_errors"] == 0
    assert printed["bits_compared"] == len(COMPARED)


def test_post_counts_bits_that_droop_through_the_threshold(run_folder, capsys):
    levels = full_levels((1e-6, 1e-6), (0.0, 0.0))
    first, stop = ONES[0] + stimulus.RUN_IN_BITS, ONES[1] + stimulus.RUN_IN_BITS
    # from SWING to -SWING with a 10 ns time constant, so bits 7 on of the run are below zero
    levels[first:stop] = SWING * (2 * np.exp(-np.arange(stop - first) * PERIOD / 10e-9) - 1)
    write_waveform(run_folder, levels)
    assert wander.main() == 0
    printed = figures(capsys.readouterr().out)
    assert printed["bit_errors"] == stimulus.RUN_BITS - 7
    assert printed["wander_mv"] == pytest.approx(2 * SWING * (1 - math.exp(-7.1)) * 1e3, rel=1e-3)


def test_post_counts_errors_at_the_eye_best_phase_not_at_mid_bit(run_folder, capsys):
    # a wrong level across mid-bit on three bits closes the eye there but not at its best phase
    write_waveform(run_folder, full_levels((1e-6, 1e-6), (0.0, 0.0)), glitches=(300, 2000, 4000))
    assert wander.main() == 0
    printed = figures(capsys.readouterr().out)
    assert printed["bit_errors"] == 0


def test_missing_waveform_fails(run_folder, capsys):
    assert wander.main() == 1
    assert "was not written" in capsys.readouterr().err


def test_garbled_waveform_fails(run_folder, capsys):
    (run_folder / "wander.txt").write_text("0 0.9 0 0.9\n1e-9 0.9 1e-9 oops\n")
    assert wander.main() == 1
    assert "garbled" in capsys.readouterr().err


def test_short_waveform_fails(run_folder):
    write_waveform(run_folder, full_levels((1e-6, 1e-6), (0.0, 0.0))[:3000])
    assert wander.main() == 1


# deck

def transient(path):
    text = (ROOT / path).read_text()
    options = re.findall(r"(?im)^\.options\s+(.*)$", text)
    tran = re.findall(r"(?im)^tran\s+(.*)$", text)
    assert len(options) == 1 and len(tran) == 1, path
    return options[0].split(), tran[0].split()


def seconds(word):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)


def test_deck_keeps_the_prbs_step_and_options():
    wander_options, wander_tran = transient("benches/wander.sp")
    prbs_options, prbs_tran = transient("benches/prbs.cir")
    assert wander_options == prbs_options
    assert [seconds(wander_tran[0])] + [seconds(word) for word in wander_tran[2:]] == \
        [seconds(prbs_tran[0])] + [seconds(word) for word in prbs_tran[2:]]


def test_deck_runs_past_the_last_bit():
    _, tran = transient("benches/wander.sp")
    last = stimulus.LEAD + len(stimulus.wander_bits()) * PERIOD
    assert seconds(tran[1]) == pytest.approx(last + 1e-9)


def test_deck_reads_the_wander_source_and_writes_the_outputs():
    text = (ROOT / "benches" / "wander.sp").read_text()
    assert ".include benches/wander.inc" in text
    assert re.search(r"(?m)^save v\(outp\) v\(outn\)$", text)
    assert re.search(r"(?m)^wrdata wander\.txt v\(outp\) v\(outn\)$", text)
    assert re.search(r"(?m)^\.param code=8 ", text)
