import math
from dataclasses import dataclass

import numpy as np

from receiver import measure, trim
from receiver.measure import prbs7

BOLTZMANN = 1.380649e-23
F_REFERENCE = 20e6
BIT_PERIOD = 1e-9
EDGE = 125e-12
PRBS_PERIOD = 127
SAMPLES_PER_BIT = 64
BER_TARGET = 1e-12


class ModelError(ValueError):
    pass


def parameters(values, names, block):
    """The named parameters of one block, each present and finite."""
    if values is None:
        raise ModelError(f"{block}: no parameters")
    picked = {}
    for name in names:
        value = values.get(name)
        if value is None:
            raise ModelError(f"{block}: parameter {name} is missing")
        if isinstance(value, bool) or not np.isfinite(value):
            raise ModelError(f"{block}: parameter {name} is not a finite number: {value!r}")
        picked[name] = float(value)
    return picked


# transfer shapes

def pole(f, f_pole):
    return 1 / (1 + 1j * np.asarray(f, dtype=float) / f_pole)


def high_pass(f, f_corner):
    s = 1j * np.asarray(f, dtype=float) / f_corner
    return s / (1 + s)


def second_order(f, f_natural, q):
    s = 1j * np.asarray(f, dtype=float) / f_natural
    return 1 / (1 + s / q + s ** 2)


# blocks
# each block is a gain with its poles and a noise density. the tia's density is an input current,
# the others' are output voltages with their own input held quiet.

TIA = ("z0", "z_low", "f_gate", "f_natural", "q", "f_cascode", "white", "flicker", "bias_flicker", "gate",
       "capacitive")
SPLITTER = ("a0", "f_coupling", "f_pole", "white", "flicker", "bias")
CORRECTION = ("a0",)
GAIN_CELL = ("a0", "f_pole", "white", "flicker")
LOOP = ("a0", "f_filter", "f_amplifier", "white", "flicker", "filter")
BLOCKS = {"tia": TIA, "splitter": SPLITTER, "correction": CORRECTION, "gain1": GAIN_CELL, "gain2": GAIN_CELL,
          "loop": LOOP}


def tia_response(f, p):
    """Closed-loop transimpedance: the input and output poles of the inverter loop as a second-order pair, and
    the pole of the cascode node, through which M2's current reaches vtia. Below f_gate the PMOS gate follows
    its bias and the gain falls to z_low."""
    s = 1j * np.asarray(f, dtype=float) / p["f_gate"]
    return (p["z0"] * (p["z_low"] / p["z0"] + s) / (1 + s) * second_order(f, p["f_natural"], p["q"])
            * pole(f, p["f_cascode"]))


def tia_noise(f, p):
    """Input current noise: RF and the inverter's white part and flicker; below f_gate the PMOS gate follows
    its bias line, whose flicker and gate resistor reach the drain; the inverter's voltage noise across the
    input capacitance."""
    f = np.asarray(f, dtype=float)
    gate = 1 / (1 + (f / p["f_gate"]) ** 2)
    return (p["white"] + p["flicker"] / f + (p["bias_flicker"] / f + p["gate"]) * gate
            + p["capacitive"] * f ** 2)


def splitter_response(f, p):
    return p["a0"] * high_pass(f, p["f_coupling"]) * pole(f, p["f_pole"])


def splitter_noise(f, p):
    """Pair and loads, white and flicker, and the gate bias resistors, whose noise the coupling capacitors
    short above f_coupling."""
    f = np.asarray(f, dtype=float)
    inner = p["white"] + p["flicker"] / f + p["bias"] / (1 + (f / p["f_coupling"]) ** 2)
    return np.abs(pole(f, p["f_pole"])) ** 2 * inner


def correction_response(f, p):
    return np.full(np.shape(f), p["a0"], dtype=complex)


def gain_cell_response(f, p):
    return p["a0"] * pole(f, p["f_pole"])


