# klayout -b -r checks/array_merge.py -rd out=OUT.gds -rd top=TOP -rd parts="IN.gds ..."
# One GDS of several parts of the abutment array (checks/array.sh writes
# one per Magic run, each with its own top cell TOP): each part's top is
# renamed TOP_pK and placed under a new top TOP, the parts stacked in y with
# 20 um between them (more than any rule's reach), so the kit's KLayout deck
# sees every placement once and no part touches another.  The library
# cells the parts share (the same names, the same content) are read once.
# Prints "array merge: N parts -> OUT (TOP)"; exit 1 with one line on any
# failure (a part missing, unreadable, or without its top cell).
import sys

try:  # KLayout's own Python (klayout -b -r)
    import pya as db
except ImportError:  # a Python with the klayout module
    import klayout.db as db


def main(argv):
    if len(argv) < 4:
        print("usage: array_merge.py OUT.gds TOP IN.gds...", file=sys.stderr)
        return 2
    out, top, parts = argv[1], argv[2], argv[3:]
    layout = db.Layout()
    opts = db.LoadLayoutOptions()
    # a cell already read (a library cell every part holds) is read once
    opts.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.SkipNewCell
    tops = []
    for k, path in enumerate(parts):
        try:
            layout.read(path, opts)
        except Exception as e:  # an unreadable part is a failure, never skipped
            print(f"array merge: FAIL ({path}: {e})")
            return 1
        cell = layout.cell(top)
        if cell is None:
            print(f"array merge: FAIL ({path} has no cell {top})")
            return 1
        cell.name = f"{top}_p{k}"
        tops.append(cell)
    merged = layout.create_cell(top)
    gap = int(round(20.0 / layout.dbu))
    y = 0
    for cell in tops:
        box = cell.bbox()
        if box.empty():
            print(f"array merge: FAIL (part {cell.name} is empty)")
            return 1
        merged.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, y - box.bottom)))
        y += box.height() + gap
    layout.write(out)
    print(f"array merge: {len(parts)} parts -> {out} ({top})")
    return 0


# klayout -b -r passes its -rd values as globals; a plain Python, argv
if "out" in globals() and "top" in globals() and "parts" in globals():
    rc = main(["array_merge.py", out, top] + parts.split())  # noqa: F821
    if rc:
        sys.exit(rc)
elif __name__ == "__main__":
    sys.exit(main(sys.argv))
