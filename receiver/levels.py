import math
import re
import sys

from receiver import kit, trim
from receiver.sim import ROOT, SimError, code_table

FOLDER = ROOT / "build" / "levels"

DEVICES = [
    ("tia M1", "xdut.xcore.xtia.xm1", "nmos"),
    ("tia M3", "xdut.xcore.xtia.xm3", "nmos"),
    ("tia M2", "xdut.xcore.xtia.xm2", "pmos"),
    ("tia M4", "xdut.xcore.xtia.xm4", "pmos"),
    ("splitter pair", "xdut.xcore.xsplit.xm1", "nmos"),
    ("splitter tail", "xdut.xcore.xsplit.xm3", "nmos"),
    ("gain cell 1 pair", "xdut.xgain1.xm1", "nmos"),
    ("gain cell 1 tail", "xdut.xgain1.xm3", "nmos"),
    ("gain cell 2 pair", "xdut.xgain2.xm1", "nmos"),
    ("gain cell 2 tail", "xdut.xgain2.xm3", "nmos"),
    ("error amp tail", "xdut.xloop.xamp.xm5a", "nmos"),
    ("correction p", "xdut.xcore.xsplit.xm7", "pmos"),
    ("trim switch n", "xdut.xcore.xtrim.x1.xm1", "nmos"),
    ("trim switch p", "xdut.xcore.xtrim.x1.xm2", "pmos"),
]
NODES = ["iin", "xdut.xcore.vtia", "xdut.sp", "xdut.sn", "xdut.g1p", "outp", "outn", "xdut.vb", "xdut.vbp", "xdut.cp", "xdut.cn"]
QUANTITIES = ["vgt", "vds", "vdss", "ids", "gm", "gds", "cgs", "cgsol", "cgdol", "sid", "as", "ad", "cjd"]
# as and ad show the junction areas that the kit's model computes from w and ng
SMALL_SIGNAL = [("ids", 1e3, "mA"), ("gm", 1e3, "mS"), ("gds", 1e3, "mS"), ("cgs", 1e15, "fF"),
                ("cgsol", 1e15, "fF"), ("cgdol", 1e15, "fF"), ("sid", 1e24, "1e-24 A2/Hz"),
                ("as", 1e12, "um2"), ("ad", 1e12, "um2"), ("cjd", 1e15, "fF")]


def probe(path, kind, quantity):
    return f"@n.{path}.nsg13_lv_{kind}[{quantity}]"


def receiver_deck(title, corner, code, source, control):
    """The whole receiver on the testbench fixture at one corner and code, with its control lines."""
    return "\n".join([
        f"{title} at {corner['name']}",
        kit.header(corner),
        f".include {FOLDER / 'cells.spice'}",
        f".include {ROOT / 'spice' / 'receiver.spice'}",
        f".include {ROOT / 'benches' / 'fixture.sp'}",
        source,
        f".param code={code} enable=1 supply_ramp=0 enable_low=0",
        ".control", *control, ".endc", ".end", ""])


def operating_point(corner):
    lines = [f"print {probe(path, kind, quantity)}" for _, path, kind in DEVICES for quantity in QUANTITIES]
    lines += [f"print v({node})" for node in NODES] + ["print -i(vdd)"]
    text = receiver_deck("receiver levels", corner, 8, "ipd cathode iin dc 12u", [
        "op", *lines])
    log = kit.run(FOLDER, f"levels_{corner['name']}", text)
    values = {}
    for name, value in re.findall(r"(?m)^(\S+)\s*=\s*(\S+)\s*$", log):
        values[name.lower()] = float(value)
    return values


def trim_table(corner):
    text = receiver_deck("trim table", corner, 0, "ipd cathode iin dc 12u ac 1", [
        "foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15",
        "  alterparam code = $code",
        "  reset",
        "  ac lin 1 20meg 20meg",
        "  let zdb = db(v(outp) - v(outn))",
        "  echo \"table $code $&zdb\"",
        "end"])
    log = kit.run(FOLDER, f"table_{corner['name']}", text)
    return code_table(log, f"trim table at {corner['name']}")


