import numpy as np
import pytest

from receiver import bench2, stimulus
from receiver.measure import prbs7
from receiver.sim import SimError


def test_lane_b_runs_half_a_period_and_0_37_ui_behind():
    pattern = prbs7(127)
    bits_b = bench2.lane_bits("b")
    assert bench2.lane_bits("a")[8:] == pattern
    assert bits_b[8:] == pattern[63:] + pattern[:63]
    assert bits_b[:8] == bits_b[-8:]
    assert bench2.lane_lead("b") - bench2.lane_lead("a") == pytest.approx(0.87e-9)
    # half a period and 0.37 UI, whichever way it is counted
    assert (63 + 0.87) == pytest.approx(127 / 2 + 0.37)


def test_aggressor_swings_100_uapp_above_the_floor():
    points = bench2.data_points("a", 100e-6)
    values = [value for _, value in points]
    assert min(values) == pytest.approx(2e-6)
    assert max(values) == pytest.approx(102e-6)
    assert values[0] == pytest.approx(52e-6)


def test_source_line_keeps_picoseconds_at_30_us():
    points = [(0.0, 1e-6), (30e-6, 1e-6), (30e-6 + 62.5e-12, 2e-6), (30e-6 + 1e-9, 2e-6)]
    text = bench2.source_line("ipd_a", "vdd_a", "iin_a", points)
    words = " ".join(line[1:] for line in text.splitlines()[1:-1]).split()
    times = [float(word) for word in words[::2]]
    assert times == pytest.approx([time for time, _ in points], abs=1e-15)
    assert np.all(np.diff(times) > 0)


@pytest.mark.parametrize("points", [[(0.0, 0.0), (1e-9, 0.0), (1e-9, 1.0)], [(0.0, 0.0), (2e-9, 0.0), (1e-9, 1.0)]])
def test_source_line_refuses_times_that_do_not_rise(points):
    with pytest.raises(SimError):
        bench2.source_line("ipd_a", "vdd_a", "iin_a", points)


def test_switch_windows_lie_about_each_edge_and_the_mean_between():
    windows = bench2.switch_windows()
    assert windows[0] < bench2.EN_B_RISE < windows[0] + 0.2e-6
    assert windows[-1] < bench2.EN_B_FALL < windows[-1] + 0.2e-6
    # the last rise window lies past the middle of the ramp, where its current changes fastest
    assert windows[bench2.RISE_WINDOWS - 1] > bench2.EN_B_RISE + 1.0e-6
    points = bench2.switch_points()
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    assert np.all(np.diff(times) > 0)
    for start, after in zip(windows, windows[1:]):
        gap = (times > bench2.data_end("a", 1, start) + 1e-9) & (times < after - 1e-9)
        assert np.allclose(values[gap], stimulus.MEAN)


def test_beyond_share_of_a_normal_law():
    assert bench2.beyond_share(0.0, 1.0, 1.959964) == pytest.approx(0.05, rel=1e-4)
    assert bench2.beyond_share(0.0, 0.5, 1.959964) == pytest.approx(9.0e-5, rel=0.02)
    # a shifted law, in both directions, loses most past its own side
    right = bench2.beyond_share(0.5, 0.25, 0.8)
    assert right == pytest.approx(0.5 * __import__("math").erfc(1.2 / 2 ** 0.5), rel=1e-6)
    assert bench2.beyond_share(-0.5, 0.25, 0.8) == pytest.approx(right)


@pytest.mark.parametrize("arguments", [(0.0, 0.0, 0.8), (0.0, -1.0, 0.8), (0.0, 1.0, 0.0), (float("nan"), 1.0, 0.8),
                                       (None, 1.0, 0.8), ("0", 1.0, 0.8)])
def test_beyond_share_refuses_bad_input(arguments):
    with pytest.raises(SimError):
        bench2.beyond_share(*arguments)
