// fill_1: filler: continues rails and wells, no devices.  No logic: a module with only supply ports.
// Written by: tclsh flow/writers.tcl verilog fill_1
`timescale 1ns/1ps
`celldefine
module fill_1 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR, VPB;
    supply0 VGND, VNB;
`endif
endmodule
`endcelldefine
