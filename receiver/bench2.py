import math
import os
import re
import sys

import numpy as np

from receiver import bench, measure, model_bench, sim, stimulus, trim
from receiver.measure import prbs7
from receiver.sim import SimError, figure, header, read_columns, run

LANES = ("a", "b")
BIT = stimulus.BIT_PERIOD
RUN_IN = stimulus.RUN_IN_BITS
# lane b's pattern runs half a period and 0.37 UI behind lane a's, so the lanes' data are uncorrelated
SHIFT_BITS = 63
SHIFT_UI = 0.87
FLOOR = 2e-6
SWING = stimulus.SWING
AGGRESSOR_SWING = 100e-6
MEAN = stimulus.MEAN
CODE = trim.NOMINAL_CODE
# two 20 MHz periods after the single receiver's settling time
TESTER_STOP = 200e-9

# en_b rises here and falls after lane b has had the 20 us that it may take to settle. lane a
# carries one PRBS7 period at each edge and every 0.6 us over lane b's ramp, its mean between
# them: a continuous pattern over the 2 us ramp takes hours of two-lane transient
EN_B_RISE = 30e-6
EN_B_FALL = 52e-6
SWITCH_STOP = 52.5e-6
WINDOW_LEAD = 50e-9
WINDOW_STEP = 0.6e-6
RISE_WINDOWS = 3
FALL_WINDOWS = 1
SETTLE_LIMIT = 20e-6

SUPPLY_BAND = (1e6, 1e9)
# mismatch seeds of the lane split
SPLIT_SAMPLES = 16
OFF_FROM = 1e-6
OFF_TO = 2e-6


def deck2(title, body, code=CODE, tester=False, header_text=None, **values):
    """A two-lane deck on the package fixture; values set the fixture's parameters."""
    parameters = {"code": code, "enable_a": 1, "enable_b": 1, "supply_ramp": 0, "enable_low": 0,
                  "en_b_rise": 1, "en_b_fall": 2}
    unknown = set(values) - set(parameters)
    if unknown:
        raise SimError(f"unknown fixture parameters {sorted(unknown)}")
    parameters.update(values)
    return sim.fixture_deck(title, ".options method=gear reltol=1e-4\n" + body, "receiver2.spice", "fixture2.sp",
                            parameters, tester, header_text)


# stimuli

def lane_pattern(lane):
    pattern = prbs7(stimulus.PRBS_PERIOD)
    if lane == "b":
        pattern = pattern[SHIFT_BITS:] + pattern[:SHIFT_BITS]
    return pattern


def lane_bits(lane, periods=1):
    pattern = lane_pattern(lane)
    return pattern[-RUN_IN:] + pattern * periods


def lane_lead(lane, start=stimulus.LEAD):
    return start + (SHIFT_UI * BIT if lane == "b" else 0.0)


def data_points(lane, swing, start=stimulus.LEAD, periods=1):
    return stimulus.prbs_points(lane_bits(lane, periods), FLOOR + swing / 2, swing, lane_lead(lane, start))


def source_line(name, plus, minus, points):
    """A PWL source; the times keep 11 digits, since the lane switch's edges sit 30 us from zero."""
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SimError(f"{name}: the PWL times do not rise")
    return stimulus.source_line(name, plus, minus, points, time_digits=10, value_digits=6)


def source(lane, points):
    return source_line(f"ipd_{lane}", f"vdd_{lane}", f"iin_{lane}", points)


def dc_source(lane, current):
    return f"ipd_{lane} vdd_{lane} iin_{lane} dc {current:g}"


def data_end(lane, periods=1, start=stimulus.LEAD):
    return lane_lead(lane, start) + (RUN_IN + periods * stimulus.PRBS_PERIOD) * BIT


def lane_data(time, differential, lane, periods=1, start=stimulus.LEAD):
    """Bit errors, bits compared and eye of one lane's data that started at start."""
    bits = lane_bits(lane, periods)
    first_sent = measure.align(time, differential, bits, BIT, lane_lead(lane, start))
    compared = bits[RUN_IN:]
    first = first_sent + RUN_IN * BIT
    errors, count = measure.bit_errors(time, differential, compared, BIT, first)
    opening = measure.eye(time, differential, compared, BIT, first)
    return errors, count, opening


# small-signal gain of each lane

