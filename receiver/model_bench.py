import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from receiver import bench, kit, measure, model, trim
from receiver.sim import ROOT, SimError, code_table, deck, figure, header, read_columns, run, run_folder

BLOCKS = ROOT / "benches" / "model"
F_LOW = 1e3
F_HIGH = 1e9
F_NOISE_BANDWIDTH = 10e9
EYE_AMPLITUDE = 20e-6
CROSSTALK_BUDGET_APP = 0.2e-6
SPREAD_SAMPLES = 20000
SPREAD_SEED = 1
# mismatch runs at the tester condition
MISMATCH_CORNER = "tt"
MISMATCH_SAMPLES = 40
CORE_SAMPLES = 16
CORE_CELL = "bias"
MISMATCH_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "rsil")
PAIRING_TOLERANCE = 2e-4
# above 30 MHz the loop's noise at the correction gates is a floor under 1 nV/sqrt(Hz), below 1% of the
# receiver's output noise, and none of its shapes holds there
LOOP_NOISE_BAND = (1e3, 30e6)
OTHER_PROCESSES = {"tt": ("ss", "ff"), "ss": ("tt", "ff"), "ff": ("tt", "ss")}


class FitError(SimError):
    pass


# block runs

def levels_of(log, what):
    words = " ".join(re.findall(r"(?m)^level (.*)$", log)).split()
    if not words or len(words) % 2:
        raise SimError(f"{what}: operating levels were not printed")
    values = {}
    for name, value in zip(words[::2], words[1::2]):
        try:
            values[name] = float(value)
        except ValueError:
            raise SimError(f"{what}: level {name} is not a number: {value!r}") from None
    return values


def block_deck(title, body, code, levels, process=None, load=""):
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not netlist.is_file():
        raise SimError(f"netlist {netlist} is missing: run this bench through signoff")
    text = header()
    if process is not None:
        text, count = re.subn(r"(?m)^(\.lib\s+\S*cornerMOSlv\.lib\s+)mos_\w+", rf"\g<1>mos_{process}", text)
        if count != 1:
            raise SimError("the corner header has no single cornerMOSlv.lib line")
    return "\n".join([
        title,
        text,
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'offset_loop.spice'}",
        f".param code={code}",
        *(f".param v_{name}={value:.6g}" for name, value in levels.items()),
        (BLOCKS / "block.sp").read_text(),
        load,
        body,
        ".end",
        "",
    ])


def response(name, count=1):
    f, columns = read_columns(name, 2 * count)
    return f, [columns[2 * index] + 1j * columns[2 * index + 1] for index in range(count)]


def density(name):
    f, (values,) = read_columns(name, 1)
    return f, values ** 2


def blocks_at(code, levels, process=None):
    """Run the block decks; returns the responses and noise densities on their own sweeps. At another
    transistor corner only the signal path's gains are wanted."""
    tag = "" if process is None else f"_{process}"

    def block(name, load="", **extra):
        body = (BLOCKS / f"{name}.cir").read_text()
        for key, value in extra.get("names", {}).items():
            body = body.replace(f"{{{key}}}", value)
        files = re.findall(r"wrdata (\S+)", body)
        for file in files:
            body = body.replace(file, file.replace(".txt", f"{tag}{extra.get('suffix', '')}.txt"))
        text = block_deck(f"{name} block at code {code}", body, code, dict(levels, **extra.get("inputs", {})),
                          process, load)
        return run(f"{name}{tag}{extra.get('suffix', '')}", text)

    data = {}
    block("tia")
    data["f"], (data["tia"],) = response(f"tia_ac{tag}.txt")
    data["tia_noise"] = density(f"tia_noise{tag}.txt")
    block("splitter")
    data["splitter"] = response(f"splitter_ac{tag}.txt")[1][0]
    data["correction"] = response(f"correction_ac{tag}.txt")[1][0]
    data["splitter_noise"] = density(f"splitter_noise{tag}.txt")
    for stage, (plus, minus) in ((1, ("sp", "sn")), (2, ("g1p", "g1n"))):
        block("gain_cell", (BLOCKS / f"gain_load_{stage}.sp").read_text(), suffix=str(stage),
              inputs={"inp": levels[plus], "inn": levels[minus]})
        data[f"gain{stage}"] = response(f"gain_ac{tag}{stage}.txt")[1][0]
        data[f"gain{stage}_noise"] = density(f"gain_noise{tag}{stage}.txt")
    if process is not None:
        return data
    data["tia_table"] = code_table(block("tia_table"), "tia block", trim.CODE_COUNT)
    log = block("offset_loop", names=amplifier_devices())
    data["loop_f"], (data["loop"],) = response(f"loop_ac{tag}.txt")
    data["loop_noise"] = density(f"loop_noise{tag}.txt")
    data["devices"] = devices_of(log)
    return data


