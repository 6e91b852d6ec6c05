# Builds the kit_xor self-test layouts (KLayout Python).
#   klayout -b -r tests/cases/xor/build_cases.py -rd out=<dir> -rd kit=<kit gds>
# One GDS per case, top cell = case name, double height 5.44 um (y'=5.44-y top half).
import os, sys, random
import pya

out = globals().get("out"); kit = globals().get("kit")
if not out or not kit or not os.path.isfile(kit):
    sys.stderr.write("build_cases: need -rd out=<dir> -rd kit=<existing kit gds>\n"); sys.exit(2)
os.makedirs(out, exist_ok=True)

kly = pya.Layout(); kly.read(kit)
LAYERS = [(65, 20), (65, 44), (66, 20), (68, 20)]
ROW, CELL, W = 2720, 5440, 12880   # nm; width 28 sites of 0.46

def kit_shapes(name):
    c = kly.cell(name)
    if c is None:
        sys.stderr.write("build_cases: kit cell %s missing\n" % name); sys.exit(2)
    return {ld: pya.Region(c.begin_shapes_rec(kly.find_layer(*ld))).merged()
            for ld in LAYERS if kly.find_layer(*ld) is not None}

def new_cell(name):
    ly = pya.Layout(); ly.dbu = 0.001
    c = ly.create_cell(name)
    idx = {ld: ly.layer(*ld) for ld in LAYERS}
    idx[(236, 0)] = ly.layer(236, 0)
    c.shapes(idx[(236, 0)]).insert(pya.Box(0, 0, W, CELL))
    for y in (0, ROW, CELL):   # met1 rails VGND / VPWR / VGND
        c.shapes(idx[(68, 20)]).insert(pya.Box(0, y - 240, W, y + 240))
    return ly, c, idx

def place(c, idx, name, trans):
    for ld, r in kit_shapes(name).items():
        c.shapes(idx[ld]).insert(r.transformed(trans))

def scatter(c, idx, rng, ylo, yhi, n=12):
    # unrelated boxes on the three layers, 5 nm grid, kept off the rails
    for _ in range(n):
        for ld in ((65, 20), (66, 20), (68, 20)):
            x = rng.randrange(0, W - 1000, 5); y = rng.randrange(ylo + 400, yhi - 800, 5)
            c.shapes(idx[ld]).insert(pya.Box(x, y, x + rng.randrange(150, 900, 5), y + rng.randrange(150, 400, 5)))

def save(ly, name):
    ly.write(os.path.join(out, name + ".gds")); print("built %s" % name)

rng = random.Random(20240517)

# 1. fa_1 copied into the bottom half, row-aligned, at a site multiple
ly, c, idx = new_cell("copy_bot_fa_1")
place(c, idx, "sky130_fd_sc_hd__fa_1", pya.Trans(920, 0))
scatter(c, idx, rng, ROW, CELL)
save(ly, "copy_bot_fa_1")

# 2. inv_1 mirrored into the top half at an odd x offset (1.235 um)
ly, c, idx = new_cell("copy_top_inv_1_odd")
place(c, idx, "sky130_fd_sc_hd__inv_1", pya.Trans(pya.Trans.M0, 1235, CELL))
scatter(c, idx, rng, 0, ROW)
save(ly, "copy_top_inv_1_odd")

# 3. a21oi_1 flipped left-right (MY) into the bottom half at x = 2.005 um
ly, c, idx = new_cell("copy_bot_my_a21oi_1")
w = pya.Region(kly.cell("sky130_fd_sc_hd__a21oi_1").begin_shapes_rec(kly.find_layer(236, 0))).bbox().width()
place(c, idx, "sky130_fd_sc_hd__a21oi_1", pya.Trans(pya.Trans.M90, 2005 + w, 0))
scatter(c, idx, rng, ROW, CELL)
save(ly, "copy_bot_my_a21oi_1")

# 4. fa_1 upside down (MX: VPWR side at y=0) in the bottom half at x = 0.115 um
ly, c, idx = new_cell("copy_bot_mx_fa_1")
place(c, idx, "sky130_fd_sc_hd__fa_1", pya.Trans(pya.Trans.M0, 115, ROW))
scatter(c, idx, rng, ROW, CELL)
save(ly, "copy_bot_mx_fa_1")

# 5. tapvpwrvgnd_1 (diffusion touching its boundary) mirrored into the top half at x = 4.6 um
ly, c, idx = new_cell("copy_top_tapvpwrvgnd_1")
place(c, idx, "sky130_fd_sc_hd__tapvpwrvgnd_1", pya.Trans(pya.Trans.M0, 4600, CELL))
scatter(c, idx, rng, 0, ROW)
save(ly, "copy_top_tapvpwrvgnd_1")

# 6. unrelated random geometry in both halves: must pass
ly, c, idx = new_cell("random_pass")
scatter(c, idx, rng, 0, ROW, 30); scatter(c, idx, rng, ROW, CELL, 30)
save(ly, "random_pass")