def gains_20mhz(name, code=CODE, header_text=None, **values):
    """20 MHz transimpedance of each lane in dBOhm, each driven alone."""
    body = "\n".join([
        "ipd_a vdd_a iin_a dc 12u ac 1",
        "ipd_b vdd_b iin_b dc 12u ac 0",
        ".control",
        "ac lin 1 20meg 20meg",
        "let za = db(v(outp_a) - v(outn_a))",
        "echo \"gain a $&za\"",
        "alter @ipd_a[acmag] = 0",
        "alter @ipd_b[acmag] = 1",
        "ac lin 1 20meg 20meg",
        "let zb = db(v(outp_b) - v(outn_b))",
        "echo \"gain b $&zb\"",
        ".endc",
    ])
    log = run(name, deck2(f"20 MHz transimpedance of each lane at code {code}", body, code,
                          header_text=header_text, **values))
    found = dict(re.findall(r"(?m)^gain ([ab]) (\S+)\s*$", log))
    if sorted(found) != list(LANES):
        raise SimError(f"{name}: the gains of both lanes were not printed")
    return {lane: float(found[lane]) for lane in LANES}


# benches

# the two-lane PRBS7 runs step at 50 ps, twice the single receiver's, which their bit counts allow.
# the crosstalk is the difference of two runs, in which the victim's edges at 1.6 mV/ps turn the
# runs' different time grids into difference, so it keeps 25 ps
STEP = "50p"
CROSSTALK_STEP = "25p"
POWER_FROM = 20e-9
POWER_TO = 60e-9


def bench_function2():
    stop = max(data_end(lane) for lane in LANES) + 3 * BIT
    body = "\n".join([
        source("a", data_points("a", SWING)),
        source("b", data_points("b", SWING)),
        ".control",
        "save v(outp_a) v(outn_a) v(outp_b) v(outn_b) i(vsupply)",
        f"tran {STEP} {stop:.4g} 0 {STEP}",
        f"meas tran both_current avg i(vsupply) from={POWER_FROM:g} to={POWER_TO:g}",
        "echo \"power both $&both_current\"",
        "wrdata function2.txt v(outp_a)-v(outn_a) v(outp_b)-v(outn_b)",
        ".endc",
    ])
    log = run("function2", deck2("two lanes: uncorrelated PRBS7 at 1 Gb/s and 20 uApp, code 8", body))
    # the power with both lanes on comes from the same run
    found = re.findall(r"(?m)^power both (\S+)\s*$", log)
    if len(found) != 1:
        raise SimError("function2: the supply current was not printed")
    figure("both_mw", -float(found[0]) * supply_voltage() * 1e3)
    time, signals = read_columns("function2.txt", 2)
    total = 0
    for lane, differential in zip(LANES, signals):
        errors, count, opening = lane_data(time, differential, lane)
        figure(f"bit_errors_{lane}", errors)
        figure(f"bits_compared_{lane}", count)
        figure(f"eye_height_{lane}_mv", opening.height * 1e3)
        total += errors
    figure("bit_errors", total)


def tester_readings(amplitude_a):
    """The tester's view of both lanes at once, both enabled, at code 8 and the tester condition."""
    name = f"tester2_{round(amplitude_a * 1e9)}n"
    body = "\n".join([
        f"ipd_a vdd_a iin_a sin(12u {amplitude_a:g} 20meg 0 0 0)",
        f"ipd_b vdd_b iin_b sin(12u {amplitude_a:g} 20meg 0 0 0)",
        ".control",
        "save v(outp_a) v(outn_a) v(outp_b) v(outn_b)",
        f"tran 200p {TESTER_STOP:g} 0 200p",
        f"wrdata {name}.txt v(outp_a)-v(outn_a) v(outp_b)-v(outn_b)",
        ".endc",
    ])
    run(name, deck2(f"tester reading of both lanes at {amplitude_a * 1e6:g} uA", body, tester=True))
    time, signals = read_columns(f"{name}.txt", 2)
    keep = time >= bench.TESTER_SETTLE
    return {lane: measure.amplitude(time[keep], signal[keep], bench.F_TESTER) for lane, signal in zip(LANES, signals)}


