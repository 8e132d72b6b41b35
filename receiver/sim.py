import os
import re
import resource
import signal
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TESTER_VDD = 1.2
TESTER_TEMP = 27.0


class SimError(RuntimeError):
    pass


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimError(f"{name} is not set: run this bench through signoff")
    return value


def run_folder():
    folder = Path(_environment("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise SimError(f"run folder {folder} does not exist")
    return folder


def header(tester=False):
    """The corner's header; at the tester condition the process and passives stay and supply and temperature change."""
    path = Path(_environment("SIGNOFF_HEADER"))
    if not path.is_file():
        raise SimError(f"header {path} is missing")
    text = path.read_text()
    if tester:
        text, temps = re.subn(r"(?im)^\.temp\s+\S+", f".temp {TESTER_TEMP:g}", text)
        text, supplies = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={TESTER_VDD:g}", text)
        if temps != 1 or supplies != 1:
            raise SimError(f"header {path} does not set .temp and vdd once each")
    return text


def fixture_deck(title, body, level, fixture, parameters, tester=False, header_text=None, netlist=None):
    """A deck of a hand-written level (spice/LEVEL) on its testbench fixture (benches/FIXTURE), with the
    fixture's parameters; header_text and netlist replace the corner's own."""
    netlist = Path(_environment("SIGNOFF_NETLIST") if netlist is None else netlist)
    if not netlist.is_file():
        raise SimError(f"netlist {netlist} is missing")
    code = parameters.get("code")
    if not (isinstance(code, int) and 0 <= code <= 15):
        raise SimError(f"trim code {code!r} is outside 0 to 15")
    return "\n".join([
        title,
        header(tester) if header_text is None else header_text,
        f".include {netlist}",
        f".include {ROOT / 'spice' / level}",
        f".include {ROOT / 'benches' / fixture}",
        ".param " + " ".join(f"{name}={value:g}" for name, value in parameters.items()),
        body,
        ".end",
        "",
    ])


def deck(title, body, code, tester=False, enable=1, header_text=None, netlist=None):
    """A receiver deck on the testbench fixture; header_text and netlist replace the corner's own."""
    return fixture_deck(title, body, "receiver.spice", "fixture.sp",
                        {"code": code, "enable": enable, "supply_ramp": 0, "enable_low": 0},
                        tester, header_text, netlist)


FATAL = re.compile(r"(?im)^(?!circuit:).*(\berror\b|timestep too small|singular matrix|no such vector|not available"
                   r"|operating point failed).*$")


SINGULAR = re.compile(r"(?i)warning: singular matrix")
STEPPING_DONE = re.compile(r"(?i)note: (dynamic gmin|source) stepping completed")
STEPPING_START = re.compile(r"(?i)note: starting (dynamic gmin|source) stepping")


def fatal_line(log, stepped_singular=False):
    """The first line of an ngspice log that voids the run; the echoed title line never counts.

    With stepped_singular, a singular matrix met while gmin or source stepping is under way, and
    followed by that stepping's completion, is no error: the klu solver reports the psp models'
    floating noise nodes so on the way to an operating point that then converges."""
    lines = log.splitlines()
    stepping = False
    for index, line in enumerate(lines):
        text = line.strip()
        # ngspice's notes can share a line with the models' debug output
        if STEPPING_START.search(text):
            stepping = True
        elif STEPPING_DONE.search(text):
            stepping = False
        if not FATAL.match(line):
            continue
        if stepped_singular and stepping and SINGULAR.search(text):
            following = lines[index + 1:]
            # further singular warnings belong to the same stepping; its outcome decides
            outcome = next((item for item in following
                            if STEPPING_DONE.search(item) or (FATAL.match(item) and not SINGULAR.search(item))), None)
            if outcome is not None and STEPPING_DONE.search(outcome):
                continue
        return text
    return None


# processor time of one ngspice run
MINUTES = 20

KLU = re.compile(r"(?im)^\.options?\b.*\bklu\b")


def ngspice(folder, name, minutes=MINUTES, env=None):
    """ngspice -b on NAME.sp in the folder, returning its return code and log.

    The limit is processor time, not time on the clock: other runs that share the machine slow a deck
    down without failing it, while a deck that never ends still stops."""
    seconds = max(1, round(minutes * 60))
    # the kill that follows if ngspice ignores its SIGXCPU
    hard = seconds + 10

    def limit():
        resource.setrlimit(resource.RLIMIT_CPU, (seconds, hard))

    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, env=env,
                            preexec_fn=limit)
    if result.returncode == -signal.SIGXCPU:
        raise SimError(f"{name}: ngspice used more than {seconds} s of processor time")
    if result.returncode == -signal.SIGKILL:
        raise SimError(f"{name}: ngspice was killed, at its hard limit of {hard} s of processor time "
                       "or by the system")
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    return result.returncode, log


def run(name, text, minutes=MINUTES, stepped_singular=None):
    """Run one deck in the run folder; any ngspice error or missing output stops the bench. A deck on the
    klu solver accepts a singular matrix that gmin or source stepping gets past, unless told otherwise."""
    if stepped_singular is None:
        stepped_singular = KLU.search(text) is not None
    folder = run_folder()
    (folder / f"{name}.sp").write_text(text)
    returncode, log = ngspice(folder, name, minutes)
    fatal = fatal_line(log, stepped_singular)
    if returncode or fatal:
        raise SimError(f"{name}: ngspice failed ({fatal or f'exit {returncode}'}); see {folder / (name + '.log')}")
    return log


def read_columns(name, count):
    """Columns of a wrdata file: x then the values, each vector written with its own x."""
    path = run_folder() / name
    if not path.is_file():
        raise SimError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise SimError(f"{path} has shape {data.shape}, expected {count} vectors")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def figure(name, value, digits=4):
    if value is None or not np.isfinite(value):
        raise SimError(f"{name} has no value")
    print(f"{name} = {value:.{digits}g}")


def code_table(log, what, count=16):
    """The "table CODE VALUE" lines of a 16-code sweep, one value a code in code order."""
    rows = {int(code): float(value) for code, value in re.findall(r"(?m)^table (\d+) (\S+)\s*$", log)}
    if sorted(rows) != list(range(count)):
        raise SimError(f"{what}: {len(rows)} of {count} codes were printed")
    return [rows[code] for code in range(count)]
