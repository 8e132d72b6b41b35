import math

import numpy as np
import pytest

from receiver import measure, model, model_bench, trim


def flat_blocks():
    return {
        "tia": {"z0": 1000.0, "z_low": 1000.0, "f_gate": 1.0, "f_natural": 1e15, "q": 0.5, "white": 0.0,
                "flicker": 0.0, "bias_flicker": 0.0, "gate": 0.0, "capacitive": 0.0},
        "splitter": {"a0": 2.0, "f_coupling": 1e-6, "f_pole": 1e15, "white": 0.0, "flicker": 0.0, "bias": 0.0},
        "correction": {"a0": 0.0},
        "gain1": {"a0": 2.0, "f_pole": 1e15, "white": 0.0, "flicker": 0.0},
        "gain2": {"a0": 2.0, "f_pole": 1e15, "white": 0.0, "flicker": 0.0},
        "loop": {"a0": 0.0, "f_filter": 1e3, "f_amplifier": 1e6, "white": 0.0, "flicker": 0.0, "filter": 0.0},
    }


# noise integral

def test_integral_of_a_white_density():
    f = model.log_grid(1e3, 1e9, 40)
    assert model.integrate(f, np.full(f.size, 4e-24)) == pytest.approx(4e-24 * (1e9 - 1e3), rel=1e-9)


def test_integral_of_a_flicker_density():
    f = model.log_grid(1e3, 1e9, 200)
    assert model.integrate(f, 1e-20 / f) == pytest.approx(1e-20 * math.log(1e6), rel=1e-3)


def test_integral_refuses_a_negative_or_garbled_density():
    f = model.log_grid(1e3, 1e9, 10)
    with pytest.raises(model.ModelError):
        model.integrate(f, -np.ones(f.size))
    with pytest.raises(model.ModelError):
        model.integrate(f, np.ones(f.size - 1))
    with pytest.raises(model.ModelError):
        model.integrate(f[::-1], np.ones(f.size))


def test_tia_white_noise_refers_to_the_input_as_itself():
    blocks = flat_blocks()
    blocks["tia"]["white"] = (5e-12) ** 2
    receiver = model.Receiver.from_blocks(blocks)
    assert receiver.gain_ohm() == pytest.approx(8000, rel=1e-6)
    assert receiver.input_noise(1e3, 1e9) == pytest.approx(5e-12 * math.sqrt(1e9 - 1e3), rel=1e-3)


def test_splitter_noise_refers_through_the_tia_gain():
    blocks = flat_blocks()
    blocks["splitter"]["white"] = (40e-9) ** 2
    receiver = model.Receiver.from_blocks(blocks)
    # 40 nV at the splitter output is 20 nV at vtia, which is 20 pA over 1 kOhm
    assert receiver.input_noise(1e3, 1e9) == pytest.approx(20e-12 * math.sqrt(1e9 - 1e3), rel=1e-3)
    parts = receiver.input_noise_parts(1e3, 1e9)
    assert parts["splitter"] == pytest.approx(receiver.input_noise(1e3, 1e9), rel=1e-9)
    assert parts["tia"] == 0


def test_the_offset_loop_divides_the_low_frequencies():
    blocks = flat_blocks()
    blocks["correction"]["a0"] = 0.5
    blocks["loop"].update({"a0": -20.0, "f_filter": 1e3, "f_amplifier": 1e9})
    receiver = model.Receiver.from_blocks(blocks)
    # T0 = 20 x 0.5 x 4 = 40, so the low cutoff sits near 40 kHz and DC is 41 times down
    assert receiver.loop_gain(np.array([1.0]))[0].real == pytest.approx(40, rel=1e-3)
    assert abs(receiver.transfer(np.array([1e-3]))[0]) == pytest.approx(8000 / 41, rel=1e-3)


def test_a_missing_or_garbled_parameter_fails():
    blocks = flat_blocks()
    del blocks["gain2"]["f_pole"]
    with pytest.raises(model.ModelError, match="gain2: parameter f_pole"):
        model.Receiver.from_blocks(blocks)
    blocks = flat_blocks()
    blocks["tia"]["z0"] = float("nan")
    with pytest.raises(model.ModelError, match="tia"):
        model.Receiver.from_blocks(blocks)
    blocks = flat_blocks()
    del blocks["loop"]
    with pytest.raises(model.ModelError, match="loop"):
        model.Receiver.from_blocks(blocks)