def gain_cell_noise(f, p):
    f = np.asarray(f, dtype=float)
    return np.abs(pole(f, p["f_pole"])) ** 2 * (p["white"] + p["flicker"] / f)


def loop_response(f, p):
    """Output filter and error amplifier, from the receiver outputs to the correction gates."""
    return p["a0"] * pole(f, p["f_filter"]) * pole(f, p["f_amplifier"])


def loop_noise(f, p):
    """Error amplifier noise through its output low-pass, and the filter resistors through the whole loop path."""
    f = np.asarray(f, dtype=float)
    amplifier = np.abs(pole(f, p["f_amplifier"])) ** 2
    return amplifier * (p["white"] + p["flicker"] / f) + p["filter"] * amplifier * np.abs(pole(f, p["f_filter"])) ** 2


@dataclass
class Receiver:
    tia: dict
    splitter: dict
    correction: dict
    gain1: dict
    gain2: dict
    loop: dict

    @classmethod
    def from_blocks(cls, blocks):
        if blocks is None:
            raise ModelError("no blocks")
        return cls(**{name: parameters(blocks.get(name), names, name) for name, names in BLOCKS.items()})

    def forward(self, f):
        return (tia_response(f, self.tia) * splitter_response(f, self.splitter)
                * gain_cell_response(f, self.gain1) * gain_cell_response(f, self.gain2))

    def loop_gain(self, f):
        """T of the offset loop; the chain inverts once around it, so T is positive at DC."""
        return -(loop_response(f, self.loop) * correction_response(f, self.correction)
                 * gain_cell_response(f, self.gain1) * gain_cell_response(f, self.gain2))

    def transfer(self, f):
        return self.forward(f) / (1 + self.loop_gain(f))

    def output_noise_parts(self, f):
        """Output noise density (V^2/Hz) of v(outp, outn) from each block, its own noise through what follows it."""
        gain1 = np.abs(gain_cell_response(f, self.gain1)) ** 2
        gain2 = np.abs(gain_cell_response(f, self.gain2)) ** 2
        correction = np.abs(correction_response(f, self.correction)) ** 2
        loop = np.abs(1 + self.loop_gain(f)) ** 2
        return {
            "tia": np.abs(self.forward(f)) ** 2 * tia_noise(f, self.tia) / loop,
            "splitter": gain1 * gain2 * splitter_noise(f, self.splitter) / loop,
            "gain1": gain2 * gain_cell_noise(f, self.gain1) / loop,
            "gain2": gain_cell_noise(f, self.gain2) / loop,
            "loop": correction * gain1 * gain2 * loop_noise(f, self.loop) / loop,
        }

    def output_noise(self, f):
        return sum(self.output_noise_parts(f).values())

    def gain_ohm(self, f=F_REFERENCE):
        return float(np.abs(self.transfer(np.array([f])))[0])

    def input_noise(self, f_low, f_high, points_per_decade=40):
        """Integrated output noise over the 20 MHz transimpedance, in A rms, as the noise bench reads it."""
        return self.output_noise_rms(f_low, f_high, points_per_decade) / self.gain_ohm()

    def input_noise_parts(self, f_low, f_high, points_per_decade=40):
        f = log_grid(f_low, f_high, points_per_decade)
        return {name: integrate(f, part) ** 0.5 / self.gain_ohm() for name, part in self.output_noise_parts(f).items()}

    def output_noise_rms(self, f_low, f_high, points_per_decade=40):
        f = log_grid(f_low, f_high, points_per_decade)
        return integrate(f, self.output_noise(f)) ** 0.5


def log_grid(f_low, f_high, points_per_decade):
    if not 0 < f_low < f_high:
        raise ModelError(f"frequency range {f_low:g} to {f_high:g} Hz is empty")
    count = max(2, int(round(math.log10(f_high / f_low) * points_per_decade)) + 1)
    return np.logspace(math.log10(f_low), math.log10(f_high), count)


