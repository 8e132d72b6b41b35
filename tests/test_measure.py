import math

import numpy as np
import pytest

from receiver.measure import (
    MeasureError,
    NeverSettles,
    align,
    amplitude,
    bandwidth,
    bit_errors,
    double_injection,
    eye,
    integrated_noise,
    low_cutoff,
    peaking_db,
    phase_margin,
    prbs7,
    settle_time,
    worst,
)

BIT_PERIOD = 1e-9
LEVEL = 0.1


def jittered_time(start, stop, step, seed=1):
    # uneven steps, as a simulator writes them
    count = int(round((stop - start) / step))
    offsets = np.random.default_rng(seed).uniform(-0.3, 0.3, count + 1)
    offsets[[0, -1]] = 0
    return start + step * (np.arange(count + 1) + offsets)


def nrz(bits, delay_bits=0.0, edge_ui=0.02, rise_skew_ui=0.0, start=0.0, tail_bits=2, step=2e-12):
    knots_t = [start - BIT_PERIOD]
    knots_v = [LEVEL if bits[0] else -LEVEL]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        centre = start + (index + delay_bits + (rise_skew_ui if bits[index] else 0.0)) * BIT_PERIOD
        knots_t += [centre - edge_ui / 2 * BIT_PERIOD, centre + edge_ui / 2 * BIT_PERIOD]
        knots_v += [knots_v[-1], -knots_v[-1]]
    end = start + (len(bits) + delay_bits + tail_bits) * BIT_PERIOD
    knots_t.append(end + BIT_PERIOD)
    knots_v.append(knots_v[-1])

    t = jittered_time(start, end, step)
    return t, np.interp(t, knots_t, knots_v)


# amplitude

def test_amplitude_rejects_offset_and_second_tone():
    freq = 20e6
    t = jittered_time(0.0, 130e-9, 50e-12)
    v = 0.3 + 0.05 * np.sin(2 * np.pi * freq * t + 0.7) + 0.08 * np.sin(2 * np.pi * 2.5 * freq * t)
    assert amplitude(t, v, freq) == pytest.approx(0.05, rel=1e-3)


def test_amplitude_uses_the_last_whole_periods():
    freq = 20e6
    t = jittered_time(0.0, 175e-9, 50e-12)
    settling = np.where(t < 20e-9, 0.2, 0.05)
    v = settling * np.cos(2 * np.pi * freq * t)
    assert amplitude(t, v, freq) == pytest.approx(0.05, rel=1e-3)


def test_amplitude_needs_a_whole_period():
    t = np.linspace(0.0, 40e-9, 801)
    with pytest.raises(MeasureError, match="shorter than one period"):
        amplitude(t, np.sin(2 * np.pi * 20e6 * t), 20e6)


# frequency response

def test_one_pole_bandwidth():
    f = np.logspace(3, 11, 401)
    pole = 850e6
    h = 1 / (1 + 1j * f / pole)
    assert bandwidth(f, h, 20e6) == pytest.approx(pole, rel=0.02)
    assert bandwidth(f, np.abs(h), 20e6) == pytest.approx(pole, rel=0.02)
    assert bandwidth(f, 3.5 * h, 20e6) == pytest.approx(pole, rel=0.02)


def test_band_pass_edges():
    f = np.logspace(3, 11, 401)
    lower, upper = 200e3, 900e6
    h = (1j * f / lower) / (1 + 1j * f / lower) / (1 + 1j * f / upper)
    assert low_cutoff(f, h, 20e6) == pytest.approx(lower, rel=0.02)
    assert bandwidth(f, h, 20e6) == pytest.approx(upper, rel=0.02)


def test_one_zero_high_pass_cutoff():
    f = np.logspace(2, 9, 301)
    corner = 37e3
    h = (1j * f / corner) / (1 + 1j * f / corner)
    assert low_cutoff(f, h, 20e6) == pytest.approx(corner, rel=0.02)
    with pytest.raises(MeasureError, match="above that frequency"):
        bandwidth(f, h, 20e6)


