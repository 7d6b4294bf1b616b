# The routed block (T block name): the template's shift chains (`block
# chains`: per chain a clock port, a data-in and a data-out port and its
# flops in order, data -> first flop ... last flop -> out), each chain's
# clock one unbuffered forked net to its flops, with tap_1 and fill_1,
# placed and routed by OpenROAD on the project's own site and tracks.
#
#   tclsh flow/block.tcl ?BLOCK? ?STAGE?
#
# BLOCK must be the template's block name.  STAGE is `all` (the default) or
# one of the stages below, run on the outputs already in build/BLOCK:
#   plan     plan.tcl (the chains as checked, rows, tap sites, die and core)
#            and site.lef, from the template and the cells' LEF sizes
#            (build/CELL/CELL.lef): one row per flop of every chain, each row
#            `block tap_intervals` tap pitches long with a tap at both ends
#            and every tap pitch (centre to centre)
#   netlist  BLOCK.v: the Tcl-written structural netlist; every cell of the
#            table is instanced (the chains' flops, the taps, and one fill
#            cell for each site the flops and taps leave free)
#   sdc      BLOCK.sdc from the template's block section, in the Liberty's
#            units: per chain its clock at the block period with the
#            transition of its cells' clocking (sine: T pclk
#            sine_slew_per_period x period; square: the least of T square
#            slews), input and output delays, input transition and load on
#            its data ports; the derates
#   pnr      OpenROAD (flow/openroad/pnr.tcl): floorplan, tracks, taps fixed
#            at the plan's sites, met1 rails and met2 stripes (pdngen), pins,
#            global and detailed placement of the flops, the netlist's fill
#            cells into the free sites, global and detailed routing; writes
#            BLOCK.def, BLOCK.routed.v, drt.rpt and BLOCK_CORNER.spef (OpenRCX
#            with the rules of the corner's paired RC corner)
#   check    the gate's checks: the detailed router's report drt.rpt (and its
#            last 'Number of violations' line in pnr.log, which must agree);
#            OpenROAD (flow/openroad/check.tcl) re-reads the routed DEF and
#            runs its own DRC over the die (check_drc.rpt), check_placement
#            and a count of unrouted signal nets; the DEF's components: every
#            cell of the table placed, taps at both ends of every row and no
#            farther apart than the tap pitch
#   gds      Magic: `def read` of the routed DEF over the cells' .mag views
#            (after `lef read` of the kit's tech LEF) -> BLOCK.mag, BLOCK.gds
#   spice    BLOCK.spice: the LVS netlist, a subckt of the routed netlist
#            (VPB on VPWR, VNB on VGND) with the cells' xschem netlists
#            build/CELL/CELL.spice included
#   extract  flow/magic/extract.tcl (lvs mode) on a copy of BLOCK.mag ->
#            BLOCK.lvs.spice, whose ports must be the netlist's, in order
# The gate `block` fails when a stage cannot run (a missing file or tool, a
# tool that stops early, a chain entry that is not well formed) or when a
# check of the check stage misses; the routing limit is the specification's
# zero DRC errors (T limit drc_errors).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set B [T block name]
set stage all
if {[llength $argv] >= 1} { set want [lindex $argv 0] }
if {[llength $argv] >= 2} { set stage [lindex $argv 1] }
set stages {plan netlist sdc pnr check gds spice extract}
set t_start [clock milliseconds]
set measured {}
proc say {line} { lappend ::measured $line; puts "  $line"; flush stdout }

# --- helpers --------------------------------------------------------------

