import argparse
import math
import re
import sys

import numpy as np

from receiver import measure, stimulus, trim
from receiver.sim import ROOT, SimError, code_table, deck, figure, read_columns, run, run_folder

F_TESTER = 20e6
F_NOISE_LOW = 1e3
F_NOISE_HIGH = 1e9
TESTER_SETTLE = 100e-9


def body(name):
    return (ROOT / "benches" / name).read_text()


def tester(amplitude_a):
    """The tester's view: differential output amplitude at code 8 for a 20 MHz input of this amplitude."""
    name = f"tester_{round(amplitude_a * 1e9)}n"
    text = body("tester.cir").replace("tester.txt", f"{name}.txt")
    run(name, deck(f"tester reading at {amplitude_a * 1e6:g} uA", f".param tester_amplitude={amplitude_a:g}\n{text}",
                   code=trim.NOMINAL_CODE, tester=True))
    time, (outp, outn) = read_columns(f"{name}.txt", 2)
    keep = time >= TESTER_SETTLE
    return measure.amplitude(time[keep], (outp - outn)[keep], F_TESTER)


def trimmed():
    # a shipped part is trimmed once on the tester and keeps its code in the field, so every
    # after-trim bench trims at 1.2 V and 27 C and measures at the corner's own supply and temperature
    result = trim.trim(tester)
    print(f"# trim at the tester condition: {result.gain_dbohm:.2f} dBOhm at code 8, readings "
          f"{result.reading_low_v * 1e3:.3f} and {result.reading_high_v * 1e3:.3f} mV, code {result.code}")
    return result


def trimmed_code():
    return trimmed().code


def response(code, name="ac"):
    run(name, deck(f"transimpedance at code {code}", body("ac.cir").replace("ac.txt", f"{name}.txt"), code))
    frequency, (real, imaginary) = read_columns(f"{name}.txt", 2)
    return frequency, real + 1j * imaginary


def at_frequency(frequency, h, target):
    magnitude = np.interp(math.log10(target), np.log10(frequency), np.abs(h))
    return float(magnitude)


def tester_table():
    """The 20 MHz transimpedance of all 16 codes at the tester condition, in dBOhm."""
    log = run("trim_table", deck("trim table at the tester condition", body("trim_table.cir"), trim.NOMINAL_CODE,
                                 tester=True))
    return code_table(log, "trim table", trim.CODE_COUNT)


def bench_trim():
    code = trimmed_code()
    frequency, h = response(code)
    figure("code", code)
    figure("gain_dbohm", 20 * math.log10(at_frequency(frequency, h, F_TESTER)))


def bench_table():
    # the procedure predicts every code from the shipped steps, so the array must follow them
    error, worst_code = trim.table_error_db(tester_table())
    print(f"# trim table: largest difference from the shipped steps {error:+.3f} dB at code {worst_code}")
    figure("error_db", abs(error))


def bench_ac():
    result = trimmed()
    frequency, h = response(result.code)
    figure("code", result.code)
    bandwidth = measure.bandwidth(frequency, h, F_TESTER)
    figure("bw_mhz", bandwidth / 1e6)
    figure("f_low_khz", measure.low_cutoff(frequency, h, F_TESTER) / 1e3)

    # mismatch moves a part's gain about the corner's nominal part, and the trim sends it to another code
    spread = 3 * trim.GAIN_SIGMA_DB
    low, high = trim.spread_codes(result.gain_dbohm, spread)
    bandwidths = {result.code: bandwidth}
    for code in range(low, high + 1):
        if code not in bandwidths:
            # each code keeps its own file, so that ac.txt stays the trimmed code's response
            frequency, h = response(code, f"ac_code{code}")
            bandwidths[code] = measure.bandwidth(frequency, h, F_TESTER)
    worst = min(bandwidths, key=bandwidths.get)
    print(f"# parts {spread:.2f} dB either side of this one trim to codes {low} to {high}; bandwidth (MHz) "
          + ", ".join(f"{code}: {bandwidths[code] / 1e6:.1f}" for code in sorted(bandwidths)))
    figure("spread_low_code", low)
    figure("spread_high_code", high)
    figure("bw_spread_mhz", bandwidths[worst] / 1e6)


def bench_noise():
    code = trimmed_code()
    log = run("noise", deck(f"noise at code {code}", body("noise.cir"), code))
    frequency, (density,) = read_columns("noise.txt", 1)
    gains = [float(word) for word in re.findall(r"(?m)^zmag\s*=\s*(\S+)", log)]
    if len(gains) != 1:
        raise SimError("noise: the 20 MHz transimpedance was not printed")
    output_rms = measure.integrated_noise(frequency, density, F_NOISE_LOW, F_NOISE_HIGH)
    figure("code", code)
    figure("in_rms_na", output_rms / gains[0] * 1e9)


def prbs_figures(filename):
    time, (outp, outn) = read_columns(filename, 2)
    differential = outp - outn
    bits = stimulus.prbs_bits()
    start = measure.align(time, differential, bits, stimulus.BIT_PERIOD, stimulus.LEAD)
    compared = bits[stimulus.RUN_IN_BITS:]
    first = start + stimulus.RUN_IN_BITS * stimulus.BIT_PERIOD
    errors, count = measure.bit_errors(time, differential, compared, stimulus.BIT_PERIOD, first)
    opening = measure.eye(time, differential, compared, stimulus.BIT_PERIOD, first)
    return errors, count, opening