def test_peaking_response_reads_its_first_fall():
    f = np.logspace(6, 11, 1001)
    natural, quality = 1e9, 1.0
    x = f / natural
    h = 1 / (1 - x ** 2 + 1j * x / quality)
    # |h|^2 = 10^-0.3 solved for x^2
    half = 10 ** 0.3
    b = 1 / quality ** 2 - 2
    x2 = (-b + math.sqrt(b * b - 4 * (1 - half))) / 2
    assert bandwidth(f, h, 20e6) == pytest.approx(natural * math.sqrt(x2), rel=2e-3)


def test_low_pass_has_no_low_cutoff():
    f = np.logspace(3, 11, 401)
    with pytest.raises(MeasureError, match="below that frequency"):
        low_cutoff(f, 1 / (1 + 1j * f / 1e9), 20e6)


def test_reference_outside_the_sweep_raises():
    f = np.logspace(3, 11, 401)
    h = 1 / (1 + 1j * f / 1e9)
    with pytest.raises(MeasureError, match="outside the sweep"):
        bandwidth(f, h, 500.0)
    with pytest.raises(MeasureError, match="positive"):
        bandwidth(np.linspace(0.0, 1e9, 11), np.ones(11), 1e8)


# noise

def test_white_noise_rms():
    f = np.logspace(2, 10, 801)
    density = np.full_like(f, 10e-12)
    expected = 10e-12 * math.sqrt(1e9 - 1e3)
    assert integrated_noise(f, density, 1e3, 1e9) == pytest.approx(expected, rel=1e-9)


def test_rising_noise_with_limits_between_points():
    f = np.logspace(2, 10, 97)
    slope = 4e-30
    density = np.sqrt(slope * f)
    f_low, f_high = 1.234e3, 7.89e8
    expected = math.sqrt(slope * (f_high ** 2 - f_low ** 2) / 2)
    assert integrated_noise(f, density, f_low, f_high) == pytest.approx(expected, rel=1e-9)


def test_noise_range_must_be_covered():
    f = np.logspace(3, 9, 61)
    density = np.full_like(f, 1e-12)
    with pytest.raises(MeasureError, match="not covered"):
        integrated_noise(f, density, 1e3, 2e9)
    with pytest.raises(MeasureError, match="not covered"):
        integrated_noise(f, density, 500.0, 1e9)
    with pytest.raises(MeasureError, match="not below"):
        integrated_noise(f, density, 1e9, 1e3)
    with pytest.raises(MeasureError, match="negative"):
        integrated_noise(f, -density, 1e3, 1e9)


# loop stability

def test_two_pole_phase_margin():
    gain, pole1, pole2 = 1000.0, 1e6, 1e9
    f = np.logspace(3, 11, 2001)
    loop = gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))

    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a))
    expected = 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))

    assert 40 < expected < 60
    assert phase_margin(f, loop) == pytest.approx(expected, abs=0.1)