# bit errors

def test_q_against_ber_at_known_points():
    assert model.q_function(7.034) == pytest.approx(1e-12, rel=0.02)
    assert model.q_for_ber(1e-12) == pytest.approx(7.034, abs=2e-3)
    assert model.q_for_ber(1e-9) == pytest.approx(5.998, abs=2e-3)
    assert model.q_function(-2.0) > 0.5


def test_q_refuses_a_ratio_outside_its_range():
    for value in (0.0, 0.5, -1e-3):
        with pytest.raises(model.ModelError):
            model.q_for_ber(value)


# eye

def single_pole(f_pole):
    return lambda f: 1 / (1 + 1j * np.asarray(f) / f_pole)


def test_eye_of_a_single_pole():
    # tau = T/2: a lone one after a long run of zeros reaches 1/2 - exp(-2), so the eye is 1 - 2 exp(-2)
    opening = model.eye(single_pole(1 / (math.pi * model.BIT_PERIOD)), 1.0, edge=0.0)
    assert opening.height == pytest.approx(1 - 2 * math.exp(-2), rel=0.01)
    assert 0.5 < opening.width <= 1.0


def test_eye_scales_with_amplitude_and_refuses_an_inverting_transfer():
    transfer = single_pole(1 / (math.pi * model.BIT_PERIOD))
    assert model.eye(transfer, 2.0, edge=0.0).height == pytest.approx(2 * (1 - 2 * math.exp(-2)), rel=0.01)
    with pytest.raises(measure.MeasureError):
        model.eye(lambda f: -transfer(f), 1.0, edge=0.0)


def test_a_slower_pole_closes_the_eye():
    fast = model.eye(single_pole(1 / (math.pi * model.BIT_PERIOD)), 1.0, edge=0.0)
    slow = model.eye(single_pole(1 / (2 * math.pi * model.BIT_PERIOD)), 1.0, edge=0.0)
    assert slow.height == pytest.approx(1 - 2 * math.exp(-1), rel=0.02)
    assert slow.height < fast.height


def test_sensitivity_of_a_flat_channel():
    unit = model.eye(lambda f: np.full(np.shape(f), 1000.0 + 0j), 1.0, edge=0.0)
    sigma = 1e-3
    # every bit sits at +-500 V per A, so BER 1e-12 needs 500 A x Q = sigma
    assert model.sensitivity(unit, sigma) == pytest.approx(2 * model.q_for_ber(1e-12) * sigma / 1000, rel=1e-3)
    # with a threshold error only the ones lose margin, so they carry twice the mean ratio
    offset = 2e-3
    expected = 2 * (model.q_for_ber(2e-12) * sigma + offset) / 1000
    assert model.sensitivity(unit, sigma, offset) == pytest.approx(expected, rel=2e-3)
    assert model.sensitivity(unit, sigma, -offset) == pytest.approx(expected, rel=2e-3)


def test_ber_refuses_no_noise():
    unit = model.eye(lambda f: np.full(np.shape(f), 1000.0 + 0j), 1.0, edge=0.0)
    with pytest.raises(model.ModelError):
        model.ber(unit, 1e-6, 0.0)


# offset

