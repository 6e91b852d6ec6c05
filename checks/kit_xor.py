# kit_xor.py -- prove a sky130_tallrow cell is not a copy of any sky130_fd_sc_hd cell.
#
# Usage (KLayout batch):
#   klayout -b -r checks/kit_xor.py -rd gds=<abs path> -rd top=<cell> -rd report=<abs path>
#     optional: -rd kit=<kit gds>   (default $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds)
#
# Method: diffusion (65/20 + 65/44 merged), poly (66/20) and met1 (68/20) of our cell are
# flattened.  The cell is double height: the bottom half (y 0..row_h) is used as is, the
# top half is normalised into single-row orientation by y' = cell_h - y.  Every top cell
# of the kit GDS is flattened, clipped to its own boundary (236/0; met1 x-extent and
# y 0..row_h when it has none) and tried in orientations R0, MY, MX, R180.  Candidate
# offsets come from matching reference vertices of the kit cell's merged diffusion/poly
# (vertices strictly inside its boundary) onto vertices of ours -- exhaustive, because an
# exact copy must reproduce every interior vertex.  A candidate survives a vertex-set
# prefilter, then the three layers are XORed inside the window (kit boundary at the
# offset, intersected with the half and our cell's x extent).  All three XORs empty =>
# EQUAL (a copy): the check fails.  Diff+poly equal but met1 different is reported as
# "near" (informational, not a failure).
#
# Exit: 0 no kit cell equal; 1 some kit cell equal; 2 bad input.
# Row numbers (row_h, cell_h) are read from tech/template.tcl.

import os
import sys
import subprocess
import time
import pya


def die(msg, code=2):
    sys.stderr.write("kit_xor: error: %s\n" % msg)
    sys.stdout.flush()
    sys.exit(code)


def arg(name, default=None):
    v = globals().get(name, default)
    if v is None or str(v) == "":
        return None
    return str(v)


gds = arg("gds")
top = arg("top")
report = arg("report")
if gds is None or top is None or report is None:
    die("usage: klayout -b -r checks/kit_xor.py -rd gds=<abs path> -rd top=<cell> "
        "-rd report=<abs path> [-rd kit=<kit gds>]")
if not os.path.isabs(report):
    die("report path must be absolute: %s" % report)
if not os.path.isdir(os.path.dirname(report)):
    die("report directory does not exist: %s" % os.path.dirname(report))
if not os.path.isfile(gds):
    die("gds file not found: %s" % gds)

kit = arg("kit")
if kit is None:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        die("PDK_ROOT is not set (or pass -rd kit=<kit gds>)")
    kit = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
if not os.path.isfile(kit):
    die("kit gds not found: %s" % kit)

# ---- template numbers (single source: tech/template.tcl) -------------------------------
here = os.path.dirname(os.path.abspath(__file__))
template = os.path.join(os.path.dirname(here), "tech", "template.tcl")
if not os.path.isfile(template):
    die("template not found: %s" % template)
try:
    dump = subprocess.run(["tclsh", template, "-dump"], check=True,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                          universal_newlines=True).stdout
except (OSError, subprocess.CalledProcessError) as e:
    die("cannot read %s with tclsh: %s" % (template, e))
tpl = {}
for line in dump.splitlines():
    p = line.split(None, 1)
    if len(p) == 2:
        tpl[p[0]] = p[1]
for k in ("row_h", "cell_h"):
    if k not in tpl:
        die("%s has no '%s'" % (template, k))

t0 = time.time()

# ---- layers ----------------------------------------------------------------------------
L_DIFF = [(65, 20), (65, 44)]
L_POLY = [(66, 20)]
L_MET1 = [(68, 20)]
L_BOUND = [(236, 0), (235, 4)]
NAMES = ("diff", "poly", "met1")


def layer_region(ly, cell, specs):
    r = pya.Region()
    for (l, d) in specs:
        li = ly.find_layer(l, d)
        if li is not None:
            r += pya.Region(cell.begin_shapes_rec(li))
    return r.merged()


