// DELIBERATE TEST BUG: a Verilog model of pterf_1 whose Q is the inverse of
// the captured D.  tests/t_sim.tcl passes it to flow/sim.tcl with -model, and
// the sim gate must then fail on the Icarus comparison.
`timescale 1ns/1ps
module pterf_1 (D, PCLK, Q);
    input D;
    input PCLK;
    output Q;
    reg IQ;
    always @(posedge PCLK) IQ <= D;
    assign Q = ~IQ;
endmodule