STAGES = [
    ("tia (Ohm)", "v(xdut.xcore.vtia)", "1"),
    ("phase splitter", "v(xdut.sp) - v(xdut.sn)", "v(xdut.xcore.vtia)"),
    ("gain cell 1", "v(xdut.g1p) - v(xdut.g1n)", "v(xdut.sp) - v(xdut.sn)"),
    ("gain cell 2", "v(outp) - v(outn)", "v(xdut.g1p) - v(xdut.g1n)"),
]


def stage_gains(corner):
    lines = [f"let stage{index} = mag(({output})/({input}))" for index, (_, output, input) in enumerate(STAGES)]
    lines += [f"echo \"stage {index} $&stage{index}\"" for index in range(len(STAGES))]
    text = receiver_deck("stage gains", corner, 8, "ipd cathode iin dc 12u ac 1", [
        "ac lin 1 20meg 20meg", *lines])
    log = kit.run(FOLDER, f"stages_{corner['name']}", text)
    gains = {int(index): float(gain) for index, gain in re.findall(r"(?m)^stage (\d+) (\S+)\s*$", log)}
    if sorted(gains) != list(range(len(STAGES))):
        raise SimError(f"stage gains at {corner['name']}: {len(gains)} of {len(STAGES)} were printed")
    return [gains[index] for index in range(len(STAGES))]


BOLTZMANN = 1.380649e-23


def resistor_noise(corner):
    """Output noise of a lone rppd and rhigh against 4kTR, to show that the kit's resistors are noisy in .noise."""
    text = "\n".join([
        f"resistor noise at {corner['name']}",
        kit.header(corner),
        "xrppd a 0 0 rppd w=1e-6 l=5.6e-6 m=1 b=0",
        "xrhigh b 0 0 rhigh w=0.5e-6 l=74e-6 m=1 b=0",
        "ia 0 a dc 0 ac 1",
        "ib 0 b dc 0 ac 1",
        ".control",
        "ac lin 1 1meg 1meg",
        "let ra = mag(v(a))",
        "let rb = mag(v(b))",
        "echo \"resistance $&ra $&rb\"",
        "noise v(a) ia lin 1 1meg 1meg",
        "echo \"density 0 $&onoise_spectrum\"",
        "setplot ac1",
        "noise v(b) ib lin 1 1meg 1meg",
        "echo \"density 1 $&onoise_spectrum\"",
        ".endc", ".end", ""])
    log = kit.run(FOLDER, f"resistors_{corner['name']}", text)
    resistance = re.search(r"(?m)^resistance (\S+) (\S+)\s*$", log)
    densities = dict(re.findall(r"(?m)^density (\d) (\S+)\s*$", log))
    if not resistance or sorted(densities) != ["0", "1"]:
        raise SimError(f"resistor noise at {corner['name']} was not printed")
    kelvin = corner["temp"] + 273.15
    return [float(densities[str(index)]) / (4 * BOLTZMANN * kelvin * float(resistance[index + 1])) ** 0.5
            for index in range(2)]


NOISE_GROUPS = [
    ("tia devices", r"xdut\.xcore\.xtia\.xm"),
    ("tia gate and cascode bias resistors", r"xdut\.xcore\.xtia\.xr"),
    ("trim array (RF)", r"xdut\.xcore\.xtrim\."),
    ("splitter R_b and R_ref", r"xdut\.xcore\.xsplit\.xr[12]\."),
    ("splitter pair and loads", r"xdut\.xcore\.xsplit\."),
    ("gain cell 1", r"xdut\.xgain1\."),
    ("gain cell 2", r"xdut\.xgain2\."),
    ("offset loop", r"xdut\.xloop\."),
    ("bias", r"xdut\.xbias\."),
]


