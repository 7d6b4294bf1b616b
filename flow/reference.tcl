#!/usr/bin/env tclsh
# The kit's flop as a reference row of the comparison, never part of the
# library (the joulatch specification, use case 1: the kit's
# sky130_fd_sc_hd__dfxtp_1 at 1.8 V "listed beside them as a reference
# only"):
#   tclsh flow/reference.tcl           (make reference) the whole step: writes
#       build/reference/CELL.dict and CELL.rpt, CELL the cell of the
#       template's `reference row`
#   tclsh flow/reference.tcl rerun     the arcs of 2. below alone (clock-to-Q,
#       setup bisection, pin charges at the reference corner and T reference
#       f) on the extracted netlist already in build/reference: prints
#       "REF-FIGURE key value" lines and writes no dict (the tests' damaged
#       copies of the bench run this)
#   tclsh flow/reference.tcl name | inputs   the cell's name; the kit files the
#       step reads (the Makefile's questions)
#
# What the whole step runs, in order.  Every bench is the flops' own: the
# procs of flow/extract.tcl, char.tcl, energy.tcl and sim.tcl, called with
# the reference's row and corners; nothing here writes a bench of its own.
#  1. extraction: the kit's GDS library copied to build/reference/; Magic
#     reads a copy of that in build/reference/ext/lvs and ext/CORNER (Magic
#     writes .ext files beside what it loads: nothing is written under
#     $PDK_ROOT) through flow/extract.tcl extract_main: the LVS netlist and
#     the netlist with R and C in the Magic style of the template's
#     `reference corner` (the tt corner's RC corner, nom), ports in the
#     row's order, which must be the .subckt order of the kit's SPICE
#     library; the device count must equal the kit SPICE's.
#  2. at the reference corner (the tt models and temperature at the kit's
#     1.8 V), in one interactive ngspice session on the char bench (its
#     PULSE clock VP, D source VD, the instance, the middle char load):
#     clock-to-Q (char.tcl ctq_block: D a quarter period early), setup rise
#     and fall (bis_block, T reference bisect_steps steps over T char
#     setup_bracket) and the pin charges (cap_block), all at T reference f,
#     the clock an ideal square and D a ramp, both of 20-80 % T reference
#     slew (the kit flop's sharp edges at 1.8 V: see the template).  The
#     clock's rising 50 % crossings must lie where sp_ref places them (two
#     print steps), else the run fails.
#  3. at the reference corner, the acceptance session of a square-clocked
#     flop (energy.tcl en_sq_deck, en_sq_cal, en_sq_case, en_sq_leak_case)
#     at every joulatch sweep frequency (en_freqs) and T reference f, print
#     steps T reference steps_per_period: the instance XE clocked by the
#     bench's CMOS driver (T square driver) gives the energy per cycle, idle
#     (D held 0, held 1) and active, each split into the driver's part (its
#     supply less the unloaded chain's) and VPWR's; the instance XI on an
#     ideal square of T reference slew runs the D-Q sweep in the same
#     transient (D at the setup of 2.) and, in runs of its own, the
#     ideal-source figure at T pclk f_min and at T reference f; leakage of
#     the four held states (clock low or high by an ideal level, D 0 or 1).
#  4. at the reference corner, in the session of 2., the minimum working
#     supply at T reference vmin_f: flow/sim.tcl's search (vmin_grid,
#     vmin_place_search, vmin_answer) on T vmin step and floor from 1.8 V,
#     with the least bisection count that closes the bracket on that grid,
#     each D edge T char d_lead periods before the clock's rising crossing
#     (the placement `trough`); a run passes when Q's bits equal the D bits
#     (there is no joulatch Verilog model of a kit cell; a D flop's Q after
#     crossing k is D's bit k) and Q took both edges.  The placement at a
#     datasheet setup is not searched (the reference has no datasheet).
#  5. at the template's `reference low_corner` (tt, 0.5 V), with the
#     joulatch flops' sharp clock and D transition there: the clock-to-Q
#     bench of 2. at every frequency of T reference low_freqs (one batch
#     session: a case that does not capture fails its .meas); at the highest
#     that captures (the least must capture, the greatest must not, and
#     every one below the answer must, else undecided), the clock-to-Q and
#     setup bisection of 2., and the energy case with the D-Q sweep of 3.
#     No leakage there (see ref_run).
#  6. the dict (units s, J, W, V, F, Hz; the area in um2) and a short
#     report, written into build/reference/stage_reference and moved into
#     build/reference only when every run, .meas and capture above went
#     through (stage_dir, stage_commit: flow/common.tcl); any failure prints
#     "GATE reference: FAIL", exits 1 and moves no dict.
# The reference's row is lent to the shared procs in this process only
# (ref_lend: they read a cell's ports, clock, data and out through the
# template's `cell` table); the template itself holds no such row, so no
# Liberty, LEF, Verilog, block or gate sees the kit cell.
#
# CPU (one ngspice thread throughout): 180 to 215 s of wall time on one
# core of this machine (make reference, five runs of 2026-12-17 beside
# other jobs: Magic 4 to 6 s, the arcs and the vmin search 17 to 22 s, the
# energy session 118 to 138 s, the low corner 44 to 52 s; the report prints
# each run's).  The
# kit's models take 5 s to load, so the step runs five sessions: 2 and 4 in
# one, 3, and at the low corner the grid, the arcs and the energy.  The
# arcs run at T reference f and not at T pclk f_min, whose print steps (2
# ns, 0.5 ns for the clock-to-Q) would be coarser than the flop's 0.3 ns
# clock-to-Q.  The energy and vmin runs at the reference corner step at T
# reference steps_per_period (20 ns points at 1 MHz): ngspice cuts its step
# at every corner of the clock input's and D's sources and by its
# truncation-error control on the edges that follow, so the edges are
# resolved where they are; against 5000 steps per period (1 MHz) and 2000
# (100 MHz) the energies agree within 0.6 % and the D-Q delays within 1.5
# ps (the template's comment of T reference steps_per_period).  Each energy
# case still costs about 10 s (24 cycles of a few hundred points on every
# edge of two instances, two clock chains and two D drivers).