def read_layout(path):
    ly = pya.Layout()
    try:
        ly.read(path)
    except Exception as e:
        die("cannot read %s: %s" % (path, e))
    return ly


# ---- our cell --------------------------------------------------------------------------
kly = read_layout(kit)
KDBU = kly.dbu
ROW_H = int(round(float(tpl["row_h"]) / KDBU))
CELL_H = int(round(float(tpl["cell_h"]) / KDBU))

oly = read_layout(gds)
if not oly.has_cell(top):
    die("top cell '%s' not in %s" % (top, gds))
ocell = oly.cell(top)
scale = pya.ICplxTrans(oly.dbu / KDBU)  # into kit database units
ours = [layer_region(oly, ocell, s).transformed(scale).merged() for s in (L_DIFF, L_POLY, L_MET1)]
if ours[0].is_empty() and ours[1].is_empty():
    die("cell '%s' in %s has no diffusion and no poly (wrong cell or layers?)" % (top, gds))
ob = layer_region(oly, ocell, L_BOUND).transformed(scale)
obox = ob.bbox() if not ob.is_empty() else (ours[0] + ours[1] + ours[2]).bbox()
oh = obox.height()
if oh > CELL_H + 2 * int(round(0.24 / KDBU)) or obox.bottom < -int(round(0.24 / KDBU)):
    die("cell '%s' spans y %g..%g um, not a double-height cell of %g um" %
        (top, obox.bottom * KDBU, obox.top * KDBU, CELL_H * KDBU))
X_LO, X_HI = obox.left, obox.right


def vertex_set(reg):
    s = set()
    for p in reg.each():
        for pt in p.each_point_hull():
            s.add((pt.x, pt.y))
        for h in range(p.holes()):
            for pt in p.each_point_hole(h):
                s.add((pt.x, pt.y))
    return s


halves = []
for hname, tr in (("bottom", pya.Trans()), ("top", pya.Trans(pya.Trans.M0, 0, CELL_H))):
    regs = [r.transformed(tr).merged() for r in ours]
    halves.append({
        "name": hname, "tr": tr, "regs": regs,
        "verts": [vertex_set(regs[0]), vertex_set(regs[1])],
    })

# ---- kit cells -------------------------------------------------------------------------
ORIENTS = (("R0", pya.Trans.R0), ("MY", pya.Trans.M90), ("MX", pya.Trans.M0), ("R180", pya.Trans.R180))

results = []   # (name, result text)
equal = []     # (name, orient, half, dx, dy)
near = []
skipped = []
compared = 0