def test_phase_unwrapped_past_minus_180():
    gain, pole = 100.0, 1e8
    f = np.logspace(5, 11, 1201)
    loop = gain / (1 + 1j * f / pole) ** 3
    crossing = pole * math.sqrt(gain ** (2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(crossing / pole))
    assert expected < 0
    assert phase_margin(f, loop) == pytest.approx(expected, abs=0.1)


def piecewise_loop(margin_first, margin_second):
    # |T| falls through 0 dB at 10 MHz, comes back above it near 39 MHz and falls again at 100 MHz
    f = np.logspace(5, 10, 501)
    knots = np.log10([1e5, 1e7, 3e7, 5e7, 1e8, 1e10])
    level_db = np.interp(np.log10(f), knots, [40, 0, -6, 6, 0, -80])
    phase_deg = np.interp(
        np.log10(f), np.log10([1e5, 1e7, 1e8, 1e10]), [0, margin_first - 180, margin_second - 180, -200]
    )
    return f, 10 ** (level_db / 20) * np.exp(1j * np.radians(phase_deg))


@pytest.mark.parametrize("first, second", [(70.0, 40.0), (40.0, 70.0)])
def test_worst_of_two_crossings(first, second):
    f, loop = piecewise_loop(first, second)
    assert phase_margin(f, loop) == pytest.approx(min(first, second), abs=0.05)


def test_loop_gain_sign_and_form():
    f = np.logspace(3, 11, 401)
    loop = 1000.0 / ((1 + 1j * f / 1e6) * (1 + 1j * f / 1e9))
    with pytest.raises(MeasureError, match="expected near 0"):
        phase_margin(f, -loop)
    with pytest.raises(MeasureError, match="must be complex"):
        phase_margin(f, np.abs(loop))
    with pytest.raises(MeasureError, match="never crosses 1"):
        phase_margin(f, loop / 2000.0)


def amplifier_into_load(f):
    # an inverting gain of 12 with a 100 MHz pole, 400 Ohm out, into 1 kOhm with 0.7 pF
    s = 2j * np.pi * f
    gain = 12.0 / (1 + s / (2 * np.pi * 1e8))
    source = 400.0 + 0 * s
    load = 1e3 / (1 + s * 1e3 * 0.7e-12)
    true_loop = gain * load / (load + source)
    voltage_ratio = gain + source / load
    current_ratio = (1 + gain) * load / source
    return true_loop, voltage_ratio, current_ratio


def test_double_injection_recovers_the_loop():
    f = np.logspace(3, 11, 321)
    true_loop, voltage_ratio, current_ratio = amplifier_into_load(f)
    loop = double_injection(voltage_ratio, current_ratio)
    assert np.allclose(loop, true_loop, rtol=1e-9)
    # the voltage injection alone reads 12.4 for 8.57 at low frequency
    assert abs(voltage_ratio[0]) / abs(true_loop[0]) == pytest.approx(1.4467, rel=1e-3)
    assert phase_margin(f, loop) != pytest.approx(phase_margin(f, voltage_ratio), abs=1)


def test_double_injection_catches_swapped_ratios():
    f = np.logspace(3, 11, 321)
    true_loop, voltage_ratio, current_ratio = amplifier_into_load(f)
    assert not np.allclose(double_injection(voltage_ratio, -current_ratio), true_loop, rtol=0.05)
    assert not np.allclose(double_injection(voltage_ratio, 1 / current_ratio), true_loop, rtol=0.05)


def test_double_injection_inputs():
    with pytest.raises(MeasureError, match="missing"):
        double_injection(None, [1 + 0j])
    with pytest.raises(MeasureError, match="not numeric"):
        double_injection(["a"], [1 + 0j])
    with pytest.raises(MeasureError, match="points"):
        double_injection([1 + 0j, 2 + 0j], [1 + 0j])
    with pytest.raises(MeasureError, match="zero"):
        double_injection([-1 + 0j], [-1 + 0j])


def test_peaking_of_a_second_order_response():
    f = np.logspace(6, 10, 4001)
    damping, natural = 0.3, 1e9
    x = f / natural
    h = 1 / (1 - x ** 2 + 2j * damping * x)
    expected = -20 * math.log10(2 * damping * math.sqrt(1 - damping ** 2))
    assert expected == pytest.approx(4.85, abs=0.01)
    assert peaking_db(f, h) == pytest.approx(expected, abs=0.01)
    assert peaking_db(f, 1 / (1 + 1j * f / 1e9)) == 0.0
    assert peaking_db(f, 2 * h) == pytest.approx(expected, abs=0.01)


def test_peaking_inputs():
    f = np.logspace(6, 10, 11)
    with pytest.raises(MeasureError, match="missing"):
        peaking_db(f, None)
    with pytest.raises(MeasureError, match="zero"):
        peaking_db(f, np.zeros(11, dtype=complex))
    with pytest.raises(MeasureError, match="points"):
        peaking_db(f, np.ones(10, dtype=complex))


# pattern

def test_prbs7_sequence():
    sequence = prbs7(254)
    assert sequence[:21] == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1]
    assert sequence[:127] == sequence[127:]
    assert all(sequence[:127] != sequence[shift:shift + 127] for shift in range(1, 127))
    assert sum(sequence[:127]) == 64
    assert all(sequence[n] == sequence[n - 7] ^ sequence[n - 6] for n in range(7, 254))

    text = "".join(map(str, sequence[:127] * 2))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_prbs7_seed_shifts_the_sequence():
    reference = prbs7(254)
    other = prbs7(127, seed=0x15)
    assert other != reference[:127]
    assert any(other == reference[shift:shift + 127] for shift in range(127))