set here [file dirname [file normalize [info script]]]
source [file join $here energy.tcl]
source [file join $here extract.tcl]

# --- the reference's row and files ----------------------------------------------
proc ref_cell {} { return [dict get [T reference row] cell] }
proc ref_corner {} { return [T reference corner] }
proc ref_dir {} { return [bdir reference] }
proc ref_kit_gds {} { return [file join [pdk_ref] [T pdk ref] gds [T pdk ref].gds] }
proc ref_kit_spice {} { return [file join [pdk_ref] [T pdk ref] spice [T pdk ref].spice] }
proc ref_netlist {} { return [file join [ref_dir] [ref_cell].pex_[ref_corner].spice] }
# the frequency key of the dicts (as en_freqs writes them)
proc ref_fkey {f} { return [format %.6g $f] }
# the sharp square clock's 20-80 % transition at CORNER: T reference slew at
# the reference corner, the joulatch flops' (sp_clk_slew's default) at
# another
proc ref_slew {cell corner f} {
    if {$corner eq [ref_corner]} { return [T reference slew] }
    return [sp_clk_slew $cell $f]
}
# D's 20-80 % transition at CORNER: T reference slew at the reference
# corner, the least of T char dslews (the joulatch flops') at another
proc ref_dslew {corner} {
    if {$corner eq [ref_corner]} { return [T reference slew] }
    return [least [T char dslews]]
}

# lend the reference's row to the shared procs of this process (see above);
# an error when the template makes it a library cell or its corner a
# library corner
proc ref_lend {} {
    set c [ref_cell]
    set row [T reference row]
    if {[dict exists $::joulatch::table cell $c]} { error "template: the reference $c is a `cell` row of the library" }
    if {[ref_corner] in [T corners]} { error "template: the reference corner [ref_corner] is one of `corners`" }
    if {[dict get $row kind] eq "flop"} { error "template: the reference row's kind is flop (a library kind)" }
    foreach k {ports clock clocking data out} { if {![dict exists $row $k]} { error "template: the reference row has no '$k'" } }
    if {[dict get $row clocking] ne "square"} { error "template: the reference row's clocking is not square" }
    dict set ::joulatch::table cell $c [dict remove $row cell]
}
# the ports of CELL's .subckt line in the SPICE library PATH (continuation
# lines joined); an error when the library holds no such subckt
proc ref_spice_ports {path cell} {
    set t [slurp $path]
    regsub -all {\n\+} $t " " t
    foreach l [split $t \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[string equal -nocase [lindex $w 0] .subckt] && [lindex $w 1] eq $cell} {
            return [lmap p [lrange $w 2 end] { if {[string first = $p] >= 0} continue; set p }]
        }
    }
    error "$path: no .subckt $cell"
}

# --- reducers (tested in tests/t_reference.tcl on unequal inputs) --------------
# the highest frequency of the grid that captured: PAIRS {f ok} in any
# order.  Returns {f ""}, or {"" reason} when undecided: the least
# frequency must capture, the greatest must not, and every frequency below
# the answer must capture (capture monotonic in frequency)
proc ref_highest_capture {pairs} {
    if {[llength $pairs] < 2} { return [list "" "fewer than two frequencies"] }
    set fs [lmap p $pairs {lindex $p 0}]
    set lo [least $fs]; set hi [greatest $fs]
    foreach p $pairs {
        lassign $p f ok
        if {$f == $lo && !$ok} { return [list "" "the least frequency [format %g $f] Hz does not capture"] }
        if {$f == $hi && $ok} { return [list "" "the greatest frequency [format %g $f] Hz captures: the limit lies above the grid"] }
    }
    set fc [highest_capture $pairs]
    foreach p $pairs {
        lassign $p f ok
        if {$f < $fc && !$ok} { return [list "" "not monotonic: [format %g $f] Hz does not capture, [format %g $fc] Hz does"] }
    }
    return [list $fc ""]
}

# a pin's capacitance: the greatest of its charge samples over VDD
proc ref_pin_cap {samples} { return [greatest $samples] }
# the greatest distance of the clock pin's crossings from their placement:
# OFFSETS signed (s)
proc ref_offset {offsets} { return [greatest [lmap x $offsets {expr {abs($x)}}]] }