def bench_eye():
    code = trimmed_code()
    run("eye", deck(f"eye at code {code}", body("prbs7.inc") + body("prbs.cir"), code))
    _, _, opening = prbs_figures("prbs.txt")
    figure("code", code)
    figure("height_mv", opening.height * 1e3)
    figure("width_ui", opening.width)


def post_function():
    errors, count, _ = prbs_figures("prbs.txt")
    figure("bit_errors", errors)
    figure("bits_compared", count)


# closed-loop peaking is set beside the loop's own at both ends of the trim range
PEAKING_CODES = (0, 15)


def post_tia_loop():
    margins = []
    for code in range(16):
        frequency, (tv_real, tv_imag, ti_real, ti_imag, z_real, z_imag) = read_columns(f"tia_loop_{code}", 6)
        voltage_ratio = tv_real + 1j * tv_imag
        loop = measure.double_injection(voltage_ratio, ti_real + 1j * ti_imag)
        margins.append(measure.phase_margin(frequency, loop))
        if code in PEAKING_CODES:
            closed = loop / (1 + loop)
            # the voltage injection alone is printed beside the loop for comparison; with the feedback
            # capacitor in, its ratio can stay above 1 up to the sweep's end and has no margin to read
            try:
                alone = f"{measure.phase_margin(frequency, voltage_ratio):.1f} deg"
            except measure.MeasureError:
                alone = "no downward crossing"
            print(f"# code {code}: margin {margins[-1]:.1f} deg (voltage injection alone "
                  f"{alone}), low-frequency loop gain {abs(loop[0]):.2f}, "
                  f"peaking {measure.peaking_db(frequency, z_real + 1j * z_imag):.2f} dB closed loop, "
                  f"{measure.peaking_db(frequency, closed):.2f} dB from T/(1+T)")
    margin, code = measure.worst(margins, "min")
    figure("pm_deg", margin)
    figure("pm_code", code)


def post_offset_loop():
    frequency, (real, imaginary) = read_columns("offset_loop.txt", 2)
    loop = real + 1j * imaginary
    print(f"# loop gain {abs(loop[0]):.2f} at {frequency[0]:g} Hz")
    figure("pm_deg", measure.phase_margin(frequency, loop))


# settled means vtia, output common mode and offset within these volts of the operating point,
# and the supply current within this share of it, so a bias core that stays off never settles
STARTUP_BANDS_V = (0.01, 0.01, 0.02)
STARTUP_CURRENT_SHARE = 0.02
# en edges of the fixture with enable_low=1; both windows are longer than the
# specification's 20 us, so a receiver that never settles fails the row
ENABLE_FALL = 30e-6
ENABLE_RISE = 32e-6


def settling(time, signals, references, bands, start, end):
    """Settling time of the slowest signal; a receiver that never settles reports the whole window."""
    try:
        return max(measure.settle_time(time, signal, reference, band, start, end)
                   for signal, reference, band in zip(signals, references, bands)), True
    except measure.NeverSettles as error:
        print(f"# {error}")
        return end - start, False


def reference_values(name, count):
    """The count values that a deck echoed after "reference" into the run folder's file name."""
    path = run_folder() / name
    words = path.read_text().split() if path.is_file() else []
    if len(words) != count + 1 or words[0] != "reference":
        raise SimError(f"{name}: the operating point reference was not written")
    try:
        return [float(word) for word in words[1:]]
    except ValueError:
        raise SimError(f"{name}: garbled reference {words[1:]}") from None


def startup_bands(references):
    """Bands of vtia, the output common mode, the output offset and the supply current about their references."""
    return [*STARTUP_BANDS_V, STARTUP_CURRENT_SHARE * references[3]]


def startup_settling(time, signals, references):
    """Settling after the supply ramp and after the enable edge, and whether both settled."""
    bands = startup_bands(references)
    after_supply, supply_settled = settling(time, signals, references, bands, 0.0, ENABLE_FALL)
    after_enable, enable_settled = settling(time, signals, references, bands, ENABLE_RISE, time[-1])
    return after_supply, after_enable, supply_settled and enable_settled


def post_startup():
    references = reference_values("startup_reference.txt", 4)
    time, signals = read_columns("startup.txt", 4)
    after_supply, after_enable, settled = startup_settling(time, signals, references)
    figure("settled", int(settled))
    figure("settle_supply_us", after_supply * 1e6)
    figure("settle_enable_us", after_enable * 1e6)
    figure("settle_us", max(after_supply, after_enable) * 1e6)


BENCHES = {"trim": bench_trim, "table": bench_table, "ac": bench_ac, "noise": bench_noise, "eye": bench_eye,
           "function-post": post_function, "tia-loop-post": post_tia_loop,
           "offset-loop-post": post_offset_loop, "startup-post": post_startup}


def run_bench(benches, description, arguments=None):
    """Run the bench named on the command line; a failed simulation or measurement exits 1."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("bench", choices=sorted(benches))
    options = parser.parse_args(arguments)
    try:
        benches[options.bench]()
    except (SimError, measure.MeasureError, trim.TrimError) as error:
        print(f"{options.bench}: {error}", file=sys.stderr)
        return 1
    return 0


def main(arguments=None):
    return run_bench(BENCHES, "run one command bench of the receiver", arguments)


if __name__ == "__main__":
    sys.exit(main())
