# checks/lef_check.py -- every LEF pin shape must lie on the layout shape that
# carries that pin's label (KLayout Python, batch).
#
#   klayout -b -r checks/lef_check.py -rd cell=fa28_1 [-rd build=build] [-rd lef=FILE]
#   klayout -b -r checks/lef_check.py -rd cell="tap2h fill2h_1 fa28_1"   (one run, several cells)
#
#   cell   cell directory name(s) (fa28_1, tie2h, ...), blank-separated
#   build  build directory (default: build); the layout is read from
#          <build>/cells/<cell>/sky130_tallrow__<cell>.gds (li1, met1, nwell, labels)
#          and .mag (pwell: Magic keeps it, the GDS has no drawn pwell)
#   lef    LEF to check (default: lib/lef/sky130_tallrow__<cell>.lef; one cell only)
#
# For each PIN the net is traced from its label(s): the label's polygon on the
# label's layer, then through mcon (67/44) between li1 and met1, via1 (68/44) between
# met1 and met2, and through
# licon (66/44) on n+/p+ taps (65/44 with nsdm 93/44 / psdm 94/20) into the
# n-well (64/20) / p-well (Magic's pwell, from the .mag), and through licon on
# poly (66/20) between li1 pieces that poly joins (a gate line shared by two
# rows, as the facpl input columns: the LEF writer counts them one net).  Every RECT or
# POLYGON of the pin on li1/met1/met2/nwell/pwell must be covered completely by that
# net's shapes on the same layer.  OBS shapes on li1/met1/met2 must be covered by
# some shape of that layer.  Any LEF pin without a label, or on another layer,
# fails.  One line per cell; exit 1 on failure (each failure names pin, shape,
# and file).
import os
import re
import sys

import pya

