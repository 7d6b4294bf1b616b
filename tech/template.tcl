# joulatch template: the one table every script of the project reads.
# Units: um, V, degC, s, F, ohm.  No other file writes these numbers again;
# scripts ask for them with [T key ...].  Values marked "spec" are the
# joulatch specification's (message of 2026-12-17); the rest are the
# project's own choices, stated here once.
#
# Load from any Tcl interpreter (tclsh, magic, netgen, openroad, sta):
#   source [file join $root tech template.tcl]
#   T row height        -> 3.33

namespace eval ::joulatch {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable table [dict create]

    dict set table pdk name   sky130A
    dict set table pdk lib    sky130_fd_pr
    dict set table pdk ref    sky130_fd_sc_hd

    # --- row, site and tracks (spec: 3.33 = 9 x 0.37; own SITE 0.48) ---
    dict set table row  height      3.33
    dict set table row  tracks      9
    dict set table site name        joulatch_site
    dict set table site width       0.48
    dict set table site class       CORE
    dict set table site symmetry    Y
    # routing tracks: x pitch = site width, y pitch = met1 pitch
    dict set table tracks x pitch   0.48
    dict set table tracks x offset  0.24
    dict set table tracks y pitch   0.37
    dict set table tracks y offset  0.185
    dict set table tracks layers    {li1 met1 met2}
    # pins: li1 boxes centred on track crossings
    dict set table pin layer        li1
    dict set table pin size         0.17

    # --- rails: met1 on the row edges, half inside the cell ---
    dict set table rail layer       met1
    dict set table rail width       0.48
    dict set table rail li1width    0.17
    dict set table rail bottom      VGND
    dict set table rail top         VPWR

    # --- wells and implants (y from the cell bottom) ---
    # nwell from nwell_y up to the top edge plus overhang; nsdm stays at or
    # below implant_y, psdm at or above it.
    dict set table well nwell_y     1.70
    dict set table well overhang    0.19
    dict set table well side        0.19
    dict set table well implant_y   1.70

    # --- taps: separate cells at a stated pitch (centre to centre) ---
    dict set table tap cell         tap_1
    dict set table tap pitch        14.40
    dict set table tap edge_margin  0.19

    # --- devices (spec: lvt with L >= 0.35 for speed; std where leakage matters)
    dict set table device nfet_lvt  {model sky130_fd_pr__nfet_01v8_lvt magic nfetlvt lmin 0.35}
    dict set table device pfet_lvt  {model sky130_fd_pr__pfet_01v8_lvt magic pfetlvt lmin 0.35}
    dict set table device nfet      {model sky130_fd_pr__nfet_01v8     magic nfet    lmin 0.15}
    dict set table device pfet      {model sky130_fd_pr__pfet_01v8     magic pfet    lmin 0.15}

    # --- supplies and corners (spec: 0.5 V at tt, 0.6 V at ss in CI) ---
    # rc: the extraction corner each pairs with; magic: Magic's extract style
    # for it; spice: the model section of the kit's combined library.
    dict set table corners          {tt ss}
    dict set table corner tt        {vdd 0.5 temp 25  spice tt rc nom magic ngspice()     lib joulatch_tt}
    dict set table corner ss        {vdd 0.6 temp -40 spice ss rc max magic ngspice(hrhc) lib joulatch_ss}
    dict set table supply sweep     {0.4 0.9 0.1}
    dict set table supply nets      {VPWR VGND VPB VNB}

    # --- the specification's limits ---
    dict set table limit ci_minutes            60
    dict set table limit drc_errors            0
    dict set table limit klayout_items         0
    dict set table limit liberty_rel           0.01
    dict set table limit liberty_abs           0.5e-12
    dict set table limit arc_rel               0.05
    dict set table limit arc_abs               2e-12
    dict set table limit lvs_tolerance         0.01
    dict set table limit pclk_bias             0.5
    dict set table limit dffpg_ramp_max        100e-9
    dict set table limit lfsr_bits             8
    dict set table limit lfsr_cycles           64
    dict set table limit clocknet_r            120
    dict set table limit clocknet_c            37.5e-12
    dict set table limit clocknet_f            670e3
    dict set table limit clocknet_factor       17
    dict set table limit xor_orientations      8

