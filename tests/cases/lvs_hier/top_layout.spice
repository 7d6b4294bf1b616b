* Project-written test input for the LVS gate's tests: the top of a
* two-level netlist in Magic's form (two instances of the test inverter
* in a chain); the test appends it to the inverter's extraction.
.subckt chain A Y VPWR VGND VPB VNB
X0 A m VPWR VGND VPB VNB inv
X1 m Y VPWR VGND VPB VNB inv
.ends