def bench_gain2():
    readings = {}

    def reader(lane):
        def read(amplitude_a):
            if amplitude_a not in readings:
                readings[amplitude_a] = tester_readings(amplitude_a)
            return readings[amplitude_a][lane]
        return read

    try:
        result = trim.trim_two_lanes(reader("a"), reader("b"))
    except trim.TrimError as error:
        # a refused part has no code, so it fails the accepted row and prints no gain after trim
        print(f"# the tester procedure refuses the part: {error}")
        figure("accepted", 0)
        return
    print(f"# trim at the tester condition: {result.gain_a_dbohm:.2f} and {result.gain_b_dbohm:.2f} dBOhm at code 8, "
          f"code {result.code}")
    figure("accepted", 1)
    figure("code", result.code)
    figure("split_db", abs(result.gain_a_dbohm - result.gain_b_dbohm))
    gains = gains_20mhz("gain2", result.code)
    for lane in LANES:
        figure(f"gain_{lane}_dbohm", gains[lane])
    error, _ = measure.worst([abs(gains[lane] - trim.TARGET_DBOHM) for lane in LANES], "max")
    figure("error_db", error)


def bench_crosstalk():
    stop = max(data_end(lane) for lane in LANES) + 3 * BIT
    aggressor_mean = FLOOR + AGGRESSOR_SWING / 2
    runs = {"quiet": dc_source("a", aggressor_mean), "aggressor": source("a", data_points("a", AGGRESSOR_SWING))}
    records = {}
    for name, aggressor in runs.items():
        body = "\n".join([
            aggressor,
            source("b", data_points("b", SWING)),
            ".control",
            "save v(outp_b) v(outn_b)",
            f"tran {CROSSTALK_STEP} {stop:.4g} 0 {CROSSTALK_STEP}",
            f"wrdata crosstalk_{name}.txt v(outp_b)-v(outn_b)",
            ".endc",
        ])
        run(f"crosstalk_{name}", deck2(f"lane b's data with lane a {name}, code 8", body))
        time, (differential,) = read_columns(f"crosstalk_{name}.txt", 1)
        records[name] = (time, differential)
    gain_ohm = 10 ** (gains_20mhz("crosstalk_gain")["b"] / 20)
    difference = measure.difference_pp(*records["quiet"], *records["aggressor"], stimulus.LEAD, stop)
    referred = difference / gain_ohm
    print(f"# lane b's output moves {difference * 1e3:.3f} mVpp with lane a's data, over {gain_ohm:.0f} Ohm")
    figure("victim_mvpp", difference * 1e3)
    figure("crosstalk_uapp", referred * 1e6)
    figure("crosstalk_db", 20 * math.log10(referred / AGGRESSOR_SWING))


def switch_windows():
    """Start of each of lane a's PRBS7 periods in the lane switch bench."""
    return ([EN_B_RISE - WINDOW_LEAD + index * WINDOW_STEP for index in range(RISE_WINDOWS)]
            + [EN_B_FALL - WINDOW_LEAD + index * WINDOW_STEP for index in range(FALL_WINDOWS)])


def switch_points():
    """Lane a's photocurrent: its mean, with one PRBS7 period in each window."""
    points = []
    for start in switch_windows():
        corners = data_points("a", SWING, start)
        end, level = corners[-1]
        points += corners[1:] if points else corners
        # back to the mean between the windows
        if level != MEAN:
            points += [(end + stimulus.EDGE, MEAN)]
    return points


# what the start-up benches hold to the operating point, in the order of bench.STARTUP_BANDS_V and then the current
SETTLING = ("vtia", "common", "offset", "current")


def settling_expressions(lane):
    return (f"v(xdut.xlane_{lane}.xcore.vtia)", f"(v(outp_{lane}) + v(outn_{lane}))/2",
            f"v(outp_{lane}) - v(outn_{lane})", f"i(lvdd_{lane})")


def settling_lets(lanes):
    return [f"let {name}_{lane} = {expression}" for lane in lanes
            for name, expression in zip(SETTLING, settling_expressions(lane))]


def settling_names(lanes, prefix=""):
    return " ".join(f"{prefix}{name}_{lane}" for lane in lanes for name in SETTLING)