def amplifier_devices(netlist=None):
    """One finger of the error amplifier's input pair and one of its mirror's diode, by their instance
    names in the netlist that the bench simulates, drawn or not."""
    path = Path(os.environ.get("SIGNOFF_NETLIST", "")) if netlist is None else Path(netlist)
    if not path.is_file():
        raise SimError(f"netlist {path} is missing")
    match = re.search(r"(?msi)^\.subckt\s+error_amp\b.*?^\.ends", path.read_text())
    if not match:
        raise SimError(f"{path.name} has no subcircuit error_amp")
    names = {}
    for line in match[0].splitlines():
        fields = line.lower().split()
        if len(fields) < 6 or not fields[0].startswith("x"):
            continue
        drain, gate, source, _, kind = fields[1:6]
        if kind == "sg13_lv_nmos" and gate == "inp" and "pair" not in names:
            names["pair"] = fields[0]
        if kind == "sg13_lv_pmos" and gate == "md" and "md" in (drain, source) and "mirror" not in names:
            names["mirror"] = fields[0]
    if set(names) != {"pair", "mirror"}:
        raise SimError(f"{path.name}: error_amp has no nmos on inp and pmos diode on md")
    return names


def devices_of(log):
    match = re.search(r"(?m)^device (\S+) (\S+) (\S+) (\S+)\s*$", log)
    if not match:
        raise SimError("offset loop block: the error amplifier's operating point was not printed")
    gm1, id1, gm3, id3 = (float(word) for word in match.groups())
    return {"gm_pair": gm1, "id_pair": abs(id1), "gm_mirror": gm3, "id_mirror": abs(id3)}


# fits

def fit_response(f, h, shape, initial, free, band):
    """Levenberg-Marquardt in log magnitude and phase over the band; free parameters move in log scale."""
    keep = (f >= band[0]) & (f <= band[1])
    f, h = f[keep], h[keep]
    if f.size < 8:
        raise FitError(f"fit of {shape.__name__}: {f.size} points in band")
    values = dict(initial)
    x = np.array([math.log(abs(values[name])) for name in free])
    signs = {name: math.copysign(1.0, values[name]) for name in free}

    def residual(point):
        trial = dict(values, **{name: signs[name] * math.exp(value) for name, value in zip(free, point)})
        ratio = np.log(shape(f, trial) / h)
        return np.concatenate([ratio.real, ratio.imag])

    damping = 1e-3
    error = residual(x)
    for _ in range(200):
        jacobian = np.empty((error.size, x.size))
        for index in range(x.size):
            step = np.zeros_like(x)
            step[index] = 1e-6
            jacobian[:, index] = (residual(x + step) - error) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
        trial = residual(x + change)
        if trial @ trial < error @ error:
            x, error, damping = x + change, trial, damping / 3
            if np.max(np.abs(change)) < 1e-9:
                break
        else:
            damping *= 5
            if damping > 1e9:
                break
    values.update({name: signs[name] * math.exp(value) for name, value in zip(free, x)})
    rms = float(np.sqrt(np.mean(error ** 2)))
    if not np.isfinite(rms) or rms > 0.1:
        raise FitError(f"fit of {shape.__name__}: rms log error {rms:.3f} over {band[0]:g} to {band[1]:g} Hz")
    return values, rms


def fit_density(f, power, bases, names, band=(0.0, math.inf)):
    """Non-negative least squares of a power density on its basis shapes, in relative error."""
    keep = (f >= band[0]) & (f <= band[1])
    f, power = f[keep], power[keep]
    if f.size < len(bases) + 2 or not np.all(np.isfinite(power)) or np.any(power <= 0):
        raise FitError(f"noise fit of {', '.join(names)}: the density is not positive and finite")
    matrix = np.column_stack([basis(f) for basis in bases]) / power[:, None]
    scale = np.linalg.norm(matrix, axis=0)
    matrix = matrix / scale
    target = np.ones_like(power)
    active = list(range(len(bases)))
    while True:
        solution, *_ = np.linalg.lstsq(matrix[:, active], target, rcond=None)
        if np.all(solution >= 0):
            break
        active.pop(int(np.argmin(solution)))
        if not active:
            raise FitError(f"noise fit of {', '.join(names)}: no basis is positive")
    coefficients = dict.fromkeys(names, 0.0)
    for index, value in zip(active, solution):
        coefficients[names[index]] = float(value / scale[index])
    fitted = matrix[:, active] @ solution
    rms = float(np.sqrt(np.mean(np.log(np.maximum(fitted, 1e-12)) ** 2)))
    if rms > 0.5:
        raise FitError(f"noise fit of {', '.join(names)}: rms log error {rms:.3f}")
    return coefficients, rms


