import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTHS_PX = (1200, 1000, 800, 600)
MAX_BYTES = 300 * 1024
BACKGROUND = "#ffffff"
NAME_LAYER = (1000, 0)
NAME_COLOUR = 0x000000
# gap between cells and name height, as fractions of the tallest cell
GAP = 0.12
NAME_HEIGHT = 0.05


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("render: PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        sys.exit(f"render: no layer properties at {path}")
    return path


def top_cell(path):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        sys.exit(f"render: {path} is missing or empty")
    source = db.Layout()
    source.read(path)
    tops = source.top_cells()
    if len(tops) != 1:
        sys.exit(f"render: {path} has {len(tops)} top cells, not one")
    if tops[0].bbox().empty():
        sys.exit(f"render: {path} has an empty top cell")
    return source, tops[0]


def assemble(paths):
    picture = db.Layout()
    picture.dbu = 0.001
    top = picture.create_cell("render")
    cells = []
    for path in paths:
        source, cell = top_cell(path)
        if abs(source.dbu - picture.dbu) > 1e-9:
            sys.exit(f"render: {path} has a database unit of {source.dbu} um, not {picture.dbu}")
        copy = picture.create_cell(cell.name)
        copy.copy_tree(cell)
        cells.append(copy)

    # the devices' own terminal labels would hide the drawing; keep the ports
    kept = {cell.cell_index() for cell in cells} | {top.cell_index()}
    for cell in picture.each_cell():
        if cell.cell_index() not in kept:
            for layer in picture.layer_indexes():
                for shape in list(cell.shapes(layer).each(db.Shapes.STexts)):
                    cell.shapes(layer).erase(shape)

    tallest = max(cell.bbox().height() for cell in cells)
    gap = int(GAP * tallest)
    size = int(NAME_HEIGHT * tallest)
    names = picture.layer(*NAME_LAYER)
    generator = db.TextGenerator.default_generator()
    x = 0
    for cell in cells:
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        text = generator.text(cell.name, picture.dbu, size * picture.dbu)
        text_box = text.bbox()
        centre = x + box.width() // 2
        text.move(centre - text_box.center().x, -gap // 2 - size - text_box.bottom)
        top.shapes(names).insert(text)
        x += box.width() + gap
    return picture, top


def render(output, paths):
    picture, top = assemble(paths)
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    index = view.show_layout(picture, False)
    view.active_cellview().cell = top
    view.load_layer_props(layer_properties())
    name = lay.LayerPropertiesNode()
    name.source = f"{NAME_LAYER[0]}/{NAME_LAYER[1]}@{index + 1}"
    name.fill_color = NAME_COLOUR
    name.frame_color = NAME_COLOUR
    name.dither_pattern = 0
    view.insert_layer(view.end_layers(), name)
    view.max_hier()

    box = top.dbbox()
    margin = 0.02 * box.width()
    box = box.enlarged(margin, margin)
    for width in WIDTHS_PX:
        height = max(1, round(width * box.height() / box.width()))
        if os.path.exists(output):
            os.remove(output)
        view.save_image_with_options(output, width, height, 0, 1, 0, box, False)
        if not os.path.isfile(output) or os.path.getsize(output) == 0:
            sys.exit(f"render: {output} was not written")
        if os.path.getsize(output) <= MAX_BYTES:
            break
    else:
        sys.exit(f"render: {output} is over {MAX_BYTES // 1024} kB even at {width} px wide")
    print(f"render: {output}, {width} x {height} px, {os.path.getsize(output) // 1024} kB")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: render.py OUT.png GDS...")
    render(sys.argv[1], sys.argv[2:])