def integrate(f, power_density):
    """Trapezoidal integral of a power density over its frequency points."""
    f = np.asarray(f, dtype=float)
    power_density = np.asarray(power_density, dtype=float)
    if f.shape != power_density.shape or f.size < 2:
        raise ModelError("density and frequencies differ in length or hold fewer than two points")
    if np.any(np.diff(f) <= 0):
        raise ModelError("frequencies are not increasing")
    if np.any(power_density < 0) or not np.all(np.isfinite(power_density)):
        raise ModelError("density is negative or not finite")
    return float(np.sum((power_density[1:] + power_density[:-1]) * np.diff(f)) / 2)


# bit errors

def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def q_for_ber(ber):
    """Q that gives this error ratio for a Gaussian noise, by bisection of q_function."""
    if not 0 < ber < 0.5:
        raise ModelError(f"bit error ratio {ber!r} is outside 0 to 0.5")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if q_function(middle) > ber:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# eye

@dataclass(frozen=True)
class Eye:
    samples: np.ndarray
    bits: np.ndarray
    height: float
    width: float


def prbs_waveform(transfer, amplitude, edge=EDGE, bit_period=BIT_PERIOD, periods=2):
    """Periodic PRBS7 response of a transfer to an NRZ current of this peak-to-peak amplitude about its mean,
    with linear edges, by FFT over one pattern period."""
    bits = np.array(prbs7(PRBS_PERIOD), dtype=int)
    count = PRBS_PERIOD * SAMPLES_PER_BIT
    step = bit_period / SAMPLES_PER_BIT
    t = np.arange(count) * step

    # input: levels at each bit, ramps centred on the bit edges
    levels = (bits - 0.5) * amplitude
    phase = t / bit_period
    index = np.floor(phase).astype(int) % PRBS_PERIOD
    current = levels[index].astype(float)
    if edge > 0:
        into = phase - np.floor(phase)
        ramp = edge / bit_period / 2
        previous = levels[(index - 1) % PRBS_PERIOD]
        rising = into < ramp
        current[rising] = previous[rising] + (levels[index][rising] - previous[rising]) * (0.5 + into[rising] / ramp / 2)
        following = levels[(index + 1) % PRBS_PERIOD]
        falling = into > 1 - ramp
        current[falling] = levels[index][falling] + (following[falling] - levels[index][falling]) * (
            (into[falling] - (1 - ramp)) / ramp / 2)

    spectrum = np.fft.rfft(current)
    f = np.fft.rfftfreq(count, step)
    output = np.fft.irfft(spectrum * np.asarray(transfer(f), dtype=complex), count)
    return np.arange(count * periods) * step, np.tile(output, periods), bits


def eye(transfer, amplitude, edge=EDGE, bit_period=BIT_PERIOD):
    """Eye of the periodic PRBS7 response, measured as the eye bench measures the transistor waveform."""
    t, v, bits = prbs_waveform(transfer, amplitude, edge, bit_period, periods=3)
    start = measure.align(t, v, list(bits) * 2, bit_period, 0.0) % (PRBS_PERIOD * bit_period)
    opening = measure.eye(t, v, list(bits), bit_period, start)
    times = start + (np.arange(PRBS_PERIOD) + opening.phase) * bit_period
    return Eye(samples=np.interp(times, t, v), bits=bits, height=opening.height, width=opening.width)


def ber(eye_per_amp, amplitude, sigma, offset=0.0, interferer=0.0):
    """Mean error ratio over the pattern's bits at the eye's best phase. A positive threshold error takes
    margin from the ones and gives it to the zeros. interferer is the peak-to-peak output voltage of a bounded
    interferer (the other lane's crosstalk). At its worst it takes half of that from every bit, ones and zeros
    alike."""
    if sigma <= 0:
        raise ModelError(f"noise sigma {sigma!r} is not positive")
    garbled = isinstance(interferer, bool) or not isinstance(interferer, (int, float))
    if garbled or not math.isfinite(interferer) or interferer < 0:
        raise ModelError(f"interferer {interferer!r} V is not a finite non-negative number")
    ones = eye_per_amp.bits == 1
    levels = eye_per_amp.samples * amplitude
    margins = np.where(ones, levels - offset, offset - levels) - interferer / 2
    return float(np.mean([q_function(margin / sigma) for margin in margins]))


