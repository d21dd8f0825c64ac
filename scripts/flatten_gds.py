# Flattens a cell's GDS into one cell of the same name, for Magic to extract the devices
# of the whole cell at once. Run by KLayout: klayout -b -r scripts/flatten_gds.py -rd src=A.gds -rd dst=B.gds
import klayout.db as db

layout = db.Layout()
layout.read(src)  # noqa: F821 (set by -rd)
tops = layout.top_cells()
if len(tops) != 1:
    raise RuntimeError(f"{src}: {len(tops)} top cells, one expected")  # noqa: F821
tops[0].flatten(True)
layout.write(dst)  # noqa: F821
