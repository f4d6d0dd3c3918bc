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

# Remove our hvtp, keep only a band without feet, or drop the cell boundary
if variant == "hvtp_none":
    layout.clear_layer(hvtp)
elif variant == "hvtp_band_only":
    layout.clear_layer(hvtp)
    cell.shapes(hvtp).insert(db.DBox(0, 2.53, width, 2.91))
elif variant == "no_standardc":
    layout.clear_layer(standardc)
else:
    sys.exit(f"layout_variant: unknown variant {variant}")
layout.write(target)
print(f"layout_variant: wrote {target} as {variant}")