@pytest.mark.parametrize("n_bits, seed", [(0, 0x7F), (-3, 0x7F), (2.5, 0x7F), (10, 0), (10, 0x80), (10, "1")])
def test_prbs7_bad_arguments(n_bits, seed):
    with pytest.raises(MeasureError):
        prbs7(n_bits, seed)


# eye, errors and alignment

def test_clean_eye():
    bits = prbs7(127)
    t, v = nrz(bits)
    result = eye(t, v, bits, BIT_PERIOD, 0.0)
    assert result.height == pytest.approx(2 * LEVEL, rel=1e-3)
    assert 0.97 <= result.width <= 1.0


def test_eye_with_late_rising_edges():
    bits = prbs7(127)
    t, v = nrz(bits, rise_skew_ui=0.3)
    result = eye(t, v, bits, BIT_PERIOD, 0.0)
    assert result.height == pytest.approx(2 * LEVEL, rel=1e-3)
    assert result.width == pytest.approx(0.70, abs=0.02)
    assert result.phase >= 0.3


def test_eye_width_wraps_at_the_ui_edge():
    # every bit dips through zero mid-UI, and its edges finish exactly at the UI start
    bits = prbs7(40)
    shape = [(0.0, 1.0), (0.40, 1.0), (0.45, -0.5), (0.55, -0.5), (0.60, 1.0), (0.998, 1.0)]
    knots_t, knots_v = [], []
    for index, bit in enumerate(bits):
        level = LEVEL if bit else -LEVEL
        for phase, scale in shape:
            knots_t.append((index + phase) * BIT_PERIOD)
            knots_v.append(scale * level)
    result = eye(np.array(knots_t), np.array(knots_v), bits, BIT_PERIOD, 0.0)
    assert result.height == pytest.approx(2 * LEVEL, rel=1e-6)
    assert result.width == pytest.approx(0.87, abs=0.005)


def test_closed_eye_has_no_width():
    bits = prbs7(127)
    t, v = nrz(bits)
    result = eye(t, -v, bits, BIT_PERIOD, 0.0)
    assert result.height == pytest.approx(-2 * LEVEL, rel=1e-3)
    assert result.width == 0.0


def test_eye_needs_the_whole_record():
    bits = prbs7(127)
    t, v = nrz(bits, tail_bits=0)
    with pytest.raises(MeasureError, match="needs the waveform"):
        eye(t, v, bits, BIT_PERIOD, 0.5e-9)
    with pytest.raises(MeasureError, match="both ones and zeros"):
        eye(t, v, [1] * 20, BIT_PERIOD, 0.0)


def test_one_flipped_bit_is_found():
    bits = prbs7(127)
    t, v = nrz(bits)
    assert bit_errors(t, v, bits, BIT_PERIOD, 0.0) == (0, 127)

    sent = list(bits)
    sent[50] ^= 1
    assert bit_errors(t, v, sent, BIT_PERIOD, 0.0) == (1, 127)


def test_bit_errors_threshold():
    bits = prbs7(127)
    t, v = nrz(bits)
    assert bit_errors(t, v + 0.05, bits, BIT_PERIOD, 0.0, threshold=0.05) == (0, 127)
    assert bit_errors(t, v, bits, BIT_PERIOD, 0.0, threshold=0.2) == (64, 127)
    assert bit_errors(t, v, bits, BIT_PERIOD, 0.0, threshold=-0.2) == (63, 127)


def test_bit_errors_need_the_whole_record():
    bits = prbs7(127)
    t, v = nrz(bits[:100])
    with pytest.raises(MeasureError, match="needs the waveform"):
        bit_errors(t, v, bits, BIT_PERIOD, 0.0)


@pytest.mark.parametrize("delay_bits", [0.0, 0.6, 2.3, 4.7])
def test_align_finds_latency_and_phase(delay_bits):
    bits = prbs7(262)
    t_first = 2e-9
    t, v = nrz(bits, delay_bits=delay_bits, edge_ui=0.1, start=t_first, tail_bits=1)
    t_start = align(t, v, bits, BIT_PERIOD, t_first)
    assert t_start == pytest.approx(t_first + delay_bits * BIT_PERIOD, abs=0.02 * BIT_PERIOD)

    assert bit_errors(t, v, bits[:254], BIT_PERIOD, t_start) == (0, 254)
    assert eye(t, v, bits[:254], BIT_PERIOD, t_start).height == pytest.approx(2 * LEVEL, rel=1e-3)


