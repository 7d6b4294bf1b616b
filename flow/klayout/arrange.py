# joulatch: write the abutment arrangements that the KLayout deck checks
# (flow/kdrc.tcl).  Run: klayout -b -r arrange.py -rd cell_gds=.. -rd cell=..
#   -rd tap_gds=.. -rd tap=.. -rd boundary=L/D -rd row_gds=.. -rd array_gds=..
# row:   tap | CELL | tap, abutted on the cells' boundary boxes (layer `boundary`)
# array: two rows tap | CELL | CELL | tap, the upper one mirrored about the x
#        axis so that the top rails (VPWR) of both rows coincide.
# Every input is required; a missing file, top cell or boundary is an error.
import os
import sys
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gdsutil  # noqa: E402

rd = gdsutil.Script("arrange", globals())
fail, need = rd.fail, rd.need

cell_gds, cell_name = need("cell_gds"), need("cell")
tap_gds, tap_name = need("tap_gds"), need("tap")
row_gds, array_gds = need("row_gds"), need("array_gds")
bl, bd = rd.ld(need("boundary"))

out = db.Layout()
out.dbu = 0.001


def load(path, name):
    if not os.path.isfile(path):
        fail("no such GDS: " + path)
    ly = db.Layout()
    ly.read(path)
    if abs(ly.dbu - out.dbu) > 1e-12:
        fail("%s: dbu %g, expected %g" % (path, ly.dbu, out.dbu))
    src = ly.cell(name)
    if src is None:
        fail("%s has no cell %s" % (path, name))
    li = ly.find_layer(bl, bd)
    if li is None:
        fail("%s: cell %s has no boundary layer %d/%d" % (path, name, bl, bd))
    box = gdsutil.region(ly, src, (bl, bd)).bbox()
    if box.empty():
        fail("%s: cell %s has an empty boundary %d/%d" % (path, name, bl, bd))
    dst = out.create_cell(name)
    dst.copy_tree(src)
    return dst, box


cell, cbox = load(cell_gds, cell_name)
tap, tbox = load(tap_gds, tap_name) if tap_name != cell_name or tap_gds != cell_gds else (cell, cbox)
if cbox.height() != tbox.height():
    fail("heights differ: %s %g um, %s %g um" % (cell_name, cbox.height() * out.dbu,
                                                tap_name, tbox.height() * out.dbu))
H = cbox.height()


def place(parent, child, box, x):
    # child's boundary lower-left at (x, 0)
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(x - box.left, -box.bottom)))
    return x + box.width()


def row(name, seq):
    c = out.create_cell(name)
    x = 0
    for child, box in seq:
        x = place(c, child, box, x)
    return c


def write(top, path):
    opt = db.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    opt.format = "GDS2"
    out.write(path, opt)
    print("wrote %s (top %s, %g x %g um)" % (path, top.name, top.dbbox().width(), top.dbbox().height()))


r1 = row(cell_name + "_kdrc_row", [(tap, tbox), (cell, cbox), (tap, tbox)])
r2 = row(cell_name + "_kdrc_row2", [(tap, tbox), (cell, cbox), (cell, cbox), (tap, tbox)])
arr = out.create_cell(cell_name + "_kdrc_array")
arr.insert(db.CellInstArray(r2.cell_index(), db.Trans(0, 0)))
# mirror about the x axis (y -> -y), then up by 2H: the row top y=H maps onto y=H
arr.insert(db.CellInstArray(r2.cell_index(), db.Trans(db.Trans.M0, 0, 2 * H)))
write(r1, row_gds)
write(arr, array_gds)