def sensitivity(eye_per_amp, sigma, offset=0.0, target=BER_TARGET, interferer=0.0):
    """Smallest peak-to-peak input current, in A, that reaches the target error ratio."""
    low, high = 1e-9, 1e-3
    if ber(eye_per_amp, high, sigma, offset, interferer) > target:
        raise ModelError("the target error ratio is not reached at 1 mApp")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if ber(eye_per_amp, middle, sigma, offset, interferer) > target:
            low = middle
        else:
            high = middle
    return high


# offset

def pelgrom_sigma(coefficient, width, length):
    """Sigma of a device parameter whose mismatch coefficient is per um, for a device of w by l in metres."""
    area_um2 = width * length * 1e12
    if area_um2 <= 0:
        raise ModelError(f"device area {area_um2!r} um2 is not positive")
    return coefficient / math.sqrt(area_um2)


def residual_offset(amplifier_input_sigma, chain_output_sigma, loop_gain_dc):
    """Output offset sigma after the loop: the amplifier's own offset passes, the chain's is divided by 1 + T0."""
    return math.hypot(amplifier_input_sigma * loop_gain_dc / (1 + loop_gain_dc),
                      chain_output_sigma / (1 + loop_gain_dc))


# process spread

WINDOW_DB = trim.WINDOW_DB


@dataclass(frozen=True)
class Process:
    """One process sample: rppd and rhigh sheet factors and the transistor position in sigma. The fields
    may be arrays of samples shaped (count, 1), so that sample_gain gives one row of codes a sample."""
    rppd: float
    rhigh: float
    transistor: float


@dataclass(frozen=True)
class Mismatch:
    """Mismatch of the untrimmed 20 MHz gain at the tester condition: the samples' mean shift from the
    run without mismatch and their sigma, in dB."""
    shift_db: float
    sigma_db: float

    def __post_init__(self):
        for name in ("shift_db", "sigma_db"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"mismatch {name} is not a finite number: {value!r}")
        if self.sigma_db < 0:
            raise ModelError(f"mismatch sigma {self.sigma_db!r} dB is negative")


def check_core_share(core_share):
    if isinstance(core_share, bool) or not isinstance(core_share, (int, float)) or not 0 <= core_share <= 1:
        raise ModelError(f"bias core share {core_share!r} is outside 0 to 1")
    return float(core_share)


def core_scaled(mismatch, core_share, scale):
    """The mismatch with the bias core's share of its variance scaled by scale in sigma."""
    check_core_share(core_share)
    if not (isinstance(scale, (int, float)) and math.isfinite(scale) and scale >= 0):
        raise ModelError(f"scale {scale!r} is not a finite non-negative number")
    variance = mismatch.sigma_db ** 2 * (core_share * scale ** 2 + 1 - core_share)
    return Mismatch(mismatch.shift_db, math.sqrt(variance))


def transistor_factor(z, slow_ratio, fast_ratio, corner_sigma=3.0):
    """Gain factor of a block at z sigma of the transistors, log-linear between the kit's corners at 3 sigma."""
    z = np.asarray(z, dtype=float)
    factor = np.where(z >= 0, fast_ratio, slow_ratio) ** (np.abs(z) / corner_sigma)
    return factor if factor.ndim else float(factor)


def core_conductance(process, rhigh_share):
    """Bias core conductance against nominal: rppd and rhigh in parallel, rhigh taking rhigh_share."""
    return (1 - rhigh_share) / process.rppd + rhigh_share / process.rhigh