def value_at(f, h, target):
    return np.interp(math.log(target), np.log(f), h.real) + 1j * np.interp(math.log(target), np.log(f), h.imag)


def fit_blocks(data):
    f = data["f"]
    fits = {}
    report = []

    # tia
    z20 = value_at(f, data["tia"], model.F_REFERENCE).real
    bandwidth = measure.bandwidth(f, data["tia"], model.F_REFERENCE)
    initial = {"z0": z20, "z_low": data["tia"][0].real, "f_gate": 4e5, "f_natural": 1.2 * bandwidth, "q": 0.6,
               "f_cascode": 5 * bandwidth}
    tia, rms = fit_response(f, data["tia"], model.tia_response, initial,
                            ["z0", "z_low", "f_gate", "f_natural", "q", "f_cascode"], (F_LOW, 10e9))
    report.append(("tia", rms))
    noise_f, power = data["tia_noise"]
    gate = lambda x: 1 / (1 + (x / tia["f_gate"]) ** 2)
    coefficients, rms = fit_density(noise_f, power, [
        lambda x: np.ones_like(x), lambda x: 1 / x, lambda x: gate(x) / x, gate, lambda x: x ** 2,
    ], ["white", "flicker", "bias_flicker", "gate", "capacitive"])
    fits["tia"] = dict(tia, **coefficients)
    report.append(("tia noise", rms))

    # splitter and its correction input
    a20 = value_at(f, data["splitter"], model.F_REFERENCE).real
    initial = {"a0": a20, "f_coupling": measure.low_cutoff(f, data["splitter"], model.F_REFERENCE),
               "f_pole": measure.bandwidth(f, data["splitter"], model.F_REFERENCE)}
    splitter, rms = fit_response(f, data["splitter"], model.splitter_response, initial, list(initial), (F_LOW, 5e9))
    report.append(("splitter", rms))
    noise_f, power = data["splitter_noise"]
    shaping = np.abs(model.pole(noise_f, splitter["f_pole"])) ** 2
    coefficients, rms = fit_density(noise_f, power / shaping, [
        lambda x: np.ones_like(x), lambda x: 1 / x, lambda x: 1 / (1 + (x / splitter["f_coupling"]) ** 2),
    ], ["white", "flicker", "bias"])
    fits["splitter"] = dict(splitter, **coefficients)
    report.append(("splitter noise", rms))
    low = (f >= F_LOW) & (f <= 1e6)
    fits["correction"] = {"a0": float(np.mean(data["correction"][low].real))}

    # gain cells
    for stage in ("gain1", "gain2"):
        a20 = value_at(f, data[stage], model.F_REFERENCE).real
        initial = {"a0": a20, "f_pole": measure.bandwidth(f, data[stage], model.F_REFERENCE)}
        cell, rms = fit_response(f, data[stage], model.gain_cell_response, initial, list(initial), (F_LOW, 3e9))
        report.append((stage, rms))
        noise_f, power = data[f"{stage}_noise"]
        shaping = np.abs(model.pole(noise_f, cell["f_pole"])) ** 2
        coefficients, rms = fit_density(noise_f, power / shaping, [lambda x: np.ones_like(x), lambda x: 1 / x],
                                        ["white", "flicker"])
        fits[stage] = dict(cell, **coefficients)
        report.append((f"{stage} noise", rms))

    # offset loop
    loop_f, loop = data["loop_f"], data["loop"]
    a_dc = loop[0].real
    initial = {"a0": a_dc, "f_filter": corner_below(loop_f, loop), "f_amplifier": 1e6}
    fitted, rms = fit_response(loop_f, loop, model.loop_response, initial, list(initial), (loop_f[0], 3e6))
    report.append(("loop", rms))
    noise_f, power = data["loop_noise"]
    coefficients, rms = fit_density(noise_f, power, [
        lambda x: np.abs(model.pole(x, fitted["f_amplifier"])) ** 2,
        lambda x: np.abs(model.pole(x, fitted["f_amplifier"])) ** 2 / x,
        lambda x: np.abs(model.pole(x, fitted["f_amplifier"]) * model.pole(x, fitted["f_filter"])) ** 2,
    ], ["white", "flicker", "filter"], LOOP_NOISE_BAND)
    fits["loop"] = dict(fitted, **coefficients)
    report.append(("loop noise", rms))
    return fits, report


def corner_below(f, h):
    """First frequency where the magnitude is 3 dB under its low-frequency value."""
    magnitude = np.abs(h)
    below = np.flatnonzero(magnitude < magnitude[0] / math.sqrt(2))
    if below.size == 0:
        raise FitError("the loop response has no corner in its sweep")
    return float(f[below[0]])


