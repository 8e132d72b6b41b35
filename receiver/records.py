import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from receiver import model

SPREAD_SAMPLES = 20000
SPREAD_SEED = 2
AMPLITUDES_UAPP = np.round(np.arange(1.0, 10.01, 0.25), 2)
TYPICAL = "tt"
# the model bench's count and seed, so the grid's unshifted cell at full matching repeats its trim_yield_pct
YIELD_SAMPLES = 20000
YIELD_SEED = 1
CENTRE_SHIFTS_DB = np.round(np.arange(-1.5, 0.51, 0.25), 2)
CORE_SCALES = (1.0, 0.5, 0.33)


class RecordError(RuntimeError):
    pass


def load_runs(run_folder):
    """The model bench's record of every corner in a sign-off run folder."""
    folder = Path(run_folder) / "spec" / "model"
    paths = sorted(folder.glob("*/model.json"))
    if not paths:
        raise RecordError(f"no model.json under {folder}: run the model bench first")
    runs = {}
    for path in paths:
        try:
            record = json.loads(path.read_text())
            unit = model.Eye(samples=np.array(record["eye_unit"]["samples"], dtype=float),
                             bits=np.array(record["eye_unit"]["bits"], dtype=int), height=math.nan, width=math.nan)
            runs[path.parent.name] = {"record": record, "unit": unit,
                                      "sigma": float(record["noise_sigma_v"]),
                                      "offset": float(record["offset_3sigma_v"])}
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise RecordError(f"{path} is garbled: {error}") from None
        if runs[path.parent.name]["unit"].samples.size != model.PRBS_PERIOD:
            raise RecordError(f"{path}: the unit eye does not hold {model.PRBS_PERIOD} bits")
    return runs


def ber_curve(run):
    with_offset = [model.ber(run["unit"], amplitude * 1e-6, run["sigma"], run["offset"]) for amplitude in AMPLITUDES_UAPP]
    without = [model.ber(run["unit"], amplitude * 1e-6, run["sigma"]) for amplitude in AMPLITUDES_UAPP]
    return with_offset, without


def spread_of(run):
    spread = run["record"]["spread"]
    return model.spread(spread["table_ohm"], tuple(spread["tia_ratios"]), [tuple(stage) for stage in spread["stages"]],
                        spread["sigmas"], spread["rhigh_share"], SPREAD_SAMPLES, SPREAD_SEED,
                        centre=tuple(spread["centre"]))


def yield_grid(run_folder):
    """Trim yield at the typical corner over shifts of the untrimmed gain's centre and over the bias core's
    mismatch sigma scaled by CORE_SCALES, with the rest of the receiver's mismatch kept."""
    runs = load_runs(run_folder)
    if TYPICAL not in runs:
        raise RecordError(f"no model run at {TYPICAL}")
    record = runs[TYPICAL]["record"]
    try:
        spread = record["spread"]
        statistics = record["mismatch"]
        arguments = (spread["table_ohm"], tuple(spread["tia_ratios"]), [tuple(stage) for stage in spread["stages"]],
                     spread["sigmas"], spread["rhigh_share"])
        centre = tuple(spread["centre"])
        mismatch = model.Mismatch(statistics["shift_db"], statistics["sigma_db"])
        share = statistics["core_share"]
    except (KeyError, TypeError) as error:
        raise RecordError(f"the model record at {TYPICAL} has no mismatch runs ({error}): run the model bench "
                          f"at {TYPICAL}") from None
    results = {scale: [model.trim_yield(*arguments, model.core_scaled(mismatch, share, scale), YIELD_SAMPLES,
                                        YIELD_SEED, centre=centre, centre_shift_db=float(shift))
                       for shift in CENTRE_SHIFTS_DB] for scale in CORE_SCALES}
    grid = {scale: [result.percent for result in rows] for scale, rows in results.items()}
    # the unshifted cell at full matching is the model bench's own sample set
    middle = results[1.0][int(np.flatnonzero(CENTRE_SHIFTS_DB == 0)[0])]
    centre_dbohm = float(np.mean(middle.before))
    lines = [f"Trim yield at {TYPICAL} over process and mismatch, {YIELD_SAMPLES} samples, seed {YIELD_SEED} (%)",
             f"  mismatch {statistics['sigma_db']:.3f} dB sigma and {statistics['shift_db']:+.3f} dB mean shift, "
             f"{100 * share:.1f}% of its variance in the bias core; untrimmed centre {centre_dbohm:.2f} dBOhm at code 8",
             f"  {'shift dB':>9}{'centre':>9}" + "".join(
                 f"{f'core x{scale:g}':>12}" for scale in CORE_SCALES),
             f"  {'':>9}{'dBOhm':>9}" + "".join(
                 f"{f'{model.core_scaled(mismatch, share, scale).sigma_db:.3f} dB':>12}" for scale in CORE_SCALES)]
    for index, shift in enumerate(CENTRE_SHIFTS_DB):
        lines.append(f"  {shift:>+9.2f}{centre_dbohm + shift:>9.2f}" + "".join(
            f"{grid[scale][index]:>12.2f}" for scale in CORE_SCALES))
    return grid, "\n".join(lines) + "\n"


