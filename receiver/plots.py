import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.collections import LineCollection

from receiver import measure, stimulus

FIGURE_SIZE = (6, 4)
DPI = 100
SPEC_LOW_DBOHM = 76.5
SPEC_HIGH_DBOHM = 79.5
BER_TARGET = 1e-12
EYE_POINTS = 201


class PlotError(RuntimeError):
    pass


# input files

def corners(folder):
    if not folder.is_dir():
        raise PlotError(f"{folder} does not exist")
    names = sorted(path.name for path in folder.iterdir() if path.is_dir())
    if not names:
        raise PlotError(f"{folder} holds no corner folders")
    return sorted(names, key=lambda name: name != "tt")


def read_wrdata(path, count):
    """The x column and the value columns of a wrdata file, checking that every vector has the same x."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise PlotError(f"{path} has shape {data.shape}, expected {2 * count} columns")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path} holds a NaN or infinite value")
    x = data[:, 0]
    for index in range(1, count):
        if not np.array_equal(data[:, 2 * index], x):
            raise PlotError(f"{path}: column {2 * index + 1} does not repeat the first column")
    if np.any(np.diff(x) <= 0):
        raise PlotError(f"{path}: the first column is not strictly increasing")
    return x, [data[:, 2 * index + 1] for index in range(count)]


def read_zmag(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    values = re.findall(r"(?m)^zmag\s*=\s*(\S+)\s*$", path.read_text(errors="replace"))
    if len(values) != 1:
        raise PlotError(f"{path} holds {len(values)} 'zmag = VALUE' lines, expected one")
    try:
        value = float(values[0])
    except ValueError:
        raise PlotError(f"{path}: zmag {values[0]!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise PlotError(f"{path}: zmag {value:g} is not a positive transimpedance")
    return value


def read_values(path):
    """The rows of values.csv as {row: {where: (value, unit)}}."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or ())
        if missing:
            raise PlotError(f"{path} has no column {', '.join(sorted(missing))}")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}: {line['row']} at {line['where']} is not a number: {line['value']!r}") from None
            rows.setdefault(line["row"], {})[line["where"]] = (value, line["unit"])
    return rows


def column(rows, path, name, unit):
    if name not in rows:
        raise PlotError(f"{path} has no {name} row")
    values = {}
    for where, (value, found) in rows[name].items():
        if found != unit or not math.isfinite(value):
            raise PlotError(f"{path}: {name} at {where} is {value:g} {found}, expected a value in {unit}")
        values[where] = value
    return values


def worst_corner(path):
    """The corner with the lowest eye height in values.csv, with its height in mV and width in UI."""
    rows = read_values(path)
    heights = column(rows, path, "eye_height", "mV")
    widths = column(rows, path, "eye_width", "UI")
    names = list(heights)
    try:
        height, index = measure.worst([heights[name] for name in names], "min")
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    corner = names[index]
    if corner not in widths:
        raise PlotError(f"{path} has no eye_width at {corner}")
    return corner, height, widths[corner]


def read_records(path, key, fields):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        records = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise PlotError(f"{path} is garbled: {error}") from None
    if not isinstance(records, dict) or not isinstance(records.get(key), dict):
        raise PlotError(f"{path} has no {key!r} object")
    record = records[key]
    arrays = {}
    for field in fields:
        values = record.get(field)
        if not isinstance(values, list) or not values:
            raise PlotError(f"{path}: {key}.{field} is not a non-empty list")
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in values):
            raise PlotError(f"{path}: {key}.{field} holds a value that is not a number")
        array = np.asarray(values, dtype=float)
        if not np.all(np.isfinite(array)):
            raise PlotError(f"{path}: {key}.{field} holds a NaN or infinite value")
        arrays[field] = array
    corner = record.get("corner")
    if not isinstance(corner, str) or not corner:
        raise PlotError(f"{path}: {key}.corner is not a corner name")
    return arrays, corner


# figure data

def transimpedance(run):
    folder = run / "spec" / "ac"
    curves = {}
    for corner in corners(folder):
        frequency, (real, imaginary) = read_wrdata(folder / corner / "ac.txt", 2)
        magnitude = np.hypot(real, imaginary)
        if np.any(magnitude <= 0):
            raise PlotError(f"{folder / corner / 'ac.txt'}: the response is zero at some frequency")
        curves[corner] = (frequency, 20 * np.log10(magnitude))
    return curves, f"{folder}/*/ac.txt"


