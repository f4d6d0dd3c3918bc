# Corner rows across VPWR

import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

KIT_GDS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_DECK = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
KIT_CELL = "sky130_fd_sc_hd__inv_2"
SITE = 0.46
HEIGHT = 2.72
SHIFTS = range(-4, 5)


def fail(message):
    print(f"corner_rows: FAIL {message}")
    sys.exit(1)


def read_cell(layout, path):
    if not os.path.isfile(path):
        fail(f"no layout {path}")
    name = os.path.splitext(os.path.basename(path))[0]
    source = db.Layout()
    source.read(path)
    if not source.has_cell(name):
        fail(f"{path} has no cell {name}")
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


def boundary_width(layout, cell):
    box = cell.dbbox_per_layer(layout.layer(81, 4))
    if box.empty():
        fail(f"{cell.name} has no areaid.standardc (81/4)")
    return round(box.width(), 3)


def build(cells, kit_gds, out_gds):
    # Read the kit's inverter and the cells under test
    layout = db.Layout()
    layout.read(kit_gds)
    kit = layout.cell(KIT_CELL)
    top = layout.create_cell("corner_rows")
    tested = [read_cell(layout, path) for path in cells]

    def place(cell, x, y, mirror):
        transform = db.DCplxTrans(1.0, 0, mirror, x, y)
        top.insert(db.DCellInstArray(cell.cell_index(), transform))

    # Place kit|cell|kit below and the same row, shifted by whole sites, above in FS
    x = 0.0
    arrangements = 0
    kit_width = boundary_width(layout, kit)
    for cell in tested:
        width = boundary_width(layout, cell)
        for shift in SHIFTS:
            for upper_first in (False, True):
                below = [kit, cell, kit]
                above = [cell, kit, cell] if upper_first else [kit, cell, kit]
                left = x
                for member in below:
                    place(member, left, 0.0, False)
                    left += boundary_width(layout, member)
                left = x + shift * SITE
                for member in above:
                    place(member, left, 2 * HEIGHT, True)
                    left += boundary_width(layout, member)
                x += 2 * kit_width + 2 * width + 8 * SITE + 4 * SITE
                arrangements += 1

    # Drop the kit library's other top cells
    for index in [c.cell_index() for c in layout.each_cell() if c.is_top() and c.name != "corner_rows"]:
        layout.delete_cell(index)
    layout.write(out_gds)
    return arrangements


def run_deck(pdk_root, gds, report, log):
    command = ["klayout", "-b", "-r", os.path.join(pdk_root, KIT_DECK),
               "-rd", f"input={gds}", "-rd", "top_cell=corner_rows", "-rd", f"report={report}",
               "-rd", "feol=true", "-rd", "beol=true", "-rd", "offgrid=true"]
    with open(log, "w") as handle:
        status = subprocess.call(command, stdout=handle, stderr=subprocess.STDOUT)
    if status != 0:
        fail(f"the kit's deck exited with {status}, see {log}")
    if not os.path.isfile(report):
        fail(f"the kit's deck wrote no report {report}")
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        fail(f"report {report} is unreadable: {error}")
    if root.find("categories") is None:
        fail(f"report {report} has no categories section")
    findings = {}
    for item in root.iter("item"):
        category = (item.findtext("category") or "").strip("'")
        findings[category] = findings.get(category, 0) + 1
    return findings


def main():
    if len(sys.argv) < 3:
        fail("usage: corner_rows.py OUT_FOLDER CELL.gds ...")
    out = sys.argv[1]
    pdk_root = os.environ.get("PDK_ROOT", "")
    kit_gds = os.path.join(pdk_root, KIT_GDS)
    if not os.path.isfile(kit_gds):
        fail(f"no kit library at {kit_gds}")
    os.makedirs(out, exist_ok=True)
    gds = os.path.join(out, "corner_rows.gds")
    report = os.path.join(out, "corner_rows.xml")
    if os.path.exists(report):
        os.remove(report)

    print(f"corner_rows: building rows for {len(sys.argv) - 2} cells")
    arrangements = build(sys.argv[2:], kit_gds, gds)
    print(f"corner_rows: running the kit's sky130A_mr.drc on {arrangements} row pairs")
    findings = run_deck(pdk_root, gds, report, os.path.join(out, "klayout.log"))
    for category, count in sorted(findings.items()):
        print(f"corner_rows: {count} of {category}")
    if findings:
        fail(f"{sum(findings.values())} findings in {report}")
    print(f"corner_rows: PASS {arrangements} row pairs, no finding")


if __name__ == "__main__":
    main()
