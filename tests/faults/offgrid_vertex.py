# Deliberate test bug: off-grid li1 vertex

import sys

import klayout.db as db

# Move the lower left corner of the input pin's li1 by 0.001 um in x
path = sys.argv[1]
name = path.rsplit("/", 1)[-1][:-4]
layout = db.Layout()
layout.read(path)
if abs(layout.dbu - 0.001) > 1e-12:
    sys.exit(f"offgrid_vertex: {path} has a database unit of {layout.dbu}, not 0.001")
cell = layout.cell(name)
li1 = layout.layer(67, 20)
target = db.DPoint(0.145, 1.075)
for shape in list(cell.shapes(li1).each()):
    polygon = shape.dpolygon
    points = list(polygon.each_point_hull())
    if target in points:
        moved = [db.DPoint(p.x + 0.001, p.y) if p == target else p for p in points]
        shape.dpolygon = db.DPolygon(moved)
        layout.write(path)
        print(f"offgrid_vertex: moved li1 vertex {target} of {name} to x = 0.146")
        sys.exit(0)
sys.exit(f"offgrid_vertex: no li1 vertex at {target} in {path}")