def sample_gain(table_ohm, tia_ratios, stages, process, rhigh_share):
    """20 MHz gain of every code for one process sample.

    table_ohm holds the tia's 16-code transimpedance, which scales with RF and so with the rppd sheet.
    stages holds each voltage stage's (gain, slow ratio, fast ratio): its gain is gm R_L, with gm following
    the constant-gm core's conductance and R_L the rppd sheet. The ratios are each block's gain at the kit's
    slow and fast transistor corners over its typical gain.
    """
    gain = np.asarray(table_ohm, dtype=float) * process.rppd * transistor_factor(process.transistor, *tia_ratios)
    for value, slow, fast in stages:
        gain = gain * value * process.rppd * core_conductance(process, rhigh_share) * transistor_factor(
            process.transistor, slow, fast)
    return gain


def trimmed(gains_ohm, table=None):
    """Code and gain after the trim procedure, with tester readings of the model at code 8."""
    def tester(amplitude):
        return gains_ohm[trim.NOMINAL_CODE] * amplitude
    result = trim.trim(tester, table)
    return result.code, 20 * math.log10(gains_ohm[result.code])


def trimmed_two_lanes(gains_a_ohm, gains_b_ohm, table=None):
    """Shared code and each lane's gain after the two-lane trim, with tester readings of the model at code 8."""
    def tester(gains_ohm):
        return lambda amplitude: gains_ohm[trim.NOMINAL_CODE] * amplitude
    result = trim.trim_two_lanes(tester(gains_a_ohm), tester(gains_b_ohm), table)
    return result.code, 20 * math.log10(gains_a_ohm[result.code]), 20 * math.log10(gains_b_ohm[result.code])


def trim_all(gains_ohm):
    """Code and gain after trim of every row of codes. A row whose correction lies beyond the trim table
    is rejected by the procedure and has code -1 and no gain after trim (nan)."""
    table = trim.load_table()
    codes = np.full(len(gains_ohm), -1)
    after = np.full(len(gains_ohm), math.nan)
    for index, row in enumerate(gains_ohm):
        try:
            codes[index], after[index] = trimmed(row, table)
        except trim.TrimError:
            pass
    return codes, after


def process_samples(generator, sigmas, count, centre):
    """count process samples, each drawing rppd, rhigh and the transistors in that order."""
    for name in ("rppd", "rhigh"):
        value = sigmas.get(name) if sigmas is not None else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ModelError(f"process sigma of {name} is not a finite non-negative number: {value!r}")
    draws = generator.standard_normal((count, 3))
    return Process(rppd=((1 + sigmas["rppd"] * draws[:, 0]) / centre[0])[:, None],
                   rhigh=((1 + sigmas["rhigh"] * draws[:, 1]) / centre[1])[:, None],
                   transistor=draws[:, 2:])


def spread(table_ohm, tia_ratios, stages, sigmas, rhigh_share, count, seed, centre=(1.0, 1.0)):
    """Gain at code 8 and after trim, in dBOhm, and the code, over count process samples with fixed seed.
    A rejected sample has code -1 and no gain after trim (nan).

    The table and stages hold the gains at sheet factors centre (rppd, rhigh) against typical, so each sample's
    sheets are taken relative to them.
    """
    generator = np.random.default_rng(seed)
    gains = sample_gain(table_ohm, tia_ratios, stages, process_samples(generator, sigmas, count, centre),
                        rhigh_share)
    codes, after = trim_all(gains)
    return 20 * np.log10(gains[:, trim.NOMINAL_CODE]), after, codes


@dataclass(frozen=True)
class TrimYield:
    percent: float
    before: np.ndarray
    after: np.ndarray
    codes: np.ndarray


def check_yield(mismatch, count, centre_shift_db):
    if not isinstance(mismatch, Mismatch):
        raise ModelError(f"no mismatch of the untrimmed gain: {mismatch!r}")
    if not math.isfinite(centre_shift_db):
        raise ModelError(f"centre shift {centre_shift_db!r} dB is not finite")
    if count < 1:
        raise ModelError(f"{count} samples")


