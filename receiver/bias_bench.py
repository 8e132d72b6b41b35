import statistics
import sys

from receiver import kit
from receiver.sim import ROOT, SimError

FOLDER = ROOT / "build" / "blocks" / "bias"
BENCHES = ROOT / "benches" / "blocks"
MISMATCH_CORNER = "tt"
SEEDS = range(1, 31)

# the averaging window of the tran deck starts 8.5 us after the en edge
SETTLE_LIMIT = 8e-6

TRAN = ["unit_n", "unit_n_ramp", "vbn", "unit_i", "replica", "vbp", "vb", "target", "supply_on", "pin",
        "supply_off", "iref_above", "window_ramp", "window_en", "vb_settle", "vbp_settle"]
OP = ["branch", "gm_over_id", "diode", "mirror", "pullup", "split_out", "split_vds", "kick", "r1_drop", "r3_drop",
      "rout_vb", "rout_vbp", "supply_rise", "supply_rise_track", "unit_overdriven", "cascoded_vds", "cascoded_vdsat",
      "tail_level", "r4_drop"]
MC = ["unit_n", "unit_n_ramp", "unit_i", "replica", "vb", "supply_on", "window_en"]

FIGURES = [
    ("vbn tail unit current (uA)", "unit_n", 1e6, 1),
    ("vbn (V)", "vbn", 1, 3),
    ("vbi tail unit current (uA)", "unit_i", 1e6, 1),
    ("vbp replica current (uA)", "replica", 1e6, 1),
    ("vbp (V)", "vbp", 1, 3),
    ("vb (V)", "vb", 1, 3),
    ("VGS of w = 10 um, l = 0.13 um at 400 uA, plus 0.3 V (V)", "target", 1, 3),
    ("vb output resistance (kOhm)", "rout_vb", 1e-3, 1),
    ("vbp output resistance (kOhm)", "rout_vbp", 1e-3, 2),
    ("vb settling after en rises, 8 pF (us)", "vb_settle", 1e6, 2),
    ("vbp settling after en rises (us)", "vbp_settle", 1e6, 2),
    ("st window after en rises (us)", "window_en", 1e6, 2),
    ("st window after the supply reaches 90% (us)", "window_ramp", 1e6, 2),
    ("Supply current, en high, in all (uA)", "supply_on", 1e6, 1),
    ("Supply current, en high, vdd pin (uA)", "pin", 1e6, 1),
    ("Supply current, en low, in all (nA)", "supply_off", 1e9, 0),
    ("iref pin above vdd, en low (mV)", "iref_above", 1e3, 0),
    ("vbn tail unit current rise, vdd 1.14 to 1.26 V (%)", "supply_rise", 100, 1),
    ("vbn tail unit current rise, drain 0.85 V below vdd (%)", "supply_rise_track", 100, 1),
    ("vbn tail unit current spread over the three starts (nA)", "start_spread", 1e9, 3),
]

OPERATING_POINT = [
    ("Core branch current, M14 (uA)", "branch", 1e6, 1),
    ("M14 gm/ID (1/V)", "gm_over_id", 1, 1),
    ("M15 drain-source voltage (V)", "cascoded_vds", 1, 3),
    ("M15 saturation voltage (V)", "cascoded_vdsat", 1, 3),
    ("R4 drop (V)", "r4_drop", 1, 3),
    ("M25 drain, nt (V)", "tail_level", 1, 3),
    ("M24 and M25 current (uA)", "diode", 1e6, 1),
    ("M30 current (uA)", "split_out", 1e6, 1),
    ("M30 source-drain voltage (V)", "split_vds", 1, 3),
    ("R3 drop (V)", "r3_drop", 1, 3),
    ("R1 drop (V)", "r1_drop", 1, 3),
    ("M10 current (uA)", "mirror", 1e6, 1),
    ("M20 current (uA)", "pullup", 1e6, 1),
    ("sx (mV)", "kick", 1e3, 0),
]

SPREAD = [
    ("vbn tail unit current (uA)", "unit_n", 1e6, 1),
    ("vbi tail unit current (uA)", "unit_i", 1e6, 1),
    ("vbp replica current (uA)", "replica", 1e6, 1),
    ("vb (V)", "vb", 1, 3),
    ("st window after en rises (us)", "window_en", 1e6, 2),
    ("Supply current, en high, in all (uA)", "supply_on", 1e6, 1),
    ("vbn tail unit current, supply ramp against en edge (nA)", "start_difference", 1e9, 3),
]


def simulate(run, name, header, names):
    log = kit.run(FOLDER, name, kit.block_deck(BENCHES / f"bias_{run}.sp", header))
    values = kit.tagged_values(log, "figure", names)
    return {name: values[name] for name in names}


def corner_figures(corner):
    header = kit.header(corner)
    values = simulate("tran", f"bias_tran_{corner['name']}", header, TRAN)
    values.update(simulate("op", f"bias_op_{corner['name']}", header, OP))
    for name in ("vb_settle", "vbp_settle"):
        if not 0 < values[name] < SETTLE_LIMIT:
            raise SimError(f"{name} at {corner['name']} is {values[name]:.3g} s: "
                           "the output never left the band or did not settle")
    for name in ("window_en", "window_ramp"):
        if values[name] <= 0:
            raise SimError(f"{name} at {corner['name']} is {values[name]:.3g} s")
    starts = [values["unit_n"], values["unit_n_ramp"], values["unit_overdriven"]]
    values["start_spread"] = max(starts) - min(starts)
    return values


def mismatch_figures(corner):
    samples = []
    for seed in SEEDS:
        values = simulate("mc", f"bias_mc_{corner['name']}_{seed}", kit.mismatch_header(kit.header(corner), seed), MC)
        if values["window_en"] <= 0:
            raise SimError(f"window_en of seed {seed} is {values['window_en']:.3g} s")
        values["start_difference"] = abs(values["unit_n_ramp"] - values["unit_n"])
        samples.append(values)
    return samples


def table(title, columns, rows, cells):
    print(title)
    print(f"{'':58s}" + "".join(f"{column:>10s}" for column in columns))
    for label, key, scale, digits in rows:
        print(f"{label:58s}" + "".join(f"{value:>10.{digits}f}" for value in cells(key, scale)))
    print()


def main():
    kit.prepare(FOLDER)
    corners = kit.corners()
    if MISMATCH_CORNER not in corners:
        raise SimError(f"no corner {MISMATCH_CORNER} in {kit.LIMITS}")
    names = list(corners)
    results = {name: corner_figures(corners[name]) for name in names}
    samples = mismatch_figures(corners[MISMATCH_CORNER])

    def by_corner(key, scale):
        return [results[name][key] * scale for name in names]

    def spread(key, scale):
        values = [sample[key] * scale for sample in samples]
        return [min(values), statistics.mean(values), max(values), statistics.stdev(values)]

    table("Bias cell, schematic (runs tran and op)", names, FIGURES, by_corner)
    table("Operating point, schematic (run op)", names, OPERATING_POINT, by_corner)
    table(f"Mismatch at {MISMATCH_CORNER}, {len(samples)} samples, schematic (run mc)",
          ["min", "mean", "max", "sigma"], SPREAD, spread)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimError as error:
        print(f"bias_bench: {error}", file=sys.stderr)
        sys.exit(1)
