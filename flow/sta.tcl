# The OpenSTA gate of the routed block:  tclsh flow/sta.tcl ?BLOCK?
#
# OpenSTA (flow/openroad/sta.tcl) reads the Liberty file of every corner of
# the template (build/lib/LIB.lib), the routed netlist build/BLOCK/BLOCK.routed.v,
# the SDC build/BLOCK/BLOCK.sdc (written by flow/block.tcl from the template)
# and each corner's SPEF (build/BLOCK/BLOCK_CORNER.spef, OpenRCX with the
# corner's paired RC rules), and reports setup and hold at each corner.
# PASS needs every term:
#   ran       OpenSTA ran to its end within the time-out
#   warnings  every warning or error line of OpenSTA is in the explained
#             list below (each with its reason); the list is empty unless
#             a line is explained there
#   clock     every chain's clock (T block chains) is reported, with the
#             template's block period, and no other clock
#   paths     at every corner, setup and hold are reported for every
#             endpoint of every chain (each flop's data pin and the chain's
#             out port), no more, no less
#   slack     every reported slack is >= 0 (the worst of each corner is printed)
#   drv       no max slew, max capacitance or max fanout violation
# Writes build/BLOCK/sta.log (OpenSTA's output, with the full path reports);
# the verdict and the measured figures go to stdout.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# OpenSTA lines that are explained: {regexp reason}.  Empty: no warning
# has been seen and explained on this block.
set explained {
}

set B [T block name]
gate sta {
    if {[llength $argv] > 1} { error "usage: tclsh flow/sta.tcl ?BLOCK?" }
    if {[llength $argv] == 1 && [lindex $argv 0] ne $B} {
        error "no block '[lindex $argv 0]': the template's block is '$B'"
    }
    set sta [need_tool sta]
    set bd [file join [Troot] build $B]
    set libs {}; set spefs {}
    foreach c [T corners] {
        set lib [file join [Troot] build lib [Tcorner $c lib].lib]
        slurp $lib
        lappend libs "$c=$lib"
        set spef [file join $bd ${B}_$c.spef]
        slurp $spef
        lappend spefs "$c=$spef"
    }
    set netlist [file join $bd $B.routed.v]
    set sdc [file join $bd $B.sdc]
    slurp $netlist; slurp $sdc
    set ::env(JOULATCH_ROOT) [Troot]
    set ::env(JOULATCH_LIBS) [join $libs :]
    set ::env(JOULATCH_SPEF) [join $spefs :]
    set ::env(JOULATCH_NETLIST) $netlist
    set ::env(JOULATCH_SDC) $sdc
    set log [file join $bd sta.log]
    file delete -force $log
    set rc [catch {exec timeout 300 $sta -no_init -no_splash -exit \
        [file join [Troot] flow openroad sta.tcl] >& $log} msg]
    set out [slurp $log]
    set ok 1
    set lines {}
    if {$rc || ![regexp -line {^JOULATCH sta done$} $out]} {
        lappend lines "ran: no (exit: [expr {$rc ? $msg : 0}]; see $log)"
        set ok 0
    } else {
        lappend lines "ran: yes"
    }
    # warnings and errors
    set nwarn 0; set nexpl 0
    foreach l [split $out \n] {
        if {![regexp -nocase {warning|error} $l]} continue
        set why ""
        foreach {re reason} $::explained { if {[regexp -- $re $l]} { set why $reason; break } }
        if {$why eq ""} {
            lappend lines "unexplained: $l"; incr nwarn; set ok 0
        } else {
            lappend lines "explained: $l ($why)"; incr nexpl
        }
    }
    lappend lines "warnings: $nwarn unexplained, $nexpl explained"
    # the chains' clocks and endpoints (each flop's data pin, the out port)
    set clks {}
    set want_ends {}
    foreach ch [T block chains] {
        lappend clks [dict get $ch clock]
        lappend want_ends [dict get $ch out]
        foreach {inst c} [dict get $ch flops] { lappend want_ends $inst/[cell_get $c data] }
    }
    # the clocks, in the Liberty's time unit
    if {![regexp {^1(ps|ns|us)$} [T liberty time_unit] -> u]} { error "time unit [T liberty time_unit] not read" }
    set tu [dict get {ps 1e-12 ns 1e-9 us 1e-6} $u]
    set want [expr {[T block period]/$tu}]
    set seen {}
    foreach {all clk per} [regexp -all -inline -line {^JOULATCH clock (\S+) period (\S+)$} $out] {
        lappend seen $clk
        if {$clk ni $clks} { lappend lines "clock: $clk is no chain's clock"; set ok 0; continue }
        set good [expr {[string is double -strict $per] && abs($per - $want) <= 1e-6*$want}]
        lappend lines "clock: $clk period $per $u (template [format %g $want] $u)"
        if {!$good} { set ok 0 }
    }
    foreach clk $clks {
        set n [llength [lsearch -all -exact $seen $clk]]
        if {$n != 1} { lappend lines "clock: $clk reported $n times"; set ok 0 }
    }
    # paths: every endpoint, both checks, every corner
    foreach c [T corners] {
        foreach kind {setup hold} {
            set got {}
            set worst ""
            foreach {all pin slack} [regexp -all -inline -line "^JOULATCH path $c $kind (\\S+) (\\S+)$" $out] {
                if {![string is double -strict $slack]} {
                    lappend lines "$c $kind $pin: slack '$slack' not read"; set ok 0; continue
                }
                lappend got $pin
                lappend lines "$c $kind $pin: slack $slack $u"
                if {$worst eq "" || $slack < $worst} { set worst $slack }
                if {$slack < 0} { lappend lines "$c $kind $pin: slack $slack $u (negative)"; set ok 0 }
            }
            if {[lsort $got] ne [lsort $want_ends]} {
                lappend lines "$c $kind: endpoints {$got}, want {$want_ends}"; set ok 0
            }
            if {![regexp -line "^JOULATCH worst $c $kind (\\S+)$" $out -> w]} {
                lappend lines "$c $kind: no worst slack"; set ok 0
            } else {
                lappend lines "$c $kind: worst slack $w $u over [llength $got] endpoints"
                if {![string is double -strict $w] || $w < 0} { set ok 0
                } elseif {$worst eq "" || abs($w - $worst) > 1e-3 * max(1.0, abs($w))} {
                    # OpenSTA's own worst slack must be the least endpoint slack
                    lappend lines "$c $kind: OpenSTA's worst slack $w is not the least endpoint slack '$worst'"
                    set ok 0
                }
            }
        }
    }
    # design-rule checks (max slew, cap, fanout)
    set drv 0
    set in 0
    foreach l [split $out \n] {
        if {[regexp {^max (slew|capacitance|fanout)} $l]} { set in 1; continue }
        if {[regexp {^JOULATCH} $l]} { set in 0 }
        if {$in && [regexp {VIOLATED} $l]} { lappend lines "drv: [string trim $l]"; incr drv }
    }
    lappend lines "drv: $drv violations of max slew, capacitance or fanout"
    if {$drv} { set ok 0 }
    gate_end sta $ok $lines
}