# SIZE of a macro in a LEF file: {w h}
proc lef_size {lef cell} {
    set t [slurp $lef]
    if {![regexp "MACRO\\s+$cell\\s.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $t -> w h]} {
        error "$lef: no SIZE for MACRO $cell"
    }
    return [list $w $h]
}
# integer count of a length in units of q (error when it is not a whole number)
proc units {len q what} {
    set n [expr {round($len/$q)}]
    if {abs($n*$q - $len) > 1e-6} { error "$what: $len is not a multiple of $q" }
    return $n
}
proc cell_lef {c} { return [file join [Troot] build $c $c.lef] }
proc kind_cells {kind} {
    set out {}
    foreach c [cells] { if {[cell_get $c kind] eq $kind} { lappend out $c } }
    if {![llength $out]} { error "the template's cell table has no cell of kind $kind" }
    return $out
}
# the template's chains (T block chains), checked: a list of dicts with the
# entry's keys (clock data out flops) and clocking (the clocking of its
# cells) and cells (its flops' cells in chain order).  Every flop is a flop
# row of the cell table, one clocking (sine or square) per chain; ports,
# rails and instance names are each named once.
proc block_chains {} {
    set out {}
    set names [list [T rail top] [T rail bottom]]
    set insts {}
    set chains [T block chains]
    if {![llength $chains]} { error "block chains: the template names no chain" }
    foreach ch $chains {
        if {[llength $ch] % 2 || [lsort [dict keys $ch]] ne {clock data flops out}} {
            error "block chains: an entry is not {clock P data P out P flops {INST CELL ...}}: $ch"
        }
        set flops [dict get $ch flops]
        if {![llength $flops] || [llength $flops] % 2} {
            error "block chains: flops {$flops} of clock [dict get $ch clock] are not instance-cell pairs"
        }
        foreach p [list [dict get $ch clock] [dict get $ch data] [dict get $ch out]] {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $p]} { error "block chains: port '$p' is not a plain name" }
            if {$p in $names} { error "block chains: port $p is named twice" }
            lappend names $p
        }
        set clocking ""
        set cells {}
        foreach {inst c} $flops {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $inst]} { error "block chains: instance '$inst' is not a plain name" }
            if {$inst in $insts} { error "block chains: instance $inst is named twice" }
            lappend insts $inst
            if {![dict exists $::joulatch::table cell $c] || [cell_get $c kind] ne "flop"} {
                error "block chains: $inst: $c is not a flop of the cell table"
            }
            set k [cell_get $c clocking]
            if {$k ni {sine square}} { error "block chains: $c has clocking '$k' (sine or square)" }
            if {$clocking eq ""} {
                set clocking $k
            } elseif {$k ne $clocking} {
                error "block chains: $inst ($c, $k) on the $clocking clock [dict get $ch clock]"
            }
            lappend cells $c
        }
        dict set ch clocking $clocking
        dict set ch cells $cells
        lappend out $ch
    }
    return $out
}
# the block's ports, in the LVS netlists' order: each chain's data, clock
# and out, then the rails
proc block_ports {plan} {
    set ports {}
    foreach ch [dict get $plan chains] {
        lappend ports [dict get $ch data] [dict get $ch clock] [dict get $ch out]
    }
    return [concat $ports [list [T rail top] [T rail bottom]]]
}
proc fmt {v} { return [format %.4f $v] }
proc tech_lef {} {
    return [file join [pdk_ref] [T pdk ref] techlef [T pdk ref]__nom.tlef]
}

# --- readings of the check stage (tested on inputs written in
# tests/t_reduce.tcl) --------------------------------------------------------
# the detailed router's count of its last iteration: the last 'Number of
# violations = N' of its log; "" when there is none
proc drt_last_count {log} {
    set logged [regexp -all -inline {Number of violations = (\d+)} $log]
    if {![llength $logged]} { return "" }
    return [lindex $logged end]
}
# one row's taps at x positions XS (DEF units, any order): the least at the
# core's left edge X0, the greatest plus the tap width TW at its right edge
# X1, and the greatest gap between neighbours (um) within the tap PITCH
# (DEF units, half a unit of rounding).  Returns {ends maxgap_um ok}.
proc tap_row {xs x0 x1 tw pitch dbu} {
    set xs [lsort -integer $xs]
    set gaps {}
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] { lappend gaps [expr {($b-$a)/double($dbu)}] }
    set maxgap [expr {[llength $gaps] ? [tcl::mathfunc::max {*}$gaps] : 0}]
    set ends [expr {[lindex $xs 0] == $x0 && [lindex $xs end] + $tw == $x1}]
    return [list $ends $maxgap [expr {$ends && !($maxgap*$dbu > $pitch + 0.5)}]]
}