def noise_breakdown(corner, code):
    """Input-referred noise to 1 GHz of each group of devices, over the 20 MHz transimpedance."""
    text = receiver_deck("noise breakdown", corner, code, "ipd cathode iin dc 12u ac 1", [
        "ac lin 1 20meg 20meg",
        "let zmag = mag(v(outp) - v(outn))",
        "echo \"gain $&zmag\"",
        "noise v(outp, outn) ipd dec 20 1k 1g 100000",
        "setplot noise2",
        "print all"])
    log = kit.run(FOLDER, f"noise_{corner['name']}", text)
    gain = re.search(r"(?m)^gain (\S+)\s*$", log)
    total = re.search(r"(?m)^onoise_total = (\S+)\s*$", log)
    devices = re.findall(r"(?m)^onoise_total_n\.(\S+)\.n(?:sg13_lv_[np]mos|r\d+) = (\S+)\s*$", log)
    if not gain or not total or not devices:
        raise SimError(f"noise breakdown at {corner['name']} was not printed")
    squares = {label: 0.0 for label, _ in NOISE_GROUPS}
    squares["other"] = 0.0
    for path, rms in devices:
        label = next((label for label, pattern in NOISE_GROUPS if re.match(pattern, path + ".")), "other")
        squares[label] += float(rms) ** 2
    scale = 1e9 / float(gain[1])
    rows = [(label, square ** 0.5 * scale) for label, square in squares.items()]
    return rows, float(total[1]) * scale, sum(squares.values()) ** 0.5 * scale


LOOP_BANDS = [("1 kHz to 1 MHz", "1k", "1meg"), ("1 MHz to 1 GHz", "1meg", "1g")]


def loop_noise(corner, code):
    """Input-referred noise of each offset-loop device in two bands, over the 20 MHz transimpedance."""
    lines = []
    for index, (_, start, stop) in enumerate(LOOP_BANDS):
        lines += [f"noise v(outp, outn) ipd dec 20 {start} {stop} 100000", f"echo \"band {index}\"",
                  f"setplot noise{2 * index + 2}", "print all"]
    text = receiver_deck("offset loop noise", corner, code, "ipd cathode iin dc 12u ac 1", [
        "ac lin 1 20meg 20meg",
        "let zmag = mag(v(outp) - v(outn))",
        "echo \"gain $&zmag\"",
        *lines])
    log = kit.run(FOLDER, f"loop_noise_{corner['name']}", text)
    gain = re.search(r"(?m)^gain (\S+)\s*$", log)
    parts = re.split(r"(?m)^band \d\s*$", log)
    if not gain or len(parts) != len(LOOP_BANDS) + 1:
        raise SimError(f"offset loop noise at {corner['name']} was not printed")
    scale = 1e9 / float(gain[1])
    table = {}
    for index, part in enumerate(parts[1:]):
        devices = re.findall(r"(?m)^onoise_total_n\.xdut\.xloop\.(\S+)\.n(?:sg13_lv_[np]mos|r\d+) = (\S+)\s*$", part)
        if not devices:
            raise SimError(f"offset loop noise at {corner['name']}: no loop device in band {index}")
        for path, rms in devices:
            table.setdefault(path, [0.0] * len(LOOP_BANDS))[index] = float(rms) * scale
    # the correction pair sits in the splitter but belongs to the loop
    for index, part in enumerate(parts[1:]):
        for path, rms in re.findall(r"(?m)^onoise_total_n\.xdut\.xcore\.xsplit\.(xm[78])\.nsg13_lv_pmos = (\S+)\s*$", part):
            table.setdefault(f"correction {path}", [0.0] * len(LOOP_BANDS))[index] = float(rms) * scale
    return table


OFFSETS_MV = [-40, -30, -20, -10, 0, 10, 20, 30, 40]