# --- 1. extraction ---------------------------------------------------------------
# returns {lines bbox devices kit-md5}; an error on any failure
proc ref_extract {} {
    set cell [ref_cell]
    set bd [ref_dir]
    set kit [ref_kit_gds]
    if {![file isfile $kit]} { error "missing the kit's GDS library $kit" }
    set ks [ref_kit_spice]
    set kp [ref_spice_ports $ks $cell]
    if {$kp ne [cell_get $cell ports]} { error "the kit's .subckt $cell ports are {$kp}, the template's reference row {[cell_get $cell ports]}" }
    set kdev [llength [netlist_devices $ks $cell]]
    # the copy Magic reads (extract_main copies it again into each work folder)
    set copy [file join $bd [file tail $kit]]
    file copy -force $kit $copy
    lassign [extract_main $cell [list [ref_corner]] $copy reference] ok lines stage files bbox
    if {!$ok} { error "extraction failed (netlists left in $stage):\n[join $lines \n]" }
    set d [spice_read [file join $stage $cell.pex_[ref_corner].spice] $cell]
    if {[dict get $d devices] != $kdev} { error "the extracted $cell has [dict get $d devices] devices, the kit's SPICE $kdev" }
    stage_commit $stage $files
    lappend lines "kit: $kit (md5 [sp_md5 $kit]) copied to $copy; ports {$kp} as in $ks, $kdev devices there"
    return [list $lines $bbox [dict get $d devices] [sp_md5 $kit]]
}

# --- 2. the arcs at one frequency (clock-to-Q, setup bisection, pin charges) ----
# a capture bench's figures: {qbits captured rise fall rise_transition
# fall_transition}; an error when the clock's rising crossings are not where
# sp_ref places them
proc ref_ctq_read {res name corner f} {
    set vdd [Tcorner $corner vdd]
    set tol [expr {2.0/$f/[T spice steps_per_period_arcs]}]
    foreach k {1 2} {
        set tp [sp_get $res $name tp$k]
        if {abs($tp - [sp_ref $corner $f $k]) > $tol} {
            error "case $name: the clock's rising crossing $k at $tp s, the bench places it at [sp_ref $corner $f $k] s"
        }
    }
    set qb {}
    foreach k {0 1 2} { lappend qb [q_bit [sp_get $res $name qs$k] $vdd] }
    set out [dict create qbits [join $qb {}] captured [expr {$qb eq {0 1 0}}]]
    if {[dict get $out captured]} {
        dict set out rise [expr {[sp_get $res $name tq1] - [sp_get $res $name tp1]}]
        dict set out fall [expr {[sp_get $res $name tq2] - [sp_get $res $name tp2]}]
        dict set out rise_transition [expr {[sp_get $res $name r80] - [sp_get $res $name r20]}]
        dict set out fall_transition [expr {[sp_get $res $name f20] - [sp_get $res $name f80]}]
    }
    return $out
}
# One interactive ngspice session per corner (char.tcl rs_open: the kit's
# models load once) on the bench of char.tcl and of flow/sim.tcl's vmin
# search (the clock VP at the corner's sharp transition, D source VD, the
# instance, the middle char load CL on Q), in which the arcs, the capture
# grid and the vmin runs are sent by alter.  The session is ::vmin::sess,
# the one flow/sim.tcl vmin_point sends its runs to.  REF_IN runs BODY in
# the caller's frame with the session open, and closes it after (on an
# error too).  A failed .meas is an error there (rs_cmd); the capture grid,
# whose cases may not capture, runs in a batch session of its own
# (ref_batch, sp_run).
proc ref_bench {cell corner netlist f} {
    set deck [sp_header $corner $netlist "reference $cell $corner"]
    append deck [sp_clk_src $cell $corner $f [ref_slew $cell $corner $f]]
    append deck "VD D 0 pwl(0 0 1e-9 0)\n"
    append deck "[inst_line $cell]\nCL Q 0 [mid_of [lsort -real [T char loads]]]\n"
    return $deck
}
proc ref_batch {cell corner netlist f dir name cases} {
    return [sp_parse [sp_run $dir $name "[ref_bench $cell $corner $netlist $f].control\n${cases}echo \"@@END\"\n.endc\n.end\n"]]
}
proc ref_in {cell corner netlist f dir body} {
    set ::vmin::sess [rs_open $dir ref_$corner "[ref_bench $cell $corner $netlist $f].end\n"]
    set ok [catch {uplevel 1 $body} r opts]
    if {[catch {rs_close ::vmin::sess} err] && !$ok} { error $err }
    return -options $opts $r
}
# the cases CASES in the open session, parsed (sp_parse)
proc ref_cmd {cases} {
    return [sp_parse [join [rs_cmd ::vmin::sess $cases] \n]]
}
# the arcs at corner CORNER and frequency F (the sharp square clock) in the
# open session; WITHCAPS adds the pin charges.  Returns a dict: ctq {f slew
# load dslew rise fall rise_transition fall_transition}, setup {f rise fall
# rise_failing fall_failing steps}, pins {CLK cap D cap} (with WITHCAPS),
# seconds
proc ref_arcs {cell corner f withcaps} {
    set vdd [Tcorner $corner vdd]
    set sharp [ref_slew $cell $corner $f]
    set ds [ref_dslew $corner]
    set load [mid_of [lsort -real [T char loads]]]
    set steps [T reference bisect_steps]
    set c "alter cl = $load\n"
    append c [ctq_block ctq $cell $corner $f $sharp $load $ds]
    set bis {}
    foreach edge {rise fall} {
        lassign [bis_block setup_$edge $cell setup $edge $corner $f $sharp $ds $steps] b info
        append c "alter cl = $load\n$b"
        dict set bis $edge $info
    }
    if {$withcaps} { append c [cap_block caps $cell $corner $f $sharp $load $ds] }
    set t0 [clock milliseconds]
    set res [ref_cmd $c]
    set secs [expr {([clock milliseconds] - $t0)/1000.0}]
    set q [ref_ctq_read $res ctq $corner $f]
    if {![dict get $q captured]} { error "no capture at $corner [format %g $f] Hz (clock-to-Q case): Q [dict get $q qbits], D 010" }
    set out [dict create seconds $secs]
    dict set out ctq [dict merge [dict create f $f slew $sharp load $load dslew $ds] [dict remove $q qbits captured]]
    dict set out setup [dict create f $f dslew $ds load $load steps $steps]
    foreach edge {rise fall} {
        lassign [bis_read $res setup_$edge [dict get $bis $edge] $vdd $steps] p fl
        dict set out setup $edge $p
        dict set out setup ${edge}_failing $fl
    }
    if {$withcaps} {
        set cp {}
        foreach k {1 2 3 4} { lappend cp [expr {abs([sp_get $res caps qp$k])/$vdd}] }
        set cd {}
        foreach m {qdr qdf} { lappend cd [expr {abs([sp_get $res caps $m])/$vdd}] }
        dict set out pins [dict create [cell_get $cell clock] [ref_pin_cap $cp] [cell_get $cell data] [ref_pin_cap $cd]]
        dict set out pin_samples [dict create [cell_get $cell clock] $cp [cell_get $cell data] $cd]
    }
    return $out
}

