# tools/gds_same.py -- are two GDS files the same layout?  KLayout XOR of every layer
# (layer/datatype) of the top cells, flattened, plus the texts (string, layer, position).
#   klayout -b -r tools/gds_same.py -rd a=<before.gds> -rd b=<after.gds>
# Prints one line per layer and "SAME <a> <b>" or "DIFF ..." last; exit 0 only when same.
import sys
import klayout.db as db

def fail(msg):
    print("FAIL gds_same: " + msg)
    sys.exit(2)

try:
    pa, pb = a, b  # noqa: F821 (set by -rd)
except NameError:
    fail("usage: klayout -b -r tools/gds_same.py -rd a=<gds> -rd b=<gds>")

def load(p):
    ly = db.Layout()
    try:
        ly.read(p)
    except Exception as e:
        fail("cannot read %s: %s" % (p, e))
    tops = ly.top_cells()
    if len(tops) != 1:
        fail("%s has %d top cells" % (p, len(tops)))
    return ly, tops[0]

la, ta = load(pa)
lb, tb = load(pb)
bad = 0
if ta.name != tb.name:
    print("top cell name %s vs %s" % (ta.name, tb.name)); bad += 1
keys = sorted(set((i.layer, i.datatype) for i in la.layer_infos()) | set((i.layer, i.datatype) for i in lb.layer_infos()))
texts = {}
for (l, d) in keys:
    ra = db.Region(); rb = db.Region()
    ia = la.find_layer(l, d); ib = lb.find_layer(l, d)
    if ia is not None: ra = db.Region(ta.begin_shapes_rec(ia)); ra.merge()
    if ib is not None: rb = db.Region(tb.begin_shapes_rec(ib)); rb.merge()
    # scale check: both files must use the same database unit
    x = ra ^ rb
    ta_t = set(); tb_t = set()
    for (lay, top, s) in ((la, ta, ta_t), (lb, tb, tb_t)):
        li = lay.find_layer(l, d)
        if li is None: continue
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                t = sh.text.transformed(it.trans())
                s.add((t.string, t.x, t.y))
            it.next()
    tdiff = ta_t ^ tb_t
    n = x.count()
    print("%-8s polys %5d/%5d  xor %d  texts %d/%d differ %d" % ("%d/%d" % (l, d), ra.count(), rb.count(), n, len(ta_t), len(tb_t), len(tdiff)))
    for t in sorted(tdiff): print("   text only in one: %s" % (t,))
    if n or tdiff: bad += 1
if abs(la.dbu - lb.dbu) > 1e-12:
    print("dbu %g vs %g" % (la.dbu, lb.dbu)); bad += 1
print(("SAME %s %s" if bad == 0 else "DIFF %s %s") % (pa, pb) + "  (%d layers)" % len(keys))
sys.exit(0 if bad == 0 else 1)
