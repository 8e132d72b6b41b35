import numpy as np
import pytest

from receiver.measure import MeasureError, difference_pp, peak


def waveform(start, stop, points, shape):
    t = np.linspace(start, stop, points)
    return t, shape(t)


# difference of two runs

def test_difference_of_a_sine_riding_on_the_same_signal():
    signal = lambda t: 0.1 * np.sign(np.sin(2 * np.pi * 50e6 * t))
    t_quiet, v_quiet = waveform(0, 200e-9, 4001, signal)
    # the second run has its own uneven time points
    t_loud = np.sort(np.concatenate([np.linspace(0, 200e-9, 3001), [17.3e-9, 101.7e-9]]))
    v_loud = signal(t_loud) + 2e-3 * np.sin(2 * np.pi * 30e6 * t_loud)
    assert difference_pp(t_quiet, v_quiet, t_loud, v_loud, 20e-9, 180e-9) == pytest.approx(4e-3, rel=0.02)


def test_difference_sees_only_the_window():
    t, quiet = waveform(0, 100e-9, 1001, lambda t: 0 * t)
    loud = np.where(t < 50e-9, 5e-3, 0.0) + 1e-3 * np.sin(2 * np.pi * 40e6 * t)
    assert difference_pp(t, quiet, t, loud, 60e-9, 100e-9) == pytest.approx(2e-3, rel=0.02)
    assert difference_pp(t, quiet, t, loud, 0, 100e-9) == pytest.approx(7e-3, rel=0.02)


def test_difference_is_the_same_in_either_order():
    t, first = waveform(0, 100e-9, 1001, lambda t: 3e-3 * np.sin(2 * np.pi * 20e6 * t))
    second = 1e-3 * np.cos(2 * np.pi * 20e6 * t)
    forward = difference_pp(t, first, t, second, 0, 100e-9)
    backward = difference_pp(t, second, t, first, 0, 100e-9)
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx(2 * np.sqrt(10) * 1e-3, rel=0.01)


@pytest.mark.parametrize("window", [(-1e-9, 50e-9), (10e-9, 101e-9), (50e-9, 50e-9), (60e-9, 40e-9)])
def test_difference_window_outside_or_empty_fails(window):
    t, v = waveform(0, 100e-9, 101, lambda t: 0 * t)
    with pytest.raises(MeasureError):
        difference_pp(t, v, t, v, *window)


@pytest.mark.parametrize("broken", [None, "garbled", [0.0, float("nan"), 0.0], [0.0, 1.0]])
def test_difference_of_a_missing_or_garbled_run_fails(broken):
    t, v = waveform(0, 100e-9, 3, lambda t: 0 * t)
    with pytest.raises(MeasureError):
        difference_pp(t, v, t, broken, 0, 100e-9)
    with pytest.raises(MeasureError):
        difference_pp(t, broken, t, v, 0, 100e-9)


# peak of a supply impedance

def series_rlc(f, resistance, inductance, capacitance):
    omega = 2j * np.pi * f
    return np.abs(1 / (1 / (omega * inductance) + 1 / (resistance + 1 / (omega * capacitance))))


def test_peak_of_a_damped_tank():
    f = np.logspace(6, 10, 801)
    z = series_rlc(f, 1.0, 1.4e-9, 100e-12)
    value, frequency = peak(f, z, 1e6, 1e9)
    assert frequency == pytest.approx(1 / (2 * np.pi * np.sqrt(1.4e-9 * 100e-12)), rel=0.05)
    assert value == pytest.approx(z.max(), rel=1e-6)
    assert value > 2.5


def test_peak_keeps_to_its_band():
    f = np.logspace(6, 10, 401)
    magnitude = np.where(f > 2e9, 10.0, 1.0) + np.where((f > 9e7) & (f < 1.1e8), 2.0, 0.0)
    value, frequency = peak(f, magnitude, 1e6, 1e9)
    assert value == pytest.approx(3.0)
    assert 9e7 < frequency < 1.1e8


def test_peak_picks_the_larger_of_two_in_either_order():
    f = np.logspace(6, 9, 301)
    first = np.where(np.isclose(f, f[50]), 2.0, 0.0) + np.where(np.isclose(f, f[200]), 3.0, 0.0)
    second = np.where(np.isclose(f, f[50]), 3.0, 0.0) + np.where(np.isclose(f, f[200]), 2.0, 0.0)
    assert peak(f, first, 1e6, 1e9) == (pytest.approx(3.0), pytest.approx(f[200]))
    assert peak(f, second, 1e6, 1e9) == (pytest.approx(3.0), pytest.approx(f[50]))


@pytest.mark.parametrize("band", [(1e5, 1e9), (1e6, 2e10), (1e8, 1e7)])
def test_peak_band_outside_the_sweep_fails(band):
    f = np.logspace(6, 10, 41)
    with pytest.raises(MeasureError):
        peak(f, np.ones(41), *band)


@pytest.mark.parametrize("broken", [None, "x", np.full(41, np.nan), np.ones(40)])
def test_peak_of_a_missing_or_garbled_sweep_fails(broken):
    with pytest.raises(MeasureError):
        peak(np.logspace(6, 10, 41), broken, 1e6, 1e9)
