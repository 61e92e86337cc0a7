import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)


def add_layers(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)
    polyres = layout.layer(*POLYRES)
    count = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        if cell.shapes(polyres).is_empty():
            raise SystemExit(f"{path}: resistor cell {cell.name} has no PolyRes")
        implant = db.Region(cell.shapes(psd))
        if implant.is_empty():
            raise SystemExit(f"{path}: resistor cell {cell.name} has no pSD")
        cell.shapes(extblock).insert(implant)
        if kind == "rhigh":
            cell.shapes(nsd).insert(implant)
        count += 1
    if count == 0:
        raise SystemExit(f"{path}: no rppd or rhigh cell found")
    layout.write(path)
    print(f"{path}: EXTBlock added to {count} resistor cells")


if __name__ == "__main__":
    add_layers(sys.argv[1])
