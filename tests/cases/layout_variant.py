# Broken copies of a built cell

import sys

import klayout.db as db

source, target, variant = sys.argv[1:4]
name = source.rsplit("/", 1)[-1][:-4]
layout = db.Layout()
layout.read(source)
cell = layout.cell(name)
hvtp = layout.layer(78, 44)
standardc = layout.layer(81, 4)
width = cell.dbbox_per_layer(standardc).width()


def trim(layer, box):
    region = db.Region(cell.shapes(layer)) - db.Region(box.to_itype(layout.dbu))
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(region)


def add(layer, box):
    region = db.Region(cell.shapes(layer)) + db.Region(box.to_itype(layout.dbu))
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(region.merged())


def replace(layer, box):
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(box.to_itype(layout.dbu))


nwell = layout.layer(64, 20)
nsdm = layout.layer(93, 44)
psdm = layout.layer(94, 20)
met1 = layout.layer(68, 20)
lvtn = layout.layer(125, 44)

# Break one layer of the copy
if variant == "hvtp_none":
    layout.clear_layer(hvtp)
elif variant == "hvtp_band_only":
    layout.clear_layer(hvtp)
    cell.shapes(hvtp).insert(db.DBox(0, 2.53, width, 2.91))
elif variant == "hvtp_rail_exact":
    replace(hvtp, db.DBox(0, 2.34, width, 2.72))
elif variant == "hvtp_rail_short":
    replace(hvtp, db.DBox(0, 2.335, width, 2.715))
elif variant == "hvtp_side_cut":
    trim(hvtp, db.DBox(width - 0.01, 0, width + 1, 3))
elif variant == "hvtp_no_foot":
    trim(hvtp, db.DBox(width - 0.38, 0, width + 1, 2.53))
elif variant == "psdm_vpwr_short":
    trim(psdm, db.DBox(-1, 2.715, width + 1, 3))
elif variant == "no_standardc":
    layout.clear_layer(standardc)
elif variant == "nwell_short":
    trim(nwell, db.DBox(width - 0.001, 0, width + 1, 3))
elif variant == "nwell_exact":
    trim(nwell, db.DBox(width, 0, width + 1, 3))
elif variant == "nwell_notch":
    trim(nwell, db.DBox(width - 0.01, 0, width + 1, 3))
elif variant == "nsdm_short":
    trim(nsdm, db.DBox(width - 0.005, -1, width + 1, 1.1))
elif variant == "met1_short":
    trim(met1, db.DBox(width - 0.005, -0.3, width + 1, 0.3))
elif variant in ("lvtn_0.375", "lvtn_0.380"):
    gap = float(variant.split("_")[1])
    add(lvtn, db.DBox(width - gap - 0.38, 0.19, width - gap, 1.25))
elif variant == "lvtn_left":
    region = db.Region(cell.shapes(lvtn)).moved(-30, 0)
    cell.shapes(lvtn).clear()
    cell.shapes(lvtn).insert(region)
else:
    sys.exit(f"layout_variant: unknown variant {variant}")
layout.write(target)
print(f"layout_variant: wrote {target} as {variant}")
