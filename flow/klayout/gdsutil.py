# joulatch: the part the KLayout scripts (arrange.py, xor.py,
# lyrdb_count.py) share: the error exit, the -rd values, layer specs and
# merged regions.  Imported from the script's own folder:
#   sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
#   import gdsutil
#   rd = gdsutil.Script("xor", globals())    # then rd.fail, rd.need, rd.ld
import sys

import klayout.db as db


class Script:
    """A script run by `klayout -b -r`: its -rd values are in GLOBALS;
    errors print "TAG error: ..." and exit 2."""

    def __init__(self, tag, globs):
        self.tag = tag
        self.globs = globs

    def fail(self, msg):
        print(self.tag + " error: " + msg)
        sys.exit(2)

    def need(self, name):
        v = self.globs.get(name)
        if v is None or v == "":
            self.fail("missing -rd " + name)
        return v

    def ld(self, s):
        """'L/D' -> (L, D)"""
        try:
            l, d = s.split("/")
            return int(l), int(d)
        except Exception:
            self.fail("bad layer '%s'" % s)


def region(layout, cell, ld, t=None):
    """the merged shapes of layer LD=(L, D) in CELL and below (empty when the
    layout has no such layer), transformed by T if given"""
    li = layout.find_layer(ld[0], ld[1])
    r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
    r.merge()
    return r.transformed(t) if t is not None else r