# --- plan: geometry from the template and the cells' LEF sizes -------------
proc stage_plan {bd} {
    set site [T site width]
    set h [T row height]
    set tap [T tap cell]
    set fill [lindex [kind_cells fill] 0]
    set chains [block_chains]
    # one row per flop, in chain order
    set flops {}
    foreach ch $chains { lappend flops {*}[dict get $ch cells] }
    lassign [lef_size [cell_lef $tap] $tap] tw th
    lassign [lef_size [cell_lef $fill] $fill] fw fh
    foreach c [lsort -unique [concat $tap $fill $flops]] {
        lassign [lef_size [cell_lef $c] $c] w hh
        if {abs($hh - $h) > 1e-6} { error "$c: LEF height $hh is not the row height $h" }
        units $w $site "$c width"
    }
    set tap_sites   [units $tw $site "tap width"]
    set fill_sites  [units $fw $site "fill width"]
    if {$fill_sites != 1} { error "$fill is $fill_sites sites wide: the rows are filled with 1-site fill" }
    set pitch_sites [units [T tap pitch] $site "tap pitch"]
    set nint [T block tap_intervals]
    set rows [llength $flops]
    set row_sites [expr {$nint*$pitch_sites + $tap_sites}]
    set taps {}
    set used 0
    for {set r 0} {$r < $rows} {incr r} {
        for {set k 0} {$k <= $nint} {incr k} {
            lappend taps [list tap_r${r}_$k $r [expr {$k*$pitch_sites}]]
            incr used $tap_sites
        }
        set c [lindex $flops $r]
        set fs [units [lindex [lef_size [cell_lef $c] $c] 0] $site "$c width"]
        if {$fs > $pitch_sites - $tap_sites} {
            error "$c ($fs sites) does not fit between two taps at the tap pitch ([expr {$pitch_sites-$tap_sites}] sites free)"
        }
        incr used $fs
    }
    set nfill [expr {$rows*$row_sites - $used}]
    lassign [T block core_margin] mx my
    units $mx $site "core margin x"; units $my $h "core margin y"
    set cw [expr {$row_sites*$site}]
    set ch [expr {$rows*$h}]
    set plan [dict create rows $rows row_sites $row_sites tap_sites $tap_sites \
        pitch_sites $pitch_sites taps $taps nfill $nfill fill $fill tap $tap \
        core [lmap v [list $mx $my [expr {$mx+$cw}] [expr {$my+$ch}]] {fmt $v}] \
        die [lmap v [list 0 0 [expr {2*$mx+$cw}] [expr {2*$my+$ch}]] {fmt $v}] \
        cells [cells] chains $chains]
    spit [file join $bd plan.tcl] "# written by flow/block.tcl from the template\nset plan {$plan}\n"
    spit [file join $bd site.lef] [join [list \
        "VERSION 5.7 ;" "# the project's own site, written by flow/block.tcl from the template" \
        "SITE [T site name]" "  CLASS [T site class] ;" "  SYMMETRY [T site symmetry] ;" \
        "  SIZE [fmt $site] BY [fmt $h] ;" "END [T site name]" "END LIBRARY" ""] \n]
    say "plan: [llength $chains] chains ([join [lmap ch $chains {string cat [dict get $ch clock] " " [dict get $ch clocking] ": " [join [dict get $ch cells] { }]}] {; }])"
    say "plan: $rows rows of $row_sites sites, [llength $taps] taps ($tap_sites sites each, pitch $pitch_sites sites), $nfill fill sites"
    say "die [dict get $plan die] core [dict get $plan core]"
    return $plan
}
proc load_plan {bd} {
    set p [file join $bd plan.tcl]
    source $p
    return $plan
}