# kit data

def kit_models():
    return kit.models() / "models"


def kit_parameter(path, name):
    match = re.search(rf"(?m)^\s*\.param\s+{re.escape(name)}\s*=\s*([-+0-9.eE]+)", path.read_text())
    if not match:
        raise SimError(f"{path.name} does not set {name}")
    return float(match[1])


def kit_sheet_sigma(name):
    """Relative one-sigma of a resistor sheet from the kit's statistical library."""
    path = kit_models() / "resistors_stat.lib"
    match = re.search(rf"(?m)^\s*\.param\s+mc_{name}\s*=\s*'gauss\(\s*\w+\s*,\s*([0-9.eE+-]+)", path.read_text())
    if not match:
        raise SimError(f"{path.name} has no spread for {name}")
    return float(match[1])


def device_sizes(cell, names):
    path = ROOT / "build" / "xschem" / f"{cell}.spice"
    if not path.is_file():
        raise SimError(f"{path} is missing: run make netlists")
    text = path.read_text()
    sizes = {}
    for name in names:
        match = re.search(rf"(?mi)^{name}\s.*\bw=(\S+)\s+l=(\S+)", text)
        if not match:
            raise SimError(f"{path.name} has no device {name} with w and l")
        sizes[name] = tuple(spice_number(word) for word in match.groups())
    return sizes


def spice_number(word):
    match = re.fullmatch(r"([-+0-9.eE]+)(u|n|p|m)?", word.strip().lower())
    if not match:
        raise SimError(f"cannot read {word!r} as a size")
    return float(match[1]) * {None: 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}[match[2]]


def rhigh_share():
    """rhigh's share of the bias core's conductance, from the bias cell's R2 (rppd) and R5 (rhigh)."""
    sizes = device_sizes("bias", ["XR2", "XR5"])
    rppd = sheet_resistance("typ", "rsh_rppd") * sizes["XR2"][1] / sizes["XR2"][0]
    rhigh = sheet_resistance("typ", "rsh_rhigh") * sizes["XR5"][1] / sizes["XR5"][0]
    return (1 / rhigh) / (1 / rppd + 1 / rhigh)


def offset_sigma(fits, devices):
    """Residual output offset sigma from the kit's mismatch coefficients and the devices' sizes."""
    mismatch = kit_models() / "sg13g2_moslv_mismatch.lib"
    vt = {kind: kit_parameter(mismatch, f"sg13g2_lv_{kind}_delvto_mm") for kind in ("nmos", "pmos")}
    beta = {kind: kit_parameter(mismatch, f"sg13g2_lv_{kind}_factuo_mm") for kind in ("nmos", "pmos")}

    amplifier = device_sizes("error_amp", ["XM1", "XM3"])
    pair = model.pelgrom_sigma(vt["nmos"], *amplifier["XM1"]) ** 2 + (
        model.pelgrom_sigma(beta["nmos"], *amplifier["XM1"]) * devices["id_pair"] / devices["gm_pair"]) ** 2
    mirror = model.pelgrom_sigma(vt["pmos"], *amplifier["XM3"]) ** 2 + (
        model.pelgrom_sigma(beta["pmos"], *amplifier["XM3"]) * devices["id_mirror"] / devices["gm_mirror"]) ** 2
    amplifier_sigma = math.sqrt(2 * pair + 2 * mirror * (devices["gm_mirror"] / devices["gm_pair"]) ** 2)

    # the chain's pairs at the output, threshold terms only
    split = device_sizes("phase_splitter", ["XM1"])["XM1"]
    cell = device_sizes("gain_cell", ["XM1"])["XM1"]
    gain1, gain2 = abs(fits["gain1"]["a0"]), abs(fits["gain2"]["a0"])
    chain = math.sqrt(2 * (model.pelgrom_sigma(vt["nmos"], *split) * abs(fits["splitter"]["a0"]) * gain1 * gain2) ** 2
                      + 2 * (model.pelgrom_sigma(vt["nmos"], *cell) * gain1 * gain2) ** 2
                      + 2 * (model.pelgrom_sigma(vt["nmos"], *cell) * gain2) ** 2)
    return amplifier_sigma, chain


# mismatch at the tester condition