# --- 3. the acceptance session of a square-clocked flop -------------------------
# the char dict the energy procs read (en_sweep_case, en_sq_case): the sharp
# clock's and D's transitions as the one index point, the setup there from
# ARCS, the char loads
proc ref_char_dict {cell corner arcs} {
    set s [dict get $arcs ctq slew]
    return [dict create cell $cell corner $corner index_slew [list $s] index_dslew [list [dict get $arcs ctq dslew]] \
        index_load [lsort -real [T char loads]] \
        setup [dict create rise [list [list [dict get $arcs setup rise]]] fall [list [list [dict get $arcs setup fall]]]]]
}
# the session at CORNER: XE (the driver) and the D-Q sweep on XI at every
# frequency of FREQS; the ideal source on XI at each {f slew} of IDEAL;
# leakage when LEAK.  Returns a dict: freqs energy dq ideal ideal_slew
# leakage leak_worst offset seconds.  An error when a run, a .meas or a
# capture fails.
proc ref_energy {cell corner netlist d freqs ideal leak dir {steps ""}} {
    set vdd [Tcorner $corner vdd]
    set deck [en_sq_deck $cell $corner $netlist $d]
    append deck [en_sq_cal cal0 $corner 0 1e-3]
    set sw {}
    foreach fs $freqs {
        set info [lindex [en_sweep_case "dq$fs" $corner $d $fs [lindex [dict get $d index_slew] 0]] 1]
        dict set sw $fs $info
        append deck [en_sq_case "e$fs" $cell $corner $fs 0 1e-3 [list sweep "dq$fs" $info] $d $steps]
    }
    foreach {fi sl} $ideal {
        append deck [en_sq_case "ideal$fi" $cell $corner $fi "" 0 [list energy "i$fi" [list square $sl]] $d $steps]
    }
    if {$leak} {
        foreach level {trough peak} { foreach bit {0 1} { append deck [en_sq_leak_case "leak_${level}_$bit" $corner $level $bit] } }
    }
    append deck "echo \"@@END\"\n.endc\n.end\n"
    set t0 [clock milliseconds]
    set res [sp_parse [sp_run $dir energy_$corner $deck]]
    set secs [expr {([clock milliseconds] - $t0)/1000.0}]
    set pbits [join [dict get [en_pattern] bits] {}]
    set out [dict create freqs $freqs seconds $secs energy {} dq {} ideal {} ideal_slew {}]
    set offs {}
    foreach fs $freqs {
        set e [en_read $res "e$fs" $corner "" {clock_supply pk clock_unloaded pk0}]
        set e [dict merge $e [en_sq_pin $res "e$fs" $corner $fs]]
        if {![dict get $e follows]} { error "$corner [format %g $fs] Hz: Q of XE (the driver's clock) did not follow D: Q [dict get $e qbits], D $pbits" }
        lappend offs [dict get $e offset_rise] [dict get $e offset_fall]
        dict set out energy $fs $e
        set s [dict get $sw $fs]
        set qb {}
        foreach k {0 1 2} { lappend qb [q_bit [sp_get $res "dq$fs" q$k] $vdd] }
        if {$qb ne {0 1 0}} { error "$corner [format %g $fs] Hz: the D-Q sweep (XI, D at the setup) did not capture: Q [join $qb {}], D 010" }
        dict set out dq $fs [list [expr {[sp_get $res "dq$fs" tqr] - [dict get $s t1]}] [expr {[sp_get $res "dq$fs" tqf] - [dict get $s t2]}]]
    }
    dict set out offset [ref_offset $offs]
    foreach {fi sl} $ideal {
        set e [en_read $res "i$fi" $corner i]
        if {![dict get $e follows]} { error "$corner [format %g $fi] Hz: Q of XI on the ideal source did not follow D: Q [dict get $e qbits], D $pbits" }
        dict set out ideal $fi $e
        dict set out ideal_slew $fi $sl
    }
    if {$leak} {
        set win [T energy leak_window]
        set lk {}
        foreach level {trough peak} {
            foreach bit {0 1} {
                set nm "leak_${level}_$bit"
                set pc [expr {[sp_get $res $nm pc]/$win}]; set pv [expr {[sp_get $res $nm pv]/$win}]
                set q [q_bit [sp_get $res $nm qend] $vdd]
                if {$q ne $bit} { error "$corner leakage, clock [expr {$level eq {peak} ? {high} : {low}}], D=$bit: Q is $q" }
                dict set lk $level $bit [dict create pclk $pc vpwr $pv total [expr {$pc + $pv}] q $q vclk [sp_get $res $nm vclk]]
            }
        }
        dict set out leakage $lk
        dict set out leak_worst [en_leak_worst $lk]
    }
    return $out
}

