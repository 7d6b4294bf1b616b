* Project-written test input for the LVS gate's tests: an extracted
* netlist, in Magic's form, of a cell with ports and no devices.
.subckt cellx VPWR VGND VPB VNB
.ends
