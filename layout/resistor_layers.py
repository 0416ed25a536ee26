"""Implant layers that Magic leaves off rhigh."""

import sys

import klayout.db as db

# GDS layers of the kit
POLY = (5, 0)
POLY_RESISTOR = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

# Enclosure of the resistor poly, across (SalBlock) and along (Rhi.c)
ACROSS_UM = 0.20
ALONG_UM = 0.18


class LayerError(Exception):
    pass


def add_layers(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    body = layout.layer(*POLY_RESISTOR)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh"):
            continue

        # Take one straight resistor, body and heads
        bodies = list(cell.shapes(body).each())
        if len(bodies) != 1 or not bodies[0].is_box():
            raise LayerError(f"{path}: {cell.name} is not one straight resistor")
        if not cell.shapes(nsd).is_empty() or not cell.shapes(extblock).is_empty():
            raise LayerError(f"{path}: {cell.name} already has nSD or EXTBlock")
        region = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
        outline = region.bbox()

        # Cover it along its length, so the grow goes across the short side
        across = round(ACROSS_UM / layout.dbu)
        along = round(ALONG_UM / layout.dbu)
        if outline.width() < outline.height():
            cover = outline.enlarged(db.Vector(across, along))
        else:
            cover = outline.enlarged(db.Vector(along, across))
        cell.shapes(nsd).insert(cover)
        cell.shapes(extblock).insert(cover)
        count += 1
    layout.write(path)
    return count


def main(paths):
    if not paths:
        print("usage: resistor_layers.py GDS...", file=sys.stderr)
        return 2
    try:
        for path in paths:
            count = add_layers(path)
            print(f"resistor_layers: {path}: nSD and EXTBlock added to {count} rhigh cells")
    except (LayerError, RuntimeError) as error:
        print(f"resistor_layers: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
