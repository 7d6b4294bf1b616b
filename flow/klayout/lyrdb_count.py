# joulatch: count the items of a KLayout report database per category.
# Run: klayout -b -r lyrdb_count.py -rd lyrdb=FILE -rd out=FILE
# Writes lines "top NAME", "category N NAME" (every category the report
# defines, a sub-category as PARENT/NAME), "total N".  A file that KLayout cannot
# load, or one that defines no category, is an error (exit 2).
import os
import sys
import klayout.rdb as rdb

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gdsutil  # noqa: E402

fail = gdsutil.Script("lyrdb", globals()).fail

path = globals().get("lyrdb")
out = globals().get("out")
if not path or not out:
    fail("need -rd lyrdb=FILE -rd out=FILE")
if not os.path.isfile(path) or os.path.getsize(path) == 0:
    fail("missing or empty report: %s" % path)
db = rdb.ReportDatabase("")
try:
    db.load(path)
except Exception as e:
    fail("cannot load %s: %s" % (path, e))

counts = {}
ids = {}


def walk(cats, prefix):
    for c in cats:
        name = prefix + c.name()
        counts[name] = 0
        ids[c.rdb_id()] = name
        walk(c.each_sub_category(), name + "/")


walk(db.each_category(), "")
if not counts:
    fail("report defines no category: %s" % path)
total = 0
for it in db.each_item():
    p = ids.get(it.category_id())
    if p is None:
        fail("item of an undefined category id %d" % it.category_id())
    counts[p] += 1
    total += 1
with open(out, "w") as f:
    f.write("top %s\n" % (db.top_cell_name or "-"))
    for p in sorted(counts):
        f.write("category %d %s\n" % (counts[p], p))
    f.write("total %d\n" % total)