# --- netlist: every cell of the table instanced ----------------------------
# Chain nets: the data port into the first flop, INST_out from each flop to
# the next, the out port from the last; the clock port to every flop's
# clock pin and nothing else.
proc stage_netlist {bd plan} {
    set B [T block name]
    set chains [dict get $plan chains]
    set v "// $B: written by flow/block.tcl from the template's block chains and cell table\n"
    foreach ch $chains {
        append v "// [dict get $ch data] -> [join [lmap {i c} [dict get $ch flops] {string cat $i " ($c)"}] { -> }] -> [dict get $ch out]"
        append v " on one unbuffered forked [dict get $ch clocking] clock net [dict get $ch clock]\n"
    }
    set ports [lrange [block_ports $plan] 0 end-2]
    append v "module $B ([join $ports {, }]);\n"
    set wires {}
    set body ""
    set insts {}
    set used {}
    foreach ch $chains {
        append v "  input [dict get $ch data];\n  input [dict get $ch clock];\n  output [dict get $ch out];\n"
        set clk [dict get $ch clock]
        set din [dict get $ch data]
        set flops [dict get $ch flops]
        set n [expr {[llength $flops]/2}]
        set k 0
        foreach {inst c} $flops {
            incr k
            set dout [expr {$k == $n ? [dict get $ch out] : "${inst}_out"}]
            if {$k < $n} { lappend wires $dout }
            append body "  $c $inst (.[cell_get $c data]($din), .[cell_get $c clock]($clk), .[cell_get $c out]($dout));\n"
            lappend insts $inst
            lappend used $c
            set din $dout
        }
    }
    foreach w $wires { append v "  wire $w;\n" }
    append v $body
    foreach t [dict get $plan taps] {
        append v "  [dict get $plan tap] [lindex $t 0] ();\n"
        lappend insts [lindex $t 0]
        lappend used [dict get $plan tap]
    }
    for {set i 0} {$i < [dict get $plan nfill]} {incr i} {
        append v "  [dict get $plan fill] filler_$i ();\n"
        lappend insts filler_$i
        lappend used [dict get $plan fill]
    }
    append v "endmodule\n"
    foreach {what names} [list instance $insts net [concat $ports $wires]] {
        if {[llength [lsort -unique $names]] != [llength $names]} {
            error "netlist: an $what name is used twice: [lsort $names]"
        }
    }
    foreach c [cells] {
        if {$c ni $used} { error "netlist: cell $c of the table is not instanced" }
    }
    spit [file join $bd $B.v] $v
    say "netlist: [llength $used] instances of [llength [lsort -unique $used]] cells ([join [lsort -unique $used] {, }])"
}

# --- sdc: every value from the template ------------------------------------
# Written in the Liberty's time and capacitance units (T liberty time_unit,
# cap_unit); set_units makes OpenSTA check them against the library.  One
# clock per chain, on its clock port, at the block period; its transition
# from the chain's clocking: sine, a full-swing sine's 20-80 % transition
# at the period; square, the least of T square slews (the sharp square
# clock, the least clock transition of the square flops' Liberty index),
# which must not pass the specification's slowest ramp (limit
# dffpg_ramp_max).
proc clock_transition {clocking p} {
    switch -- $clocking {
        sine   { return [list [expr {[T pclk sine_slew_per_period]*$p}] "a full-swing sine's 20-80 % transition at the block period"] }
        square {
            set t [tcl::mathfunc::min {*}[T square slews]]
            if {$t > [T limit dffpg_ramp_max]} {
                error "sdc: the least square slew $t passes the specification's slowest ramp [T limit dffpg_ramp_max]"
            }
            return [list $t "a square clock at the least of the square slews (the sharp clock)"]
        }
        default { error "sdc: no clock transition for clocking '$clocking'" }
    }
}
proc stage_sdc {bd plan} {
    set B [T block name]
    set p [T block period]
    if {![regexp {^1(ps|ns|us)$} [string tolower [T liberty time_unit]] -> tu]} { error "sdc: time unit [T liberty time_unit] not read" }
    if {![regexp {^1(ff|pf)$} [string tolower [T liberty cap_unit]] -> cu]} { error "sdc: cap unit [T liberty cap_unit] not read" }
    set ns [expr {1.0/[dict get {ps 1e-12 ns 1e-9 us 1e-6} $tu]}]
    set pf [expr {1.0/[dict get {ff 1e-15 pf 1e-12} $cu]}]
    set cu [dict get {ff fF pf pF} $cu]
    set s "# $B: written by flow/block.tcl from the template's block section\n"
    append s "set_units -time $tu -capacitance $cu\n"
    foreach ch [dict get $plan chains] {
        set clk [dict get $ch clock]
        lassign [clock_transition [dict get $ch clocking] $p] tr why
        append s "# chain [dict get $ch data] -> [dict get $ch out] on $clk ([dict get $ch clocking]: [join [dict get $ch cells] { }])\n"
        append s "create_clock -name $clk -period [fmt [expr {$p*$ns}]] \[get_ports $clk\]\n"
        append s "# $why\n"
        append s "set_clock_transition [fmt [expr {$tr*$ns}]] \[get_clocks $clk\]\n"
        append s "set_input_delay [fmt [expr {[T block input_delay_frac]*$p*$ns}]] -clock $clk \[get_ports [dict get $ch data]\]\n"
        append s "set_output_delay [fmt [expr {[T block output_delay_frac]*$p*$ns}]] -clock $clk \[get_ports [dict get $ch out]\]\n"
        append s "set_input_transition [fmt [expr {[T block input_slew]*$ns}]] \[get_ports [dict get $ch data]\]\n"
        append s "set_load [format %.6g [expr {[T block output_load]*$pf}]] \[get_ports [dict get $ch out]\]\n"
    }
    append s "set_timing_derate -early [T block derate_early]\n"
    append s "set_timing_derate -late [T block derate_late]\n"
    spit [file join $bd $B.sdc] $s
    say "sdc: [llength [split [string trim $s] \n]] lines, clocks [join [lmap ch [dict get $plan chains] {dict get $ch clock}] {, }]"
}

