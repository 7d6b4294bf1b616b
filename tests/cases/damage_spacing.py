# DELIBERATE TEST BUG (tests/t_damage.tcl): adds one box to a COPY of a
# cell's GDS (build/tests/NAME/build/CELL/CELL.gds), never to the tree's
# own build/, so that the copy's Magic DRC and KLayout deck gates can be
# shown to catch a spacing below the rule.
# Run: klayout -b -r damage_spacing.py -rd gds=PATH -rd cell=NAME
#   -rd layer=L/D -rd rule=S -rd gap=G -rd w=W -rd h=H -rd bnd=L/D ?-rd step=X?
# (um).  The box (W x H, or H x W) is placed where it lies at least S from
# every shape of layer L/D in every direction (the square metric, stricter
# than a Euclidean corner distance), at least S inside the cell boundary
# (layer bnd) so that no neighbour in a row or an array comes nearer, and
# exactly S from one edge of that layer's merged shapes facing it along its
# whole side.  The search runs over the merged shapes' edges in order (left
# to right, bottom to top; along each edge in steps of step um, 0.05 unless
# given); the first place found is taken.  The box is then moved toward that
# edge by S - G: with G = S the copy is as clean as before; with G < S the
# box faces that edge G apart, a spacing below the rule.  Writes the GDS
# back in place and prints "DAMAGE-DONE ..." with the box and the edge.
import os
import sys

import klayout.db as db


def fail(msg):
    print("DAMAGE-ERROR: " + msg)
    sys.exit(2)


g = globals()
for k in ("gds", "cell", "layer", "rule", "gap", "w", "h", "bnd"):
    if k not in g or g[k] == "":
        fail("missing -rd " + k)


def ld(s):
    a, b = s.split("/")
    return int(a), int(b)


if "/build/tests/" not in os.path.abspath(gds):
    fail("refused: %s is not a copy under build/tests" % gds)
ly = db.Layout()
ly.read(gds)
top = ly.cell(cell)
if top is None:
    fail("no cell %s in %s" % (cell, gds))
dbu = ly.dbu


def du(x):
    return int(round(float(x) / dbu))


S, G, W, H = du(rule), du(gap), du(w), du(h)
STEP = du(g.get("step") or "0.05")
if not (0 < G <= S):
    fail("gap %s must lie in (0, rule %s]" % (gap, rule))
L = ly.find_layer(*ld(layer))
if L is None:
    fail("no layer %s in %s" % (layer, gds))
B = ly.find_layer(*ld(bnd))
if B is None:
    fail("no boundary layer %s in %s" % (bnd, gds))
R = db.Region(top.begin_shapes_rec(L))
R.merge()
bb = db.Region(top.begin_shapes_rec(B)).bbox()
inner = db.Box(bb.left + S, bb.bottom + S, bb.right - S, bb.top - S)


def clear(box):
    """BOX lies at least S from every shape of R in the square metric"""
    halo = db.Box(box.left - S + 1, box.bottom - S + 1, box.right + S - 1, box.top + S - 1)
    return (R & db.Region(halo)).is_empty()


edges = sorted(R.edges(), key=lambda e: (min(e.p1.y, e.p2.y), min(e.p1.x, e.p2.x)))
found = None
for e in edges:
    if e.is_degenerate():
        continue
    horiz = e.p1.y == e.p2.y
    if not horiz and e.p1.x != e.p2.x:
        continue
    # KLayout orients the edges of a merged region with the inside on the
    # right: a horizontal edge running right faces up, a vertical edge
    # running down faces right
    if horiz:
        x1, x2 = sorted((e.p1.x, e.p2.x))
        out = 1 if e.p2.x > e.p1.x else -1
        y = e.p1.y
        for bw, bh in ((W, H), (H, W)):
            x = x1
            while x + bw <= x2 and found is None:
                yb = y + S if out > 0 else y - S - bh
                box = db.Box(x, yb, x + bw, yb + bh)
                if inner.contains(box.p1) and inner.contains(box.p2) and clear(box):
                    found = (box, e, 0, out)
                x += STEP
            if found:
                break
    else:
        y1, y2 = sorted((e.p1.y, e.p2.y))
        out = 1 if e.p2.y < e.p1.y else -1
        x = e.p1.x
        for bw, bh in ((W, H), (H, W)):
            yy = y1
            while yy + bh <= y2 and found is None:
                xb = x + S if out > 0 else x - S - bw
                box = db.Box(xb, yy, xb + bw, yy + bh)
                if inner.contains(box.p1) and inner.contains(box.p2) and clear(box):
                    found = (box, e, out, 0)
                yy += STEP
            if found:
                break
    if found:
        break
if found is None:
    fail("no place for a %s x %s box %s clear of every %s shape of %s" % (w, h, rule, layer, cell))
box, e, ox, oy = found
# toward the edge by S - G
box = box.moved(-ox * (S - G), -oy * (S - G))
top.shapes(L).insert(box)
ly.write(gds)
print("DAMAGE-DONE %s: box %s on %s, %s from edge %s (rule %s)" % (
    cell, box.to_dtype(dbu), layer, gap, e.to_dtype(dbu), rule))