# --- 4. the minimum working supply ------------------------------------------------
# the search of flow/sim.tcl at CORNER and frequency F in the open session
# (ref_in), D edges T char d_lead periods before the clock's crossings, the
# runs at T reference steps_per_period.  Returns a dict: f least below steps
# grid runs lines seconds; an error when undecided
proc ref_vmin {cell corner f} {
    set grid [vmin_grid [T vmin floor] [Tcorner $corner vdd] [T vmin step]]
    # the least bisection count that closes the bracket on this grid
    set steps [expr {int(ceil(log([llength $grid] - 1)/log(2.0) - 1e-9))}]
    set ds [ref_dslew $corner]
    set sl [ref_slew $cell $corner $f]
    set ::vmin::ctx [dict create corner $corner cell $cell dslew $ds slew $sl steps [T reference steps_per_period] \
        place [dict create trough [dict create $f [dict create lead [expr {[T char d_lead]/$f}] icarus [T sim bits]]]]]
    set ::vmin::nrun 0
    array unset ::vmin::rows
    set t0 [clock milliseconds]
    if {[catch {vmin_place_search trough [list $f] $grid $steps} ans]} {
        error "ngspice session [dict get $::vmin::sess sp], run [expr {$::vmin::nrun + 1}]: $ans"
    }
    set secs [expr {([clock milliseconds] - $t0)/1000.0}]
    set a [dict get $ans $f answer]
    if {[dict get $a why] ne ""} { error "minimum working supply at [vmin_mhz $f] undecided: [dict get $a why]" }
    return [dict create f $f placement trough lead [expr {[T char d_lead]/$f}] least [dict get $a least] below [dict get $a below] \
        steps $steps grid [list [lindex $grid 0] [lindex $grid end] [T vmin step]] runs [dict get $ans $f runs] \
        lines $::vmin::rows(trough,$f) seconds $secs slew $sl dslew $ds load [mid_of [lsort -real [T char loads]]]]
}

# --- 5. the low corner: captures over the grid ------------------------------------
# the clock-to-Q bench at each frequency of T reference low_freqs, one batch
# session in DIR (a case that does not capture fails its .meas of Q)
proc ref_low_grid {cell corner netlist dir} {
    set fs [T reference low_freqs]
    set sharp [ref_slew $cell $corner [lindex $fs 0]]
    set ds [ref_dslew $corner]
    set load [mid_of [lsort -real [T char loads]]]
    set c "alter cl = $load\n"
    foreach f $fs { append c [ctq_block "ctq[ref_fkey $f]" $cell $corner $f $sharp $load $ds] }
    set t0 [clock milliseconds]
    set res [ref_batch $cell $corner $netlist [lindex $fs 0] $dir grid_$corner $c]
    set secs [expr {([clock milliseconds] - $t0)/1000.0}]
    set pairs {}; set cap {}
    foreach f $fs {
        set q [ref_ctq_read $res "ctq[ref_fkey $f]" $corner $f]
        lappend pairs [list $f [dict get $q captured]]
        dict set cap [ref_fkey $f] $q
    }
    lassign [ref_highest_capture $pairs] fc why
    if {$fc eq ""} { error "$corner: the highest capturing frequency of T reference low_freqs {$fs} is undecided: $why" }
    return [dict create freqs $fs captures $cap f_capture $fc slew $sharp load $load dslew $ds seconds $secs]
}