# --- pnr and check: OpenROAD ----------------------------------------------
proc openroad_env {} {
    set ::env(JOULATCH_ROOT) [Troot]
    set ::env(JOULATCH_TECHLEF) [tech_lef]
    set ::env(JOULATCH_PDK_TECH) [pdk_tech]
    set ::env(OMP_NUM_THREADS) 2
}
proc stage_pnr {bd plan} {
    need_tool openroad
    foreach c [cells] { slurp [cell_lef $c] }
    set B [T block name]
    foreach f [list drt.rpt $B.def $B.routed.v $B.odb {*}[lmap c [T corners] {string cat ${B}_$c.spef}]] {
        file delete -force [file join $bd $f]
    }
    openroad_env
    set t0 [clock milliseconds]
    set log [run_logged [file join $bd pnr.log] timeout 600 openroad -no_init -no_splash -threads 2 \
        -exit [file join [Troot] flow openroad pnr.tcl]]
    if {![regexp {JOULATCH pnr done} $log]} { error "pnr: OpenROAD did not reach its end (pnr.log)" }
    say "pnr: OpenROAD ran in [expr {([clock milliseconds]-$t0)/1000.0}] s"
}
proc stage_check {bd plan} {
    set B [T block name]
    need_tool openroad
    set ok 1
    # DRT's own report: one block per violation, each opening with 'violation type:'
    set drt [file join $bd drt.rpt]
    if {![file exists $drt]} { error "check: the detailed router's report $drt is missing" }
    set n_drt [regexp -all -line {^\s*violation type:} [slurp $drt]]
    set log [slurp [file join $bd pnr.log]]
    set n_log [drt_last_count $log]
    if {$n_log eq ""} { error "check: pnr.log has no 'Number of violations' line of the detailed router" }
    say "detailed router: $n_drt violations in drt.rpt, last iteration reports $n_log (the specification's limit [T limit drc_errors])"
    if {$n_drt != $n_log} { error "check: drt.rpt ($n_drt) and pnr.log ($n_log) disagree" }
    if {$n_drt > [T limit drc_errors]} { set ok 0 }
    # a second opinion: OpenROAD re-reads the routed DEF and checks it
    foreach f {check_drc.rpt check.log} { file delete -force [file join $bd $f] }
    openroad_env
    set clog [run_logged [file join $bd check.log] timeout 300 openroad -no_init -no_splash -threads 2 \
        -exit [file join [Troot] flow openroad check.tcl]]
    if {![regexp {JOULATCH check done} $clog]} { error "check: OpenROAD did not reach its end (check.log)" }
    set crpt [file join $bd check_drc.rpt]
    if {![file exists $crpt]} { error "check: $crpt is missing" }
    set n_chk [regexp -all -line {^\s*violation type:} [slurp $crpt]]
    say "re-check of the routed DEF: $n_chk violations (the specification's limit [T limit drc_errors])"
    if {$n_chk > [T limit drc_errors]} { set ok 0 }
    foreach {what re} {placement {JOULATCH placement (\S+)} unrouted {JOULATCH unrouted (\d+)} \
                           instances {JOULATCH instances (\d+)}} {
        if {![regexp $re $clog -> val]} { error "check: no '$what' line in check.log" }
        set got($what) $val
    }
    say "placement check: $got(placement); unrouted signal nets: $got(unrouted); instances: $got(instances)"
    if {$got(placement) ne "ok" || $got(unrouted) != 0} { set ok 0 }
    # the DEF: every cell of the table placed, taps at both row ends, tap pitch
    set def [slurp [file join $bd $B.def]]
    if {![regexp {UNITS DISTANCE MICRONS (\d+)} $def -> dbu]} { error "check: DEF has no UNITS" }
    if {![regexp {\nCOMPONENTS (\d+) ;(.*?)\nEND COMPONENTS} $def -> ncomp comps]} { error "check: DEF has no COMPONENTS" }
    set seen [dict create]
    set rows [dict create]
    set nparsed 0
    foreach line [split $comps \;] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^- (\S+) (\S+) \+ (PLACED|FIXED|FIRM) \( (-?\d+) (-?\d+) \) (\S+)} $line -> inst master st x y o]} {
            error "check: unparsed or unplaced component: $line"
        }
        incr nparsed
        dict incr seen $master
        if {$master eq [dict get $plan tap]} { dict lappend rows $y $x }
    }
    if {$nparsed != $ncomp} { error "check: DEF declares $ncomp components, $nparsed read" }
    foreach c [cells] {
        if {![dict exists $seen $c]} { say "cell $c is not placed in the block"; set ok 0 }
    }
    say "placed: [join [lmap {c n} $seen {string cat "$n x $c"}] {, }]"
    set core [dict get $plan core]
    set x0 [expr {round([lindex $core 0]*$dbu)}]
    set x1 [expr {round([lindex $core 2]*$dbu)}]
    set tw [expr {round([dict get $plan tap_sites]*[T site width]*$dbu)}]
    set pitch [expr {round([T tap pitch]*$dbu)}]
    if {[dict size $rows] != [dict get $plan rows]} {
        say "taps found in [dict size $rows] rows of [dict get $plan rows]"; set ok 0
    }
    dict for {y xs} $rows {
        lassign [tap_row $xs $x0 $x1 $tw $pitch $dbu] ends maxgap rok
        say "row y=[expr {$y/double($dbu)}]: taps at both ends: [expr {$ends ? {yes} : {no}}], largest tap pitch [fmt $maxgap] (the template's stated pitch, per the specification, tap cells at a stated pitch: [T tap pitch])"
        if {!$rok} { set ok 0 }
    }
    return $ok
}

