# Seam rows and their continuity

import argparse
import math
import os
import sys

import klayout.db as db

KIT_GDS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
INVERTER = "sky130_fd_sc_hd__inv_2"

# All lengths in database units of 1 nm
HEIGHT = 2720
SITE = 460
SHIFTS = range(-4, 5)

# Keep arrangements apart so that no deck rule sees two at once
GAP = 5000

LAYERS = {
    "boundary": (81, 4),
    "nwell": (64, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "met1": (68, 20),
    "li1": (67, 20),
}

NWELL_BAND = (1305, 2910)
NSDM_BAND = (-190, 1015)
PSDM_BAND = (1355, 2910)
HVTP_BAND = (2340, 2720)
RAIL_BANDS = {
    "met1": (("VGND", (-240, 240)), ("VPWR", (2480, 2960))),
    "li1": (("VGND", (-85, 85)), ("VPWR", (2635, 2805))),
}
IMPLANT_WINDOW = 500
LVTN_TO_BOUNDARY = 190
LVTN_TO_HVTP = 380
LVTN_TO_LVTN = 380
RAIL_LAYERS = {"vpwr": ("nwell", "psdm", "hvtp"), "vgnd": ("nsdm",)}
RAIL_Y = {"vpwr": HEIGHT, "vgnd": 0}

NORTH = db.Trans(0, False, 0, 0)
FLIPPED_NORTH = db.Trans(2, True, 0, 0)
FLIPPED_SOUTH = db.Trans(0, True, 0, 0)

# Name each orientation by KLayout's rotation code
ORIENTATIONS = {0: "N", 6: "FN", 4: "FS", 2: "S"}


def fail(message):
    print(f"seam_rows: FAIL {message}")
    sys.exit(1)


def um(value, places=3):
    text = f"{value / 1000:.{places}f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


class Parser(argparse.ArgumentParser):
    def error(self, message):
        fail(message)


class Cell:
    """A cell of the layout with its drawing layers in its own frame"""

    def __init__(self, layout, cell, name):
        self.name = name
        self.index = cell.cell_index()
        self.bbox = cell.bbox()
        self.regions = {}
        for key, (layer, datatype) in LAYERS.items():
            shapes = cell.begin_shapes_rec(layout.layer(layer, datatype))
            self.regions[key] = db.Region(shapes).merged()

        # Take the edges from areaid.standardc only
        if self.regions["boundary"].is_empty():
            fail(f"{self.name} has no areaid.standardc (81/4)")
        self.box = self.regions["boundary"].bbox()
        if self.box.height() != HEIGHT:
            fail(f"{self.name} has an areaid.standardc (81/4) box {um(self.box.height())} high, not {um(HEIGHT)}")


class Placement:
    def __init__(self, cell, trans, role):
        self.cell = cell
        self.trans = trans
        self.role = role
        self.box = cell.box.transformed(trans)
        self.extent = cell.bbox.transformed(trans)
        self.cache = {}

    def region(self, key):
        if key not in self.cache:
            self.cache[key] = self.cell.regions[key].transformed(self.trans)
        return self.cache[key]

    def band(self, low_high):
        low = (self.trans * db.Point(0, low_high[0])).y
        high = (self.trans * db.Point(0, low_high[1])).y
        return min(low, high), max(low, high)

    def moved(self, dx):
        return Placement(self.cell, db.Trans(dx, 0) * self.trans, self.role)

    @property
    def orientation(self):
        if self.trans.rot not in ORIENTATIONS:
            fail(f"{self.cell.name} is placed as {self.trans}, which is none of N, FN, FS and S")
        return ORIENTATIONS[self.trans.rot]

    def own_side(self, side):
        """The side in the cell's own frame of a side in the arrangement's frame"""
        if self.orientation in ("FN", "S"):
            return "left" if side == "right" else "right"
        return side


def place(cell, orientation, left, bottom, role):
    box = cell.box.transformed(orientation)
    return Placement(cell, db.Trans(left - box.left, bottom - box.bottom) * orientation, role)


def build_row(members, left, bottom, row_orientation):
    placements = []
    for cell, flipped, role in members:
        orientation = FLIPPED_NORTH if flipped else NORTH
        if row_orientation is FLIPPED_SOUTH:
            orientation = FLIPPED_SOUTH * orientation
        placements.append(place(cell, orientation, left, bottom, role))
        left += cell.box.width()
    return placements


def mirrored_row(row, rail_y):
    mirror = db.Trans(0, True, 0, 2 * rail_y)
    return [Placement(p.cell, mirror * p.trans, p.role) for p in row]


class Arrangement:
    def __init__(self, name, rows, rails):
        self.name = name
        self.rows = rows
        self.rails = rails
        self.placements = [p for row in rows for p in row]
        self.bbox = db.Box()
        for p in self.placements:
            self.bbox += p.extent

    def moved(self, dx):
        rows = [[p.moved(dx) for p in row] for row in self.rows]
        return Arrangement(self.name, rows, self.rails)


def corner_shifts(width):
    """Shifts in sites of the upper corner row for a cell width sites wide"""
    # Two kit cells meet diagonally across VPWR at 0 and 3 - width with C|inv|C above,
    # and at -width and width with inv|C|inv above. The range holds them only for narrow cells.
    return sorted(set(SHIFTS) | {0, 3 - width, -width, width})


def arrangements_for(cell, tap, inverter):
    """Every arrangement of one cell, each built at the origin"""
    check = (cell, False, "check")
    flipped = (cell, True, "check")
    rows = {
        "C|C": [check, check],
        "C|FN(C)": [check, flipped],
        "FN(C)|C": [flipped, check],
        "tap|C|tap": [(tap, False, "kit"), check, (tap, False, "kit")],
        "inv|C|inv": [(inverter, False, "kit"), check, (inverter, False, "kit")],
    }
    result = []

    # Place rows alone and stacked
    for label, members in rows.items():
        row = build_row(members, 0, 0, NORTH)
        result.append(Arrangement(f"{cell.name}:{label}:alone", [row], []))
        result.append(Arrangement(f"{cell.name}:{label}:vgnd", [row, mirrored_row(row, 0)], [("vgnd", 0, 1)]))
        result.append(Arrangement(f"{cell.name}:{label}:vpwr", [row, mirrored_row(row, HEIGHT)], [("vpwr", 0, 1)]))

    # Place the rows that meet only at a corner across VPWR
    below = [(inverter, False, "kit"), check, (inverter, False, "kit")]
    uppers = {
        "inv|C|inv": below,
        "C|inv|C": [check, (inverter, False, "kit"), check],
    }
    if cell.box.width() % SITE:
        fail(f"{cell.name} is {um(cell.box.width())} wide, not a whole number of {um(SITE)} sites")
    for shift in corner_shifts(cell.box.width() // SITE):
        for label, members in uppers.items():
            lower_row = build_row(below, 0, 0, NORTH)
            upper_row = build_row(members, shift * SITE, HEIGHT, FLIPPED_SOUTH)
            step = f"{shift:+d}" if shift else "0"
            rails = [("vpwr", 0, 1), ("vpwr", 1, 0)]
            result.append(Arrangement(f"{cell.name}:corner:shift{step}:{label}", [lower_row, upper_row], rails))
    return result


def point_to_segment(point, edge):
    px, py = point.x, point.y
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length))
    return math.hypot(px - (ax + t * dx), py - (ay + t * dy))