def bench_lane_switch():
    gains = {state: gains_20mhz(f"lane_switch_gain_{state}", enable_b=value)["a"]
             for state, value in (("off", 0), ("on", 1))}
    print(f"# lane a at 20 MHz: {gains['off']:.3f} dBOhm with lane b off, {gains['on']:.3f} with lane b on")
    figure("gain_change_db", abs(gains["on"] - gains["off"]))

    body = "\n".join([
        source("a", switch_points()),
        dc_source("b", MEAN),
        ".control",
        "save v(outp_a) v(outn_a) v(outp_b) v(outn_b) v(xdut.xlane_b.xcore.vtia) i(lvdd_b)",
        "op",
        *settling_lets(("b",)),
        f"echo \"reference {settling_names(('b',), '$&')}\" > lane_switch_reference.txt",
        "alterparam enable_b = 0",
        f"alterparam en_b_rise = {EN_B_RISE:g}",
        f"alterparam en_b_fall = {EN_B_FALL:g}",
        "reset",
        f"tran 25p {SWITCH_STOP:g} 0 10n",
        *settling_lets(("b",)),
        f"wrdata lane_switch.txt v(outp_a)-v(outn_a) {settling_names(('b',))}",
        ".endc",
    ])
    run("lane_switch", deck2("lane b switched on and off while lane a carries PRBS7, code 8", body), minutes=40)

    time, (lane_a, *lane_b) = read_columns("lane_switch.txt", 5)
    errors = compared = 0
    heights = []
    for start in switch_windows():
        inside = (time >= start - 10 * BIT) & (time <= data_end("a", 1, start) + 5 * BIT)
        window_errors, count, opening = lane_data(time[inside], lane_a[inside], "a", 1, start)
        errors += window_errors
        compared += count
        heights.append(opening.height)
    figure("bit_errors_a", errors)
    figure("bits_compared_a", compared)
    figure("eye_height_a_mv", measure.worst(heights, "min")[0] * 1e3)

    references = bench.reference_values("lane_switch_reference.txt", 4)
    settle, settled = bench.settling(time, lane_b, references, bench.startup_bands(references), EN_B_RISE, EN_B_FALL)
    figure("settled_b", int(settled and settle <= SETTLE_LIMIT))
    figure("settle_b_us", settle * 1e6)


def bench_startup2():
    body = "\n".join([
        dc_source("a", MEAN),
        dc_source("b", MEAN),
        ".control",
        "save v(outp_a) v(outn_a) v(outp_b) v(outn_b) v(xdut.xlane_a.xcore.vtia) v(xdut.xlane_b.xcore.vtia) "
        "i(lvdd_a) i(lvdd_b)",
        "op",
        *settling_lets(LANES),
        f"echo \"reference {settling_names(LANES, '$&')}\" > startup2_reference.txt",
        "alterparam supply_ramp = 1",
        "alterparam enable_low = 1",
        "reset",
        "tran 5n 54u 0 20n",
        *settling_lets(LANES),
        f"wrdata startup2.txt {settling_names(LANES)}",
        ".endc",
    ])
    run("startup2", deck2("two lanes: start-up after a supply ramp and after both enables", body))
    references = bench.reference_values("startup2_reference.txt", 8)
    time, signals = read_columns("startup2.txt", 8)
    slowest = []
    all_settled = True
    for index, lane in enumerate(LANES):
        lane_references = references[4 * index:4 * index + 4]
        lane_signals = signals[4 * index:4 * index + 4]
        after_supply, after_enable, settled = bench.startup_settling(time, lane_signals, lane_references)
        figure(f"settle_supply_{lane}_us", after_supply * 1e6)
        figure(f"settle_enable_{lane}_us", after_enable * 1e6)
        slowest += [after_supply, after_enable]
        all_settled = all_settled and settled
    figure("settled", int(all_settled))
    figure("settle_us", max(slowest) * 1e6)


def bench_power2():
    # both lanes on is the function bench's run
    body = "\n".join([
        source("a", data_points("a", SWING)),
        dc_source("b", MEAN),
        ".control",
        "save i(vsupply)",
        f"tran {STEP} {POWER_TO:g} 0 {STEP}",
        f"meas tran one_current avg i(vsupply) from={POWER_FROM:g} to={POWER_TO:g}",
        "echo \"power one $&one_current\"",
        ".endc",
    ])
    log = run("power2", deck2("two lanes: supply power with lane a alone", body, enable_b=0))
    # off, the photodiodes are dark, so that the figure is the macro's own leakage
    off = "\n".join([
        dc_source("a", 0),
        dc_source("b", 0),
        ".control",
        "save i(vsupply)",
        f"tran 10n {OFF_TO:g} 0 10n",
        f"meas tran off_current avg i(vsupply) from={OFF_FROM:g} to={OFF_TO:g}",
        "echo \"power off $&off_current\"",
        ".endc",
    ])
    log += run("power2_off", deck2("two lanes: supply current with both off", off, enable_a=0, enable_b=0))
    found = dict(re.findall(r"(?m)^power (one|off) (\S+)\s*$", log))
    if sorted(found) != ["off", "one"]:
        raise SimError("power2: not every supply current was printed")
    currents = {state: -float(value) for state, value in found.items()}
    figure("one_mw", currents["one"] * supply_voltage() * 1e3)
    figure("off_ua", currents["off"] * 1e6)


