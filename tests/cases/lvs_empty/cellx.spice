** Project-written test input for the LVS gate's tests: the xschem-form
** netlist of a cell with ports and no devices.
.subckt cellx VPWR VGND VPB VNB
*.PININFO VPWR:B VGND:B VPB:B VNB:B
.ends
.end