def box_distance(a, b):
    dx = max(0, b.left - a.right, a.left - b.right)
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    return math.hypot(dx, dy)


def distance(first, second):
    """Euclidean edge-to-edge distance of two regions, with the polygon of the first that comes closest"""
    best, closest = math.inf, None
    for a in first.each():
        for b in second.each():
            if box_distance(a.bbox(), b.bbox()) >= best:
                continue
            if not (db.Region(a) & db.Region(b)).is_empty():
                length = 0.0
            else:
                length = min(min(point_to_segment(ea.p1, eb), point_to_segment(ea.p2, eb),
                                 point_to_segment(eb.p1, ea), point_to_segment(eb.p2, ea))
                             for ea in a.each_edge() for eb in b.each_edge())
            if length < best:
                best, closest = length, a
    return best, closest


def uncovered(region, box):
    return db.Region(box) - region


def union(placements, key):
    region = db.Region()
    for p in placements:
        region += p.region(key)
    return region


class Checker:
    def __init__(self):
        self.findings = []
        self.seams = 0
        self.lvtn_hvtp = {}

    def report(self, arrangement, own, seam, layer, low, high, message):
        self.findings.append(f"FINDING {arrangement.name} {own.cell.name} {own.orientation} {seam} {layer} "
                             f"{um(low)} {um(high)} {message}")

    def check(self, arrangement):
        for row in arrangement.rows:
            for index, placement in enumerate(row):
                if placement.role != "check":
                    continue
                if index > 0:
                    self.side_seam(arrangement, placement, row[index - 1], "left")
                if index < len(row) - 1:
                    self.side_seam(arrangement, placement, row[index + 1], "right")
        for rail, main, partner in arrangement.rails:
            for placement in arrangement.rows[main]:
                if placement.role == "check":
                    self.rail_seam(arrangement, placement, arrangement.rows[main], arrangement.rows[partner], rail)
        self.record_lvtn_hvtp(arrangement)

    def side_seam(self, arrangement, own, neighbour, side):
        self.seams += 1
        edge = own.box.right if side == "right" else own.box.left
        own_side = own.own_side(side)
        seam = f"{own_side} x={um(edge)}"
        inside = (edge - 1, edge) if side == "right" else (edge, edge + 1)
        pair = [own, neighbour]

        def report(layer, missing, message):
            box = missing.bbox()
            self.report(arrangement, own, seam, layer, box.bottom, box.top, message)

        # Cover the seam line
        # A line counts as covered when the 1 nm on either side of it is, so that a rail
        # ending short of a neighbour's rail that starts at the seam is found as the break it is.
        low, high = own.band(NWELL_BAND)
        missing = uncovered(union(pair, "nwell"), db.Box(edge - 1, low, edge + 1, high))
        if not missing.is_empty():
            report("nwell", missing, "nwell of the two cells does not cover the seam line")
        for layer, band in (("nwell", NWELL_BAND), ("nsdm", NSDM_BAND), ("psdm", PSDM_BAND), ("hvtp", HVTP_BAND)):
            low, high = own.band(band)
            missing = uncovered(own.region(layer), db.Box(inside[0], low, inside[1], high))
            if not missing.is_empty():
                report(layer, missing, f"{layer} does not reach the {own_side} boundary")
        for layer, rails in RAIL_BANDS.items():
            for rail, band in rails:
                low, high = own.band(band)
                missing = uncovered(union(pair, layer), db.Box(edge - 1, low, edge + 1, high))
                if not missing.is_empty():
                    report(layer, missing, f"{layer} {rail} rail does not cover the seam line")

        # Find nsdm over psdm
        # An overlap between two other cells is their own pattern and is left out.
        extent = arrangement.bbox
        window = db.Region(db.Box(edge - IMPLANT_WINDOW, extent.bottom, edge + IMPLANT_WINDOW, extent.top))
        others = [p for p in arrangement.placements if p is not own
                  and p.extent.left < edge + IMPLANT_WINDOW and p.extent.right > edge - IMPLANT_WINDOW]
        overlap = ((own.region("nsdm") & (union(others, "psdm") + own.region("psdm")))
                   + (own.region("psdm") & union(others, "nsdm"))) & window
        if not overlap.is_empty():
            report("nsdm/psdm", overlap, f"nsdm overlaps psdm within {um(IMPLANT_WINDOW)} of the seam")

        # Space lvtn from boundary and hvtp
        for polygon in own.region("lvtn").each():
            box = polygon.bbox()
            gap = edge - box.right if side == "right" else box.left - edge
            if gap < LVTN_TO_BOUNDARY:
                self.report(arrangement, own, seam, "lvtn", box.bottom, box.top,
                            f"lvtn is {um(max(gap, 0))} from the {own_side} boundary, less than {um(LVTN_TO_BOUNDARY)}")
        if neighbour.role == "kit":
            length, closest = distance(own.region("lvtn"), neighbour.region("hvtp"))
            if length < LVTN_TO_HVTP:
                box = closest.bbox()
                self.report(arrangement, own, seam, "lvtn", box.bottom, box.top,
                            f"lvtn is {um(length, 4)} from the hvtp of {neighbour.cell.name}, "
                            f"less than {um(LVTN_TO_HVTP)}")

    def rail_seam(self, arrangement, own, own_row, partner, rail):
        self.seams += 1
        rail_y = own.band((RAIL_Y[rail], RAIL_Y[rail]))[0]

        # Check only where the partner row has cells, since past its end no rail is crossed
        def under_partner(low, high):
            strips = db.Region()
            for placement in partner:
                strips += db.Region(db.Box(placement.box.left, low, placement.box.right, high))
            return strips & db.Region(db.Box(own.box.left, low, own.box.right, high))

        def report(layer, missing, message):
            box = missing.bbox()
            self.report(arrangement, own, rail, layer, box.bottom, box.top,
                        f"{message} over x {um(box.left)} to {um(box.right)}")

        # Cover the rail line with wells and implants
        # The kit's hvtp stops exactly at the VPWR edge, so two kit rows only touch there,
        # which is continuous. A line counts as covered when the 1 nm on either side of it is.
        line = under_partner(rail_y - 1, rail_y + 1)
        for layer in RAIL_LAYERS[rail]:
            missing = line - (union(own_row, layer) + union(partner, layer))
            if not missing.is_empty():
                report(layer, missing, f"{layer} of the two rows does not cover the {rail.upper()} line")

        # Merge the rails
        for layer, rails in RAIL_BANDS.items():
            for name, band in rails:
                if name.lower() != rail:
                    continue
                missing = under_partner(*own.band(band)) - (own.region(layer) & union(partner, layer))
                if not missing.is_empty():
                    report(layer, missing, f"{layer} {name} rails of the two rows do not merge")

        # Keep lvtn apart across VGND
        if rail == "vgnd":
            length, closest = distance(own.region("lvtn"), union(partner, "lvtn"))
            if length < LVTN_TO_LVTN:
                box = closest.bbox()
                self.report(arrangement, own, rail, "lvtn", box.bottom, box.top,
                            f"lvtn is {um(length, 4)} from the lvtn of the row below, less than {um(LVTN_TO_LVTN)}")

    def record_lvtn_hvtp(self, arrangement):
        kit = [p for p in arrangement.placements if p.role == "kit"]
        hvtp = union(kit, "hvtp")
        for placement in arrangement.placements:
            if placement.role != "check":
                continue
            name = placement.cell.name
            self.lvtn_hvtp.setdefault(name, math.inf)
            if placement.region("lvtn").is_empty() or hvtp.is_empty():
                continue
            length, _ = distance(placement.region("lvtn"), hvtp)
            self.lvtn_hvtp[name] = min(self.lvtn_hvtp[name], length)


