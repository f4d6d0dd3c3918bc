# Kit cells, one GDS each

import argparse
import os
import sys

import klayout.db as db


def fail(message):
    print(f"kit_cells: FAIL {message}")
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser(description="Write each named cell of a GDS, with its subcells, to a GDS of its own")
    parser.add_argument("gds")
    parser.add_argument("folder")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args()

    # Read the kit's layout once
    if not os.path.isfile(arguments.gds):
        fail(f"no layout {arguments.gds}")
    kit = db.Layout()
    kit.read(arguments.gds)
    missing = [name for name in arguments.cells if not kit.has_cell(name)]
    if missing:
        fail(f"{arguments.gds} holds no cell {', '.join(missing)}")

    # Copy each cell with its subcells into a layout of its own
    os.makedirs(arguments.folder, exist_ok=True)
    for name in arguments.cells:
        layout = db.Layout()
        layout.dbu = kit.dbu
        top = layout.create_cell(name)
        top.copy_tree(kit.cell(name))
        path = os.path.join(arguments.folder, f"{name}.gds")
        layout.write(path)
        print(f"kit_cells: wrote {path}")


if __name__ == "__main__":
    main()