def mismatch_header(text, seed):
    """The corner's header with the mismatch sections of the MOS and resistor libraries and its own seed."""
    text, mos = re.subn(r"(?m)^(\.lib\s+\S*cornerMOSlv\.lib\s+mos_[a-z]+)[ \t]*$", r"\g<1>_mismatch", text)
    text, res = re.subn(r"(?m)^(\.lib\s+\S*cornerRES\.lib\s+res_[a-z]+)[ \t]*$", r"\g<1>_mismatch", text)
    # the seed can share its line with other options, such as the solver's
    text, seeds = re.subn(r"(?im)^(\.option\s+)seed\s*=\s*\S+[ \t]*(\S*)",
                          lambda match: f"{match[1]}seed={seed}" + (f" {match[2]}" if match[2] else ""), text)
    if (mos, res, seeds) != (1, 1, 1):
        raise SimError(f"the corner header has {mos} cornerMOSlv.lib, {res} cornerRES.lib corner lines and "
                       f"{seeds} .option seed lines, expected one each")
    return text


def core_only(text, cell=CORE_CELL):
    """The netlist with mismatch switched off (mm_ok=0) in every kit device outside the named cell."""
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    lines = text.splitlines()
    inside, found, kept, switched = None, False, 0, 0
    for index, line in enumerate(lines):
        opening = re.match(r"(?i)^\s*\.subckt\s+(\S+)", line)
        if opening:
            inside = opening[1].lower()
            found = found or inside == cell
            continue
        if re.match(r"(?i)^\s*\.ends\b", line):
            inside = None
            continue
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        positional = [word for word in words if "=" not in word]
        model_name = positional[-1].lower()
        if inside == cell and model_name in defined:
            raise SimError(f"{cell} instantiates {model_name}, whose devices would lose their mismatch")
        if model_name not in MISMATCH_DEVICES:
            continue
        if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
            raise SimError(f"device line {words[0]} continues on the next line")
        if inside == cell:
            kept += 1
        else:
            lines[index] = (re.sub(r"(?i)\bmm_ok\s*=\s*\S+", "mm_ok=0", line) if re.search(r"(?i)\bmm_ok\s*=", line)
                            else f"{line} mm_ok=0")
            switched += 1
    if not found or not kept:
        raise SimError(f"the netlist has no cell {cell} with kit devices")
    if not switched:
        raise SimError(f"the netlist has no kit devices outside {cell}")
    return "\n".join(lines) + "\n"


def operating_point(path):
    """Node voltages of an ASCII raw file of one operating point, without the devices' inner nodes."""
    try:
        lines = Path(path).read_text().splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names = [lines[lines.index("Variables:") + 1 + index].split()[1] for index in range(count)]
        start = lines.index("Values:") + 1
        values = [float(lines[start].split()[1])] + [float(line) for line in lines[start + 1:start + count]]
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise SimError(f"operating point {path} is missing or garbled: {error}") from None
    if len(values) != count or not np.all(np.isfinite(values)):
        raise SimError(f"operating point {path} holds {len(values)} of {count} values or a non-finite one")
    voltages = {name: value for name, value in zip(names, values) if name.startswith("v(") and "#" not in name}
    if not voltages:
        raise SimError(f"operating point {path} holds no node voltage")
    return voltages


def sample_values(log, what):
    """The gain in dBOhm and vbn of one tester-condition run."""
    try:
        return kit.tagged_values(log, "mismatch", ["gain", "vbn"])
    except SimError as error:
        raise SimError(f"{what}: {error}") from None


def mismatch_statistics(nominal_db, whole_db, core_db):
    """Mean shift and sigma of the whole receiver's samples, and the bias core's share of their variance.
    The core set repeats the first seeds of the whole set, so the core's variance is taken against the
    variance of the paired differences, which is the rest of the receiver's."""
    whole = np.asarray(whole_db, dtype=float)
    core = np.asarray(core_db, dtype=float)
    if whole.size < 2 or not 2 <= core.size <= whole.size:
        raise SimError(f"{whole.size} mismatch samples and {core.size} of the bias core: too few or unpaired")
    if not (math.isfinite(nominal_db) and np.all(np.isfinite(whole)) and np.all(np.isfinite(core))):
        raise SimError("a mismatch gain is not finite")
    core_variance = float(np.var(core, ddof=1))
    rest_variance = float(np.var(whole[:core.size] - core, ddof=1))
    if core_variance + rest_variance <= 0:
        raise SimError("the mismatch samples do not differ: the mismatch libraries were not used")
    return {"nominal_dbohm": float(nominal_db), "shift_db": float(np.mean(whole) - nominal_db),
            "sigma_db": float(np.std(whole, ddof=1)), "core_sigma_db": math.sqrt(core_variance),
            "rest_sigma_db": math.sqrt(rest_variance), "core_share": core_variance / (core_variance + rest_variance),
            "samples": int(whole.size), "core_samples": int(core.size)}


