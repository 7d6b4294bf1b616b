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

    # --- pterf operating points (project's choices within the spec) ---
    # a full-swing sine has a 20-80 % transition of 0.2048 T
    dict set table pclk sine_slew_per_period   0.2048
    dict set table pclk f_min                  1e6
    dict set table pclk f_max                  20e6
    dict set table pclk f_nominal              5e6

    # --- the block (two pterf_1 in a shift chain) ---
    dict set table block name                  pterf_chain
    dict set table block period                200e-9
    dict set table block input_delay_frac      0.25
    dict set table block output_delay_frac     0.25
    dict set table block derate_early          0.95
    dict set table block derate_late           1.05
    dict set table block core_margin           {1.92 3.33}

    # --- cells: one row each; a new cell needs its folder cells/NAME and a row
    # kind: flop | tap | fill.  ports in .subckt order.
    dict set table cell pterf_1 {kind flop ports {D PCLK Q VPWR VGND VPB VNB} clock PCLK edge rising data D out Q}
    dict set table cell tap_1   {kind tap  ports {VPWR VGND VPB VNB}}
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