# --- the runs ---------------------------------------------------------------------
# the arcs at the reference corner and T reference f alone (rerun): clock-to-Q,
# setup rise and fall, pin charges
proc ref_rerun {} {
    ref_lend
    set cell [ref_cell]
    set k [ref_corner]
    set f [ref_fkey [T reference f]]
    set netlist [ref_netlist]
    sp_check_netlist $netlist $cell
    ref_in $cell $k $netlist $f [file join [ref_dir] run_rerun_$k] { set arcs [ref_arcs $cell $k $f 1] }
    return [list $netlist $arcs]
}
proc ref_run {} {
    set t00 [clock milliseconds]
    ref_lend
    set cell [ref_cell]
    set bd [ref_dir]
    set k [ref_corner]
    set lk [T reference low_corner]
    set f [ref_fkey [T reference f]]
    set secs {}
    # 1. extraction
    set t0 [clock milliseconds]
    lassign [ref_extract] xlines bbox ndev kmd5
    dict set secs extract [expr {([clock milliseconds] - $t0)/1000.0}]
    set netlist [ref_netlist]
    sp_check_netlist $netlist $cell
    set md5 [sp_md5 $netlist]
    # 2. the arcs at T reference f and 4. the minimum working supply, one session
    set t0 [clock milliseconds]
    ref_in $cell $k $netlist $f [file join $bd run_$k] {
        set arcs [ref_arcs $cell $k $f 1]
        set vm [ref_vmin $cell $k [T reference vmin_f]]
    }
    dict set secs arcs_vmin [expr {([clock milliseconds] - $t0)/1000.0}]
    set d [ref_char_dict $cell $k $arcs]
    # 3. energy at the sweep frequencies and T reference f
    set freqs [en_freqs $d]
    if {$f ni $freqs} { lappend freqs $f }
    set freqs [lsort -real $freqs]
    set fmin [ref_fkey [T pclk f_min]]
    set ideal [list $fmin [ref_slew $cell $k $fmin] $f [ref_slew $cell $k $f]]
    set en [ref_energy $cell $k $netlist $d $freqs $ideal 1 [file join $bd run_energy_$k] [T reference steps_per_period]]
    dict set secs energy [dict get $en seconds]
    # 5. the low corner: the capture grid, the arcs at its answer, the
    # energy session there
    set t0 [clock milliseconds]
    set g [ref_low_grid $cell $lk $netlist [file join $bd run_grid_$lk]]
    set fc [ref_fkey [dict get $g f_capture]]
    ref_in $cell $lk $netlist $fc [file join $bd run_$lk] { set larcs [ref_arcs $cell $lk $fc 0] }
    set ld [ref_char_dict $cell $lk $larcs]
    # no leakage here: the leakage bench holds the clock low after one high
    # pulse of half a period of T pclk f_min, shorter than the kit flop's
    # clock-to-Q at the low corner (microseconds), so Q would not take D
    set len [ref_energy $cell $lk $netlist $ld [list $fc] {} 0 [file join $bd run_energy_$lk]]
    dict set secs low [expr {([clock milliseconds] - $t0)/1000.0}]
    dict set secs total [expr {([clock milliseconds] - $t00)/1000.0}]
    # the dict
    lassign $bbox x1 y1 x2 y2
    set r [dict create cell $cell kind reference title [cell_get $cell title] \
        area_um2 [format %.4f [expr {($x2 - $x1)*($y2 - $y1)}]] bbox $bbox devices $ndev \
        kit [dict create gds [ref_kit_gds] md5 $kmd5 spice [ref_kit_spice]] \
        netlist [dict create file [file tail $netlist] md5 $md5] \
        corners [list $k $lk] load [T energy load] pattern [T energy cycles]]
    set at [dict create]
    dict set at $k [ref_corner_dict $k $arcs $en]
    dict set at $k vmin [dict remove $vm lines seconds]
    dict set at $k pins [dict get $arcs pins]
    dict set at $lk [ref_corner_dict $lk $larcs $len]
    dict set at $lk grid [dict remove $g seconds]
    dict set at $lk f_capture $fc
    dict set r at $at
    dict set r run [dict create command "tclsh flow/reference.tcl" date [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%SZ -gmt 1] seconds $secs]
    dict set r method [ref_method]
    set rpt [ref_report $r $xlines $vm]
    return [list $r $rpt]
}
# the reference step's verdict on D, its dict as written: every key
# flow/compare.tcl reads (cmp_reference) and, at each corner, clock-to-Q
# and setup of both edges and the active and idle energy at each frequency
# run, each a finite number (clock-to-Q and energies above zero); returns
# {ok lines}, a line per miss and one with the count of figures read
proc ref_verdict {d} {
    set miss {}; set n 0
    if {[catch {dict size $d}]} { return [list 0 [list "MISS: the dict written is not a Tcl dict"]] }
    foreach k {cell area_um2 devices at run netlist} { if {![dict exists $d $k]} { lappend miss "no key '$k'" } }
    if {[dict exists $d cell] && [dict get $d cell] ne [ref_cell]} { lappend miss "cell [dict get $d cell], not [ref_cell]" }
    set fig {apply {{d path pos} {
        if {![dict exists $d {*}$path]} { return "no '[join $path { }]'" }
        set x [dict get $d {*}$path]
        if {![string is double -strict $x] || $x != $x || abs($x) == Inf} { return "'[join $path { }]' = '$x' is not a finite number" }
        if {$pos && $x <= 0} { return "'[join $path { }]' = $x is not above zero" }
        return ""
    }}}
    foreach c [list [T reference corner] [T reference low_corner]] {
        foreach k {vdd temp ctq setup energy dq freqs} { if {![dict exists $d at $c $k]} { lappend miss "no 'at $c $k'" } }
        foreach e {rise fall} {
            foreach {k pos} {ctq 1 setup 0} {
                set m [{*}$fig $d [list at $c $k $e] $pos]; incr n
                if {$m ne ""} { lappend miss $m }
            }
        }
        if {![dict exists $d at $c energy]} continue
        foreach f [dict keys [dict get $d at $c energy]] {
            foreach seg {idle0 toggle} {
                set m [{*}$fig $d [list at $c energy $f $seg total] 1]; incr n
                if {$m ne ""} { lappend miss $m }
            }
        }
    }
    set lines [lmap m $miss { string cat "MISS: " $m }]
    lappend lines "verdict: $n figures of the dict as written read back, [llength $miss] missing or not a number"
    return [list [expr {![llength $miss]}] $lines]
}
proc ref_corner_dict {k arcs en} {
    set out [dict create corner $k vdd [Tcorner $k vdd] temp [Tcorner $k temp] rc [Tcorner $k rc] \
        freqs [dict get $en freqs] ctq [dict get $arcs ctq] setup [dict get $arcs setup] \
        energy [dict get $en energy] dq [dict get $en dq] pin_offset [dict get $en offset]]
    if {[dict size [dict get $en ideal]]} { dict set out ideal [dict get $en ideal]; dict set out ideal_slew [dict get $en ideal_slew] }
    if {[dict exists $en leakage]} { dict set out leakage [dict get $en leakage]; dict set out leak_worst [dict get $en leak_worst] }
    return $out
}
proc ref_method {} {
    return [dict create \
        extraction "flow/extract.tcl extract_main on a copy of the kit's GDS library under build/reference (Magic `gds read`, ports ordered by `readspice` of the row's .subckt line), the Magic style of the reference corner, extresist R and C" \
        arcs "flow/char.tcl ctq_block, bis_block (setup, T reference bisect_steps steps over T char setup_bracket), cap_block at T reference f (reference corner) or at the highest capturing frequency (low corner), one interactive ngspice session; the clock an ideal square and D a ramp of 20-80 % T reference slew at the reference corner, the joulatch flops' (the least of T square slews, of T char dslews) at the low corner; the middle char load" \
        energy "flow/energy.tcl en_sq_deck / en_sq_cal / en_sq_case / en_sq_leak_case: XE clocked by the bench's driver (T square driver), pclk = the driver's supply less the unloaded chain's, vpwr = the flop's VPWR; dq on XI with D at the setup of the arcs (D 50 % to Q 50 %); ideal: XI on an ideal square of transition ideal_slew, the source's integral with returned charge counted; leakage: XI, clock low (trough) or high (peak) by an ideal level; print steps T reference steps_per_period at the reference corner, T spice steps_per_period at the low corner" \
        vmin "flow/sim.tcl vmin_place_search, placement trough (each D edge T char d_lead periods before the clock's rising crossing), at T reference vmin_f on T vmin step and floor, print steps T reference steps_per_period; expected Q bits: the D bits" \
        low "the clock-to-Q bench at each frequency of T reference low_freqs (D a quarter period early); at the highest that captures, the arcs and the energy session there"]
}
# fJ; a time in ps below 1 ns, in ns below 1 us, else in us
proc ref_fj {x} { return [format %.4g [expr {$x/1e-15}]] }
proc ref_ps {x} {
    if {abs($x) < 1e-9} { return "[format %.4g [expr {$x/1e-12}]] ps" }
    if {abs($x) < 1e-6} { return "[format %.4g [expr {$x/1e-9}]] ns" }
    return "[format %.4g [expr {$x/1e-6}]] us"
}
proc ref_report {r xlines vm} {
    set cell [dict get $r cell]
    set rpt [list "reference $cell (tclsh flow/reference.tcl), [dict get $r run date]; never part of the library" {*}$xlines]
    lappend rpt "area [dict get $r area_um2] um2 (boundary [dict get $r bbox] um), [dict get $r devices] devices; netlist [dict get $r netlist file] (md5 [dict get $r netlist md5])"
    foreach k [dict get $r corners] {
        set a [dict get $r at $k]
        lappend rpt "" "corner $k ([dict get $a vdd] V, [dict get $a temp] C, RC [dict get $a rc]):"
        set q [dict get $a ctq]
        lappend rpt "  clock-to-Q at [format %g [dict get $q f]] Hz (an ideal square, 20-80 % [ref_ps [dict get $q slew]]; D 20-80 % [ref_ps [dict get $q dslew]], a quarter period early; load [format %g [expr {[dict get $q load]/1e-15}]] fF): rise [ref_ps [dict get $q rise]], fall [ref_ps [dict get $q fall]]; Q 20-80 % [ref_ps [dict get $q rise_transition]] / [ref_ps [dict get $q fall_transition]]"
        set s [dict get $a setup]
        lappend rpt "  setup (bisection, [dict get $s steps] steps, D 50 % to the clock's 50 %): rise [ref_ps [dict get $s rise]] (fails at [ref_ps [dict get $s rise_failing]]), fall [ref_ps [dict get $s fall]] (fails at [ref_ps [dict get $s fall_failing]])"
        if {[dict exists $a pins]} {
            lappend rpt "  pin charge over VDD (the greatest of the cycles): [join [lmap {p c} [dict get $a pins] {format "%s %.4g fF" $p [expr {$c/1e-15}]}] {, }]"
        }
        if {[dict exists $a grid]} {
            set l {}
            dict for {fk q} [dict get $a grid captures] {
                lappend l "[format %g $fk] Hz [expr {[dict get $q captured] ? "captures (clock-to-Q [ref_ps [dict get $q rise]] / [ref_ps [dict get $q fall]])" : "does not capture (Q [dict get $q qbits], D 010)"}]"
            }
            lappend rpt "  capture grid (the clock-to-Q bench, D a quarter period early): [join $l {; }]" "  highest frequency of the grid that captures: [format %g [dict get $a f_capture]] Hz"
        }
        lappend rpt "  energy per cycle on XE (the clock from the bench's driver; fJ; clock = the driver's part, VPWR = the flop's supply) and D-Q delay on XI (D at the setup above):"
        lappend rpt [format "    %-9s %-11s %-11s %-8s %-8s %-8s %-9s %-9s %-10s %-9s" f_Hz DQ_rise DQ_fall idle_D0 idle_D1 active act_clock act_VPWR idle_clock idle_VPWR]
        foreach fs [dict get $a freqs] {
            set e [dict get $a energy $fs]
            lassign [dict get $a dq $fs] dr df
            lappend rpt [format "    %-9s %-11s %-11s %-8s %-8s %-8s %-9s %-9s %-10s %-9s" $fs [ref_ps $dr] [ref_ps $df] \
                [ref_fj [dict get $e idle0 total]] [ref_fj [dict get $e idle1 total]] [ref_fj [dict get $e toggle total]] \
                [ref_fj [dict get $e toggle pclk]] [ref_fj [dict get $e toggle vpwr]] \
                [ref_fj [expr {0.5*([dict get $e idle0 pclk] + [dict get $e idle1 pclk])}]] [ref_fj [expr {0.5*([dict get $e idle0 vpwr] + [dict get $e idle1 vpwr])}]]]
        }
        set e0 [dict get $a energy [lindex [dict get $a freqs] 0]]
        lappend rpt "    (the clock's 20-80 % at the pin [ref_ps [dict get $e0 ramp_rise]] rising, [ref_ps [dict get $e0 ramp_fall]] falling; its 50 % crossings within [ref_ps [dict get $a pin_offset]] of their placement)"
        if {[dict exists $a ideal]} {
            dict for {fi e} [dict get $a ideal] {
                lappend rpt "  ideal source at [format %g $fi] Hz (XI on an ideal square of 20-80 % [ref_ps [dict get $a ideal_slew $fi]], its integral with returned charge counted): idle D0 [ref_fj [dict get $e idle0 total]], D1 [ref_fj [dict get $e idle1 total]], active [ref_fj [dict get $e toggle total]] fJ (source [ref_fj [dict get $e toggle pclk]], VPWR [ref_fj [dict get $e toggle vpwr]])"
            }
        }
        if {[dict exists $a leakage]} {
            set l {}
            foreach lv {trough peak} { foreach b {0 1} { lappend l "clock [expr {$lv eq {trough} ? {low} : {high}}] D=$b [format %.4g [expr {[dict get $a leakage $lv $b total]/1e-9}]]" } }
            lappend rpt "  leakage (nW): [join $l {, }]; greatest [format %.4g [expr {[dict get $a leak_worst]/1e-9}]]"
        }
        if {[dict exists $a vmin]} {
            set v [dict get $a vmin]
            lappend rpt "  least working supply at [vmin_mhz [dict get $v f]] (D a quarter period before the clock's rising crossing; grid [lindex [dict get $v grid] 0] .. [lindex [dict get $v grid] 1] V by [lindex [dict get $v grid] 2] V, [dict get $v steps] bisection steps): [dict get $v least] V ([dict get $v below] V fails); runs:"
            lappend rpt [format "    %-4s %-7s %-14s %-6s %-11s %s" run V Q equal both_edges verdict] {*}[lmap l [dict get $vm lines] {string cat "  " $l}]
        }
    }
    set s [dict get $r run seconds]
    lappend rpt "" "wall time (s): extraction [dict get $s extract], arcs and vmin [dict get $s arcs_vmin], energy [dict get $s energy], low corner [dict get $s low]; total [dict get $s total]"
    lappend rpt "not run: hold, the crossover under slow ramps, the sine clock, the re-simulations of the joulatch flops' gates, the minimum supply with D at a setup, the leakage at the low corner (the leakage bench's one clock pulse, half a period of T pclk f_min, is shorter than the kit flop's clock-to-Q there); nothing of the reference is written to the library's Liberty, LEF, Verilog or block"
    return $rpt
}

