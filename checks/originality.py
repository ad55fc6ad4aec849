# Originality of the ils_hd layouts against the kit's sky130_fd_sc_hd cells.
#
#   klayout -b -r checks/originality.py -rd gds_dir=build/gds \
#       -rd cells="ils_hd__inv_1 ..." -rd report=reports/originality.md
#       [-rd kit=.../sky130_fd_sc_hd.gds]
#
# For every ils_hd cell (gds_dir/CELL.gds) and every kit cell of the same
# width, the cell boundaries (prBoundary 235/4, else areaid.sc 81/4) are
# aligned and diffusion (65/20), poly (66/20), li1 (67/20) and met1 (68/20)
# are XORed, in each orientation of our cell (R0, MX, MY, R180).  A pair is
# equal when the XOR area is 0 on all four layers: then the check fails.
# The report lists, per cell, the closest kit cell (least summed XOR area
# over the four layers, best orientation) and its XOR area per layer.
# A control runs the same comparison on a kit cell (mirrored): it must be
# found equal to itself, or the check fails.
# Prints "originality: N cells, M pairs compared, E equal pairs"; exit 1 on
# any equal pair or a failed control.
import os
import sys
import time
import klayout.db as db

t0 = time.time()
gds_dir = globals().get("gds_dir", "build/gds")
cells = globals().get("cells", "").split()
report = globals().get("report", "")
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
kit = globals().get("kit", pdk + "/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
control = globals().get("control", "sky130_fd_sc_hd__inv_1")

LAYERS = [("diff", 65, 20), ("poly", 66, 20), ("li1", 67, 20), ("met1", 68, 20)]
BOUNDARY = [(235, 4), (81, 4)]
ORIENT = [("R0", db.Trans.R0), ("MX", db.Trans.M0), ("MY", db.Trans.M90),
          ("R180", db.Trans.R180)]
SITE = 460  # nm (dbu 1 nm in both libraries; checked below)


def cell_view(layout, cell):
    """dict: bbox (boundary box) and one flat merged Region per layer"""
    box = None
    for ln, dt in BOUNDARY:
        li = layout.find_layer(ln, dt)
        if li is not None:
            r = db.Region(cell.begin_shapes_rec(li))
            if not r.is_empty():
                box = r.bbox()
                break
    if box is None:
        return None
    regs = {}
    for name, ln, dt in LAYERS:
        li = layout.find_layer(ln, dt)
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        regs[name] = r.merged()
    return {"box": box, "regs": regs}


def placed(view, orient, target):
    """view's layers in orientation orient, boundary moved onto target box"""
    t = db.Trans(orient, 0, 0)
    b = view["box"].transformed(t)
    move = db.Trans(target.left - b.left, target.bottom - b.bottom)
    return {k: r.transformed(t).transformed(move) for k, r in view["regs"].items()}


def compare(view, kview):
    """best orientation: (total, orient name, {layer: xor area})"""
    best = None
    for oname, o in ORIENT:
        p = placed(view, o, kview["box"])
        areas = {k: (p[k] ^ kview["regs"][k]).area() for k in p}
        tot = sum(areas.values())
        if best is None or tot < best[0]:
            best = (tot, oname, areas)
        if tot == 0:
            break
    return best


kitlay = db.Layout()
kitlay.read(kit)
kitviews = {}
for c in kitlay.each_cell():
    if not c.name.startswith("sky130_fd_sc_hd__"):
        continue
    v = cell_view(kitlay, c)
    if v is not None:
        kitviews[c.name] = v
by_width = {}
for name, v in kitviews.items():
    by_width.setdefault(v["box"].width(), []).append(name)
dbu_nm = round(kitlay.dbu * 1000, 6)

def um2(a, dbu):
    return a * dbu * dbu


rows = []
pairs = 0
equal = []
fail = []
for cell in cells:
    path = os.path.join(gds_dir, cell + ".gds")
    lay = db.Layout()
    try:
        lay.read(path)
    except Exception as e:
        fail.append("%s: cannot read %s (%s)" % (cell, path, e))
        continue
    if abs(lay.dbu - kitlay.dbu) > 1e-12:
        fail.append("%s: dbu %g differs from the kit's %g" % (cell, lay.dbu, kitlay.dbu))
        continue
    # the cell, by name; Magic may have written it under its .mag path
    # (".../build/mag/CELL"), so also accept that, or the single top cell
    top = lay.cell(cell)
    if top is None:
        cand = [c for c in lay.each_cell() if c.name.split("/")[-1] == cell]
        if len(cand) == 1:
            top = cand[0]
        elif len(list(lay.top_cells())) == 1:
            top = lay.top_cell()
    view = cell_view(lay, top) if top else None
    if view is None:
        fail.append("%s: no cell or no boundary in %s" % (cell, path))
        continue
    w = view["box"].width()
    same = sorted(n for n in by_width.get(w, []) if kitviews[n]["box"].height() == view["box"].height())
    best = None
    for kname in same:
        pairs += 1
        r = compare(view, kitviews[kname])
        if r[0] == 0:
            equal.append("%s == %s (%s)" % (cell, kname, r[1]))
        # closest: among cells with transistors (fill and tap cells, with
        # rails only, would be "closest" to any sparse cell)
        if not kitviews[kname]["regs"]["poly"].is_empty() and (best is None or r[0] < best[1][0]):
            best = (kname, r)
    rows.append((cell, w, len(same), best))

# control: a kit cell, mirrored, must be found equal to itself
ctl_ok = False
if control in kitviews:
    cv = kitviews[control]
    mirrored = {"box": cv["box"].transformed(db.Trans.M90),
                "regs": {k: r.transformed(db.Trans.M90) for k, r in cv["regs"].items()}}
    ctl_ok = compare(mirrored, cv)[0] == 0

lines = []
lines.append("# Originality of the ils_hd layouts")
lines.append("")
lines.append("Written by `checks/originality.py` (KLayout batch). Each ils_hd cell")
lines.append("(`build/gds/CELL.gds`) is compared with every `sky130_fd_sc_hd` cell")
lines.append("of the same width and height in the kit's GDS: boundaries (prBoundary")
lines.append("235/4) aligned, our cell in R0, MX, MY and R180, XOR of diffusion")
lines.append("(65/20), poly (66/20), li1 (67/20) and met1 (68/20). A pair with XOR")
lines.append("area 0 on all four layers would fail the check. The closest kit cell is")
lines.append("the one with the least summed XOR area (best orientation) among the kit")
lines.append("cells that have poly (fill and tap cells are compared but not listed).")
lines.append("")
lines.append("| cell | sites | kit cells of that width | closest kit cell | orient | XOR diff um2 | XOR poly um2 | XOR li1 um2 | XOR met1 um2 | XOR total um2 |")
lines.append("|---|---:|---:|---|---|---:|---:|---:|---:|---:|")
for cell, w, n, best in rows:
    sites = w * kitlay.dbu * 1000 / SITE
    if best is None:
        lines.append("| %s | %g | 0 | (none) | | | | | | |" % (cell, sites))
        continue
    kname, (tot, oname, areas) = best
    d = kitlay.dbu
    lines.append("| %s | %g | %d | %s | %s | %.3f | %.3f | %.3f | %.3f | %.3f |" % (
        cell, sites, n, kname.replace("sky130_fd_sc_hd__", ""), oname,
        um2(areas["diff"], d), um2(areas["poly"], d), um2(areas["li1"], d),
        um2(areas["met1"], d), um2(tot, d)))
lines.append("")
lines.append("Equal pairs: %d. Pairs compared: %d. Control (kit %s mirrored in Y"
             " found equal to itself): %s." % (len(equal), pairs,
                                                control.replace("sky130_fd_sc_hd__", ""),
                                                "ok" if ctl_ok else "FAILED"))
lines.append("")
text = "\n".join(lines)
if report:
    with open(report, "w") as f:
        f.write(text)
print(text)
for e in equal:
    print("FAIL equal: " + e)
for e in fail:
    print("FAIL " + e)
if not ctl_ok:
    print("FAIL control: kit %s mirrored was not found equal to itself" % control)
print("originality: %d cells, %d pairs compared, %d equal pairs (%.1f s)" % (
    len(rows), pairs, len(equal), time.time() - t0))
sys.exit(1 if (equal or fail or not ctl_ok or not rows) else 0)
