# joulatch test input generator (tests/t_kdrc.tcl): writes small project-made
# layouts at test time; nothing it writes is committed.
# Run: klayout -b -r kdrc_gen.py -rd out=FILE.gds -rd cell=NAME -rd kind=KIND
#   -rd height=H -rd width=W -rd rail=RW ?-rd li_gap=G? ?-rd m1_gap=G? ?-rd li_top=D?
# kind tap: met1 rails only.  kind cell: rails, two li1 bars li_gap apart,
# two met1 bars m1_gap apart, and (with li_top) an li1 bar whose top edge
# lies li_top below the cell's top edge (in a row mirrored about that edge
# it faces its own image 2 x li_top away).  Every cell carries the
# boundary layer 81/4 over its box.  All sizes in um from the caller.
import klayout.db as db

ly = db.Layout()
ly.dbu = 0.001
c = ly.create_cell(cell)
H, W, RW = float(height), float(width), float(rail)
L_BND = ly.layer(81, 4)
L_LI = ly.layer(67, 20)
L_M1 = ly.layer(68, 20)


def box(layer, x1, y1, x2, y2):
    c.shapes(layer).insert(db.DBox(x1, y1, x2, y2))


box(L_BND, 0, 0, W, H)
# met1 rails, half inside the cell
box(L_M1, 0, -RW / 2, W, RW / 2)
box(L_M1, 0, H - RW / 2, W, H + RW / 2)
g = globals()
if kind == "cell":
    # li1 bars 0.17 wide (li1 minimum width), 0.60 high, in the lower half
    lg = float(g.get("li_gap", "0.17"))
    box(L_LI, 0.20, 0.60, 0.37, 1.20)
    box(L_LI, 0.37 + lg, 0.60, 0.37 + lg + 0.17, 1.20)
    # met1 bars 0.20 wide, 0.70 high, above them
    mg = float(g.get("m1_gap", "0.14"))
    box(L_M1, 0.20, 1.40, 0.40, 2.10)
    box(L_M1, 0.40 + mg, 1.40, 0.40 + mg + 0.20, 2.10)
    if "li_top" in g:
        d = float(li_top)
        box(L_LI, 0.20, H - d - 0.50, 0.37, H - d)
elif kind != "tap":
    raise Exception("kind must be cell or tap")
ly.write(out)
print("wrote", out)
