# Test input generator for tests/t_reduce.tcl (not a damage script): writes
# a small "ours" GDS (cell OURS, boundary 81/4) and a small stand-in kit GDS
# of two cells, so that flow/klayout/xor.py's closest kit cell per layer
# (least XOR area) can be checked on known shapes.  Nothing here is a kit
# cell.  Run: klayout -b -r reduce_xor_kit.py -rd ours=PATH -rd cell=OURS
#   -rd kit=PATH -rd order=near_first|far_first
# In orientation r0: on diff, kit cell "near" equals ours (XOR 0) and "far"
# does not; on poly, "far" differs from ours by a 0.05 um strip and "near"
# by much more.  The kit cells are created in the order named.
import klayout.db as db

ours_path = globals().get("ours")
kit_path = globals().get("kit")
cellname = globals().get("cell")
order = globals().get("order")
if not ours_path or not kit_path or not cellname or order not in ("near_first", "far_first"):
    raise SystemExit("need -rd ours= -rd kit= -rd cell= -rd order=near_first|far_first")


def box(cell, ly, ld, x1, y1, x2, y2):
    li = ly.layer(ld[0], ld[1])
    cell.shapes(li).insert(db.DBox(x1, y1, x2, y2))


DIFF, POLY = (65, 20), (66, 20)
W, H = 1.44, 3.33

o = db.Layout()
o.dbu = 0.001
c = o.create_cell(cellname)
box(c, o, (81, 4), 0, 0, W, H)
box(c, o, DIFF, 0.2, 0.3, 0.6, 1.0)
box(c, o, POLY, 0.8, 0.5, 0.95, 2.5)
o.write(ours_path)

k = db.Layout()
k.dbu = 0.001


def near():
    n = k.create_cell("near")
    box(n, k, (235, 4), 0, 0, W, H)
    box(n, k, DIFF, 0.2, 0.3, 0.6, 1.0)
    box(n, k, POLY, 0.2, 2.8, 1.3, 3.0)


def far():
    f = k.create_cell("far")
    box(f, k, (235, 4), 0, 0, W, H)
    box(f, k, DIFF, 0.9, 2.0, 1.3, 3.1)
    box(f, k, POLY, 0.8, 0.5, 0.95, 2.45)


for make in ((near, far) if order == "near_first" else (far, near)):
    make()
k.write(kit_path)
print("wrote %s and %s (%s)" % (ours_path, kit_path, order))