def noise_density(run):
    folder = run / "spec" / "noise"
    curves = {}
    for corner in corners(folder):
        frequency, (density,) = read_wrdata(folder / corner / "noise.txt", 1)
        if np.any(density < 0):
            raise PlotError(f"{folder / corner / 'noise.txt'} holds a negative density")
        zmag = read_zmag(folder / corner / "noise.log")
        curves[corner] = (frequency, density / zmag * 1e12)
    return curves, f"{folder}/*/noise.txt and noise.log"


def eye_traces(run):
    values = run / "spec" / "values.csv"
    corner, height_mv, width_ui = worst_corner(values)
    path = run / "spec" / "eye" / corner / "prbs.txt"
    time, (outp, outn) = read_wrdata(path, 2)
    differential = outp - outn

    # the same alignment as the eye bench, then the best sampling phase is placed at 1 UI
    bits = stimulus.prbs_bits()
    compared = bits[stimulus.RUN_IN_BITS:]
    try:
        start = measure.align(time, differential, bits, stimulus.BIT_PERIOD, stimulus.LEAD)
        first = start + stimulus.RUN_IN_BITS * stimulus.BIT_PERIOD
        opening = measure.eye(time, differential, compared, stimulus.BIT_PERIOD, first)
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None

    # a waveform that does not give the recorded height belongs to another run
    if abs(opening.height * 1e3 - height_mv) > max(0.1, 1e-3 * abs(height_mv)):
        raise PlotError(f"{path} gives an eye height of {opening.height * 1e3:.1f} mV, "
                        f"{values} records {height_mv:g} mV at {corner}")

    offsets = np.linspace(-1, 1, EYE_POINTS)
    traces, levels = [], {0: [], 1: []}
    for index, bit in enumerate(compared):
        times = first + (index + opening.phase + offsets) * stimulus.BIT_PERIOD
        if times[0] < time[0] or times[-1] > time[-1]:
            continue
        trace = np.interp(times, time, differential) * 1e3
        traces.append(np.column_stack((offsets + 1, trace)))
        levels[bit].append(trace[EYE_POINTS // 2])
    if not levels[0] or not levels[1]:
        raise PlotError(f"{path} is too short to fold ones and zeros")
    inner = (max(levels[0]), min(levels[1]))
    return (corner, height_mv, width_ui, traces, inner), f"{path} and {values}"


def gain_spread(records):
    arrays, corner = read_records(records, "gain_spread", ("before_dbohm", "after_dbohm"))
    return (arrays["before_dbohm"], arrays["after_dbohm"], corner), f"{records} (gain_spread)"


def ber(records):
    arrays, corner = read_records(records, "ber", ("amplitude_uapp", "ber", "ber_no_offset"))
    amplitude = arrays["amplitude_uapp"]
    if amplitude.size < 2:
        raise PlotError(f"{records}: ber.amplitude_uapp has {amplitude.size} point, at least 2 are needed")
    for field in ("ber", "ber_no_offset"):
        if arrays[field].size != amplitude.size:
            raise PlotError(f"{records}: ber.{field} has {arrays[field].size} points and "
                            f"ber.amplitude_uapp {amplitude.size}")
        if np.any((arrays[field] < 0) | (arrays[field] > 1)):
            raise PlotError(f"{records}: ber.{field} holds a value outside 0 to 1")
        if not np.any(arrays[field] > 0):
            raise PlotError(f"{records}: ber.{field} holds no ratio above zero")
    if np.any(np.diff(amplitude) <= 0):
        raise PlotError(f"{records}: ber.amplitude_uapp is not strictly increasing")
    return (amplitude, arrays["ber"], arrays["ber_no_offset"], corner), f"{records} (ber)"


# drawing

def colours(names):
    cycle = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    return {name: cycle[index % len(cycle)] for index, name in enumerate(names)}


def draw_transimpedance(axes, curves):
    palette = colours(curves)
    for corner, (frequency, level) in curves.items():
        axes.semilogx(frequency, level, color=palette[corner], label=corner)
    axes.set_xlim(1e3, 1e10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential transimpedance (dBOhm)")
    axes.legend(loc="lower center")


def draw_noise_density(axes, curves):
    palette = colours(curves)
    for corner, (frequency, density) in curves.items():
        axes.loglog(frequency, density, color=palette[corner], label=corner)
    axes.set_xlim(1e3, 1e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise current density (pA/\u221aHz)")
    axes.legend(loc="lower left")


def draw_eye(axes, data):
    corner, height_mv, width_ui, traces, (zero, one) = data
    axes.add_collection(LineCollection(traces, colors="C0", linewidths=0.6, alpha=0.15))
    axes.annotate("", xy=(1, one), xytext=(1, zero),
                  arrowprops={"arrowstyle": "<->", "color": "C3", "linewidth": 1.2, "shrinkA": 0, "shrinkB": 0})
    swing = max(abs(trace[:, 1]).max() for trace in traces)
    axes.set_xlim(0, 2)
    axes.set_ylim(-1.15 * swing, 1.6 * swing)
    axes.set_xlabel("time (UI of 1 ns)")
    axes.set_ylabel("v(outp) \u2212 v(outn) (mV)")
    text = (f"PRBS7 at 20 uApp, worst corner {corner}\n"
            f"eye height {height_mv:g} mV (arrow), width {width_ui:g} UI")
    axes.text(0.5, 0.97, text, transform=axes.transAxes, ha="center", va="top", fontsize=9,
              bbox={"boxstyle": "round", "facecolor": "white", "edgecolor": "0.7"})


def draw_gain_spread(axes, data):
    before, after, corner = data
    low = min(before.min(), after.min(), SPEC_LOW_DBOHM) - 0.5
    high = max(before.max(), after.max(), SPEC_HIGH_DBOHM) + 0.5
    edges = np.arange(math.floor(low * 5) / 5, high + 0.2, 0.2)
    axes.hist(before, bins=edges, histtype="stepfilled", alpha=0.5, color="C0",
              label=f"before trim, code 8 ({before.size} parts)")
    axes.hist(after, bins=edges, histtype="stepfilled", alpha=0.5, color="C1",
              label=f"after trim ({after.size} parts)")
    for limit in (SPEC_LOW_DBOHM, SPEC_HIGH_DBOHM):
        axes.axvline(limit, color="k", linestyle="--", linewidth=1,
                     label="specification" if limit == SPEC_LOW_DBOHM else None)
    axes.set_xlabel("gain at 20 MHz (dBOhm)")
    axes.set_ylabel("parts per 0.2 dB bin")
    axes.legend(title=f"process spread at {corner}", loc="upper left", fontsize=8, title_fontsize=8)


def draw_ber(axes, data):
    amplitude, with_offset, without_offset, corner = data
    # a ratio that rounds to zero has no place on a log axis, so it is left out
    for values, label, style in ((with_offset, "model, with residual offset", "-"),
                                 (without_offset, "model, no offset", "--")):
        shown = values > 0
        axes.semilogy(amplitude[shown], values[shown], style, label=label)
    axes.axhline(BER_TARGET, color="k", linestyle=":", linewidth=1, label=f"BER {BER_TARGET:.0e}")
    axes.set_ylim(1e-16, 1)
    axes.set_xlim(amplitude[0], amplitude[-1])
    axes.set_xlabel("input amplitude (uApp)")
    axes.set_ylabel("bit error ratio")
    axes.legend(title=f"corner {corner}", loc="lower left", fontsize=8, title_fontsize=8)


FIGURES = {
    "transimpedance.png": (transimpedance, draw_transimpedance, "run"),
    "noise_density.png": (noise_density, draw_noise_density, "run"),
    "eye.png": (eye_traces, draw_eye, "run"),
    "gain_spread.png": (gain_spread, draw_gain_spread, "records"),
    "ber.png": (ber, draw_ber, "records"),
}


def save(figure, path, source):
    metadata = {"Software": "python3 -m receiver.plots",
                "Comment": f"generated by python3 -m receiver.plots from {source}; do not edit"}
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="draw the datasheet plots from a sign-off run and the model records")
    parser.add_argument("run", type=Path, help="signoff run folder of rx.toml")
    parser.add_argument("records", type=Path, help="records.json of the model")
    parser.add_argument("output", type=Path, help="folder for the PNG files")
    options = parser.parse_args(arguments)

    # every input is read before the first file is written, so a bad input leaves the old plots alone
    inputs = {"run": options.run, "records": options.records}
    loaded = {}
    try:
        for name, (load, _, source) in FIGURES.items():
            loaded[name] = load(inputs[source])
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    options.output.mkdir(parents=True, exist_ok=True)
    for name, (_, draw, _) in FIGURES.items():
        data, source = loaded[name]
        figure, axes = plt.subplots(figsize=FIGURE_SIZE)
        draw(axes, data)
        axes.grid(True, which="major", linewidth=0.4, alpha=0.5)
        save(figure, options.output / name, source)
        print(f"wrote {options.output / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