def mismatch_runs():
    """The whole receiver's 20 MHz gain at code 8 and the tester condition, without mismatch and over
    MISMATCH_SAMPLES seeds of the kit's mismatch libraries, then over the first CORE_SAMPLES seeds with
    mismatch in the bias cell alone. One ngspice run a sample."""
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not netlist.is_file():
        raise SimError(f"netlist {netlist} is missing: run this bench through signoff")
    folder = run_folder()
    core_netlist = folder / "mismatch_core.spice"
    core_netlist.write_text(core_only(netlist.read_text()))
    text = header(tester=True)

    nominal = sample_values(run("mismatch_nominal", deck(
        "receiver at the tester condition without mismatch", (BLOCKS / "mismatch_nominal.cir").read_text(),
        trim.NOMINAL_CODE, header_text=text, netlist=netlist)), "mismatch_nominal")

    # each sample starts from the nominal operating point, which takes its op from about 300 iterations of
    # gmin stepping to a few
    nodeset = folder / "mismatch_nodeset.sp"
    voltages = operating_point(folder / "mismatch_op.raw")
    nodeset.write_text("".join(f".nodeset {name}={value:.9g}\n" for name, value in voltages.items()))

    body = f".include {nodeset}\n" + (BLOCKS / "mismatch_sample.cir").read_text()
    whole, core = [], []
    for seed in range(1, MISMATCH_SAMPLES + 1):
        name = f"mismatch_{seed}"
        whole.append(sample_values(run(name, deck(f"receiver mismatch sample {seed}", body, trim.NOMINAL_CODE,
                                                  header_text=mismatch_header(text, seed), netlist=netlist)), name))
    for seed in range(1, CORE_SAMPLES + 1):
        name = f"mismatch_core_{seed}"
        values = sample_values(run(name, deck(f"bias core mismatch sample {seed}", body, trim.NOMINAL_CODE,
                                              header_text=mismatch_header(text, seed), netlist=core_netlist)), name)
        # the bias cell's draws must repeat for the pairing. the rest of the receiver moves vbn by tens of uV,
        # and another draw in the cell would move it by mV
        if abs(values["vbn"] - whole[seed - 1]["vbn"]) > PAIRING_TOLERANCE:
            raise SimError(f"seed {seed}: vbn is {values['vbn']:.6f} V with the bias core's mismatch alone and "
                           f"{whole[seed - 1]['vbn']:.6f} V with the whole receiver's, so the sets are not paired")
        core.append(values)
    return mismatch_statistics(nominal["gain"], [values["gain"] for values in whole],
                               [values["gain"] for values in core])


# bench

def main_levels(code):
    log = run("receiver", deck(f"whole receiver at code {code}", (BLOCKS / "receiver.cir").read_text(), code))
    return levels_of(log, "receiver")


def transistor_noise():
    f, (h,) = response("receiver_ac.txt")
    noise_f, (values,) = read_columns("receiver_noise.txt", 1)
    gain = abs(value_at(f, h, model.F_REFERENCE))
    return measure.integrated_noise(noise_f, values, F_LOW, F_HIGH) / gain, f, h


def corner_section(lines, library, kind):
    sections = [re.search(rf"\b{kind}_(\w+)", line) for line in lines if library in line]
    if len(sections) != 1 or sections[0] is None:
        raise SimError(f"the corner header has no single {library} line")
    return sections[0][1]


def sheet_resistance(section, name):
    """A sheet resistance of one section of the kit's resistor corners."""
    path = kit_models() / "cornerRES.lib"
    match = re.search(rf"(?ims)^\.lib\s+res_{section}\s*$(.*?)^\.endl", path.read_text())
    if not match:
        raise SimError(f"{path.name} has no section res_{section}")
    value = re.search(rf"(?m)^\s*\.param\s+{name}\s*=\s*([0-9.eE+-]+)", match[1])
    if not value:
        raise SimError(f"{path.name}: res_{section} does not set {name}")
    return float(value[1])