# --- main ---------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        name { puts [ref_cell]; exit 0 }
        inputs { puts "[ref_kit_gds] [ref_kit_spice]"; exit 0 }
        rerun {
            gate reference-rerun {
                lassign [ref_rerun] netlist arcs
                set lines [list "netlist $netlist (md5 [sp_md5 $netlist]); corner [ref_corner], [format %g [T reference f]] Hz; arcs only (no dict written)"]
                foreach e {rise fall} {
                    lappend lines "REF-FIGURE ctq_$e [dict get $arcs ctq $e]" "REF-FIGURE setup_$e [dict get $arcs setup $e]"
                }
                lappend lines "REF-FIGURE cpin [dict get $arcs pins [dict get [T reference row] clock]]"
                lappend lines "ngspice [dict get $arcs seconds] s"
                gate_end reference-rerun 1 $lines
            }
        }
        "" {
            gate reference {
                lassign [ref_run] r rpt
                set cell [ref_cell]
                set stage [stage_dir reference reference]
                spit_dict [file join $stage $cell.dict] $r
                # the verdict: the dict as written, read back, holds every
                # figure the comparison reads (ref_verdict)
                lassign [ref_verdict [slurp [file join $stage $cell.dict]]] ok vlines
                set rpt [concat $rpt $vlines]
                spit [file join $stage $cell.rpt] "[join $rpt \n]\nGATE reference: [expr {$ok ? {PASS} : {FAIL}}]\n"
                # a failing verdict leaves nothing in build/reference
                if {!$ok} { gate_end reference 0 $rpt }
                set moved [stage_commit $stage [list $cell.rpt $cell.dict]]
                gate_end reference $ok [concat $rpt [list "wrote [join $moved {, }]"]]
            }
        }
        default { puts "usage: tclsh flow/reference.tcl ?rerun|name|inputs?"; puts "GATE reference: FAIL"; exit 1 }
    }
}
