# The block's SDC and derate values, written here as numbers (not read from
# the template) so that a changed template or SDC writer fails
# tests/t_sta.tcl.  The period, delay fractions and derates are the
# project's choices for the block; each clock's transition is that of its
# chain's clocking: PCLK (pterf_1, sine) and CLK_dk (dffdk_1, sine) a
# full-swing sine's 20-80 % transition at the period, CLK (dffpg_1, square) the least of the square
# slews (the sharp square clock), which may not pass the specification's
# slowest ramp limit dffpg_ramp_max.  The limits the block's gates apply
# and the RC corner each corner's SPEF is extracted with are written here too.
set block_template {
    {block name}                 pterf_chain
    {block period}               200e-9
    {block input_delay_frac}     0.5
    {block output_delay_frac}    0.25
    {block derate_early}         0.95
    {block derate_late}          1.05
    {block input_slew}           5e-9
    {block output_load}          2e-15
    {pclk sine_slew_per_period}  0.2048
    {limit dffpg_ramp_max}       100e-9
    {limit drc_errors}           0
    {limit klayout_items}        0
    {tap pitch}                  16.32
    {corners}                    {tt ss}
    {corner tt rc}               nom
    {corner ss rc}               max
}
# the chains (T block chains), entry by entry, and each clock's clocking
# (the cell rows' `clocking`) and transition (s)
set block_chains {
    {clock PCLK data D_in out Q_out flops {ff0 pterf_1 ff1 pterf_1}}
    {clock CLK  data D_pg out Q_pg  flops {pg0 dffpg_1 pg1 dffpg_1}}
    {clock CLK_dk data D_dk out Q_dk flops {dk0 dffdk_1 dk1 dffdk_1}}
}
set block_clocking {
    PCLK {clocking sine   transition 40.96e-9}
    CLK  {clocking square transition 1e-9}
    CLK_dk {clocking sine transition 40.96e-9}
}
# the SDC as written (ns, pF): the units, then per clock in the chains'
# order its commands, then the derates
set block_sdc {
    units {-time ns -capacitance pF}
    clocks {
        PCLK {period 200 transition 40.96 input_delay {D_in 100} output_delay {Q_out 50}
              input_transition {D_in 5} load {Q_out 0.002}}
        CLK  {period 200 transition 1     input_delay {D_pg 100} output_delay {Q_pg 50}
              input_transition {D_pg 5} load {Q_pg 0.002}}
        CLK_dk {period 200 transition 40.96 input_delay {D_dk 100} output_delay {Q_dk 50}
              input_transition {D_dk 5} load {Q_dk 0.002}}
    }
    derate_early 0.95
    derate_late  1.05
}
