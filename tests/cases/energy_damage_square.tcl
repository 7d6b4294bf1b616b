# DELIBERATE TEST DAMAGE: this script breaks a COPY of a square-clocked
# flop's energy dict (build/CELL/energy_CORNER.dict, written by
# flow/energy.tcl) under build/tests/ so that tests/t_energy.tcl can check
# that check-energy (flow/writers.tcl) catches it.  It refuses any file
# outside build/tests/.  Each operation is a bug a writer of the main
# session could make:
#
# Usage: tclsh energy_damage_square.tcl OP FILE args...
#   ideal-for-driver FILE     at the ideal source's frequency, the driver's
#                             clock parts (pclk, pclk_delivered,
#                             pclk_returned) of every segment take the ideal
#                             source's, and total follows (sources swapped)
#   sine-for-square FILE      the sine clock's figures take those of the
#                             driver's sharp square at the same frequency
#                             (sources swapped)
#   pin-edges-swapped FILE    the clock pin's measured rise and fall trade
#                             places at every frequency and crossover
#                             transition (edges swapped)
#   halves-swapped FILE       the idle segments' rising and falling halves
#                             trade places at every crossover transition
#                             (edges swapped)
#   added-over-slowest FILE   the part a transition adds is taken over the
#                             slowest transition, not the sharp one (the
#                             greatest for the least)
#   scale FILE X KEY...       the number at the dict path KEY... times X
#   set FILE V KEY...         the number at the dict path KEY... set to V
#   drop FILE KEY...          the entry at the dict path KEY... removed

proc die {m} { puts stderr "energy_damage_square: $m"; exit 3 }
proc rd {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc wr {f d} { set h [open $f w]; dict for {k v} $d { puts $h [list $k $v] }; close $h }

lassign $argv op f
if {$f eq "" || ![string match */build/tests/* [file normalize $f]]} { die "refused: '$f' is not under build/tests" }
if {![file exists $f]} { die "no file $f" }
set d [rd $f]
if {[catch {dict size $d}]} { die "$f is not a dict" }
foreach k {energy crossover sine sine_f ideal ideal_f} { if {![dict exists $d $k]} { die "$f has no '$k' (not a square-clocked flop's dict)" } }
set segs {idle0 idle1 toggle}
switch -- $op {
    ideal-for-driver {
        set fr [dict get $d ideal_f]
        if {![dict exists $d energy $fr]} { die "no frequency $fr" }
        foreach seg $segs {
            foreach k {pclk pclk_delivered pclk_returned} { dict set d energy $fr $seg $k [dict get $d ideal $seg $k] }
            dict set d energy $fr $seg total [expr {[dict get $d energy $fr $seg pclk] + [dict get $d energy $fr $seg vpwr]}]
        }
    }
    sine-for-square {
        set fr [dict get $d sine_f]
        if {![dict exists $d energy $fr]} { die "no frequency $fr" }
        foreach seg $segs { dict set d sine $seg [dict get $d energy $fr $seg] }
    }
    pin-edges-swapped {
        foreach top {energy crossover} {
            dict for {k e} [dict get $d $top] {
                dict set d $top $k ramp_rise [dict get $e ramp_fall]
                dict set d $top $k ramp_fall [dict get $e ramp_rise]
            }
        }
    }
    halves-swapped {
        dict for {k e} [dict get $d crossover] {
            foreach seg {idle0 idle1} {
                dict set d crossover $k $seg rise_half [dict get $e $seg fall_half]
                dict set d crossover $k $seg fall_half [dict get $e $seg rise_half]
            }
        }
    }
    added-over-slowest {
        set ks [lsort -real [dict keys [dict get $d crossover]]]
        set base [dict get $d crossover [lindex $ks end]]
        foreach k $ks {
            foreach seg $segs {
                foreach x {total pclk vpwr} {
                    dict set d crossover $k added $seg $x [expr {[dict get $d crossover $k $seg $x] - [dict get $base $seg $x]}]
                }
            }
        }
    }
    scale {
        set path [lrange $argv 3 end]
        if {![llength $path] || ![dict exists $d {*}$path]} { die "no figure at '$path'" }
        dict set d {*}$path [expr {[dict get $d {*}$path] * [lindex $argv 2]}]
    }
    set {
        set path [lrange $argv 3 end]
        if {![llength $path] || ![dict exists $d {*}$path]} { die "no figure at '$path'" }
        dict set d {*}$path [lindex $argv 2]
    }
    drop {
        set path [lrange $argv 2 end]
        if {![llength $path] || ![dict exists $d {*}$path]} { die "no entry at '$path'" }
        dict unset d {*}$path
    }
    default { die "unknown op '$op'" }
}
wr $f $d
