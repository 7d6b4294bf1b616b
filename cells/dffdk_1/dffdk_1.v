// dffdk_1: behavioural model of the joulatch flop: a rising edge of CLK
// captures D; Q follows after the clock-to-Q delay.
// Written by: tclsh flow/writers.tcl verilog dffdk_1, from build/lib/joulatch_tt.lib
// (corner tt).  Table point used: CLK transition 40.960 ns
// (a sine at 5 MHz, transition 0.2048 T), interpolated linearly along
// index_1; delays at the least load of index_2 (0.001 pF); setup and hold are
// the greatest over both D edges and every D transition of the table.
`timescale 1ns/1ps
`celldefine
module dffdk_1 (D, CLK, Q
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input D;
    input CLK;
    output Q;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR, VPB;
    supply0 VGND, VNB;
`endif
    reg IQ;
    always @(posedge CLK) IQ <= D;
    buf (Q, IQ);
    specify
        (CLK => Q) = (79.895, 84.056);
        $setuphold(posedge CLK, D, -11.406, 68.945);
    endspecify
endmodule
`endcelldefine
