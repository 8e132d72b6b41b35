import json
import math

import numpy as np
import pytest

from receiver import model, records, trim


def record(sigma):
    unit = model.eye(lambda f: np.full(np.shape(f), 1000.0 + 0j), 1.0, edge=0.0)
    table = trim.load_table()
    gains = [10 ** ((78.0 + table[code] - table[trim.NOMINAL_CODE]) / 20) for code in range(trim.CODE_COUNT)]
    return {"noise_sigma_v": sigma, "offset_3sigma_v": 0.0,
            "eye_unit": {"samples": unit.samples.tolist(), "bits": unit.bits.tolist()},
            "spread": {"table_ohm": gains, "tia_ratios": [1.0, 1.0], "stages": [[1.0, 0.9, 1.1]],
                       "sigmas": {"rppd": 0.033, "rhigh": 0.0833}, "rhigh_share": 0.25, "centre": [1.0, 1.0]}}


def write(folder, corners):
    for corner, sigma in corners.items():
        path = folder / "spec" / "model" / corner
        path.mkdir(parents=True)
        (path / "model.json").write_text(json.dumps(record(sigma)))


@pytest.mark.parametrize("corners", [{"tt": 1e-3, "ss_cold": 2e-3}, {"tt": 2e-3, "ss_cold": 1e-3}])
def test_ber_record_takes_the_least_sensitive_corner(tmp_path, monkeypatch, corners):
    monkeypatch.setattr(records, "SPREAD_SAMPLES", 200)
    write(tmp_path, corners)
    data, text = records.records(tmp_path)
    worst = max(corners, key=corners.get)
    assert data["ber"]["corner"] == worst
    # a flat 1 kOhm channel: 1e-12 needs 2 Q sigma / 1 kOhm
    sensitivity = 2 * model.q_for_ber(1e-12) * corners[worst] / 1000 * 1e6
    assert f"{worst:<10}{sensitivity:8.2f}" in text


def test_a_missing_run_or_garbled_record_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.records(tmp_path)
    path = tmp_path / "spec" / "model" / "tt"
    path.mkdir(parents=True)
    (path / "model.json").write_text("{\"noise_sigma_v\": 1e-3}")
    with pytest.raises(records.RecordError):
        records.records(tmp_path)


def test_yield_grid_scales_the_core_alone(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "YIELD_SAMPLES", 4000)
    path = tmp_path / "spec" / "model" / "tt"
    path.mkdir(parents=True)
    data = record(1e-3)
    data["spread"]["sigmas"] = {"rppd": 0.0, "rhigh": 0.0}
    data["spread"]["stages"] = [[1.0, 1.0, 1.0]]
    data["mismatch"] = {"shift_db": 0.0, "sigma_db": 2.0, "core_share": 0.75}
    (path / "model.json").write_text(json.dumps(data))
    grid, text = records.yield_grid(tmp_path)
    table = trim.load_table()
    nominal = table[trim.NOMINAL_CODE]
    lowest = table[0] - nominal - (table[1] - table[0]) / 2
    highest = table[-1] - nominal + (table[-1] - table[-2]) / 2

    def expected(sigma, shift):
        share = lambda x: 0.5 * (1 + math.erf(x / sigma / math.sqrt(2)))
        return 100 * (share(-lowest - shift) - share(-highest - shift))

    unshifted = list(records.CENTRE_SHIFTS_DB).index(0.0)
    for scale in records.CORE_SCALES:
        sigma = 2.0 * math.sqrt(0.75 * scale ** 2 + 0.25)
        assert grid[scale][unshifted] == pytest.approx(expected(sigma, 0.0), abs=2.0)
        assert grid[scale][0] == pytest.approx(expected(sigma, -1.5), abs=2.0)
        assert grid[scale][-1] == pytest.approx(expected(sigma, 0.5), abs=2.0)
    assert grid[0.33][unshifted] > grid[0.5][unshifted] > grid[1.0][unshifted]
    assert "core x0.33" in text


def test_yield_grid_needs_the_mismatch_runs(tmp_path):
    write(tmp_path, {"tt": 1e-3})
    with pytest.raises(records.RecordError, match="mismatch"):
        records.yield_grid(tmp_path)