    # --- KLayout checks (project's choices) ---
    # kdrc: the kit's deck (under libs.tech/klayout/drc), the switches the
    # specification names (passed as -rd NAME=true), threads, time-out per run (s)
    dict set table kdrc deck        sky130A_mr.drc
    dict set table kdrc switches    {feol beol offgrid}
    dict set table kdrc threads     2
    dict set table kdrc timeout     900
    # xor: kit GDS layer/datatype of each compared layer, the device-defining
    # ones, the boundary layers (ours; the kit's, first one present wins),
    # time-out of the whole run (s)
    dict set table xor layers        {diff 65/20 poly 66/20 licon 66/44 li1 67/20 met1 68/20}
    dict set table xor device_layers {diff poly}
    dict set table xor boundary      {81/4}
    dict set table xor kit_boundary  {235/4 81/4}
    dict set table xor timeout       300

    # --- pterf operating points (project's choices within the spec) ---
    # a full-swing sine has a 20-80 % transition of 0.2048 T
    dict set table pclk sine_slew_per_period   0.2048
    dict set table pclk f_min                  1e6
    # f_max: 5 MHz, not 20: the extracted pterf_1 at ss 0.6 V does not capture at
    # 10 MHz (Q rises 73 ns after the PCLK crossing; NOTES-E1), and every char
    # index point must capture at both corners
    dict set table pclk f_max                  5e6
    dict set table pclk f_nominal              5e6

    # --- minimum working supply (project's choices) ---
    # tclsh flow/sim.tcl vmin CELL ?CORNER?: the supply grid runs from the
    # corner's VDD down in steps of `step` (V) to the last point at or above
    # `floor` (V); the search runs the corner's VDD, then the lowest grid
    # point, then `bisect_steps` bisection steps between the greatest failing
    # and the least passing point (2^bisect_steps must reach the grid's
    # count of steps, or the bracket stays open and the step fails).  Two
    # searches on this grid: D edges at the datasheet's setup, and D edges
    # T char d_lead periods before the PCLK crossing (the trough); the floor
    # must lie below both answers (a lowest grid point that passes fails the step)
    dict set table vmin step           0.01
    dict set table vmin floor          0.2
    dict set table vmin bisect_steps   5

    # --- flop simulation and characterisation (project's choices) ---
    # spice: tran steps per PCLK period (arcs: in the clock-to-Q runs, whose
    # Q edges of a few ns need finer steps at 1 MHz).  sim: D bits in order (the first is
    # held from t=0), Q sampled sample_phase periods after each PCLK 50 %
    # rising crossing, sweep frequencies besides the char index ones.  char:
    # Q loads, D 20-80 % transitions, bisection steps, a capture counts when
    # Q at the sample is within settle_frac x VDD of its rail and crossed
    # 50 % by (1 + pushout) x the clock-to-Q of an early D, index
    # frequencies besides f_max f_nominal f_min, D edges d_lead periods before the
    # crossing (clock-to-Q, caps; hold_lead in hold runs), setup/hold brackets {failing passing} in
    # periods, resim points {slew-index load-index} and their tran steps per period.
    dict set table spice steps_per_period      500
    dict set table spice steps_per_period_arcs 2000
    dict set table sim bits                    {0 1 1 0 0 1 0 1 1 1 0 0}
    dict set table sim sample_phase            0.75
    dict set table sim f_sweep_extra           {1.5e6 3e6 7e6 10e6 15e6 20e6}
    dict set table char loads                  {1e-15 3e-15 9e-15}
    # D transitions reach pterf_1's own Q transition at the largest load (about
    # 13 ns at ss, char run of 2026-12-17), so that a pterf_1 driving a pterf_1
    # stays inside the characterised range
    dict set table char dslews                 {1e-9 5e-9 15e-9}
    dict set table char bisect_steps           8
    dict set table char settle_frac            0.1
    dict set table char pushout                0.1
    dict set table char f_extra                {2e6}
    dict set table char d_lead                 0.25
    dict set table char hold_lead              0.5
    dict set table char setup_bracket          {-0.5 0.4}
    dict set table char hold_bracket           {-0.25 0.5}
    dict set table char resim_points           {{1 1} {2 0}}
    dict set table char resim_steps_per_period 4000
    # the re-simulation of setup, hold and input capacitances (its own bench,
    # not the char bisection): the setup/hold index point {slew-index
    # dslew-index}; the scan {flops passes}: a bank of that many flops per
    # case on one PCLK, D edges staggered evenly over the char bracket in the
    # first pass and inside the previous pass's bracket after; the bank's tran
    # steps per period; the D capacitance from small-signal AC at that many DC
    # bias points from 0 to VDD (PCLK at its trough), at that frequency
    dict set table char resim_constraint_point {0 2}
    dict set table char resim_scan             {4 4}
    dict set table char resim_scan_steps       250
    dict set table char resim_cap_bias         41
    dict set table char resim_cap_freq         1e3