def bench_model():
    result = bench.trimmed()
    code = result.code
    spread = 3 * trim.GAIN_SIGMA_DB
    low, high = trim.spread_codes(result.gain_dbohm, spread)
    print(f"# parts {spread:.2f} dB (3 sigma of {trim.GAIN_SIGMA_DB} dB) either side of this one trim to codes "
          f"{low} to {high}")
    levels = main_levels(code)
    measured_na, receiver_f, receiver_h = transistor_noise()

    # blocks at this corner, fitted
    data = blocks_at(code, levels)
    fits, report = fit_blocks(data)
    for name, rms in report:
        print(f"# fit {name}: rms log error {rms:.4f}")
    receiver = model.Receiver.from_blocks(fits)

    # noise against the transistors
    predicted_na = receiver.input_noise(F_LOW, F_HIGH) * 1e9
    error = 100 * (predicted_na - measured_na * 1e9) / (measured_na * 1e9)
    print(f"# noise to 1 GHz at code {code}: model {predicted_na:.1f} nA, transistors {measured_na * 1e9:.1f} nA")
    parts = receiver.input_noise_parts(F_LOW, F_HIGH)
    print("# model noise by block (nA): " + ", ".join(f"{name} {value * 1e9:.1f}" for name, value in parts.items()))
    figure("code", code)
    figure("noise_na", predicted_na)
    figure("noise_transistor_na", measured_na * 1e9)
    figure("noise_error_pct", abs(error))

    # response
    grid = model.log_grid(10.0, 10e9, 40)
    h = receiver.transfer(grid)
    turn = np.angle(receiver.transfer(np.array([model.F_REFERENCE]))[0] / value_at(receiver_f, receiver_h, model.F_REFERENCE))
    if abs(turn) > math.radians(30):
        raise SimError(f"the model's 20 MHz phase is {math.degrees(turn):.0f} deg from the transistors'")
    figure("gain_dbohm", 20 * math.log10(receiver.gain_ohm()))
    bandwidth = measure.bandwidth(grid, h, model.F_REFERENCE)
    bandwidth_transistors = measure.bandwidth(receiver_f, receiver_h, model.F_REFERENCE)
    figure("bw_mhz", bandwidth / 1e6)
    figure("bw_error_pct", 100 * abs(bandwidth - bandwidth_transistors) / bandwidth_transistors)
    figure("f_low_khz", measure.low_cutoff(grid, h, model.F_REFERENCE) / 1e3)
    loop_dc = receiver.loop_gain(np.array([10.0]))[0].real
    figure("loop_gain_dc", loop_dc)
    print(f"# transistors: {20 * math.log10(abs(value_at(receiver_f, receiver_h, model.F_REFERENCE))):.2f} dBOhm, "
          f"{measure.bandwidth(receiver_f, receiver_h, model.F_REFERENCE) / 1e6:.1f} MHz, "
          f"low cutoff {measure.low_cutoff(receiver_f, receiver_h, model.F_REFERENCE) / 1e3:.1f} kHz")

    # eye at 20 uApp
    opening = model.eye(receiver.transfer, EYE_AMPLITUDE)
    figure("eye_height_mv", opening.height * 1e3)
    figure("eye_width_ui", opening.width)

    # offset and sensitivity
    amplifier_sigma, chain_sigma = offset_sigma(fits, data["devices"])
    offset = 3 * model.residual_offset(amplifier_sigma, chain_sigma, loop_dc)
    sigma = receiver.output_noise_rms(F_LOW, F_NOISE_BANDWIDTH)
    unit = model.eye(receiver.transfer, 1.0)
    print(f"# offset: amplifier {amplifier_sigma * 1e3:.2f} mV and chain {chain_sigma * 1e3:.2f} mV at one sigma, "
          f"output noise {sigma * 1e3:.3f} mV rms to {F_NOISE_BANDWIDTH / 1e9:g} GHz")
    figure("offset_3sigma_mv", offset * 1e3)
    figure("sensitivity_no_offset_uapp", model.sensitivity(unit, sigma) * 1e6)
    figure("sensitivity_uapp", model.sensitivity(unit, sigma, offset) * 1e6)
    # in the two-lane receiver the other lane's data is a bounded interferer at the input, at most
    # its crosstalk budget
    interferer = CROSSTALK_BUDGET_APP * receiver.gain_ohm()
    figure("sensitivity_two_lane_uapp", model.sensitivity(unit, sigma, offset, interferer=interferer) * 1e6)

    # spread over process, centred on typical transistors and passives at this corner's supply and temperature
    lines = header().splitlines()
    mos = corner_section(lines, "cornerMOSlv.lib", "mos")
    if mos not in OTHER_PROCESSES:
        raise SimError(f"transistor corner {mos!r} has no slow and fast neighbours in the model")
    processes = {mos: data}
    for other in OTHER_PROCESSES[mos]:
        processes[other] = blocks_at(code, levels, other)
    gains = {process: {name: abs(value_at(blocks["f"], blocks[name], model.F_REFERENCE))
                       for name in ("tia", "splitter", "gain1", "gain2")} for process, blocks in processes.items()}
    ratios = {name: (gains["ss"][name] / gains["tt"][name], gains["ff"][name] / gains["tt"][name])
              for name in ("tia", "splitter", "gain1", "gain2")}

    # the tia's 16 codes through the rest of the chain, moved to typical transistors
    chain = receiver.gain_ohm() / gains[mos]["tia"]
    recentre = math.prod(gains["tt"][name] / gains[mos][name] for name in ("tia", "splitter", "gain1", "gain2"))
    table = [value * chain * recentre for value in data["tia_table"]]
    stages = [(1.0, *ratios[name]) for name in ("splitter", "gain1", "gain2")]
    res = corner_section(lines, "cornerRES.lib", "res")
    sheets = {name: sheet_resistance(res, name) / sheet_resistance("typ", name) for name in ("rsh_rppd", "rsh_rhigh")}
    sigmas = {"rppd": kit_sheet_sigma("rsh_rppd"), "rhigh": kit_sheet_sigma("rsh_rhigh")}
    share = rhigh_share()
    before, after, codes = model.spread(table, ratios["tia"], stages, sigmas, share, SPREAD_SAMPLES, SPREAD_SEED,
                                        centre=(sheets["rsh_rppd"], sheets["rsh_rhigh"]))
    trimmed = after[codes >= 0]
    print(f"# spread over {SPREAD_SAMPLES} process samples: {20 * math.log10(table[trim.NOMINAL_CODE]):.2f} dBOhm "
          f"at code 8 for typical process, mean {np.mean(before):.2f}")
    figure("spread_before_db", 3 * float(np.std(before)))
    figure("spread_after_db", 3 * float(np.std(trimmed)))
    figure("after_trim_min_dbohm", float(np.min(trimmed)))
    figure("after_trim_max_dbohm", float(np.max(trimmed)))
    figure("trim_rejected_pct", 100 * np.count_nonzero(codes < 0) / SPREAD_SAMPLES)

    record = {"code": code, "blocks": fits, "offset_3sigma_v": offset, "noise_sigma_v": sigma,
              "eye_unit": {"samples": unit.samples.tolist(), "bits": unit.bits.tolist()},
              "spread": {"table_ohm": table, "tia_ratios": list(ratios["tia"]), "stages": stages,
                         "sigmas": sigmas, "rhigh_share": share,
                         "centre": [sheets["rsh_rppd"], sheets["rsh_rhigh"]]}}

    # trim yield over process and mismatch together. the process is sampled about typical and the part is
    # trimmed at 1.2 V and 27 C, so the yield holds at the typical corner alone
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SimError("SIGNOFF_CORNER is not set: run this bench through signoff")
    if corner == MISMATCH_CORNER:
        start = time.monotonic()
        statistics = mismatch_runs()
        runs = 1 + MISMATCH_SAMPLES + CORE_SAMPLES
        print(f"# mismatch at 1.2 V, 27 C and code 8 moves the mean of {MISMATCH_SAMPLES} samples from "
              f"{statistics['nominal_dbohm']:.2f} dBOhm by {statistics['shift_db']:+.3f} dB (standard error "
              f"{statistics['sigma_db'] / math.sqrt(MISMATCH_SAMPLES):.3f} dB), with {statistics['sigma_db']:.3f} dB sigma")
        print(f"# seeds 1 to {CORE_SAMPLES} give {statistics['core_sigma_db']:.3f} dB sigma with the bias cell's "
              f"mismatch alone and {statistics['rest_sigma_db']:.3f} dB for the rest, in {runs} ngspice runs of "
              f"{time.monotonic() - start:.0f} s in all")
        figure("mismatch_shift_db", statistics["shift_db"])
        figure("mismatch_sigma_db", statistics["sigma_db"])
        figure("mismatch_core_sigma_db", statistics["core_sigma_db"])
        figure("mismatch_core_share_pct", 100 * statistics["core_share"])
        arguments = (table, ratios["tia"], stages, sigmas, share)
        centre = (sheets["rsh_rppd"], sheets["rsh_rhigh"])
        alone = model.trim_yield(*arguments, model.Mismatch(0.0, 0.0), SPREAD_SAMPLES, SPREAD_SEED, centre=centre)
        together = model.trim_yield(*arguments, model.Mismatch(statistics["shift_db"], statistics["sigma_db"]),
                                    SPREAD_SAMPLES, SPREAD_SEED, centre=centre)
        rejected = 100 * np.count_nonzero(together.codes < 0) / SPREAD_SAMPLES
        print(f"# over {SPREAD_SAMPLES} samples the trim yield is {alone.percent:.2f}% for the process alone")
        print(f"# with mismatch the untrimmed gain at code 8 has {np.mean(together.before):.2f} dBOhm mean and "
              f"{np.std(together.before):.3f} dB sigma, and {rejected:.2f}% of the parts are rejected")
        figure("trim_yield_pct", together.percent)
        record["mismatch"] = statistics
    (run_folder() / "model.json").write_text(json.dumps(record, indent=1))


def main():
    try:
        bench_model()
    except (SimError, measure.MeasureError, model.ModelError, trim.TrimError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
