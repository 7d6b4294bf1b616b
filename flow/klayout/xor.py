# joulatch: XOR of one cell against every cell of a kit library GDS
# (flow/xor.tcl judges the result).
# Run: klayout -b -r xor.py -rd gds=OURS.gds -rd cell=NAME -rd kit=KIT.gds
#   -rd layers="diff 65/20 poly 66/20 ..." -rd boundary="81/4"
#   -rd kit_boundary="235/4 81/4" -rd out=RESULT
# Our cell is put in each of the eight orientations (KLayout's fixpoint
# transformations r0 r90 r180 r270 m0 m45 m90 m135), its boundary box
# moved to the origin; each kit cell's boundary box (the first of
# kit_boundary it has) is moved to the origin too.  For every kit cell,
# orientation and layer the area of the XOR of the merged shapes is
# computed.  Result lines (areas in um2, sizes in um):
#   ours NAME W H            layer NAME L/D AREA
#   orient CODE NAME         kitcells N          noboundary KITCELL
#   equal KITCELL ORIENT LAYER      (XOR empty, layer not empty)
#   allequal KITCELL ORIENT         (XOR empty on every layer)
#   closest LAYER KITCELL ORIENT AREA SAMESIZE
#   done SECONDS
# A missing file, cell or boundary is an error (exit 2).
import os
import sys
import time
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gdsutil  # noqa: E402

t0 = time.time()
rd = gdsutil.Script("xor", globals())
fail, need, parse_ld = rd.fail, rd.need, rd.ld
region = gdsutil.region

gds, cellname, kitgds, out = need("gds"), need("cell"), need("kit"), need("out")
lw = need("layers").split()
if len(lw) % 2 or not lw:
    fail("layers must be NAME L/D pairs")
layers = [(lw[i], parse_ld(lw[i + 1])) for i in range(0, len(lw), 2)]
bnd = [parse_ld(x) for x in need("boundary").split()]
kbnd = [parse_ld(x) for x in need("kit_boundary").split()]

for f in (gds, kitgds):
    if not os.path.isfile(f) or os.path.getsize(f) == 0:
        fail("missing or empty GDS: " + f)
ours = db.Layout()
ours.read(gds)
kit = db.Layout()
kit.read(kitgds)
top = ours.cell(cellname)
if top is None:
    fail("%s has no cell %s" % (gds, cellname))
# our shapes in the kit's database unit
mag = ours.dbu / kit.dbu
if abs(mag - round(mag)) > 1e-9:
    fail("database units %g (ours) and %g (kit) are not commensurate" % (ours.dbu, kit.dbu))
scale = db.ICplxTrans(round(mag))


def boundary(layout, cell, cands, t=None):
    for ld in cands:
        b = region(layout, cell, ld, t).bbox()
        if not b.empty():
            return b
    return None


obox = boundary(ours, top, bnd, scale)
if obox is None:
    fail("cell %s has no boundary on %s" % (cellname, " ".join("%d/%d" % x for x in bnd)))
oraw = [region(ours, top, ld, scale) for _, ld in layers]
um2 = kit.dbu * kit.dbu

names = ["r0", "r90", "r180", "r270", "m0", "m45", "m90", "m135"]
orients = []
for code in range(8):
    t = db.Trans(code % 4, code >= 4, 0, 0)
    b = obox.transformed(t)
    m = db.Trans(-b.left, -b.bottom)
    orients.append((names[code], (b.width(), b.height()),
                    [r.transformed(t).transformed(m) for r in oraw]))

# the eight must be distinct: their images of an asymmetric point set
imgs = set()
for code in range(8):
    t = db.Trans(code % 4, code >= 4, 0, 0)
    imgs.add(tuple((p.x, p.y) for p in (t * db.Point(1, 2), t * db.Point(3, 5))))
if len(imgs) != 8:
    fail("the eight orientations are not distinct")

lines = ["ours %s %.4f %.4f" % (cellname, obox.width() * kit.dbu, obox.height() * kit.dbu)]
for (n, ld), r in zip(layers, oraw):
    lines.append("layer %s %d/%d %.6f" % (n, ld[0], ld[1], r.area() * um2))
for code, o in enumerate(orients):
    lines.append("orient %d %s" % (code, o[0]))

best = {n: None for n, _ in layers}
nkit = 0
for kc in kit.each_cell():
    kb = boundary(kit, kc, kbnd)
    if kb is None:
        lines.append("noboundary %s" % kc.name)
        continue
    nkit += 1
    m = db.Trans(-kb.left, -kb.bottom)
    kregs = [region(kit, kc, ld).transformed(m) for _, ld in layers]
    ksize = (kb.width(), kb.height())
    for oname, osize, oregs in orients:
        same = 1 if osize == ksize else 0
        alleq = True
        for (lname, _), a, b in zip(layers, oregs, kregs):
            x = a ^ b
            area = x.area()
            if area == 0:
                if not a.is_empty():
                    lines.append("equal %s %s %s" % (kc.name, oname, lname))
            else:
                alleq = False
            cur = best[lname]
            if cur is None or area < cur[0]:
                best[lname] = (area, kc.name, oname, same)
        if alleq:
            lines.append("allequal %s %s" % (kc.name, oname))
lines.append("kitcells %d" % nkit)
for lname, _ in layers:
    b = best[lname]
    if b is None:
        fail("no kit cell compared")
    lines.append("closest %s %s %s %.6f %d" % (lname, b[1], b[2], b[0] * um2, b[3]))
lines.append("done %.2f" % (time.time() - t0))
with open(out, "w") as f:
    f.write("\n".join(lines) + "\n")
print("xor: %d kit cells x %d orientations x %d layers in %.2f s" % (nkit, len(orients), len(layers), time.time() - t0))