# --- gds: Magic reads the DEF over the cells' layouts ----------------------
proc stage_gds {bd plan} {
    set B [T block name]
    foreach c [cells] { slurp [file join [Troot] build $c $c.mag] }
    slurp [file join $bd $B.def]
    foreach f [list $B.gds $B.mag] { file delete -force [file join $bd $f] }
    set script [file join $bd gds_magic.tcl]
    spit $script [magic_gds_script]
    set t0 [clock milliseconds]
    set log [run_magic [file join $bd gds.log] $script block $B techlef [tech_lef] \
        cellpath [join [lmap c [cells] {file join [Troot] build $c}] :] \
        ports [join [block_ports $plan] :]]
    if {[regexp -line {^JOULATCH no port .*$} $log m]} { error "gds: $m" }
    if {![regexp {JOULATCH gds done} $log]} { error "gds: Magic did not reach its end (gds.log)" }
    slurp [file join $bd $B.gds]
    say "gds: Magic wrote $B.gds in [expr {([clock milliseconds]-$t0)/1000.0}] s"
}
# The Magic script is written into build/ by this file (run-time copy)
proc magic_gds_script {} {
    return {
# written by flow/block.tcl: merge the routed DEF over the cells' layouts
set B $env(JOULATCH_BLOCK)
set bd [file join $env(JOULATCH_ROOT) build $B]
foreach p [split $env(JOULATCH_CELLPATH) :] { addpath $p }
lef read $env(JOULATCH_TECHLEF)
def read [file join $bd $B.def]
load $B
select top cell
expand
# the block's ports numbered in the LVS netlist's order
set i 1
foreach p [split $env(JOULATCH_PORTS) :] {
    if {[catch {port $p index $i} e]} { puts "JOULATCH no port $p: $e" }
    incr i
}
cd $bd
save $B
gds write $B
puts "JOULATCH gds done"
quit -noprompt
}
}