for kc in sorted(kly.top_cells(), key=lambda c: c.name):
    name = kc.name
    kregs = [layer_region(kly, kc, s) for s in (L_DIFF, L_POLY, L_MET1)]
    kb = layer_region(kly, kc, L_BOUND)
    if not kb.is_empty():
        win = kb.bbox()
    else:
        mb = kregs[2].bbox() if not kregs[2].is_empty() else (kregs[0] + kregs[1]).bbox()
        win = pya.Box(mb.left, 0, mb.right, ROW_H)
    kregs = [(r & pya.Region(win)).merged() for r in kregs]
    if kregs[0].is_empty() and kregs[1].is_empty():
        skipped.append(name)
        results.append((name, "skipped (no diffusion, no poly inside boundary)"))
        continue
    compared += 1
    hits = []
    nears = []
    ncand = 0
    for oname, rot in ORIENTS:
        t = pya.Trans(rot, 0, 0)
        wb = win.transformed(t)
        t = pya.Trans(-wb.left, -wb.bottom) * t
        wbox = win.transformed(t)                      # (0,0,w,h)
        kr = [r.transformed(t) for r in kregs]
        dpb = (kr[0] + kr[1]).bbox()                   # must land inside our half
        # interior vertices (strictly inside the kit boundary) per layer
        kv = []
        for li in (0, 1):
            vs = [v for v in sorted(vertex_set(kr[li]))
                  if wbox.left < v[0] < wbox.right and wbox.bottom < v[1] < wbox.top]
            kv.append(vs)
        allv = [(li, v) for li in (0, 1) for v in kv[li]]
        if not allv:
            # cannot happen for real cells; refuse rather than silently pass
            die("kit cell %s (%s) has diffusion/poly only on its boundary; cannot anchor" % (name, oname))
        refs = {min(allv, key=lambda a: (a[1][1], a[1][0])), max(allv, key=lambda a: (a[1][1], a[1][0])),
                min(allv, key=lambda a: a[1]), max(allv, key=lambda a: a[1])}
        # probe order for the prefilter: spread over the cell
        probe = allv[::max(1, len(allv) // 16)] + allv
        for h in halves:
            ov = h["verts"]
            tried = set()
            for (rli, rv) in refs:
                for (x, y) in ov[rli]:
                    dx, dy = x - rv[0], y - rv[1]
                    if (dx, dy) in tried:
                        continue
                    tried.add((dx, dy))
                    # kit diff+poly must lie inside our half and our cell's x extent
                    if dpb.bottom + dy < 0 or dpb.top + dy > ROW_H or \
                       dpb.left + dx < X_LO or dpb.right + dx > X_HI:
                        continue
                    ewin = pya.Box(max(wbox.left + dx, X_LO), max(wbox.bottom + dy, 0),
                                   min(wbox.right + dx, X_HI), min(wbox.top + dy, ROW_H))
                    ok = True
                    for (li, v) in probe:
                        vx, vy = v[0] + dx, v[1] + dy
                        if ewin.left < vx < ewin.right and ewin.bottom < vy < ewin.top and \
                           (vx, vy) not in ov[li]:
                            ok = False
                            break
                    if not ok:
                        continue
                    ncand += 1
                    er = pya.Region(ewin)
                    sh = pya.Trans(dx, dy)
                    same = [((kr[li].transformed(sh) & er) ^ (h["regs"][li] & er)).is_empty()
                            for li in (0, 1, 2)]
                    where = "%s half, %s, offset (%.3f, %.3f) um" % (h["name"], oname, dx * KDBU, dy * KDBU)
                    if all(same):
                        hits.append(where)
                    elif same[0] and same[1]:
                        nears.append(where)
    if hits:
        for w in hits:
            equal.append((name, w))
        results.append((name, "EQUAL " + "; ".join(hits)))
    elif nears:
        near.append((name, nears))
        results.append((name, "differs (near: diff+poly equal, met1 differs at %s)" % "; ".join(nears)))
    else:
        results.append((name, "differs (%d candidate offsets XORed)" % ncand))

elapsed = time.time() - t0

# ---- report (written whole, then renamed) ----------------------------------------------
tmp = report + ".tmp"
with open(tmp, "w") as f:
    f.write("# kit_xor %s (%s) vs %s\n" % (top, gds, kit))
    f.write("# layers: diffusion 65/20+65/44, poly 66/20, met1 68/20; orientations R0 MY MX R180; "
            "halves bottom, top (y'=%g-y)\n" % (CELL_H * KDBU))
    f.write("# %d kit cells compared, %d skipped, %d equal, %.1f s\n" %
            (compared, len(skipped), len(equal), elapsed))
    f.write("# skipped (no diffusion, no poly): %s\n" % " ".join(skipped))
    for n, r in results:
        f.write("%s %s\n" % (n, r))
os.replace(tmp, report)

for n, w in near:
    print("kit_xor %s: note: %s diff+poly equal, met1 differs: %s" % (top, n, "; ".join(w)))
for n, w in equal:
    print("kit_xor %s: EQUAL to kit cell %s at %s (see %s)" % (top, n, w, report))
print("kit_xor %s: %d kit cells compared, %d skipped, %d equal" %
      (top, compared, len(skipped), len(set(n for n, _ in equal))))
sys.stdout.flush()
if equal:
    sys.exit(1)
