# joulatch test helper (tests/t_kdrc.tcl): removes one layer from a GDS
# written at test time, in place.  klayout -b -r kdrc_strip.py -rd gds=F -rd layer=L/D
import klayout.db as db
ly = db.Layout()
ly.read(gds)
l, d = [int(x) for x in layer.split("/")]
li = ly.find_layer(l, d)
if li is not None:
    ly.delete_layer(li)
ly.write(gds)
