import sys

import klayout.db as db


# Each leaf is read into the top cell's Magic run as one flat cell, so that a generated device
# cell of one leaf can never meet a cell of the same name from another leaf there.
def main():
    if len(sys.argv) != 4:
        sys.exit("usage: flatten.py IN.gds CELL OUT.gds")
    source, name, target = sys.argv[1:]

    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"flatten.py: {source} has {len(tops)} top cells, not one")
    top = tops[0]
    if top.name != name:
        sys.exit(f"flatten.py: the top cell of {source} is {top.name}, not {name}")
    top.flatten(-1, True)
    layout.cleanup()
    layout.write(target)
    print(f"flatten.py: {name} written flat to {target}")


main()
