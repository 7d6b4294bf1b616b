# The block's SDC and derate values, typed here as numbers (not read from
# the template) so that a changed template or SDC writer fails
# tests/t_sta.tcl.  The period, delay fractions and derates are the
# project's choices for the block; the clock transition is a full-swing
# sine's 20-80 % transition at the period.
set block_template {
    {block name}                 pterf_chain
    {block period}               200e-9
    {block input_delay_frac}     0.25
    {block output_delay_frac}    0.25
    {block derate_early}         0.95
    {block derate_late}          1.05
    {block input_slew}           5e-9
    {block output_load}          2e-15
    {block chain}                {pterf_1 pterf_1}
    {pclk sine_slew_per_period}  0.2048
}
# the SDC as written (ns, pF)
set block_sdc {
    units            {-time ns -capacitance pF}
    clock            {PCLK 200}
    clock_transition 40.96
    input_delay      {D_in 50}
    output_delay     {Q_out 50}
    input_transition {D_in 5}
    load             {Q_out 0.002}
    derate_early     0.95
    derate_late      1.05
}
