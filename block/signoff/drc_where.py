# block/signoff/drc_where.py -- which cells of the block sit at the KLayout DRC markers:
#   klayout -b -rd gds=<6_final.gds> -rd top=acc8 -rd rdb=<report.lyrdb> -r block/signoff/drc_where.py
# For each rule, up to 3 markers with the placed cells (name @ origin) they touch, and a count of
# the cell pairs involved over all markers of the rule.
import pya, sys, collections
ly = pya.Layout(); ly.read(gds)
topc = ly.cell(top)
if topc is None:
    print(f"drc-where: cell {top} not in {gds}"); sys.exit(2)
db = pya.ReportDatabase(""); db.load(rdb)
insts = [(i.dbbox(), ly.cell(i.cell_index).name, i.dcplx_trans.disp) for i in topc.each_inst()]
def at(box):
    b = box.enlarged(pya.DVector(0.01, 0.01))
    return sorted({f"{n.replace('sky130_tallrow__', 'tr:').replace('sky130_fd_sc_hd__', 'hd:')}@({d.x:.2f},{d.y:.2f})"
                   for bb, n, d in insts if bb.overlaps(b) and not n.startswith('VIA_')}) or ['(no placed cell: marker outside the cells)']
by = collections.defaultdict(list)
for item in db.each_item():
    cat = db.category_by_id(item.category_id()).name()
    for v in item.each_value():
        if v.is_edge_pair(): by[cat].append(v.edge_pair().bbox())
        elif v.is_box(): by[cat].append(v.box())
        elif v.is_polygon(): by[cat].append(v.polygon().bbox())
        elif v.is_edge(): by[cat].append(v.edge().bbox())
for cat, boxes in by.items():
    kinds = collections.Counter(" | ".join(sorted({c.split('@')[0] for c in at(b)})) for b in boxes)
    print(f"  {cat}: {len(boxes)} markers; cells involved: " + "; ".join(f"{k} x{n}" for k, n in kinds.most_common()))
    for b in boxes[:3]:
        print(f"    at ({b.left:.3f},{b.bottom:.3f})-({b.right:.3f},{b.top:.3f}): {' '.join(at(b))}")
