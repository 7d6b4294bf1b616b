# joulatch: write the arrangements that the KLayout deck checks
# (flow/kdrc.tcl), placed as its plan file says.  Run:
#   klayout -b -r arrange.py -rd plan=FILE -rd boundary=L/D
# The plan (written by flow/kdrc.tcl from pitch_arrangements of
# flow/drc.tcl, the Magic gate's arrangements at the template's tap pitch):
#   cell NAME GDS W H          a cell, its GDS, and the width and height (um)
#                              of its boundary as the plan read them
#   layout TOP OUT             an arrangement: a new top cell TOP, written to
#                              the GDS file OUT
#   place CELL ORIENT X Y      an instance in the last layout: ORIENT 0, h
#                              (mirrored in x), v (mirrored about x) or 180,
#                              X Y (um) the lower-left corner of the placed
#                              cell's boundary box (layer `boundary`)
# Every input is required; a missing file, top cell or boundary, a boundary
# whose size is not the plan's, a cell not declared, or an unparsed line is
# an error.
import os
import sys
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gdsutil  # noqa: E402

rd = gdsutil.Script("arrange", globals())
fail, need = rd.fail, rd.need

plan = need("plan")
bl, bd = rd.ld(need("boundary"))

out = db.Layout()
out.dbu = 0.001
ORIENT = {"0": db.Trans.R0, "h": db.Trans.M90, "v": db.Trans.M0, "180": db.Trans.R180}


def um(s, what):
    try:
        return int(round(float(s) / out.dbu))
    except ValueError:
        fail("plan: %s '%s' is not a number" % (what, s))


def load(name, path, w, h):
    if not os.path.isfile(path):
        fail("no such GDS: " + path)
    ly = db.Layout()
    ly.read(path)
    if abs(ly.dbu - out.dbu) > 1e-12:
        fail("%s: dbu %g, expected %g" % (path, ly.dbu, out.dbu))
    src = ly.cell(name)
    if src is None:
        fail("%s has no cell %s" % (path, name))
    if ly.find_layer(bl, bd) is None:
        fail("%s: cell %s has no boundary layer %d/%d" % (path, name, bl, bd))
    box = gdsutil.region(ly, src, (bl, bd)).bbox()
    if box.empty():
        fail("%s: cell %s has an empty boundary %d/%d" % (path, name, bl, bd))
    if abs(box.width() - w) > 1 or abs(box.height() - h) > 1:
        fail("%s: boundary of %s is %g x %g um, the plan read %g x %g" % (
            path, name, box.width() * out.dbu, box.height() * out.dbu, w * out.dbu, h * out.dbu))
    dst = out.create_cell(name)
    dst.copy_tree(src)
    return dst, box


def write(top, path):
    opt = db.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    opt.format = "GDS2"
    out.write(path, opt)
    print("wrote %s (top %s, %g x %g um, %d instances)" % (
        path, top.name, top.dbbox().width(), top.dbbox().height(), top.child_instances()))


if not os.path.isfile(plan):
    fail("no plan file " + plan)
cells = {}
layouts = []
with open(plan) as f:
    for n, line in enumerate(f, 1):
        w = line.split()
        if not w:
            continue
        if w[0] == "cell" and len(w) == 5:
            if w[1] in cells:
                fail("plan line %d: cell %s declared twice" % (n, w[1]))
            cells[w[1]] = load(w[1], w[2], um(w[3], "width"), um(w[4], "height"))
        elif w[0] == "layout" and len(w) == 3:
            layouts.append((out.create_cell(w[1]), w[2]))
        elif w[0] == "place" and len(w) == 5 and layouts:
            if w[1] not in cells:
                fail("plan line %d: cell %s not declared" % (n, w[1]))
            if w[2] not in ORIENT:
                fail("plan line %d: orientation %s is not one of %s" % (n, w[2], " ".join(ORIENT)))
            child, box = cells[w[1]]
            t = db.Trans(ORIENT[w[2]])
            tb = box.transformed(t)
            d = db.Trans(db.Vector(um(w[3], "x") - tb.left, um(w[4], "y") - tb.bottom))
            layouts[-1][0].insert(db.CellInstArray(child.cell_index(), d * t))
        else:
            fail("plan line %d not understood: %s" % (n, line.rstrip()))
if not layouts:
    fail("plan %s names no layout" % plan)
for top, path in layouts:
    if top.child_instances() == 0:
        fail("layout %s places no cell" % top.name)
    write(top, path)
