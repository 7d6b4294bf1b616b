** Project-written test input for the LVS gate's tests: the top of a
** two-level netlist in the form a structural netlist takes (two
** instances of the test inverter in a chain); the test appends it to the
** inverter's netlist written in tests/cases/lvs_inv/inv.spice.
.subckt chain A Y VPWR VGND VPB VNB
XU1 A mid VPWR VGND VPB VNB inv
XU2 mid Y VPWR VGND VPB VNB inv
.ends
