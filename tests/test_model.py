import math

import numpy as np
import pytest

from receiver import measure, model, model_bench, trim


def flat_blocks():
    return {
        "tia": {"z0": 1000.0, "z_low": 1000.0, "f_gate": 1.0, "f_natural": 1e15, "q": 0.5, "f_cascode": 1e15, "white": 0.0,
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


def flat_eye():
    return model.eye(lambda f: np.full(np.shape(f), 1000.0 + 0j), 1.0, edge=0.0)


def test_no_interferer_keeps_the_error_ratio():
    unit = flat_eye()
    amplitude, sigma, offset = 12e-6, 1e-3, 0.7e-3
    levels = unit.samples * amplitude
    margins = np.where(unit.bits == 1, levels - offset, offset - levels)
    expected = float(np.mean([model.q_function(margin / sigma) for margin in margins]))
    assert model.ber(unit, amplitude, sigma, offset, interferer=0.0) == expected
    assert model.ber(unit, amplitude, sigma, offset) == expected
    assert model.sensitivity(unit, sigma, offset, interferer=0.0) == model.sensitivity(unit, sigma, offset)
    assert model.sensitivity(unit, sigma, interferer=0.0) == pytest.approx(
        2 * model.q_for_ber(1e-12) * sigma / 1000, rel=1e-3)


def test_interferer_takes_half_its_swing_from_every_bit():
    unit = flat_eye()
    amplitude, sigma, interferer = 10e-6, 1e-3, 4e-3
    # 5 mV of eye half-height less 2 mV leaves Q = 3 for the ones and the zeros alike
    assert model.ber(unit, amplitude, sigma, interferer=interferer) == pytest.approx(model.q_function(3.0), rel=1e-6)
    assert model.q_function(3.0) == pytest.approx(1.35e-3, rel=1e-2)
    # a threshold error of 1 mV leaves Q = 2 for the 64 ones and Q = 4 for the 63 zeros
    assert np.count_nonzero(unit.bits) == 64 and unit.bits.size == 127
    mixed = model.ber(unit, amplitude, sigma, 1e-3, interferer)
    assert mixed == pytest.approx((64 * model.q_function(2.0) + 63 * model.q_function(4.0)) / 127, rel=1e-6)


def test_sensitivity_with_an_interferer_of_a_flat_channel():
    unit = flat_eye()
    sigma, interferer = 1e-3, 4e-3
    # 500 A x Q = sigma x Q + interferer / 2
    expected = 2 * (model.q_for_ber(1e-12) * sigma + interferer / 2) / 1000
    assert expected == pytest.approx(18.07e-6, rel=1e-3)
    assert model.sensitivity(unit, sigma, interferer=interferer) == pytest.approx(expected, rel=1e-3)
    offset = 2e-3
    expected = 2 * (model.q_for_ber(2e-12) * sigma + offset + interferer / 2) / 1000
    assert model.sensitivity(unit, sigma, offset, interferer=interferer) == pytest.approx(expected, rel=2e-3)
    assert model.sensitivity(unit, sigma, -offset, interferer=interferer) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("interferer", [-1e-3, float("nan"), float("inf"), None, "1e-3", True])
def test_a_negative_or_garbled_interferer_fails(interferer):
    unit = flat_eye()
    with pytest.raises(model.ModelError, match="interferer"):
        model.ber(unit, 10e-6, 1e-3, interferer=interferer)
    with pytest.raises(model.ModelError, match="interferer"):
        model.sensitivity(unit, 1e-3, interferer=interferer)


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


# trim yield over process and mismatch

NO_SPREAD = {"rppd": 0.0, "rhigh": 0.0}


def shipped_gains(level_dbohm=78.0):
    table = trim.load_table()
    return [10 ** ((level_dbohm + table[code] - table[trim.NOMINAL_CODE]) / 20) for code in range(trim.CODE_COUNT)]


def correction_span():
    table = trim.load_table()
    nominal = table[trim.NOMINAL_CODE]
    return table[0] - nominal - (table[1] - table[0]) / 2, table[-1] - nominal + (table[-1] - table[-2]) / 2


def normal_share(x):
    return 0.5 * (1 + math.erf(x / math.sqrt(2)))


def yield_without_process(gains, mismatch, **options):
    return model.trim_yield(gains, (1.0, 1.0), [(1.0, 1.0, 1.0)], NO_SPREAD, 0.25, mismatch, 20000, 3, **options)


def test_a_flat_table_without_spread_yields_all_or_nothing():
    at_target = yield_without_process([10 ** (78.0 / 20)] * trim.CODE_COUNT, model.Mismatch(0.0, 0.0))
    assert at_target.percent == 100
    assert np.all(at_target.codes == trim.NOMINAL_CODE)
    # 2 dB high trims to a low code, which a flat table does not follow, so every part stays 2 dB high
    high = yield_without_process([10 ** (80.0 / 20)] * trim.CODE_COUNT, model.Mismatch(0.0, 0.0))
    assert high.percent == 0
    assert np.all((high.codes >= 0) & (high.codes < trim.NOMINAL_CODE))


def test_wide_mismatch_is_rejected_by_its_normal_share():
    lowest, highest = correction_span()
    sigma = 2.0
    # the correction is minus the mismatch, so the accepted draws lie between -highest and -lowest
    expected = 100 * (normal_share(-lowest / sigma) - normal_share(-highest / sigma))
    result = yield_without_process(shipped_gains(), model.Mismatch(0.0, sigma))
    assert 80 < expected < 95
    assert result.percent == pytest.approx(expected, abs=1.0)
    kept = result.after[result.codes >= 0]
    assert np.all(np.abs(kept - 78.0) <= max(np.diff(trim.load_table())) / 2 + 1e-9)


@pytest.mark.parametrize("shift", [2.0, -2.0])
def test_a_mean_shift_is_rejected_on_its_own_side(shift):
    lowest, highest = correction_span()
    expected = 100 * (normal_share(-lowest - shift) - normal_share(-highest - shift))
    result = yield_without_process(shipped_gains(), model.Mismatch(shift, 1.0))
    assert result.percent == pytest.approx(expected, abs=1.0)
    rejected = result.before[result.codes < 0]
    assert rejected.size > 100
    assert np.all(np.sign(rejected - 78.0) == np.sign(shift))
    moved = yield_without_process(shipped_gains(), model.Mismatch(0.0, 1.0), centre_shift_db=shift)
    assert moved.percent == result.percent


def test_yield_takes_the_process_samples_of_the_spread():
    arguments = (shipped_gains(79.0), (0.9, 1.1), [(1.0, 0.9, 1.1)], {"rppd": 0.033, "rhigh": 0.0833}, 0.25)
    before, after, codes = model.spread(*arguments, 500, 5)
    result = model.trim_yield(*arguments, model.Mismatch(0.0, 0.0), 500, 5)
    assert np.allclose(result.before, before, rtol=1e-12)
    assert np.array_equal(result.codes, codes)
    assert result.percent == pytest.approx(100 * np.count_nonzero(codes >= 0) / 500)
    again = model.trim_yield(*arguments, model.Mismatch(0.3, 0.5), 500, 5)
    assert np.array_equal(again.codes, model.trim_yield(*arguments, model.Mismatch(0.3, 0.5), 500, 5).codes)


@pytest.mark.parametrize("shift, sigma", [(0.0, None), (0.0, float("nan")), (0.0, float("inf")), (0.0, -0.1),
                                          (float("nan"), 0.5), (None, 0.5), (0.0, "0.5")])
def test_a_missing_or_garbled_mismatch_fails(shift, sigma):
    with pytest.raises(model.ModelError):
        model.Mismatch(shift, sigma)


def test_yield_refuses_no_mismatch():
    with pytest.raises(model.ModelError):
        yield_without_process(shipped_gains(), None)
    with pytest.raises(model.ModelError):
        model.trim_yield(shipped_gains(), (1.0, 1.0), [], {"rppd": float("nan"), "rhigh": 0.0}, 0.25,
                         model.Mismatch(0.0, 1.0), 100, 1)


def test_scaling_the_core_keeps_the_rest():
    mismatch = model.Mismatch(0.2, 1.0)
    assert model.core_scaled(mismatch, 1.0, 0.5).sigma_db == pytest.approx(0.5)
    assert model.core_scaled(mismatch, 0.0, 0.5).sigma_db == pytest.approx(1.0)
    assert model.core_scaled(mismatch, 0.75, 0.0).sigma_db == pytest.approx(0.5)
    assert model.core_scaled(mismatch, 0.75, 0.0).shift_db == 0.2
    for share in (-0.1, 1.1, float("nan")):
        with pytest.raises(model.ModelError):
            model.core_scaled(mismatch, share, 1.0)


# two-lane trim yield

PROCESS = ((0.9, 1.1), [(1.0, 0.9, 1.1)], {"rppd": 0.033, "rhigh": 0.0833}, 0.25)


def test_the_model_window_comes_from_trim():
    assert model.WINDOW_DB is trim.WINDOW_DB
    assert model.WINDOW_DB == 1.5


def test_two_lanes_without_mismatch_yield_as_one_lane():
    # a flat table does not follow the trim, so every part keeps its process offset and some fall outside
    # the window while none needs a correction beyond the table's span
    arguments = ([10 ** (78.0 / 20)] * trim.CODE_COUNT, *PROCESS)
    one = model.trim_yield(*arguments, model.Mismatch(0.0, 0.0), 2000, 5)
    two = model.trim_yield_two_lanes(*arguments, model.Mismatch(0.0, 0.0), 0.4, 2000, 5)
    assert np.all(one.codes >= 0)
    assert 80 < one.percent < 100
    assert two.percent == one.percent
    assert two.split_percent == 0
    assert np.array_equal(two.codes, one.codes)
    assert np.array_equal(two.before_a, one.before) and np.array_equal(two.before_b, one.before)
    assert np.array_equal(two.after_a, one.after) and np.array_equal(two.after_b, one.after)


def test_two_lanes_keep_parts_beyond_the_span_that_meet_the_window():
    # trim refuses a correction beyond the table's span, trim_two_lanes only a part outside the window
    arguments = (shipped_gains(79.0), *PROCESS)
    one = model.trim_yield(*arguments, model.Mismatch(0.0, 0.0), 2000, 5)
    two = model.trim_yield_two_lanes(*arguments, model.Mismatch(0.0, 0.0), 0.4, 2000, 5)
    accepted = one.codes >= 0
    assert 0 < np.count_nonzero(~accepted) < 20
    assert np.array_equal(two.codes[accepted], one.codes[accepted])
    assert np.all(two.codes >= 0)
    assert two.percent == 100


def test_whole_core_share_gives_identical_lanes():
    arguments = (shipped_gains(78.5), *PROCESS)
    mismatch = model.Mismatch(0.3, 0.5)
    one = model.trim_yield(*arguments, mismatch, 2000, 5)
    two = model.trim_yield_two_lanes(*arguments, mismatch, 1.0, 2000, 5)
    # the shared draw is the one trim_yield takes after the process
    assert np.array_equal(two.before_a, one.before)
    assert np.array_equal(two.before_b, one.before)
    assert np.array_equal(two.after_a, two.after_b, equal_nan=True)
    accepted = one.codes >= 0
    assert np.array_equal(two.codes[accepted], one.codes[accepted])
    assert two.split_percent == 0


@pytest.mark.parametrize("core_share", [0.0, 0.5])
def test_split_refusal_follows_its_normal_share(core_share):
    sigma = 2.0
    split_sigma = sigma * math.sqrt(2 * (1 - core_share))
    expected = 100 * 2 * (1 - normal_share(trim.LANE_SPLIT_DB / split_sigma))
    assert expected == pytest.approx({0.0: 77.7, 0.5: 68.9}[core_share], abs=0.1)

    result = model.trim_yield_two_lanes(shipped_gains(), (1.0, 1.0), [(1.0, 1.0, 1.0)], NO_SPREAD, 0.25,
                                        model.Mismatch(0.0, sigma), core_share, 20000, 3)
    split = result.before_a - result.before_b
    assert np.std(split) == pytest.approx(split_sigma, rel=0.03)
    mean = (result.before_a + result.before_b) / 2
    assert np.std(mean) == pytest.approx(sigma * math.sqrt(core_share + (1 - core_share) / 2), rel=0.03)
    assert result.split_percent == pytest.approx(expected, abs=1.5)

    kept = result.codes >= 0
    assert np.all(np.abs(split[kept]) <= trim.LANE_SPLIT_DB)
    assert np.all(np.abs(result.after_a[kept] - 78.0) <= model.WINDOW_DB)
    assert np.all(np.abs(result.after_b[kept] - 78.0) <= model.WINDOW_DB)
    assert result.percent == pytest.approx(100 * np.count_nonzero(kept) / 20000)
    assert result.percent < 100 - result.split_percent + 1e-9


def test_two_lane_yield_repeats_with_its_seed():
    arguments = (shipped_gains(78.5), *PROCESS, model.Mismatch(0.1, 0.6), 0.3, 300, 7)
    first = model.trim_yield_two_lanes(*arguments)
    again = model.trim_yield_two_lanes(*arguments)
    assert np.array_equal(first.before_a, again.before_a)
    assert np.array_equal(first.codes, again.codes)
    assert first.percent == again.percent


@pytest.mark.parametrize("core_share", [-0.1, 1.1, float("nan"), float("inf"), True, None, "0.5"])
def test_two_lane_yield_refuses_a_bad_core_share(core_share):
    with pytest.raises(model.ModelError, match="core share"):
        model.trim_yield_two_lanes(shipped_gains(), *PROCESS, model.Mismatch(0.0, 0.5), core_share, 100, 1)


def test_two_lane_yield_refuses_no_mismatch():
    with pytest.raises(model.ModelError):
        model.trim_yield_two_lanes(shipped_gains(), *PROCESS, None, 0.5, 100, 1)
    with pytest.raises(model.ModelError):
        model.trim_yield_two_lanes(shipped_gains(), *PROCESS, model.Mismatch(0.0, 0.5), 0.5, 0, 1)


# mismatch runs

HEADER = """* run at tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.option seed=1 
.temp 27
"""


def test_mismatch_header_takes_the_mismatch_sections_and_the_seed():
    text = model_bench.mismatch_header(HEADER, 17)
    assert "cornerMOSlv.lib mos_tt_mismatch\n" in text
    assert "cornerMOShv.lib mos_tt\n" in text
    assert "cornerRES.lib res_typ_mismatch\n" in text
    assert "cornerCAP.lib cap_typ\n" in text
    assert ".option seed=17\n" in text and "seed=1 " not in text
    # a seed that shares its line with the solver's options keeps them
    shared = model_bench.mismatch_header(HEADER.replace(".option seed=1 \n", ".option seed=1 klu noopiter\n"), 4)
    assert ".option seed=4 klu noopiter\n" in shared
    for broken in (HEADER.replace(".option seed=1 \n", ""), HEADER + ".lib /kit/cornerMOSlv.lib mos_ss\n",
                   HEADER.replace("res_typ", "res_typ_mismatch")):
        with pytest.raises(model_bench.SimError):
            model_bench.mismatch_header(broken, 2)


NETLIST = """* cells
.subckt bias vdd vss vbn
X0 vbn vbn vss vss sg13_lv_nmos w=1.2u l=0.13u
X1 vbn vss vss rhigh l=5u w=6u
.ends bias
.subckt gain_cell inp outp vbn vdd vss
XM1 outp inp tail vss sg13_lv_nmos w=80u l=0.13u ng=20 m=1
XM3 tail vbn vss vss sg13_lv_nmos w=180u l=0.5u ng=36 mm_ok=1 m=1
XR1 vdd outp vss rppd w=4e-6 l=3.15e-6 m=1 b=0
XC1 outp vss cparasitic C=10f
.ends gain_cell
"""


def test_core_only_switches_mismatch_off_outside_the_bias_cell():
    lines = model_bench.core_only(NETLIST).splitlines()
    assert all("mm_ok" not in line for line in lines[1:5])
    assert lines[6].endswith("m=1 mm_ok=0")
    assert "mm_ok=0 m=1" in lines[7] and "mm_ok=1" not in lines[7]
    assert lines[8].endswith("mm_ok=0")
    assert "mm_ok" not in lines[9]
    with pytest.raises(model_bench.SimError):
        model_bench.core_only(NETLIST.replace("bias", "bias_cell"))
    with pytest.raises(model_bench.SimError):
        model_bench.core_only(NETLIST.replace("w=180u l=0.5u", "w=180u\n+ l=0.5u"))
    with pytest.raises(model_bench.SimError):
        model_bench.core_only(NETLIST.replace("X1 vbn vss vss rhigh l=5u w=6u", "X1 vbn vss vbn vdd vss gain_cell"))


def test_a_garbled_or_missing_mismatch_log_fails():
    assert model_bench.sample_values("mismatch vbn 0.456\nmismatch gain 78.81\n", "s") == {
        "vbn": 0.456, "gain": 78.81}
    for log in ("", "mismatch vbn 0.456\n", "mismatch vbn 0.456\nmismatch gain abc\n",
                "mismatch vbn 0.456\nmismatch gain nan\n", "mismatch vbn 0.456\nmismatch gain 78\nmismatch gain 79\n",
                "mismatch vbn 0.456\nmismatch gain\n"):
        with pytest.raises(model_bench.SimError):
            model_bench.sample_values(log, "s")


RAW = """Title: nominal
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(n.xdut.x0.nsg13_lv_pmos#gp)\tvoltage
\t2\tv(xdut.vbn)\tvoltage
\t3\ti(vdd)\tcurrent
Values:
 0\t1.200000000000000e+00
\t1.100000000000000e+00
\t4.560000000000000e-01
\t-9.500000000000000e-03
"""


def test_operating_point_keeps_the_node_voltages(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    assert model_bench.operating_point(path) == {"v(vdd)": 1.2, "v(xdut.vbn)": 0.456}
    with pytest.raises(model_bench.SimError):
        model_bench.operating_point(tmp_path / "missing.raw")
    path.write_text(RAW.replace("\t-9.500000000000000e-03\n", ""))
    with pytest.raises(model_bench.SimError):
        model_bench.operating_point(path)
    path.write_text(RAW.replace("4.56", "x4.56"))
    with pytest.raises(model_bench.SimError):
        model_bench.operating_point(path)


def test_mismatch_statistics_of_known_samples():
    whole = [78.5, 79.5, 78.0, 79.0]
    core = [78.6, 79.3]
    statistics = model_bench.mismatch_statistics(78.0, whole, core)
    assert statistics["shift_db"] == pytest.approx(0.75)
    assert statistics["sigma_db"] == pytest.approx(np.std(whole, ddof=1))
    assert statistics["core_sigma_db"] == pytest.approx(0.7 / math.sqrt(2))
    # paired differences -0.1 and +0.2
    assert statistics["rest_sigma_db"] == pytest.approx(0.3 / math.sqrt(2))
    assert statistics["core_share"] == pytest.approx(0.49 / (0.49 + 0.09))
    below = model_bench.mismatch_statistics(79.5, whole, core)
    assert below["shift_db"] == pytest.approx(-0.75)
    for nominal, samples, paired in ((78.0, whole, [78.6]), (78.0, [78.5], [78.5]), (78.0, whole, whole + [1.0]),
                                     (78.0, whole[:3] + [math.nan], core), (math.nan, whole, core),
                                     (78.0, [78.0] * 4, [78.0] * 2)):
        with pytest.raises(model_bench.SimError):
            model_bench.mismatch_statistics(nominal, samples, paired)


def test_tia_cascode_pole_at_its_frequency():
    tia = dict(flat_blocks()["tia"], f_gate=1e-3, f_cascode=2e9)
    h = model.tia_response(np.array([2e7, 2e9]), tia)
    assert abs(h[0]) == pytest.approx(1000.0, rel=1e-3)
    assert abs(h[1]) == pytest.approx(1000.0 / math.sqrt(2), rel=1e-3)
    assert math.degrees(np.angle(h[1])) == pytest.approx(-45.0, abs=0.1)


def test_tia_refuses_a_missing_cascode_pole():
    blocks = flat_blocks()
    del blocks["tia"]["f_cascode"]
    with pytest.raises(model.ModelError):
        model.Receiver.from_blocks(blocks)


# error amplifier devices by name, drawn or not

AMPLIFIER_DRAWN = """.subckt error_amp inp inn eo ed vbi vdd vss
X0 tail tail tail vss sg13_lv_nmos w=4u l=2u
X6 md inp tail vss sg13_lv_nmos w=4u l=2u
X7 mo inn tail vss sg13_lv_nmos w=4u l=2u
X9 vdd vdd vdd vdd sg13_lv_pmos w=5u l=0.7u
X10 vdd md md vdd sg13_lv_pmos w=5u l=0.7u
X11 mo md vdd vdd sg13_lv_pmos w=5u l=0.7u
.ends
"""


def test_amplifier_devices_of_a_drawn_cell(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(AMPLIFIER_DRAWN)
    assert model_bench.amplifier_devices(path) == {"pair": "x6", "mirror": "x10"}


def test_amplifier_devices_of_the_schematic(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt error_amp inp inn eo ed vbi vdd vss\nXM3 md md vdd vdd sg13_lv_pmos w=100u l=0.7u\n"
                    "XM1 md inp tail vss sg13_lv_nmos w=24u l=2u\n.ends error_amp\n")
    assert model_bench.amplifier_devices(path) == {"pair": "xm1", "mirror": "xm3"}


def test_amplifier_devices_missing_fail(tmp_path):
    path = tmp_path / "cells.spice"
    with pytest.raises(model_bench.SimError):
        model_bench.amplifier_devices(path)
    path.write_text(AMPLIFIER_DRAWN.replace("X10 vdd md md", "X10 vdd vdd md"))
    with pytest.raises(model_bench.SimError):
        model_bench.amplifier_devices(path)
    path.write_text(AMPLIFIER_DRAWN.replace("error_amp", "other_amp"))
    with pytest.raises(model_bench.SimError):
        model_bench.amplifier_devices(path)