# --- spice: the LVS netlist from the routed netlist ------------------------
proc stage_spice {bd plan} {
    set B [T block name]
    set v [slurp [file join $bd $B.routed.v]]
    set ports [block_ports $plan]
    # the body wells tie to the rails through the taps
    set pg [dict create VPWR [T rail top] VGND [T rail bottom] VPB [T rail top] VNB [T rail bottom]]
    set s "* $B: LVS netlist written by flow/block.tcl from the routed netlist\n"
    foreach c [cells] {
        append s ".include [file join [Troot] build $c $c.spice]\n"
        slurp [file join [Troot] build $c $c.spice]
    }
    append s ".subckt $B [join $ports]\n"
    set n 0
    foreach {all master inst conns} [regexp -all -inline {\n\s*(\w+)\s+(\\?\S+)\s*\(([^;]*)\)\s*;} $v] {
        if {$master in {module input output wire}} continue
        if {$master ni [cells]} { error "spice: routed netlist instance $inst of unknown cell $master" }
        set map $pg
        foreach {x pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $conns] {
            dict set map $pin [string trim $net]
        }
        set nodes {}
        foreach p [cell_get $master ports] {
            if {![dict exists $map $p]} { error "spice: $inst: pin $p is not connected" }
            lappend nodes [dict get $map $p]
        }
        append s "X[string trimleft $inst \\] [join $nodes] $master\n"
        incr n
    }
    if {$n == 0} { error "spice: no instance read from $B.routed.v" }
    append s ".ends\n"
    spit [file join $bd $B.spice] $s
    say "spice: $n instances in $B.spice"
}

# --- extract: Magic extraction of the merged layout ------------------------
# flow/magic/extract.tcl (the cells' extraction script, lvs mode, the first
# corner's extract style) on a copy of BLOCK.mag in build/BLOCK/ext/lvs
proc stage_extract {bd plan} {
    set B [T block name]
    set mag [file join $bd $B.mag]
    slurp $mag
    set spice [file join $bd $B.lvs.spice]
    file delete -force $spice
    set work [file join $bd ext lvs]
    file delete -force $work
    file mkdir $work
    file copy $mag [file join $work $B.mag]
    set t0 [clock milliseconds]
    set log [file join $bd extract.log]
    set txt [run_magic $log [file join [Troot] flow magic extract.tcl] \
        cell $B work $work mode lvs style [Tcorner [lindex [T corners] 0] magic] spice $spice resist 0]
    if {[regexp -line {^EXTRACT-ERROR: .*$} $txt m]} { error "extract: $m (see $log)" }
    if {![regexp -line {^EXTRACT-DONE } $txt]} { error "extract: Magic did not finish (see $log)" }
    set t [slurp $spice]
    # Magic wraps a long .subckt line onto "+" continuation lines
    regsub -all {\n\+} $t { } tj
    if {![regexp -line "^\\.subckt $B (.*)$" $tj -> ports]} { error "extract: no .subckt $B in $spice" }
    set ports [regexp -all -inline {\S+} $ports]
    if {$ports ne [block_ports $plan]} {
        error "extract: ports {$ports} are not the netlist's {[block_ports $plan]}"
    }
    regexp "\n\\.subckt $B \[^\n\]*\n(.*?)\n\\.ends" $t -> top
    say "extract: Magic wrote $B.lvs.spice in [expr {([clock milliseconds]-$t0)/1000.0}] s, [regexp -all -line {^X} $top] instances in its top cell"
}

# --- run ------------------------------------------------------------------
gate block {
    if {[info exists want] && $want ne $B} {
        error "no block '$want': the template's block is '$B'"
    }
    if {$stage ne "all" && $stage ni $stages} { error "no stage '$stage' (one of: all $stages)" }
    set bd [bdir $B]
    set ok 1
    set todo [expr {$stage eq "all" ? $stages : [list $stage]}]
    foreach s $todo {
        if {$s eq "plan"} { set plan [stage_plan $bd]; continue }
        if {![info exists plan]} { set plan [load_plan $bd] }
        set r [stage_$s $bd $plan]
        if {$s eq "check" && !$r} { set ok 0 }
    }
    say "run time [expr {([clock milliseconds]-$t_start)/1000.0}] s"
    gate_end block $ok
}
