import math
import sys
from concurrent.futures import ThreadPoolExecutor

from receiver import kit
from receiver.sim import ROOT, TESTER_TEMP, TESTER_VDD, SimError

FOLDER = ROOT / "build" / "drift"
CODE = 8
LIMIT_DB = 0.8
WORKERS = 2

# process with the resistor corner it is judged with; capacitors follow the resistors
PARTS = [("tt", "typ"), ("ss", "wcs"), ("ss", "bcs"), ("ff", "wcs"), ("ff", "bcs"), ("sf", "typ"), ("fs", "typ")]
TESTER = (TESTER_VDD, TESTER_TEMP)
ENDS = [(1.14, 0), (1.26, 0), (1.14, 85), (1.26, 85)]


def part_name(process, res):
    return f"{process}_{res}"


def condition_name(vdd, temp):
    return f"{vdd:.2f}V_{temp:g}C"


def corner(process, res, vdd, temp):
    name = f"{part_name(process, res)}_{condition_name(vdd, temp)}"
    return {"name": name, "process": process, "res": res, "cap": res, "vdd": vdd, "temp": temp}


def deck(corner):
    return "\n".join([
        f"transimpedance drift at {corner['name']}",
        kit.header(corner),
        f".include {FOLDER / 'cells.spice'}",
        f".include {ROOT / 'spice' / 'receiver.spice'}",
        f".include {ROOT / 'benches' / 'fixture.sp'}",
        "ipd cathode iin dc 12u ac 1",
        f".param code={CODE} enable=1 supply_ramp=0 enable_low=0",
        ".control",
        "ac lin 1 20meg 20meg",
        "let gain = mag(v(outp) - v(outn))",
        "echo \"drift gain $&gain\"",
        ".endc", ".end", ""])


def transimpedance(corner):
    """The 20 MHz transimpedance at the code, in Ohm."""
    log = kit.run(FOLDER, f"drift_{corner['name']}", deck(corner))
    gain = kit.tagged_values(log, "drift", ["gain"])["gain"]
    if gain <= 0:
        raise SimError(f"{corner['name']}: transimpedance {gain!r} is not positive")
    return gain


def drift_db(reference, value):
    """Gain at an end of the ranges over the gain at the tester condition, in dB."""
    for gain in (reference, value):
        if gain is None or not math.isfinite(gain) or gain <= 0:
            raise SimError(f"transimpedance {gain!r} is missing or not positive")
    return 20 * math.log10(value / reference)


def drifts(gains):
    """Drift in dB at every end of every part, from {part: {condition: Ohm}}."""
    table = {}
    for part, row in gains.items():
        reference = row.get(condition_name(*TESTER))
        table[part] = {}
        for end in ENDS:
            name = condition_name(*end)
            if name not in row:
                raise SimError(f"{part}: no transimpedance at {name}")
            table[part][name] = drift_db(reference, row[name])
    return table


def worst(table):
    """The (part, end, dB) of the largest drift, whether the gain rises or falls."""
    entries = [(part, end, value) for part, row in table.items() for end, value in row.items()]
    if not entries:
        raise SimError("no drift was computed")
    return max(entries, key=lambda entry: abs(entry[2]))


def simulate(parts):
    kit.prepare(FOLDER)
    runs = [(process, res, condition) for process, res in parts for condition in [TESTER, *ENDS]]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda run: transimpedance(corner(run[0], run[1], *run[2])), runs))
    gains = {part_name(process, res): {} for process, res in parts}
    for (process, res, condition), gain in zip(runs, results):
        gains[part_name(process, res)][condition_name(*condition)] = gain
    return gains


def main(arguments):
    known = {part_name(process, res): (process, res) for process, res in PARTS}
    unknown = [name for name in arguments if name not in known]
    if unknown:
        raise SimError(f"unknown part {', '.join(unknown)}; the parts are {', '.join(known)}")
    parts = [known[name] for name in arguments] or PARTS
    gains = simulate(parts)
    table = drifts(gains)

    tester = condition_name(*TESTER)
    print(f"Transimpedance at 20 MHz, code {CODE}: dBOhm at the tester condition ({tester}), "
          "drift from it in dB at each end of the ranges")
    print(f"{'part':10s}{tester:>14s}" + "".join(f"{condition_name(*end):>14s}" for end in ENDS) + f"{'worst':>10s}")
    for part, row in table.items():
        largest = max(row.values(), key=abs)
        print(f"{part:10s}{20 * math.log10(gains[part][tester]):14.2f}"
              + "".join(f"{row[condition_name(*end)]:+14.3f}" for end in ENDS) + f"{largest:+10.3f}")
    part, end, value = worst(table)
    print(f"worst drift {value:+.3f} dB ({part} at {end}), target within {LIMIT_DB} dB")
    if abs(value) > LIMIT_DB:
        sys.stdout.flush()
        print(f"drift: {part} at {end} drifts {value:+.3f} dB, beyond {LIMIT_DB} dB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SimError as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