def correction_range(corner):
    """Residual output offset against a DC offset placed between the splitter and gain cell 1."""
    receiver = (ROOT / "spice" / "receiver.spice").read_text()
    stage = "xgain1 sp sn vbn g1p g1n vdd vss gain_cell"
    if receiver.count(stage) != 1:
        raise SimError("correction range: gain cell 1 is not found once in receiver.spice")
    path = FOLDER / "receiver_offset.spice"
    path.write_text(receiver.replace(".include input_core.spice", f".include {ROOT / 'spice' / 'input_core.spice'}")
                    .replace(".include offset_loop.spice", f".include {ROOT / 'spice' / 'offset_loop.spice'}")
                    .replace(stage, "voffset sp spo dc {offset}\nxgain1 spo sn vbn g1p g1n vdd vss gain_cell"))
    text = "\n".join([
        f"correction range at {corner['name']}",
        kit.header(corner),
        f".include {FOLDER / 'cells.spice'}",
        f".include {path}",
        f".include {ROOT / 'benches' / 'fixture.sp'}",
        "ipd cathode iin dc 12u",
        ".param code=8 enable=1 supply_ramp=0 enable_low=0 offset=0",
        ".control",
        f"foreach millivolts {' '.join(str(offset) for offset in OFFSETS_MV)}",
        "  alterparam offset = $millivolts*1e-3",
        "  reset",
        "  op",
        "  let residual = 1000*(v(outp) - v(outn))",
        "  echo \"residual $millivolts $&residual\"",
        "end",
        ".endc", ".end", ""])
    log = kit.run(FOLDER, f"range_{corner['name']}", text)
    rows = {int(offset): float(residual) for offset, residual in re.findall(r"(?m)^residual (-?\d+) (\S+)\s*$", log)}
    if sorted(rows) != sorted(OFFSETS_MV):
        raise SimError(f"correction range at {corner['name']}: {len(rows)} of {len(OFFSETS_MV)} offsets were printed")
    return [rows[offset] for offset in OFFSETS_MV]