def test_pelgrom_and_the_loop_residual():
    assert model.pelgrom_sigma(3.9e-3, 16e-6, 2e-6) == pytest.approx(3.9e-3 / math.sqrt(32))
    assert model.residual_offset(1e-3, 0.0, 1e9) == pytest.approx(1e-3, rel=1e-6)
    assert model.residual_offset(0.0, 36e-3, 35.0) == pytest.approx(1e-3, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.pelgrom_sigma(3.9e-3, 0.0, 1e-6)


# process spread

def test_transistor_factor_reaches_the_corners_at_three_sigma():
    assert model.transistor_factor(3.0, 0.8, 1.2) == pytest.approx(1.2)
    assert model.transistor_factor(-3.0, 0.8, 1.2) == pytest.approx(0.8)
    assert model.transistor_factor(0.0, 0.8, 1.2) == pytest.approx(1.0)


def test_core_conductance_follows_its_resistors():
    assert model.core_conductance(model.Process(1.1, 1.0, 0.0), 0.25) == pytest.approx(0.75 / 1.1 + 0.25)
    assert model.core_conductance(model.Process(1.0, 0.8, 0.0), 0.25) == pytest.approx(0.75 + 0.25 / 0.8)


def test_stage_gain_holds_when_both_sheets_move_together():
    table = [1000.0] * trim.CODE_COUNT
    process = model.Process(1.1, 1.1, 0.0)
    gains = model.sample_gain(table, (1.0, 1.0), [(2.0, 1.0, 1.0)], process, 0.25)
    # RF follows the sheet; gm R_L of the stage does not
    assert gains[0] == pytest.approx(1000 * 1.1 * 2.0)


def test_trim_of_a_low_sample_lands_near_the_target():
    table = trim.load_table()
    gains = [10 ** ((76.0 + table[code] - table[trim.NOMINAL_CODE]) / 20) for code in range(trim.CODE_COUNT)]
    code, after = model.trimmed(gains)
    half_step = max(np.diff(table)) / 2
    assert code > trim.NOMINAL_CODE
    assert after == pytest.approx(78.0, abs=half_step)
    high = [value * 10 ** (1.0 / 20) for value in [10 ** ((78.0 + table[code] - table[trim.NOMINAL_CODE]) / 20)
                                                   for code in range(trim.CODE_COUNT)]]
    assert model.trimmed(high)[0] < trim.NOMINAL_CODE


def test_spread_narrows_after_trim_with_fixed_seed():
    table = trim.load_table()
    gains = [10 ** ((78.0 + table[code] - table[trim.NOMINAL_CODE]) / 20) for code in range(trim.CODE_COUNT)]
    arguments = (gains, (0.9, 1.1), [(1.0, 0.9, 1.1)], {"rppd": 0.033, "rhigh": 0.0833}, 0.25, 300, 1)
    before, after, codes = model.spread(*arguments)
    again = model.spread(*arguments)
    assert np.array_equal(before, again[0])
    kept = after[codes >= 0]
    assert np.std(kept) < np.std(before) / 2
    assert np.all(np.abs(kept - 78.0) < max(np.diff(table)) / 2 + 1e-9)


# fits of the block runs

def test_fit_recovers_a_known_pole():
    f = model.log_grid(1e3, 1e10, 40)
    h = model.gain_cell_response(f, {"a0": -2.3, "f_pole": 3.1e9})
    fitted, rms = model_bench.fit_response(f, h, model.gain_cell_response, {"a0": -2.0, "f_pole": 1e9},
                                           ["a0", "f_pole"], (1e3, 1e10))
    assert fitted["a0"] == pytest.approx(-2.3, rel=1e-4)
    assert fitted["f_pole"] == pytest.approx(3.1e9, rel=1e-4)
    assert rms < 1e-4


def test_density_fit_recovers_white_and_flicker():
    f = model.log_grid(1e3, 1e9, 40)
    power = 2e-17 + 3e-12 / f
    coefficients, rms = model_bench.fit_density(f, power, [lambda x: np.ones_like(x), lambda x: 1 / x],
                                                ["white", "flicker"])
    assert coefficients["white"] == pytest.approx(2e-17, rel=1e-6)
    assert coefficients["flicker"] == pytest.approx(3e-12, rel=1e-6)


def test_density_fit_refuses_a_garbled_density():
    f = model.log_grid(1e3, 1e9, 10)
    with pytest.raises(model_bench.FitError):
        model_bench.fit_density(f, np.zeros(f.size), [lambda x: np.ones_like(x)], ["white"])


def test_levels_must_be_printed_and_numeric():
    assert model_bench.levels_of("level vtia 0.61 cp 0.76\nlevel outp 0.97", "x") == {
        "vtia": 0.61, "cp": 0.76, "outp": 0.97}
    with pytest.raises(model_bench.SimError):
        model_bench.levels_of("nothing here", "x")
    with pytest.raises(model_bench.SimError):
        model_bench.levels_of("level vtia abc", "x")