def records(run_folder):
    runs = load_runs(run_folder)
    sensitivities = {corner: model.sensitivity(run["unit"], run["sigma"], run["offset"]) * 1e6
                     for corner, run in runs.items()}
    worst = max(sensitivities, key=sensitivities.get)
    with_offset, without = ber_curve(runs[worst])
    if TYPICAL not in runs:
        raise RecordError(f"no model run at {TYPICAL}")
    before, after, codes = spread_of(runs[TYPICAL])
    kept = after[codes >= 0]
    data = {
        "ber": {"amplitude_uapp": AMPLITUDES_UAPP.tolist(), "ber": with_offset, "ber_no_offset": without,
                "corner": worst},
        "gain_spread": {"before_dbohm": before.tolist(), "after_dbohm": kept.tolist(), "corner": TYPICAL},
    }
    lines = [f"# generated by python3 -m receiver.records from {run_folder}; do not edit",
             "Model records of the receiver",
             "",
             "Sensitivity at BER 1e-12 by corner (uApp, with the 3 sigma residual offset as threshold error)"]
    lines += [f"  {corner:<10}{value:8.2f}" for corner, value in sorted(sensitivities.items())]
    lines += ["", f"BER against input amplitude at {worst}",
              f"  {'uApp':>6}{'BER':>12}{'no offset':>12}"]
    lines += [f"  {amplitude:6.2f}{value:12.3e}{plain:12.3e}"
              for amplitude, value, plain in zip(AMPLITUDES_UAPP, with_offset, without)]
    lines += ["", f"Gain over process at {TYPICAL}, {SPREAD_SAMPLES} samples, seed {SPREAD_SEED} (dBOhm)",
              f"  before trim, code 8: mean {np.mean(before):.2f}, sigma {np.std(before):.3f}, "
              f"min {np.min(before):.2f}, max {np.max(before):.2f}",
              f"  after trim: mean {np.mean(kept):.2f}, sigma {np.std(kept):.3f}, min {np.min(kept):.2f}, "
              f"max {np.max(kept):.2f}",
              f"  beyond the trim range: {np.count_nonzero(codes < 0)} of {SPREAD_SAMPLES}",
              f"  codes: " + " ".join(f"{code}:{np.count_nonzero(codes == code)}" for code in range(16)),
              ""]
    return data, "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m receiver.records",
                                     description="long records of the receiver model from a sign-off run")
    parser.add_argument("run", help="sign-off run folder, such as build/signoff/rx")
    parser.add_argument("data", nargs="?", help="JSON output for the plots")
    parser.add_argument("text", nargs="?", help="text record")
    parser.add_argument("--yield-grid", action="store_true",
                        help="print the trim yield over centre shifts and bias core matching, and write nothing")
    options = parser.parse_args(arguments)
    if not options.yield_grid and not (options.data and options.text):
        parser.error("the data and text outputs are required")
    try:
        if options.yield_grid:
            print(yield_grid(options.run)[1], end="")
            return 0
        data, text = records(options.run)
    except (RecordError, model.ModelError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    Path(options.data).parent.mkdir(parents=True, exist_ok=True)
    Path(options.data).write_text(json.dumps(data))
    Path(options.text).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
