# The joulatch specification's values, written here from the specification's
# text (message of 2026-12-17) so that a changed template fails
# tests/t_template.tcl.  Not read from the template on purpose.
set spec_limits {
    {row height}              3.33
    {row tracks}              9
    {tracks y pitch}          0.37
    {site width}              0.48
    {pin layer}               li1
    {rail layer}              met1
    {limit ci_minutes}        60
    {limit drc_errors}        0
    {limit klayout_items}     0
    {limit liberty_rel}       0.01
    {limit liberty_abs}       0.5e-12
    {limit arc_rel}           0.05
    {limit arc_abs}           2e-12
    {limit pclk_bias}         0.5
    {limit dffpg_ramp_max}    100e-9
    {limit lfsr_bits}         8
    {limit lfsr_cycles}       64
    {limit clocknet_r}        120
    {limit clocknet_c}        37.5e-12
    {limit clocknet_f}        670e3
    {limit clocknet_factor}   17
    {limit xor_orientations}  8
    {supply sweep}            {0.4 0.9 0.1}
}
# corners: name, supply, and the extraction RC corner each pairs with
# (the RC pairing and temperatures are the project's choice, written here
# so a change to them is seen)
set spec_corners {
    tt {vdd 0.5 rc nom temp 25}
    ss {vdd 0.6 rc max temp -40}
}
# devices: the specification's lvt pair with L >= 0.35 um, std pair
set spec_devices {
    nfet_lvt {model sky130_fd_pr__nfet_01v8_lvt lmin 0.35}
    pfet_lvt {model sky130_fd_pr__pfet_01v8_lvt lmin 0.35}
    nfet     {model sky130_fd_pr__nfet_01v8}
    pfet     {model sky130_fd_pr__pfet_01v8}
}
