// pterf_1: behavioural model of the joulatch flop: a rising edge of PCLK
// captures D; Q follows after the clock-to-Q delay.
// Written by: tclsh flow/writers.tcl verilog pterf_1, from build/lib/joulatch_tt.lib
// (corner tt).  Table point used: PCLK transition 40.960 ns
// (a sine at 5 MHz, transition 0.2048 T), interpolated linearly along
// index_1; delays at the least load of index_2 (0.001 pF); setup and hold are
// the greatest over both D edges and every D transition of the table.
`timescale 1ns/1ps
`celldefine
module pterf_1 (D, PCLK, Q
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input D;
    input PCLK;
    output Q;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR, VPB;
    supply0 VGND, VNB;
`endif
    reg IQ;
    always @(posedge PCLK) IQ <= D;
    buf (Q, IQ);
    specify
        (PCLK => Q) = (41.181, 48.301);
        $setuphold(posedge PCLK, D, 4.062, 30.273);
    endspecify
endmodule
`endcelldefine