def value(values, key):
    if key not in values:
        raise SimError(f"{key} was not printed")
    return values[key]


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    kit.prepare(FOLDER)
    corners = kit.corners()
    names = list(corners)
    points = {name: operating_point(corners[name]) for name in names}

    print("Receiver levels, written by make levels (python3 -m receiver.levels) from the schematic netlists")
    print()

    print("Device overdrive vgt and drain-source voltage vds over vdss (V), code 8, 12 uA")
    print(f"{'device':18s}" + "".join(f"{name:>24s}" for name in names))
    for label, path, kind in DEVICES:
        cells = []
        for name in names:
            values = points[name]
            vgt = value(values, probe(path, kind, "vgt"))
            vds = abs(value(values, probe(path, kind, "vds")))
            vdss = abs(value(values, probe(path, kind, "vdss")))
            cells.append(f"{vgt:+.3f} {vds:.3f}/{vdss:.3f}")
        print(f"{label:18s}" + "".join(f"{cell:>24s}" for cell in cells))
    print()
    print("Tail drain-source voltage above vdss (mV), at least 50 at every corner")
    for label, path, kind in DEVICES:
        if not label.endswith("tail"):
            continue
        margins = [(abs(value(points[name], probe(path, kind, "vds"))) - abs(value(points[name], probe(path, kind, "vdss"))))
                   * 1e3 for name in names]
        print(f"{label:18s}" + "".join(f"{margin:>24.0f}" for margin in margins) +
              ("" if min(margins) >= 50 else "  below 50"))
    print()
    print("TIA small-signal parameters, code 8, 12 uA")
    for label, path, kind in DEVICES[:4]:
        for quantity, scale, unit in SMALL_SIGNAL:
            print(f"{label + ' ' + quantity:18s}" + "".join(
                f"{abs(value(points[name], probe(path, kind, quantity))) * scale:>24.3f}" for name in names) + f"  {unit}")
    print()
    print("Node voltages (V) and supply current (mA)")
    for node in NODES:
        print(f"{node:18s}" + "".join(f"{value(points[name], f'v({node})'):>24.3f}" for name in names))
    print(f"{'supply':18s}" + "".join(f"{value(points[name], '-i(vdd)') * 1e3:>24.3f}" for name in names))
    print()

    gains = {name: stage_gains(corners[name]) for name in names}
    print("Gain of each stage at 20 MHz, code 8 (differential out over single-ended or differential in)")
    for index, (label, _, _) in enumerate(STAGES):
        print(f"{label:18s}" + "".join(f"{gains[name][index]:>24.3f}" for name in names))
    print()

    print("Resistor noise in .noise over sqrt(4kTR): rppd, rhigh")
    for name in names:
        ratios = resistor_noise(corners[name])
        print(f"{name:18s}" + "".join(f"{ratio:>10.3f}" for ratio in ratios))
    print()

    print("Input-referred noise to 1 GHz at code 8 by group of devices (nA rms)")
    breakdowns = {name: noise_breakdown(corners[name], 8) for name in names}
    labels = [label for label, _ in breakdowns[names[0]][0]]
    for index, label in enumerate(labels):
        print(f"{label:24s}" + "".join(f"{breakdowns[name][0][index][1]:>18.1f}" for name in names))
    print(f"{'sum of the groups':24s}" + "".join(f"{breakdowns[name][2]:>18.1f}" for name in names))
    print(f"{'total from ngspice':24s}" + "".join(f"{breakdowns[name][1]:>18.1f}" for name in names))
    print()

    print("Offset loop noise by device and band at code 8, input-referred (nA rms)")
    tables = {name: loop_noise(corners[name], 8) for name in names}
    devices = sorted(tables[names[0]], key=lambda path: -sum(x * x for x in tables[names[0]][path]))
    print(f"{'device':28s}" + "".join(f"{name:>22s}" for name in names))
    print(f"{'':28s}" + "".join(f"{'<1 MHz':>11s}{'>1 MHz':>11s}" for name in names))
    for path in devices:
        print(f"{path:28s}" + "".join("".join(f"{band:11.1f}" for band in tables[name].get(path, [math.nan] * 2))
                                      for name in names))
    print(f"{'loop in all':28s}" + "".join("".join(
        f"{math.sqrt(sum(row[index] ** 2 for row in tables[name].values())):11.1f}" for index in range(2))
        for name in names))
    print()

    print("Residual output offset (mV) against an offset placed at the splitter output (mV), code 8")
    print(f"{'offset':>8s}" + "".join(f"{name:>12s}" for name in names))
    ranges = {name: correction_range(corners[name]) for name in names}
    for index, offset in enumerate(OFFSETS_MV):
        print(f"{offset:8d}" + "".join(f"{ranges[name][index]:12.2f}" for name in names))
    print()

    shipped = trim.load_table()
    tables = {name: trim_table(corners[name]) for name in ("tt", "ss_cold")}
    print("Trim table: gain at 20 MHz (dBOhm) and step relative to code 8 (dB)")
    print(f"{'code':>4s}{'shipped':>10s}" + "".join(f"{name + ' gain':>14s}{name + ' rel':>12s}" for name in tables))
    worst = 0.0
    for code in range(16):
        row = f"{code:4d}{shipped[code] - shipped[8]:10.3f}"
        for name, table in tables.items():
            relative = table[code] - table[8]
            row += f"{table[code]:14.2f}{relative:12.3f}"
        worst = max(worst, abs((tables["ss_cold"][code] - tables["ss_cold"][8]) - (tables["tt"][code] - tables["tt"][8])))
        print(row)
    steps = [tables["tt"][code + 1] - tables["tt"][code] for code in range(15)]
    print(f"largest difference of ss_cold from tt, relative to code 8: {worst:.3f} dB; "
          f"half the smallest tt step: {min(steps) / 2:.3f} dB")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimError as error:
        print(f"levels: {error}", file=sys.stderr)
        sys.exit(1)