def test_align_rejects_what_does_not_correlate():
    bits = prbs7(262)
    t, v = nrz(bits, delay_bits=7.0, start=0.0, tail_bits=1)
    with pytest.raises(MeasureError, match="no delay up to 4 bits"):
        align(t, v, bits, BIT_PERIOD, 0.0)

    t, v = nrz(bits, delay_bits=1.0, start=0.0, tail_bits=1)
    with pytest.raises(MeasureError, match="no delay"):
        align(t, -v, bits, BIT_PERIOD, 0.0)
    with pytest.raises(MeasureError, match="at least 16"):
        align(t[t < 20e-9], v[t < 20e-9], bits, BIT_PERIOD, 0.0)
    with pytest.raises(MeasureError, match="all equal"):
        align(t, v, [1] * 262, BIT_PERIOD, 0.0)


# worst

@pytest.mark.parametrize(
    "values, pick, expected",
    [
        ([52.0, 47.5], "min", (47.5, 1)),
        ([47.5, 52.0], "min", (47.5, 0)),
        ([52.0, 47.5], "max", (52.0, 0)),
        ([47.5, 52.0], "max", (52.0, 1)),
        ([3.0, -1.0, 2.0], "min", (-1.0, 1)),
    ],
)
def test_worst_in_both_orders(values, pick, expected):
    assert worst(values, pick) == expected


@pytest.mark.parametrize("values, pick", [([], "min"), ([1.0, float("nan")], "max"), ([1.0, "2"], "min"),
                                          (None, "min"), ([1.0, None], "max"), ([1.0], "worst")])
def test_worst_bad_input(values, pick):
    with pytest.raises(MeasureError):
        worst(values, pick)


# garbled input, every function

TIME = np.linspace(0.0, 200e-9, 2001)
WAVE = np.sin(2 * np.pi * 20e6 * TIME)
FREQ = np.logspace(3, 11, 81)
RESPONSE = 1 / (1 + 1j * FREQ / 1e9)
LOOP = 1000 / ((1 + 1j * FREQ / 1e6) * (1 + 1j * FREQ / 1e9))
DENSITY = np.full(FREQ.size, 1e-12)
BITS = prbs7(150)


def with_nan(values):
    values = np.array(values)
    values[values.size // 2] = np.nan
    return values


CALLS = {
    "amplitude": lambda t, y: amplitude(t, y, 20e6),
    "bandwidth": lambda f, y: bandwidth(f, y, 20e6),
    "low_cutoff": lambda f, y: low_cutoff(f, y, 20e6),
    "integrated_noise": lambda f, y: integrated_noise(f, y, 1e3, 1e9),
    "phase_margin": lambda f, y: phase_margin(f, y),
    "eye": lambda t, y: eye(t, y, BITS[:150], 1e-9, 0.0),
    "bit_errors": lambda t, y: bit_errors(t, y, BITS[:150], 1e-9, 0.0),
    "align": lambda t, y: align(t, y, BITS, 1e-9, 0.0),
}
INPUTS = {
    "amplitude": (TIME, WAVE),
    "bandwidth": (FREQ, RESPONSE),
    "low_cutoff": (FREQ, RESPONSE),
    "integrated_noise": (FREQ, DENSITY),
    "phase_margin": (FREQ, LOOP),
    "eye": (TIME, WAVE),
    "bit_errors": (TIME, WAVE),
    "align": (TIME, WAVE),
}


@pytest.mark.parametrize("name", CALLS)
@pytest.mark.parametrize(
    "garble, message",
    [
        (lambda x, y: (x[:0], y[:0]), "empty"),
        (lambda x, y: (x, with_nan(y)), "NaN"),
        (lambda x, y: (with_nan(x), y), "NaN"),
        (lambda x, y: (x, y[:-1]), "points"),
        (lambda x, y: (x[::-1], y), "increasing"),
        (lambda x, y: (None, y), "missing"),
        (lambda x, y: (x[:1], y[:1]), "at least 2"),
        (lambda x, y: (x, ["text"] * y.size), "not numeric"),
    ],
)
def test_garbled_input_raises(name, garble, message):
    x, y = garble(*INPUTS[name])
    with pytest.raises(MeasureError, match=message):
        CALLS[name](x, y)


@pytest.mark.parametrize("name", ["eye", "bit_errors", "align"])
@pytest.mark.parametrize("bits", [[], [0, 1, 2] * 50, ["1", "0"] * 75, None])
def test_garbled_bits_raise(name, bits):
    calls = {
        "eye": lambda: eye(TIME, WAVE, bits, 1e-9, 0.0),
        "bit_errors": lambda: bit_errors(TIME, WAVE, bits, 1e-9, 0.0),
        "align": lambda: align(TIME, WAVE, bits, 1e-9, 0.0),
    }
    with pytest.raises(MeasureError, match="bits"):
        calls[name]()


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), 0.0, -1.0, "20e6", None])
def test_bad_scalar_raises(bad):
    with pytest.raises(MeasureError):
        amplitude(TIME, WAVE, bad)
    with pytest.raises(MeasureError):
        bandwidth(FREQ, RESPONSE, bad)
    with pytest.raises(MeasureError):
        eye(TIME, WAVE, BITS, bad, 0.0)
    with pytest.raises(MeasureError):
        integrated_noise(FREQ, DENSITY, bad, 1e9)