def supply_voltage():
    value = os.environ.get("SIGNOFF_VDD")
    try:
        return float(value)
    except (TypeError, ValueError):
        raise SimError(f"SIGNOFF_VDD is not a number: {value!r}") from None


def bench_supply_coupling():
    body = "\n".join([
        dc_source("a", MEAN),
        dc_source("b", MEAN),
        "iload_a vdd_a vss_a dc 0 ac 1",
        "iload_b vdd_b vss_b dc 0 ac 0",
        ".control",
        "save v(vdd_a) v(vss_a) v(vdd_b) v(vss_b)",
        "ac dec 40 100k 10g",
        "let zaa = mag(v(vdd_a) - v(vss_a))",
        "let zba = mag(v(vdd_b) - v(vss_b))",
        "wrdata supply_a.txt zaa zba",
        "alter @iload_a[acmag] = 0",
        "alter @iload_b[acmag] = 1",
        "ac dec 40 100k 10g",
        "let zbb = mag(v(vdd_b) - v(vss_b))",
        "let zab = mag(v(vdd_a) - v(vss_a))",
        "wrdata supply_b.txt zbb zab",
        ".endc",
    ])
    run("supply_coupling", deck2("supply impedances of the lanes through the package, code 8", body))
    frequency, (z_aa, z_ba) = read_columns("supply_a.txt", 2)
    frequency_b, (z_bb, z_ab) = read_columns("supply_b.txt", 2)
    transfer = []
    for name, f, magnitude in (("a", frequency, z_aa), ("b", frequency_b, z_bb)):
        value, where = measure.peak(f, magnitude, *SUPPLY_BAND)
        figure(f"self_{name}_peak_ohm", value)
        figure(f"self_{name}_peak_mhz", where / 1e6)
    for name, f, magnitude in (("ba", frequency, z_ba), ("ab", frequency_b, z_ab)):
        value, where = measure.peak(f, magnitude, *SUPPLY_BAND)
        print(f"# transfer {name[1]} to {name[0]}: {value:.3f} Ohm at {where / 1e6:.1f} MHz")
        transfer.append(value)
    figure("transfer_ohm", measure.worst(transfer, "max")[0])


def beyond_share(mean, sigma, limit):
    """Share of a normal law of this mean and sigma that lies further than limit from zero."""
    for name, value in (("mean", mean), ("sigma", sigma), ("limit", limit)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SimError(f"{name} is not a finite number: {value!r}")
    if sigma <= 0 or limit <= 0:
        raise SimError(f"sigma {sigma!r} and limit {limit!r} must be positive")
    return sum(0.5 * math.erfc((sign * limit - mean) * sign / (sigma * math.sqrt(2))) for sign in (1, -1))


def bench_split():
    # the bias core is shared and its mismatch moves both lanes alike, so the split between the lanes
    # comes from their own legs and chains; the tester reads them at 1.2 V and 27 C
    text = header(tester=True)
    splits = []
    for seed in range(1, SPLIT_SAMPLES + 1):
        gains = gains_20mhz(f"split_{seed}", header_text=model_bench.mismatch_header(text, seed))
        splits.append(gains["a"] - gains["b"])
    mean = float(np.mean(splits))
    sigma = float(np.std(splits, ddof=1))
    print(f"# lane a less lane b at code 8 over seeds 1 to {SPLIT_SAMPLES}: "
          + ", ".join(f"{value:+.3f}" for value in splits) + " dB")
    figure("split_mean_db", mean)
    figure("split_sigma_db", sigma)
    figure("split_3sigma_db", abs(mean) + 3 * sigma)
    figure("split_largest_db", max(abs(value) for value in splits))
    figure("split_refused_pct", 100 * beyond_share(mean, sigma, trim.LANE_SPLIT_DB))


BENCHES = {"function2": bench_function2, "gain2": bench_gain2, "crosstalk": bench_crosstalk,
           "lane_switch": bench_lane_switch, "startup2": bench_startup2, "power2": bench_power2,
           "supply_coupling": bench_supply_coupling, "split": bench_split}


def main(arguments=None):
    return bench.run_bench(BENCHES, "run one bench of the two-lane receiver", arguments)


if __name__ == "__main__":
    sys.exit(main())
