import os
import sys

import klayout.db as db

POLY = (5, 0)
NSD = (7, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# the kit's rppd and rhigh PCells draw pSD, EXTBlock and (rhigh) nSD 0.18 um
# around the whole resistor poly, and EXTBlock over the SalBlock of the body
IMPLANT_GROW_UM = 0.18
RESISTORS = ("rppd", "rhigh")


def finish(source, target):
    if not os.path.isfile(source) or os.path.getsize(source) == 0:
        sys.exit(f"finish_gds: {source} is missing or empty")
    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].bbox().empty():
        sys.exit(f"finish_gds: {source} has no single top cell with shapes")

    layer = {key: layout.layer(*key) for key in (POLY, NSD, SALBLOCK, EXTBLOCK, POLYRES)}
    grow = int(round(IMPLANT_GROW_UM / layout.dbu))
    finished = 0
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(layer[POLYRES]))
        if body.is_empty():
            continue
        kind = next((name for name in RESISTORS if cell.name.startswith(name)), None)
        if kind is None:
            sys.exit(f"finish_gds: cell {cell.name} holds a resistor body of no known device")

        poly = (db.Region(cell.shapes(layer[POLY])) + body).merged().interacting(body)
        implant = poly.sized(grow)
        block = implant + db.Region(cell.shapes(layer[SALBLOCK])).interacting(body)
        cell.shapes(layer[EXTBLOCK]).insert(block.merged())
        if kind == "rhigh":
            cell.shapes(layer[NSD]).insert(implant.merged())
        finished += 1

    layout.write(target)
    print(f"finish_gds: {target}, {finished} resistor cells finished")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: finish_gds.py RAW.gds FINISHED.gds")
    finish(sys.argv[1], sys.argv[2])
