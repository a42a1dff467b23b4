# ----------------------------------------------------------------------------
# extblock.py              EXTBlock over the rppd units of a GDS
# ----------------------------------------------------------------------------

import sys

import klayout.db as db

POLYRES  = (128, 0)
GATPOLY  = (5, 0)
EXTBLOCK = (111, 0)
MARGIN   = 0.18     # um around the body and heads


def add_extblock(path):
    """Cover each rppd cell's PolyRes and GatPoly with one EXTBlock box; return the cells done."""
    layout = db.Layout()
    layout.read(path)
    polyres = layout.find_layer(*POLYRES)
    gatpoly = layout.find_layer(*GATPOLY)
    extblock = layout.layer(*EXTBLOCK)
    done = []
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        if polyres is None or cell.shapes(polyres).is_empty():
            raise SystemExit(f"{path}: {cell.name} holds no PolyRes")
        body = db.Region(cell.shapes(polyres))
        if gatpoly is not None:
            body += db.Region(cell.shapes(gatpoly))
        cell.shapes(extblock).insert(body.bbox().enlarged(round(MARGIN / layout.dbu)))
        done.append(cell.name)
    if not done:
        raise SystemExit(f"{path}: no rppd cell")
    layout.write(path)
    return done


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: extblock.py GDS")
    for name in add_extblock(sys.argv[1]):
        print(f"EXTBlock added in {name}")
