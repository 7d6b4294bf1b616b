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
    # nwell from nwell_y up to the top edge plus overhang.  implant_y: the
    # implant boundary of every cell that has implants (every kind but
    # fill) lies at this height across the cell, from implant_inset to
    # W - implant_inset: nsdm below it and psdm above it, a tap the other
    # way round (n-tap in the nwell, p-tap below).  implant_inset: every
    # implant stays this far inside every edge of its cell (half the kit's
    # nsdm/psdm spacing, 0.38 um: abutting cells and rows mirrored about
    # the rails keep it).  flow/magic/layout.tcl draws both implants as
    # these rectangles for each cell; flow/layout.tcl checks them.
    dict set table well nwell_y       1.70
    dict set table well overhang      0.19
    dict set table well side          0.19
    dict set table well implant_y     1.70
    dict set table well implant_inset 0.19

    # --- taps: separate cells at a stated pitch (centre to centre) ---
    # 16.32 = 34 sites: the widest cell (dffdk_1, 31 sites) fits between two
    # taps of 2 sites with a site to spare (at 33 sites, an exact fit,
    # OpenROAD's detailed placement left both dffdk_1 unplaced, DPL-0036,
    # block run of 2026-12-17); no diffusion is then farther than about 8.5
    # um from a tap contact, inside the latch-up reach Magic's DRC checks
    # (about 15 um)
    dict set table tap cell         tap_1
    dict set table tap pitch        16.32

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

    # --- square-clock flops (dffpg; project's choices within use case 1) ---
    # The bench's square clock is a trapezoid from 0 to VDD whose 50 %
    # crossings fall where the sine's do (rising a quarter period after t = 0,
    # falling three quarters after), so every bench places D the same way for
    # both clockings.  slews: the 20-80 % clock transitions of the char index
    # below the specification's slowest ramp (limit dffpg_ramp_max, which
    # char_index appends); all index points run at T pclk f_min, the one
    # frequency at which the slowest ramp fits a half period.  The simulation
    # gate and the vmin search run the square clock at the least of these
    # transitions (the sharp clock).
    dict set table square slews          {1e-9 10e-9 40e-9}
    # the energy benches' clock driver: an inverter chain on a supply of its
    # own, from an ideal square input of ramp in_slew; stage k's W is
    # taper^k times the first's (W wn, wp; L l; kit devices of the device
    # rows).  Alone on dffpg_1's extracted clock pin it gives 20-80 % edges
    # of 1.8 ns rising and 1.6 ns falling at tt, 2.3 and 2.4 ns at ss
    # (energy runs of 2026-12-17; half these widths gave 2.3 / 2.0 ns at tt):
    # the sharp point of the crossover, keyed by the least of the slews
    dict set table square driver         {stages 3 n nfet_lvt wn 1.68 p pfet_lvt wp 0.84 l 0.35 taper 3 in_slew 1e-9}
    # crossover: energy per cycle at T pclk f_min against the clock's 20-80 %
    # ramp at the pin (the driver through a series resistor R = ramp /
    # (ln 4 x the clock pin's characterised capacitance)); the sharp point
    # is the driver alone.  The crossover runs at every clock transition of
    # the char index (the slews above and limit dffpg_ramp_max, the largest;
    # the Liberty's power tables of a square-clocked flop are read from these
    # runs) and at the ramps listed here besides; each costs one transient
    # of the pattern in the energy session and one bench in its
    # re-simulation, so none is listed
    dict set table square ramps          {}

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
    # (three points above the flops' range for the highest capturing
    # frequency; inside it the index frequencies only: each sweep frequency
    # costs every flop one energy case and one re-simulation bench, and with
    # 1.5, 3 and 15 MHz besides, CI on 2 cores took 48 minutes, run of
    # 2026-12-18)
    dict set table sim f_sweep_extra           {7e6 10e6 20e6}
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
    # frequency (T sim f_sweep_extra and the frequencies of the sine index:
    # T pclk f_max, f_nominal, f_min, T char f_extra): a pattern of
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
    # leakage: PCLK held at its trough or peak (a square clock: low or high,
    # by an ideal DC level), D held; the mean power over `window` s after
    # `settle` s.  A square-clocked flop's clock comes from the driver of the
    # square block (T square driver) and is crossed over T square ramps there.  abs: the floor of the comparisons of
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
    # the floor of the comparison of a square-clocked flop's crossover part
    # added over the sharp point (J) with the re-simulation's: a difference
    # of two energies of one segment, each of which the two benches give
    # within about 0.6 % of the other (the session steps at T spice
    # steps_per_period, the re-simulation at resim_steps_per_period): up to
    # 0.037 fJ apart on totals near 6 fJ (dffpg_1 extracted, ss, 2026-12-17)
    dict set table energy added_abs    0.05e-15
    dict set table energy resim_steps_per_period 1000
    # ngspice options of the energy benches (both): the default time-step
    # control leaves the driver's energy of a toggling cycle 21 % under the
    # value a 0.1 ns step gives (1 MHz, tt, 2026-12-17); these leave it 2 %
    dict set table energy spice_options {reltol=1e-4 trtol=1}
    # the pieces each ramp of the energy session's D driver input is cut
    # into (flow/energy.tcl en_ramp_points: a time point at each cut)
    dict set table energy ramp_points 8

    # --- the DC test of the cells with no logic (project's choices) ---
    # tclsh flow/extract.tcl dc CELL CORNER: Magic extracts the placement
    # of the cell row's `dc` entry with the corner's extract style, every
    # label of the placed cells replaced by the entry's drive and probe
    # ports (two ports on one node are joined by a zero-ohm resistor, which
    # ngspice sets to 1e-12 ohm), C
    # only: Magic 8.3.629 crashes in `extresist all` on these placements as
    # on tap_1 alone (run of 2026-12-18), so the netlist holds no well or
    # rail resistance.  tclsh flow/sim.tcl CELL CORNER: ngspice `op` on that
    # netlist with the corner's models and temperature, VPWR at the
    # corner's VDD and VGND at 0 V applied at the drive ports only, each
    # probe pulled toward the other rail through `pull` ohm; PASS when every
    # probe's |V(probe) - V(its rail)| is at most `tol` x VDD.  A probe
    # fails when its path to its rail holds more than pull x tol / (1 - tol)
    # (about 1.01 kohm here) or is open.
    dict set table dc pull             100e3
    dict set table dc tol              0.01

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

    # --- the block (shift chains of flops, each on a clock of its own) ---
    dict set table block name                  pterf_chain
    dict set table block period                200e-9
    # each chain's data-in arrives half a period after its clock's rising
    # crossing, as from an upstream flop of the chain's kind: at a quarter,
    # the first dffdk_1's hold (about 60 ns at tt, 75 ns at ss on the 5 MHz
    # sine) failed in OpenSTA by 12 and 23 ns (sta run of 2026-12-17)
    dict set table block input_delay_frac      0.5
    dict set table block output_delay_frac     0.25
    dict set table block derate_early          0.95
    dict set table block derate_late           1.05
    dict set table block core_margin           {1.92 3.33}
    # the chains, one entry each (a new chain is an entry here): clock, data
    # and out are the chain's block ports (data -> first flop ... last flop
    # -> out; the clock port is one unbuffered forked net to every flop of
    # the chain); flops: instance name and cell of each flop in chain order,
    # all flop rows of one clocking.  The SDC gives each clock the block
    # period and the transition of its cells' clocking: sine, the sine's
    # 20-80 % transition at the period (pclk sine_slew_per_period); square,
    # the least of the square slews (the sharp square clock).  Every flop
    # has a row of its own; tap pitches per row (taps at both row ends)
    dict set table block chains {
        {clock PCLK data D_in out Q_out flops {ff0 pterf_1 ff1 pterf_1}}
        {clock CLK  data D_pg out Q_pg  flops {pg0 dffpg_1 pg1 dffpg_1}}
        {clock CLK_dk data D_dk out Q_dk flops {dk0 dffdk_1 dk1 dffdk_1}}
    }
    dict set table block tap_intervals         2
    # global placement target density; routing layers (bottom top); block pins (horizontal, vertical layer)
    dict set table block place_density         0.6
    dict set table block route_layers          {met1 met2}
    dict set table block pin_layers            {met1 met2}
    # VPWR/VGND: met1 rails joined by a met2 stripe pair over each tap column
    dict set table block pdn_stripe            {layer met2 width 0.48 spacing 0.48}
    # SDC: every chain's data-in transition and data-out load (project's choices)
    dict set table block input_slew            5e-9
    dict set table block output_load           2e-15

    # --- the kit's flop as a reference, never part of the library ---
    # flow/reference.tcl (make reference, build/reference/): the kit cell
    # extracted by the project's Magic flow from a copy of the kit's GDS
    # placed under build/reference, and run by the flops' benches; its
    # figures are reference rows of the comparison.  It is no `cell` row and
    # its corner is not in `corners`, so no Liberty, LEF, Verilog, block,
    # gate or test that iterates those sees it; no kit cell is copied into
    # cells/.
    # row: the kit cell and the bench keys of a flop row (ports in the kit's
    # .subckt order, which flow/reference.tcl checks against the kit's SPICE
    # library; kind `reference`, which no library step takes for a flop)
    dict set table reference row {cell sky130_fd_sc_hd__dfxtp_1 kind reference
        ports {CLK D VGND VNB VPB VPWR Q} clock CLK clocking square edge rising data D out Q
        title {the kit's positive-edge D flop, a reference only}}
    # corner: the tt corner's models, temperature, RC corner and Magic style
    # at the kit's supply (a corner row outside `corners`)
    dict set table corner kit [dict merge [dict remove [dict get $table corner tt] lib] {vdd 1.8}]
    dict set table reference corner kit
    # slew: the reference's sharp edges at its corner, the 20-80 %
    # transition of the clock's ideal square and of D's ramp in every bench
    # of the reference there (clock-to-Q, setup bisection, D-Q sweep, ideal
    # source, vmin search): near the edges the bench's clock driver (T
    # square driver) gives the kit's clock pin at 1.8 V (23 ps rising, 28 ps
    # falling).  The joulatch flops' sharp clock and D transition (the least
    # of T square slews and of T char dslews) are three times the kit flop's
    # clock-to-Q at 1.8 V and add to every timing: at 100 MHz its
    # clock-to-Q rises from 306 to 479 ps with that clock, its setup from
    # 71 to 229 ps (D rising) and from 120 to 513 ps (falling) with that D
    # (reference runs of 2026-12-17).  At the low corner the reference runs
    # the joulatch flops' transitions.
    dict set table reference slew             25e-12
    # the sub-volt corner at which the reference also runs (the joulatch flops' own)
    dict set table reference low_corner tt
    # f: the frequency run besides the joulatch sweep ones (energy, the
    # ideal source); the clock-to-Q, the setup bisection (D-Q delay at the
    # setup) and the clock pin's charge run there too: the char benches'
    # print steps (T spice steps_per_period, steps_per_period_arcs) are 20
    # and 5 ps there, and 2 and 0.5 ns at T pclk f_min, coarser than the
    # kit flop's 0.3 ns clock-to-Q at 1.8 V
    dict set table reference f                100e6
    # the print steps per period of the energy session's cases (en_sq_case)
    # and of the vmin search's runs at the reference corner: ngspice cuts
    # its step at every corner of the clock input's and D's sources and on
    # the edges that follow by its own error control, so at 1.8 V the 24
    # cycles cost their edges, not the print step.  50 gives the energies
    # and D-Q delays of 5000 (1 MHz) and of 2000 (100 MHz) steps within
    # 0.6 % and 1.5 ps, at two thirds of the time of T spice
    # steps_per_period, and the same least working supply (reference runs
    # of 2026-12-17)
    dict set table reference steps_per_period 50
    # the setup bisection's step count: T char setup_bracket at f (0.9
    # periods, 9 ns) closes to 9 ns / 2^12 = 2.2 ps, near the specification's
    # 2 ps arc floor (T char bisect_steps would leave 35 ps)
    dict set table reference bisect_steps     12
    # the minimum working supply's frequency (the vmin search of flow/sim.tcl
    # on T vmin step and floor, from the corner's VDD)
    dict set table reference vmin_f           [dict get $table pclk f_min]
    # the low corner's frequency grid (Hz, ascending): the highest that
    # captures is where the D-Q delay and the energy at that corner are
    # run; its least point must capture and its greatest must not, or the
    # answer is undecided and the step fails (the kit flop's clock-to-Q is
    # about 4 us at 0.5 V: 70 kHz captures, 100 kHz does not, reference run
    # of 2026-12-17)
    dict set table reference low_freqs        {20e3 50e3 70e3 100e3 200e3}

    # --- cells: one row each; a new cell needs its folder cells/NAME and a row
    # kind: flop | tap | fill.  ports in .subckt order.
    # flop rows: clock (the clock pin), clocking (sine: the power-clock of
    # the pclk block; square: the square clock of the square block), edge,
    # data, out, title (the datasheet's one-line description)
    # damage: the data of the damaged copies of tests/t_damage.tcl (each
    # kind runs on every cell whose row names its key, so a new cell's
    # cases come from its row alone); all found in the copy's own layout:
    #   spacing {LAYER ..}  li1 | met1: a box one grid step nearer than the
    #                       kit's spacing rule to the cell's own shapes of
    #                       that layer (Magic DRC and the KLayout deck fail;
    #                       at the rule both pass)
    #   contact NET         a node with a label NET (a pin or a plain label)
    #                       and exactly one contact: the cut is erased, both
    #                       layers stay (LVS fails)
    #   inputs {A B}        two input pins of the asymmetric cell whose port
    #                       labels change places in the layout (LVS fails);
    #                       also the two ports swapped on the .subckt line
    #                       (LVS fails on port order alone)
    #   inner NET           an inner node; the draw script puts a plain label
    #                       NET (not a port) on one of the node's wires, its
    #                       rectangle across the wire's whole width where
    #                       erasing that layer inside it splits the node into
    #                       two parts that each reach a device (LVS fails)
    #   wdev DEV            a device of the schematic netlist with one finger
    #                       and no parallel twin, whose W the draw script
    #                       reads from that netlist: drawn with W just past
    #                       (LVS fails on the property term) and just inside
    #                       (passes) the tolerance; its model names the
    #                       device whose W and L are scaled in the extracted
    #                       netlist (LVS alone fails past, passes inside)
    #   lefpin PIN          a signal pin whose LEF shape is moved off its
    #                       track crossing (check-lef and pin access fail)
    #   delay TABLE         the out pin's clock-arc table (cell_rise ..) halved
    #                       in the committed Liberty (check-lib fails)
    # alt: the other clock shape a sine-clocked flop is measured on in its
    # acceptance session (square: the bench's clock driver, at T pclk f_min);
    # its row's clocking must give the lower energy per cycle there (issue 7:
    # the Liberty on the lower-energy shape).  hold {NODE SEGMENT ..}: a
    # precharged inner node and the idle segment (idle0: D held 0, idle1:
    # D held 1) in which its keeper alone holds it high through the clock's
    # high half; at T pclk f_min it must stay above (1 - T char settle_frac)
    # x VDD (flow/energy.tcl en_alt, en_hold)
    dict set table cell pterf_1 {kind flop ports {D PCLK Q VPWR VGND VPB VNB} clock PCLK clocking sine edge rising data D out Q
        title {pterf, an energy-recovering dynamic buffer driving a cross-coupled NOR set/reset latch}
        damage {spacing {li1 met1} contact D inputs {D PCLK} inner xt wdev XO1N lefpin PCLK delay cell_rise}}
    dict set table cell dffpg_1 {kind flop ports {D CLK Q VPWR VGND VPB VNB} clock CLK clocking square edge rising data D out Q
        title {dffpg, the pass-gate master-slave flop with an internal clock inverter}
        damage {spacing {li1 met1} contact D inputs {D CLK} inner m1 wdev XO1N lefpin CLK delay cell_rise}}
    dict set table cell dffdk_1 {kind flop ports {D CLK Q VPWR VGND VPB VNB} clock CLK clocking sine edge rising data D out Q
        title {dffdk, a precharged sense stage with a weak keeper into the NOR latch of pterf}
        alt square hold {st idle0 sf idle1}
        damage {spacing {li1 met1} contact D inputs {D CLK} inner st wdev XO1N lefpin CLK delay cell_rise}}
    # dc: the DC test of a cell with no logic (the specification's "stated
    # DC or transient test" of such cells; its limit is `dc` above): the
    # placement `place` (cells abutted left to right from x = 0, each at its
    # own width), drive {VPWR {I LABEL} VGND {I LABEL}}: the rails are
    # driven at the label LABEL of the I-th placed cell (from 0), probes
    # {NAME {I LABEL RAIL} ..}: a port at the label LABEL of the I-th placed
    # cell that must sit at RAIL (VPWR or VGND).  tap_1 between two fills:
    # the fills' wells reach VPWR and VGND only through the tap's ties.
    # fill_1 with a tap on its left and a fill on its right, the rails
    # driven at the tap: the far fill's rails and wells reach them only
    # across fill_1.  Magic extracts the p-substrate (pwell and unpainted
    # ground) as one node, so a VNB probe reaches VGND through any p-tap
    # of the placement.
    dict set table cell tap_1   {kind tap  ports {VPWR VGND}
        dc {place {fill_1 tap_1 fill_1} drive {VPWR {1 VPWR} VGND {1 VGND}}
            probes {nwell_left {0 VPB VPWR} nwell_right {2 VPB VPWR} sub_left {0 VNB VGND} sub_right {2 VNB VGND}}}}
    dict set table cell fill_1  {kind fill ports {VPWR VGND VPB VNB}
        dc {place {tap_1 fill_1 fill_1} drive {VPWR {0 VPWR} VGND {0 VGND}}
            probes {vpwr_far {2 VPWR VPWR} vgnd_far {2 VGND VGND} nwell_far {2 VPB VPWR} sub_far {2 VNB VGND}}}}
}

proc T {args} {
    if {![dict exists $::joulatch::table {*}$args]} {
        error "template: no entry '[join $args { }]'"
    }
    return [dict get $::joulatch::table {*}$args]
}
proc Tcorner {c key} { return [dict get [T corner $c] $key] }
proc Troot {} { return $::joulatch::root }
