import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18  # Rppd.d, the same margin as pSD round the bar (Rppd.b)


def add_extblock(layout):
    gatpoly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    grow = round(ENCLOSURE_UM / layout.dbu)
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        bars = (db.Region(cell.shapes(gatpoly)) + bodies).merged().interacting(bodies)
        block = bars.sized(grow).merged()
        cell.shapes(extblock).insert(block)
        count += block.count()
    return count


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: extblock.py IN.gds [OUT.gds]")
    source = sys.argv[1]
    target = sys.argv[-1]

    layout = db.Layout()
    layout.read(source)
    count = add_extblock(layout)
    if count == 0:
        sys.exit(f"extblock.py: no rppd body (128/0) in {source}")
    layout.write(target)
    print(f"extblock.py: {count} EXTBlock shapes written to {target}")


main()
