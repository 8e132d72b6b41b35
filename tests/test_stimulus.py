import re
from pathlib import Path

import numpy as np
import pytest

from receiver import stimulus
from receiver.measure import prbs7

ROOT = Path(__file__).resolve().parent.parent


def waveform():
    points = stimulus.prbs_points(stimulus.prbs_bits())
    return np.array([time for time, _ in points]), np.array([value for _, value in points])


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