def read_library_cell(layout, path):
    if not os.path.isfile(path):
        fail(f"no layout {path}")
    name = os.path.splitext(os.path.basename(path))[0]
    source = db.Layout()
    try:
        source.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    if not source.has_cell(name):
        fail(f"{path} has no cell {name}")
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


def main():
    parser = Parser(prog="seam_rows.py")
    parser.add_argument("out")
    parser.add_argument("--check", nargs="+", action="extend", default=[], metavar="GDS")
    parser.add_argument("--check-kit", nargs="+", action="extend", default=[], metavar="NAME")
    parser.add_argument("--batch", default="seam")
    arguments = parser.parse_args()
    if not arguments.check and not arguments.check_kit:
        fail("no cell to check, give --check GDS or --check-kit NAME")

    # Remove the outputs of an earlier run
    os.makedirs(arguments.out, exist_ok=True)
    stem = os.path.join(arguments.out, arguments.batch)
    for suffix in (".gds", ".rows", ".findings"):
        if os.path.exists(stem + suffix):
            os.remove(stem + suffix)

    # Read the kit and the cells
    kit_gds = os.path.join(os.environ.get("PDK_ROOT", ""), KIT_GDS)
    if not os.path.isfile(kit_gds):
        fail(f"no kit library at {kit_gds}")
    print(f"seam_rows: reading {kit_gds}")
    layout = db.Layout()
    try:
        layout.read(kit_gds)
    except RuntimeError as error:
        fail(f"cannot read {kit_gds}: {error}")
    if layout.has_cell(arguments.batch):
        fail(f"the kit library already has a cell {arguments.batch}")
    for name in (TAP, INVERTER):
        if not layout.has_cell(name):
            fail(f"the kit library has no cell {name}")
    tap = Cell(layout, layout.cell(TAP), TAP)
    inverter = Cell(layout, layout.cell(INVERTER), INVERTER)
    tested = []
    for path in arguments.check:
        name = os.path.splitext(os.path.basename(path))[0]
        tested.append(Cell(layout, read_library_cell(layout, path), name))
    for name in arguments.check_kit:
        if not layout.has_cell(name):
            fail(f"the kit library has no cell {name}")
        tested.append(Cell(layout, layout.cell(name), name))

    # Drop repeated cells
    names = [cell.name for cell in tested]
    tested = [cell for index, cell in enumerate(tested) if cell.name not in names[:index]]
    print(f"seam_rows: {len(tested)} cells under check")

    # Build and check the arrangements
    checker = Checker()
    rows = []
    places = []
    top = layout.create_cell(arguments.batch)
    cursor = 0
    for cell in tested:
        before = len(checker.findings)
        arrangements = arrangements_for(cell, tap, inverter)
        for arrangement in arrangements:
            arrangement = arrangement.moved(cursor - arrangement.bbox.left)
            checker.check(arrangement)
            box = arrangement.bbox
            rows.append(f"ROW {arrangement.name} {um(box.left)} {um(box.right)} {um(box.bottom)} {um(box.top)}")
            for placement in arrangement.placements:
                top.insert(db.CellInstArray(placement.cell.index, placement.trans))
                boundary = placement.box
                places.append(f"PLACE {arrangement.name} {placement.cell.name} {placement.role} "
                              f"{placement.orientation} {um(placement.trans.disp.x)} {um(placement.trans.disp.y)} "
                              f"{um(boundary.left)} {um(boundary.bottom)} {um(boundary.right)} {um(boundary.top)}")
            cursor = box.right + GAP
        print(f"seam_rows: {cell.name}: {len(arrangements)} arrangements, "
              f"{len(checker.findings) - before} findings")

    # Drop the kit library's other top cells
    for index in [c.cell_index() for c in layout.top_cells() if c.cell_index() != top.cell_index()]:
        layout.prune_cell(index, -1)
    layout.write(stem + ".gds")
    with open(stem + ".rows", "w") as handle:
        handle.write("\n".join(rows + places) + "\n")

    # Write the findings and the lvtn to hvtp summary
    with open(stem + ".findings", "w") as handle:
        for line in checker.findings:
            handle.write(line + "\n")
        for cell in tested:
            length = checker.lvtn_hvtp.get(cell.name, math.inf)
            handle.write(f"LVTN_HVTP {cell.name} {'none' if math.isinf(length) else um(length, 4)}\n")
        handle.write(f"END rows {len(rows)} seams {checker.seams} findings {len(checker.findings)}\n")
    print(f"seam_rows: wrote {stem}.gds, .rows and .findings")
    print(f"seam_rows: {len(rows)} rows, {checker.seams} seams, {len(checker.findings)} findings")


if __name__ == "__main__":
    main()
