# joulatch test input generator (tests/t_xor.tcl): copies one cell of the
# kit library, flattened, into a scratch GDS under build/tests at test time
# (never committed), as the positive control of the XOR gate.
# Run: klayout -b -r xor_kit_extract.py -rd kit=KIT.gds -rd kitcell=NAME
#   -rd name=NEWNAME -rd orient=CODE(0..7) -rd out=FILE.gds
#   ?-rd move="L/D L/D ..." -rd step=UM?
# orient: KLayout fixpoint code (0-3 rotations by 90 deg, 4-7 the same
# after a mirror about the x axis).  move: on each listed layer, one
# merged shape (the first) is moved right by step um before the
# orientation is applied; everything else is copied as it is.
import klayout.db as db

kly = db.Layout()
kly.read(kit)
src = kly.cell(kitcell)
if src is None:
    raise Exception("no cell %s in %s" % (kitcell, kit))
code = int(orient)
t = db.Trans(code % 4, code >= 4, 0, 0)
moves = set()
g = globals()
if g.get("move"):
    moves = set(tuple(int(v) for v in x.split("/")) for x in move.split())
out_ly = db.Layout()
out_ly.dbu = kly.dbu
dst = out_ly.create_cell(name)
moved = set()
for li in kly.layer_indexes():
    info = kly.get_info(li)
    r = db.Region(src.begin_shapes_rec(li))
    if r.is_empty():
        continue
    if (info.layer, info.datatype) in moves:
        r.merge()
        polys = list(r.each())
        first = polys[0]
        dx = int(round(float(step) / kly.dbu))
        r = db.Region(polys[1:])
        r.insert(first.moved(dx, 0))
        moved.add((info.layer, info.datatype))
    dst.shapes(out_ly.layer(info)).insert(r.transformed(t))
if moved != moves:
    raise Exception("layers to move not found: %s" % (moves - moved))
out_ly.write(out)
print("wrote %s: %s as %s, orientation %d, moved %s" % (out, kitcell, name, code, sorted(moved)))
