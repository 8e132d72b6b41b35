import statistics
import sys

from receiver import kit
from receiver.sim import ROOT, SimError

FOLDER = ROOT / "build" / "blocks" / "offset"
BENCHES = ROOT / "benches" / "blocks"
SEEDS = range(1, 31)

# the amplifier is judged at the receiver's output common mode, which make levels
# prints; these follow it and must be updated when the output stage moves
COMMON_MODE = {"tt": 0.974, "ss_hot": 0.915, "ss_cold": 0.908, "ff_cold": 1.008, "ff_hot": 0.899}


def deck(name, corner, header, extra=()):
    return kit.block_deck(BENCHES / f"offset_{name}.sp", header,
                          [*extra, f".param vcm={COMMON_MODE[corner['name']]}"], f" ({corner['name']})")


def ota(corner):
    text = deck("ota", corner, kit.header(corner))
    log = kit.run(FOLDER, f"ota_{corner['name']}", text)
    values = kit.tagged_values(log, "result", ["eo", "ed", "pair_vds", "pair_vdsat", "correction_ua", "gain_db", "pole_mhz", "drain_ff",
                           "range_low", "range_high", "gain_1v_db", "tail_0v9"])
    if not values["range_low"] < COMMON_MODE[corner["name"]] < values["range_high"]:
        raise SimError(f"ota at {corner['name']}: the operating common mode is outside the input range")
    values["range"] = (values["range_low"], values["range_high"])
    if abs(values["eo"] - values["ed"]) > 1e-3:
        raise SimError(f"ota at {corner['name']}: eo and ed differ by {abs(values['eo'] - values['ed']) * 1e3:.1f} mV at balance")
    return values


def vos(corner):
    header = kit.mismatch_header(kit.header(corner))
    samples = []
    for seed in SEEDS:
        text = deck("vos", corner, header, [f".option seed={seed}"])
        log = kit.run(FOLDER, f"vos_{corner['name']}_{seed}", text)
        samples.append(kit.tagged_values(log, "result", ["offset_mv"])["offset_mv"])
    return {"offset_sigma_mv": statistics.stdev(samples)}


def filt(corner):
    text = deck("filt", corner, kit.header(corner))
    log = kit.run(FOLDER, f"filt_{corner['name']}", text)
    return kit.tagged_values(log, "result", ["transfer", "leakage_pa", "resistor_kohm", "pole_khz", "settle_ns", "step_mv"])


def span(limits):
    return f"{limits[0]:.2f} to {limits[1]:.2f}"


ROWS = [
    ("Input common mode, receiver output (V)", "vcm", "{:.3f}", "ota"),
    ("DC gain, eo - ed over inp - inn (dB)", "gain_db", "{:.1f}", "ota"),
    ("DC gain at 1.0 V input common mode (dB)", "gain_1v_db", "{:.1f}", "ota"),
    ("Output pole at eo (MHz)", "pole_mhz", "{:.2f}", "ota"),
    ("eo and ed at balance (V)", "eo", "{:.3f}", "ota"),
    ("Input pair drain-source voltage (V)", "pair_vds", "{:.3f}", "ota"),
    ("Input pair saturation voltage (V)", "pair_vdsat", "{:.3f}", "ota"),
    ("Correction device current, each (uA)", "correction_ua", "{:.1f}", "ota"),
    ("Correction device drain capacitance (fF)", "drain_ff", "{:.1f}", "ota"),
    ("Tail drain-source voltage at 0.9 V input (V)", "tail_0v9", "{:.3f}", "ota"),
    ("Input common-mode range (V)", "range", span, "ota"),
    ("Input offset, sigma of 30 samples (mV)", "offset_sigma_mv", "{:.2f}", "vos"),
    ("Filter resistor (kOhm)", "resistor_kohm", "{:.0f}", "filt"),
    ("Filter pole (kHz)", "pole_khz", "{:.1f}", "filt"),
    ("DC transfer, fp - fn over outp - outn", "transfer", "{:.4f}", "filt"),
    ("DC current into outp, switches open (pA)", "leakage_pa", "{:.0f}", "filt"),
    ("Settling of fp - fn to 1% (ns)", "settle_ns", "{:.0f}", "filt"),
    ("Peak common-mode excursion of fp at window close (mV)", "step_mv", "{:.2f}", "filt"),
]


def main():
    kit.prepare(FOLDER)
    corners = kit.corners()
    names = list(corners)
    unknown = [name for name in names if name not in COMMON_MODE]
    if unknown:
        raise SimError(f"no output common mode for corner {', '.join(unknown)}")

    figures = {}
    for name in names:
        figures[name] = {"vcm": COMMON_MODE[name]}
        for run in (ota, vos, filt):
            figures[name].update(run(corners[name]))

    print("Offset loop cells, schematic (make blocks)")
    print(f"{'figure':54s}" + "".join(f"{name:>14s}" for name in names) + "  run")
    for label, key, style, run in ROWS:
        cells = []
        for name in names:
            if key not in figures[name]:
                raise SimError(f"{key} at {name} was not measured")
            value = figures[name][key]
            cells.append(style(value) if callable(style) else style.format(value))
        print(f"{label:54s}" + "".join(f"{cell:>14s}" for cell in cells) + f"  {run}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimError as error:
        print(f"offset_bench: {error}", file=sys.stderr)
        sys.exit(1)
