import re
from pathlib import Path

import numpy as np
import pytest

from receiver import stimulus
from receiver.measure import prbs7

ROOT = Path(__file__).resolve().parent.parent


def waveform(bits=None):
    points = stimulus.prbs_points(stimulus.prbs_bits() if bits is None else bits)
    return np.array([time for time, _ in points]), np.array([value for _, value in points])


def runs(bits):
    changes = [0] + [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]] + [len(bits)]
    return [(first, stop - first, bits[first]) for first, stop in zip(changes[:-1], changes[1:])]


def test_committed_source_is_the_generator_output():
    assert (ROOT / "benches" / "prbs7.inc").read_text() == stimulus.prbs_include()


def test_pattern_is_two_periods_after_the_run_in():
    bits = stimulus.prbs_bits()
    assert len(bits) == stimulus.RUN_IN_BITS + 254
    assert bits[stimulus.RUN_IN_BITS:] == prbs7(127) * 2
    assert bits[:stimulus.RUN_IN_BITS] == prbs7(127)[-stimulus.RUN_IN_BITS:]


def test_starts_at_the_mean_and_swings_20_uapp():
    time, current = waveform()
    assert current[0] == pytest.approx(12e-6)
    assert np.all(time[1:] >= time[:-1])
    assert current[1:].min() == pytest.approx(2e-6)
    assert current[1:].max() == pytest.approx(22e-6)


def test_bits_read_back_at_mid_bit():
    time, current = waveform()
    bits = stimulus.prbs_bits()
    middles = stimulus.LEAD + (np.arange(len(bits)) + 0.5) * stimulus.BIT_PERIOD
    assert list((np.interp(middles, time, current) > 12e-6).astype(int)) == bits


def test_edges_are_100_ps_from_10_to_90_percent():
    time, current = waveform()
    rising = [index for index in range(1, len(time)) if current[index] > current[index - 1] + 15e-6]
    assert rising
    for index in rising:
        ramp = time[index] - time[index - 1]
        assert 0.8 * ramp == pytest.approx(100e-12, rel=1e-3)


def test_source_line_holds_every_point():
    points = stimulus.prbs_points(stimulus.prbs_bits())
    text = stimulus.source_line("ipd", "cathode", "iin", points)
    assert text.startswith("ipd cathode iin pwl(")
    numbers = re.findall(r"[-+]?\d\.\d+e[-+]\d+", text)
    assert len(numbers) == 2 * len(points)


# wander pattern

def test_committed_wander_source_is_the_generator_output():
    assert (ROOT / "benches" / "wander.inc").read_text() == stimulus.wander_include()


def test_wander_source_says_it_is_generated():
    first = stimulus.wander_include().splitlines()[0]
    assert first == "* written by python3 -m receiver.stimulus --wander; do not edit"


def test_wander_pattern_starts_with_the_function_bench_bits():
    bits = stimulus.wander_bits()
    assert bits[:len(stimulus.prbs_bits())] == stimulus.prbs_bits()


def test_wander_pattern_holds_one_run_of_each_symbol():
    long = [run for run in runs(stimulus.wander_bits()) if run[1] > 7]
    ones_first = 8 + 2 * 127 - 7
    zeros_first = ones_first + 72 + stimulus.WANDER_GAP_PERIODS * 127
    assert long == [(ones_first, 72, 1), (zeros_first, 72, 0)]


def test_wander_stretches_are_whole_periods():
    bits = stimulus.wander_bits()
    pattern = prbs7(127)
    gap = 8 + 2 * 127 + 65
    tail = gap + stimulus.WANDER_GAP_PERIODS * 127 + 66
    assert bits[gap:tail - 66] == pattern * stimulus.WANDER_GAP_PERIODS
    assert bits[tail:] == pattern * stimulus.WANDER_TAIL_PERIODS
    assert bits[gap - 72:gap] == [1] * 72
    assert bits[tail - 66:tail + 6] == [0] * 72


def test_wander_levels_edges_and_bits():
    bits = stimulus.wander_bits()
    time, current = waveform(bits)
    assert current[0] == pytest.approx(12e-6)
    assert current[1:].min() == pytest.approx(2e-6)
    assert current[1:].max() == pytest.approx(22e-6)
    middles = stimulus.LEAD + (np.arange(len(bits)) + 0.5) * stimulus.BIT_PERIOD
    assert list((np.interp(middles, time, current) > 12e-6).astype(int)) == bits
    for index in range(1, len(time)):
        if abs(current[index] - current[index - 1]) > 15e-6:
            assert 0.8 * (time[index] - time[index - 1]) == pytest.approx(100e-12, rel=1e-3)


def test_main_writes_either_source(tmp_path):
    output = tmp_path / "source.inc"
    assert stimulus.main(["--wander", "--output", str(output)]) == 0
    assert output.read_text() == stimulus.wander_include()
    assert stimulus.main(["--output", str(output)]) == 0
    assert output.read_text() == stimulus.prbs_include()
