import numpy as np
import pytest

from receiver import bench
from receiver.sim import SimError

REFERENCES = [0.6, 0.7, 0.0, 4e-3]


def startup_signals(supply_tau, enable_tau, time):
    """Each signal starts 20 of its bands away after the supply ramp and after the enable edge, and
    returns with its own time constants, so that each leaves its band tau ln 20 after its edge."""
    signals = []
    for reference, band, tau_supply, tau_enable in zip(REFERENCES, bench.startup_bands(REFERENCES), supply_tau,
                                                       enable_tau):
        scale = 20 * band
        signal = np.full_like(time, reference)
        before = time < bench.ENABLE_FALL
        signal[before] += scale * np.exp(-time[before] / tau_supply)
        after = time >= bench.ENABLE_RISE
        signal[after] += scale * np.exp(-(time[after] - bench.ENABLE_RISE) / tau_enable)
        signals.append(signal)
    return signals


def test_startup_bands_take_2_percent_of_the_reference_current():
    bands = bench.startup_bands(REFERENCES)
    assert bands[:3] == [0.01, 0.01, 0.02]
    assert bands[3] == pytest.approx(8e-5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_startup_settling_reports_the_slowest_signal_of_each_edge(order):
    time = np.linspace(0.0, 60e-6, 60001)
    taus = [(1e-6, 3e-6)[index] for index in order]
    supply_tau = [taus[0], 0.5e-6, 0.5e-6, 0.5e-6]
    enable_tau = [0.5e-6, taus[1], 0.5e-6, 0.5e-6]
    after_supply, after_enable, settled = bench.startup_settling(time, startup_signals(supply_tau, enable_tau, time),
                                                                 REFERENCES)
    assert settled
    assert after_supply == pytest.approx(taus[0] * np.log(20), rel=0.01)
    assert after_enable == pytest.approx(taus[1] * np.log(20), rel=0.01)


def test_startup_settling_reports_a_receiver_that_never_settles():
    time = np.linspace(0.0, 60e-6, 60001)
    signals = startup_signals([1e-6] * 4, [1e-6] * 4, time)
    signals[2][time > bench.ENABLE_RISE + 5e-6] += 0.1
    after_supply, after_enable, settled = bench.startup_settling(time, signals, REFERENCES)
    assert not settled
    assert after_supply < 5e-6
    assert after_enable == pytest.approx(time[-1] - bench.ENABLE_RISE)


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_reference_values_reads_the_echoed_line(run_folder):
    (run_folder / "reference.txt").write_text("reference 0.6 0.7 -1e-3 -4e-3\n")
    assert bench.reference_values("reference.txt", 4) == [0.6, 0.7, -1e-3, -4e-3]


@pytest.mark.parametrize("text", [None, "", "reference 0.6 0.7 0.0\n", "operating 0.6 0.7 0.0 1.0\n",
                                  "reference 0.6 0.7 nan? 1.0\n"])
def test_reference_values_refuses_a_missing_short_or_garbled_line(run_folder, text):
    if text is not None:
        (run_folder / "reference.txt").write_text(text)
    with pytest.raises(SimError):
        bench.reference_values("reference.txt", 4)