LIB = "sky130_tallrow"
GDS_LAYERS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "nwell": (64, 20)}
MCON = (67, 44)
VIA1 = (68, 44)
LICON = (66, 44)
POLY = (66, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
# GDS text layer -> drawing layer name the label sits on
TEXT_LAYERS = {
    (67, 5): "li1", (67, 16): "li1",
    (68, 5): "met1", (68, 16): "met1",
    (64, 5): "nwell", (64, 16): "nwell",
    (64, 59): "pwell", (122, 5): "pwell", (122, 16): "pwell",
}
PIN_LAYERS = ("li1", "met1", "met2", "nwell", "pwell")


class CheckError(Exception):
    pass


def arg(name, default=None):
    v = globals().get(name)
    if v is None or v == "":
        if default is None:
            raise CheckError("missing -rd %s=..." % name)
        return default
    return v


def parse_lef(path, macro):
    """-> (origin (x,y) um, pins {name: [(layer, [pts um])]}, obs [(layer, pts)])"""
    with open(path) as f:
        text = f.read()
    # drop comments, tokenise
    text = re.sub(r"#[^\n]*", "", text)
    toks = re.findall(r";|[^\s;]+", text)
    i = 0
    n = len(toks)
    found = False
    origin = (0.0, 0.0)
    pins = {}
    obs = []

    def stmt(j):
        k = j
        while k < n and toks[k] != ";":
            k += 1
        return toks[j:k], k + 1

    while i < n:
        if toks[i] == "MACRO" and i + 1 < n and toks[i + 1] == macro:
            found = True
            i += 2
            cur = None      # pin name or "OBS"
            layer = None
            while i < n:
                t = toks[i]
                if t == "END" and i + 1 < n and toks[i + 1] == macro:
                    i = n
                    break
                if t == "PIN" and cur is None:
                    cur = toks[i + 1]
                    pins.setdefault(cur, [])
                    layer = None
                    i += 2
                    continue
                if t == "OBS" and cur is None:
                    cur = "OBS"
                    layer = None
                    i += 1
                    continue
                if t == "PORT":
                    layer = None
                    i += 1
                    continue
                if t == "END":
                    # END <pin> closes a pin; bare END closes PORT or OBS
                    if cur not in (None, "OBS") and i + 1 < n and toks[i + 1] == cur:
                        cur = None
                        i += 2
                        continue
                    if cur == "OBS":
                        cur = None
                    i += 1
                    continue
                if t == "ORIGIN" and cur is None:
                    s, i = stmt(i)
                    origin = (float(s[1]), float(s[2]))
                    continue
                if t == "LAYER" and cur is not None:
                    s, i = stmt(i)
                    layer = s[1]
                    continue
                if t in ("RECT", "POLYGON") and cur is not None:
                    s, i = stmt(i)
                    nums = [x for x in s[1:] if x != "MASK"]
                    if s[1:2] == ["MASK"]:
                        nums = nums[1:]
                    v = [float(x) for x in nums]
                    if t == "RECT":
                        if len(v) != 4:
                            raise CheckError("%s: bad RECT %s" % (path, " ".join(s)))
                        x1, y1, x2, y2 = v
                        pts = [(x1, y1), (x1, y2), (x2, y2), (x2, y1)]
                    else:
                        pts = list(zip(v[0::2], v[1::2]))
                    shape = (layer, pts, " ".join(s))
                    if cur == "OBS":
                        obs.append(shape)
                    else:
                        pins[cur].append(shape)
                    continue
                if t in ("CLASS", "FOREIGN", "SIZE", "SYMMETRY", "SITE", "DIRECTION",
                         "USE", "SHAPE", "LAYER", "RECT", "POLYGON") or t.startswith("ANTENNA"):
                    _, i = stmt(i)
                    continue
                _, i = stmt(i)
        else:
            i += 1
    if not found:
        raise CheckError("%s: no MACRO %s" % (path, macro))
    return origin, pins, obs


def mag_pwell(path, dbu):
    """pwell rects of a Magic .mag (top cell only) -> Region in dbu"""
    reg = pya.Region()
    scale = None
    sec = None
    with open(path) as f:
        for line in f:
            line = line.strip()
            m = re.match(r"magscale (\d+) (\d+)$", line)
            if m:
                scale = 0.01 * int(m.group(1)) / int(m.group(2))
                continue
            m = re.match(r"<< (\S+) >>$", line)
            if m:
                sec = m.group(1)
                continue
            if sec == "pwell" and line.startswith("rect "):
                if scale is None:
                    scale = 0.01
                x1, y1, x2, y2 = [int(x) for x in line.split()[1:5]]
                f_ = scale / dbu
                reg.insert(pya.Box(round(x1 * f_), round(y1 * f_), round(x2 * f_), round(y2 * f_)))
            if line.startswith("use "):
                raise CheckError("%s: has subcells; the check reads flat cells only" % path)
    return reg.merged()


def check_cell(cell_dir, build, lef):
    name = "%s__%s" % (LIB, cell_dir)
    if lef is None:
        lef = os.path.join("lib", "lef", name + ".lef")
    gds = os.path.join(build, "cells", cell_dir, name + ".gds")
    mag = os.path.join(build, "cells", cell_dir, name + ".mag")
    for f, what in ((lef, "LEF"), (gds, "GDS"), (mag, "Magic layout")):
        if not os.path.isfile(f):
            raise CheckError("%s: %s not found: %s" % (cell_dir, what, f))

    ly = pya.Layout()
    ly.read(gds)
    top = [c for c in ly.top_cells() if c.name == name]
    if len(top) != 1:
        raise CheckError("%s: %s has no top cell %s (tops: %s)" % (
            cell_dir, gds, name, ", ".join(c.name for c in ly.top_cells())))
    top = top[0]
    dbu = ly.dbu

    def region(ld):
        li = ly.find_layer(*ld)
        if li is None:
            return pya.Region()
        return pya.Region(top.begin_shapes_rec(li)).merged()

    layers = {k: region(v) for k, v in GDS_LAYERS.items()}
    layers["pwell"] = mag_pwell(mag, dbu)
    mcon = region(MCON)
    via1 = region(VIA1)
    licon = region(LICON)
    poly = region(POLY)
    tap = region(TAP)
    # n+ taps tie n-well, p+ taps tie p-well; kept apart even where they butt
    ntap = (tap & region(NSDM)).merged()
    ptap = (tap & region(PSDM)).merged()

    # labels: name -> [(layer, Point)]
    labels = {}
    for (l, d), lname in TEXT_LAYERS.items():
        li = ly.find_layer(l, d)
        if li is None:
            continue
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                labels.setdefault(t.string, []).append((lname, pya.Point(t.x, t.y)))
            it.next()

    def polys_at(layer, pt):
        probe = pya.Region(pya.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
        return layers[layer].interacting(probe)

    def net_of(pin):
        """shapes of the net carrying label `pin`: li1-mcon-met1, li1-licon-tap-well"""
        net = {k: pya.Region() for k in PIN_LAYERS + ("ntap", "ptap", "poly")}
        for lname, pt in labels.get(pin, []):
            net[lname] += polys_at(lname, pt)
        allr = dict(layers, ntap=ntap, ptap=ptap, poly=poly)
        while True:
            before = tuple(net[k].count() for k in sorted(net))
            v = mcon.overlapping(net["li1"]) + mcon.overlapping(net["met1"])
            net["li1"] += allr["li1"].overlapping(v)
            net["met1"] += allr["met1"].overlapping(v)
            # via1 between met1 and met2 (a pin strapped in met2, as sdffr_1's RESET_B)
            v1 = via1.overlapping(net["met1"]) + via1.overlapping(net["met2"])
            net["met1"] += allr["met1"].overlapping(v1)
            net["met2"] += allr["met2"].overlapping(v1)
            c = (licon.overlapping(net["li1"]) + licon.overlapping(net["ntap"])
                 + licon.overlapping(net["ptap"]))
            net["li1"] += allr["li1"].overlapping(c)
            # poly contacts: licon on poly under the net's li1, and back up
            pc = (licon & poly).overlapping(net["li1"]) + (licon & poly).overlapping(net["poly"])
            net["poly"] += poly.overlapping(pc)
            net["li1"] += allr["li1"].overlapping(pc)
            net["ntap"] += ntap.overlapping(c) + ntap.overlapping(net["nwell"])
            net["ptap"] += ptap.overlapping(c) + ptap.overlapping(net["pwell"])
            net["nwell"] += allr["nwell"].overlapping(net["ntap"])
            net["pwell"] += allr["pwell"].overlapping(net["ptap"])
            for k in net:
                net[k] = net[k].merged()
            if tuple(net[k].count() for k in sorted(net)) == before:
                break
        return net

    origin, pins, obs = parse_lef(lef, name)
    ox, oy = origin

    def to_region(pts):
        # layout = LEF - ORIGIN
        p = [pya.Point(round((x - ox) / dbu), round((y - oy) / dbu)) for x, y in pts]
        return pya.Region(pya.Polygon(p))

    errors = []
    nshapes = 0
    if not pins:
        errors.append("%s: LEF has no pins (file %s)" % (cell_dir, lef))
    for pin, shapes in pins.items():
        if pin not in labels:
            errors.append("%s: pin %s has no label in the layout %s (file %s)" % (cell_dir, pin, gds, lef))
            continue
        if not shapes:
            errors.append("%s: pin %s has no shapes (file %s)" % (cell_dir, pin, lef))
            continue
        net = net_of(pin)
        for layer, pts, src in shapes:
            nshapes += 1
            if layer not in PIN_LAYERS:
                errors.append("%s: pin %s %s on layer %s, not one of %s (file %s)" % (
                    cell_dir, pin, src, layer, "/".join(PIN_LAYERS), lef))
                continue
            if net[layer].is_empty():
                errors.append("%s: pin %s %s on %s: no %s shape carries label %s in %s (file %s)" % (
                    cell_dir, pin, src, layer, layer, pin, gds, lef))
                continue
            rest = to_region(pts) - net[layer]
            if not rest.is_empty():
                errors.append("%s: pin %s %s on %s is not on the %s shape labelled %s "
                              "(%.4f um2 uncovered, near %s) (file %s, layout %s)" % (
                                  cell_dir, pin, src, layer, layer, pin,
                                  rest.area() * dbu * dbu, rest.bbox().to_dtype(dbu), lef, gds))
    for layer, pts, src in obs:
        if layer in ("li1", "met1", "met2"):
            rest = to_region(pts) - layers[layer]
            if not rest.is_empty():
                errors.append("%s: OBS %s on %s has no %s shape under it (file %s)" % (
                    cell_dir, src, layer, layer, lef))
    if errors:
        for e in errors:
            print("FAIL lef-pins " + e)
        return 1
    print("PASS lef-pins %s (%d pins, %d pin shapes, %d obs) %s" % (
        cell_dir, len(pins), nshapes, len(obs), lef))
    return 0


def main():
    cells = arg("cell").split()
    build = arg("build", "build")
    lef = globals().get("lef") or None
    if lef and len(cells) != 1:
        raise CheckError("-rd lef=... needs exactly one cell")
    rc = 0
    for c in cells:
        try:
            rc |= check_cell(c, build, lef)
        except CheckError as e:
            print("FAIL lef-pins %s" % e)
            rc = 1
        except Exception as e:  # parse errors etc.: never a silent pass
            print("FAIL lef-pins %s: %s: %s" % (c, type(e).__name__, e))
            rc = 1
    return rc


try:
    rc = main()
except CheckError as e:
    print("FAIL lef-pins %s" % e)
    rc = 1
sys.stdout.flush()
sys.exit(rc)
