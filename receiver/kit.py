import math
import os
import re
import tomllib
from pathlib import Path

from receiver.sim import ROOT, SimError, fatal_line, ngspice

LIMITS = ROOT / "signoff" / "rx.limits.toml"
CELLS = ["tia", "trim_array", "phase_splitter", "gain_cell", "offset_filter", "error_amp", "bias"]


def corners():
    with LIMITS.open("rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not folder.is_dir():
        raise SimError(f"no ihp-sg13g2 ngspice models under {root}")
    return folder


def header(corner):
    folder = models() / "models"
    return "\n".join([
        f"* {corner['name']}",
        f".lib {folder / 'cornerMOSlv.lib'} mos_{corner['process']}",
        f".lib {folder / 'cornerRES.lib'} res_{corner.get('res', 'typ')}",
        f".lib {folder / 'cornerCAP.lib'} cap_{corner.get('cap', 'typ')}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        "",
    ])


def cells(folder):
    """The leaf netlists that xschem wrote, with the top .subckt lines restored."""
    parts = []
    for name in CELLS:
        path = ROOT / "build" / "xschem" / f"{name}.spice"
        if not path.is_file():
            raise SimError(f"{path} is missing: run make netlists")
        text = path.read_text()
        text = re.sub(r"(?m)^\*\*(\.subckt|\.ends)", r"\1", text)
        parts.append(re.sub(r"(?m)^\.end\s*$", "", text))
    path = folder / "cells.spice"
    path.write_text("\n".join(parts))
    return path


def tagged_values(log, tag, names):
    """Values of the log's "TAG NAME VALUE" lines; each of names must be printed once, finite."""
    values = {}
    for line in log.splitlines():
        if not line.startswith(tag):
            continue
        match = re.fullmatch(rf"{tag} (\w+) (\S+)", line.strip())
        if not match:
            raise SimError(f"garbled {tag} line: {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SimError(f"{tag} {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise SimError(f"{tag} {name} is not finite: {text!r}")
        if name in values:
            raise SimError(f"{tag} {name} was printed twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise SimError(f"not printed: {', '.join(missing)}")
    return values


def mismatch_header(header, seed=None):
    """The header with the MOS library's mismatch section in place of its corner section."""
    text, count = re.subn(r"(?m)^(\.lib\s+\S*cornerMOSlv\.lib\s+mos_[a-z]+)[ \t]*$", r"\1_mismatch", header)
    if count != 1 or text.count("_mismatch") != 1:
        raise SimError(f"the header has {count} plain cornerMOSlv.lib corner sections, expected one")
    return text if seed is None else text + f".option seed={seed}\n"


def block_deck(path, header, lines=(), title_suffix=""):
    """A block bench from benches/blocks with the corner's header (and any extra lines) after its title."""
    if not path.is_file():
        raise SimError(f"{path} is missing")
    title, _, body = path.read_text().partition("\n")
    return "\n".join([title + title_suffix, header, *lines, body])


def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    init = (models() / ".spiceinit").read_text()
    lines = ["set num_threads=1"] + [line.replace("$PDK_ROOT/$PDK", str(models().parent.parent))
                                    for line in init.splitlines() if line.startswith("osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return cells(folder)


def run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    returncode, log = ngspice(folder, name, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    fatal = fatal_line(log)
    if returncode or fatal:
        raise SimError(f"{name}: ngspice failed ({fatal or f'exit {returncode}'}); see {folder / name}.log")
    return log