def test_measure_error_is_a_value_error():
    assert issubclass(MeasureError, ValueError)


# settle_time

def _settling(tau=1e-6, step=0.5, t_end=20e-6):
    t = np.linspace(0, t_end, 20001)
    return t, step * (1 - np.exp(-t / tau))


def test_settle_time_of_an_exponential():
    t, v = _settling()
    # |v - 0.5| = 0.5 exp(-t/tau) falls to 5 mV at tau ln(100)
    expected = 1e-6 * math.log(100)
    assert settle_time(t, v, 0.5, 0.005, 0.0, 20e-6) == pytest.approx(expected, rel=0.01)


def test_settle_time_counts_from_the_window_start():
    t, v = _settling()
    shifted = np.concatenate([np.full(5000, 0.0), v[:-5000]])
    start = t[5000]
    assert settle_time(t, shifted, 0.5, 0.005, start, 20e-6) == pytest.approx(1e-6 * math.log(100), rel=0.01)


def test_settle_time_sees_a_late_excursion():
    t, v = _settling()
    v = v.copy()
    v[(t > 12e-6) & (t < 12.5e-6)] = 0.3
    assert settle_time(t, v, 0.5, 0.005, 0.0, 20e-6) == pytest.approx(12.5e-6, rel=0.01)


def test_settle_time_of_a_dead_start_fails():
    t = np.linspace(0, 20e-6, 2001)
    with pytest.raises(NeverSettles, match="never settles"):
        settle_time(t, np.zeros_like(t), 0.5, 0.005, 0.0, 20e-6)
    assert issubclass(NeverSettles, MeasureError)


def test_settle_time_already_settled_is_zero():
    t = np.linspace(0, 20e-6, 2001)
    assert settle_time(t, np.full_like(t, 0.501), 0.5, 0.005, 0.0, 20e-6) == 0.0


@pytest.mark.parametrize("band, window", [(0.0, (0.0, 1e-6)), (-1.0, (0.0, 1e-6)), (0.01, (0.0, 30e-6)), (0.01, (2e-6, 1e-6))])
def test_settle_time_rejects_bad_arguments(band, window):
    t = np.linspace(0, 20e-6, 2001)
    with pytest.raises(MeasureError):
        settle_time(t, np.zeros_like(t), 0.0, band, *window)


def test_settle_time_rejects_garbled_input():
    t = np.linspace(0, 20e-6, 11)
    v = np.zeros_like(t)
    v[3] = np.nan
    with pytest.raises(MeasureError):
        settle_time(t, v, 0.0, 0.01, 0.0, 20e-6)
    with pytest.raises(MeasureError):
        settle_time(t, v[:5], 0.0, 0.01, 0.0, 20e-6)