    # --- energy per cycle and leakage (project's choices within use case 1) ---
    # flow/energy.tcl, one ngspice session per corner, at every sweep
    # frequency (T sim f_sweep_extra and the char index): a pattern of
    # `cycles` (D held 0, D toggling every cycle starting with 1, D held 1),
    # D edges at the PCLK trough (T char d_lead before the 50 % crossing);
    # the first `settle` cycles of each segment are not measured, nor the
    # last cycle of an idle segment (its closing trough holds the next D
    # edge).  Idle windows are whole periods trough to trough (and their
    # rising and falling halves); toggling windows start window_phase periods
    # before the trough, so that a window holds its own D edge, PCLK rise and
    # Q edge.
    # load: the capacitor on Q.  driver: the bench inverter that drives D from
    # a supply of its own (kit devices of the `device` rows, W and L in um).
    # leakage: PCLK held at its trough or peak, D held; the mean power over
    # `window` s after `settle` s.  abs: the floor of the comparisons of
    # energies (J) and leakage powers (W) with the re-simulation and of the
    # committed Liberty power figures with the regenerated ones.
    dict set table energy cycles       {idle0 6 toggle 12 idle1 6}
    dict set table energy settle       2
    dict set table energy window_phase 0.125
    dict set table energy load         5e-15
    dict set table energy driver       {n nfet_lvt wn 0.84 p pfet_lvt wp 0.84 l 0.35}
    dict set table energy leak_settle  5e-6
    dict set table energy leak_window  5e-6
    dict set table energy abs          0.02e-15
    dict set table energy leak_abs     1e-15
    dict set table energy resim_steps_per_period 1000
    # ngspice options of the energy benches (both): the default time-step
    # control leaves the driver's energy of a toggling cycle 21 % under the
    # value a 0.1 ns step gives (1 MHz, tt, 2026-12-17); these leave it 2 %
    dict set table energy spice_options {reltol=1e-4 trtol=1}

    # --- Liberty and Verilog writers (project's choices) ---
    # units written to Liberty; measurement thresholds (% of supply) the
    # characterisation uses and the Liberty header states; absolute tolerance
    # of check-lib on capacitances (F; the relative one is limit liberty_rel);
    # the corner whose Liberty feeds the Verilog specify block
    dict set table liberty time_unit           1ns
    dict set table liberty cap_unit            1pf
    dict set table liberty slew_pct            {20 80}
    dict set table liberty delay_pct           50
    dict set table liberty cap_abs             0.01e-15
    dict set table liberty verilog_corner      tt

    # --- the block (two pterf_1 in a shift chain) ---
    dict set table block name                  pterf_chain
    dict set table block period                200e-9
    dict set table block input_delay_frac      0.25
    dict set table block output_delay_frac     0.25
    dict set table block derate_early          0.95
    dict set table block derate_late           1.05
    dict set table block core_margin           {1.92 3.33}
    # the chain's flops, one row each (D_in -> first ... last -> Q_out, one
    # unbuffered forked clock net); tap pitches per row (taps at both row ends)
    dict set table block chain                 {pterf_1 pterf_1}
    dict set table block tap_intervals         2
    # global placement target density; routing layers (bottom top); block pins (horizontal, vertical layer)
    dict set table block place_density         0.6
    dict set table block route_layers          {met1 met2}
    dict set table block pin_layers            {met1 met2}
    # VPWR/VGND: met1 rails joined by a met2 stripe pair over each tap column
    dict set table block pdn_stripe            {layer met2 width 0.48 spacing 0.48}
    # SDC: D_in transition and Q_out load (project's choices)
    dict set table block input_slew            5e-9
    dict set table block output_load           2e-15

    # --- cells: one row each; a new cell needs its folder cells/NAME and a row
    # kind: flop | tap | fill.  ports in .subckt order.
    dict set table cell pterf_1 {kind flop ports {D PCLK Q VPWR VGND VPB VNB} clock PCLK edge rising data D out Q}
    dict set table cell tap_1   {kind tap  ports {VPWR VGND}}
    dict set table cell fill_1  {kind fill ports {VPWR VGND VPB VNB}}
}

proc T {args} {
    if {![dict exists $::joulatch::table {*}$args]} {
        error "template: no entry '[join $args { }]'"
    }
    return [dict get $::joulatch::table {*}$args]
}
proc Tcorner {c key} { return [dict get [T corner $c] $key] }
proc Troot {} { return $::joulatch::root }
