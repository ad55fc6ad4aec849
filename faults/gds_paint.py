# klayout -b -r faults/gds_paint.py -rd src=IN.gds -rd out=OUT.gds -rd top=TOP [-rd box="LAYER DATATYPE X1 Y1 X2 Y2"]
# A copy of a GDS with one rectangle (um) added to its top cell on
# LAYER/DATATYPE: a deliberate test bug for the fault campaign (without
# box: the undamaged copy, read and written the same way).  Prints
# "GDS paint: ..."; exit 1 with one line on any failure.
import sys

import pya

try:
    layout = pya.Layout()
    layout.read(src)  # noqa: F821
    cell = layout.cell(top)  # noqa: F821
    if cell is None:
        print(f"GDS paint: FAIL (no cell {top} in {src})")  # noqa: F821
        sys.exit(1)
    what = "undamaged copy"
    if "box" in globals() and box:  # noqa: F821
        f = box.split()  # noqa: F821
        ly, dt = int(f[0]), int(f[1])
        x1, y1, x2, y2 = (float(v) for v in f[2:6])
        li = layout.layer(ly, dt)
        cell.shapes(li).insert(pya.DBox(x1, y1, x2, y2))
        what = f"{ly}/{dt} rectangle {x1} {y1} {x2} {y2} um added to {top}"
    layout.write(out)  # noqa: F821
    print(f"GDS paint: {what} -> {out}")  # noqa: F821
except SystemExit:
    raise
except Exception as e:  # any failure is a failure, never a copy left half written
    print(f"GDS paint: FAIL ({e})")
    sys.exit(1)