def trim_yield(table_ohm, tia_ratios, stages, sigmas, rhigh_share, mismatch, count, seed, centre=(1.0, 1.0),
               centre_shift_db=0.0):
    """Share of parts, in percent, that the trim procedure accepts and that land within WINDOW_DB of the
    target after trim, over count samples of process and mismatch together with fixed seed.

    The process draws come first, as in spread, so the same seed gives the same process samples. Each
    sample's mismatch then moves all 16 codes by one Gaussian draw in dB, and centre_shift_db moves every
    sample's untrimmed gain.
    """
    check_yield(mismatch, count, centre_shift_db)
    generator = np.random.default_rng(seed)
    process = process_samples(generator, sigmas, count, centre)
    offset_db = centre_shift_db + mismatch.shift_db + mismatch.sigma_db * generator.standard_normal(count)
    gains = sample_gain(table_ohm, tia_ratios, stages, process, rhigh_share) * 10 ** (offset_db[:, None] / 20)
    codes, after = trim_all(gains)
    kept = (codes >= 0) & (np.abs(after - trim.TARGET_DBOHM) <= WINDOW_DB)
    return TrimYield(percent=100 * np.count_nonzero(kept) / count, before=20 * np.log10(gains[:, trim.NOMINAL_CODE]),
                     after=after, codes=codes)


@dataclass(frozen=True)
class TwoLaneYield:
    percent: float
    before_a: np.ndarray
    before_b: np.ndarray
    after_a: np.ndarray
    after_b: np.ndarray
    codes: np.ndarray
    split_percent: float


def trim_yield_two_lanes(table_ohm, tia_ratios, stages, sigmas, rhigh_share, mismatch, core_share, count, seed,
                         centre=(1.0, 1.0), centre_shift_db=0.0):
    """trim_yield for a two-lane part on one trim word. A part is kept when trim_two_lanes accepts it and both
    lanes land within WINDOW_DB of the target. split_percent is the share refused for the lanes' split.

    The draws follow trim_yield: the process, then the mismatch shared by both lanes, which carries core_share
    of the variance (the bias core), then the rest for each lane apart. The split between the lanes has a sigma
    of sqrt(2 (1 - core_share)) times the mismatch sigma.
    """
    check_yield(mismatch, count, centre_shift_db)
    core_share = check_core_share(core_share)
    generator = np.random.default_rng(seed)
    process = process_samples(generator, sigmas, count, centre)
    shared_db = (centre_shift_db + mismatch.shift_db
                 + mismatch.sigma_db * math.sqrt(core_share) * generator.standard_normal(count))
    lane_db = mismatch.sigma_db * math.sqrt(1 - core_share) * generator.standard_normal((2, count))
    gains = sample_gain(table_ohm, tia_ratios, stages, process, rhigh_share)
    gains_a = gains * 10 ** ((shared_db + lane_db[0])[:, None] / 20)
    gains_b = gains * 10 ** ((shared_db + lane_db[1])[:, None] / 20)
    before_a = 20 * np.log10(gains_a[:, trim.NOMINAL_CODE])
    before_b = 20 * np.log10(gains_b[:, trim.NOMINAL_CODE])

    # refused parts keep code -1 and no gain after trim
    table = trim.load_table()
    codes = np.full(count, -1)
    after_a = np.full(count, math.nan)
    after_b = np.full(count, math.nan)
    split = 0
    for index in range(count):
        try:
            codes[index], after_a[index], after_b[index] = trimmed_two_lanes(gains_a[index], gains_b[index], table)
        except trim.TrimError:
            split += abs(before_a[index] - before_b[index]) > trim.LANE_SPLIT_DB

    kept = ((codes >= 0) & (np.abs(after_a - trim.TARGET_DBOHM) <= WINDOW_DB)
            & (np.abs(after_b - trim.TARGET_DBOHM) <= WINDOW_DB))
    return TwoLaneYield(percent=100 * np.count_nonzero(kept) / count, before_a=before_a, before_b=before_b,
                        after_a=after_a, after_b=after_b, codes=codes, split_percent=100 * split / count)
