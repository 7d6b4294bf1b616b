# The comparison of the flops (joulatch specification, use case 1):
#   tclsh flow/compare.tcl            (make compare keeps its output as build/compare.rpt)
# Reads, for every flop of the template at every corner, what the flow
# measured on the extracted netlists (nothing is simulated here):
#   build/C/energy_CORNER.dict  (flow/energy.tcl: D-Q delay per sweep
#       frequency with D at the characterised setup; energy per cycle, idle
#       with D held 0 and held 1 and active, each split into the clock's part
#       and VPWR's; leakage of the four held states)
#   build/C/vmin_T.rpt          (flow/sim.tcl vmin, first corner only: the
#       least working supply with D at the datasheet setup and with D a
#       quarter period before the clock's rising crossing)
#   build/C/C.lef (area), build/C/C.spice (device count)
# and prints one table per corner at every frequency that all flops' energy
# sessions ran, then the paper's claims ("A 225 MHz Resonant Clocked ASIC
# Chip", sections 3.2 and 5) recomputed from the table: D-Q delay near a
# quarter of the period, near-zero idle energy, minimum supply no worse than
# conventional (a sine-clocked flop against each square-clocked one).  The
# claims are printed, never gated.  The step's verdict is whether every
# input was read and every figure of the table is there: it fails on a
# missing or garbled input, on a figure that is not a finite number, and on
# a flop without a D-Q delay at a shared frequency inside T pclk f_min ..
# f_max (each MISS is printed).
set here [file dirname [file normalize [info script]]]
source [file join $here sim.tcl]

proc cmp_flops {} {
    set out {}
    foreach c [cells] { if {[cell_get $c kind] eq "flop"} { lappend out $c } }
    if {[llength $out] < 2} { error "fewer than two flops in the template: nothing to compare" }
    return $out
}
proc cmp_energy {cell corner} {
    set p [energy_path $cell $corner]
    set e [energy_read $cell $corner]
    foreach k {dq freqs energy leak_worst netlist} { if {![dict exists $e $k]} { error "$p: no key '$k'" } }
    if {[dict get $e netlist md5] ne [sp_md5 [sp_pex $cell $corner]]} {
        error "$p was made on another netlist than [sp_pex $cell $corner] (stale)"
    }
    return $e
}
# the least working supplies of CELL's vmin report: {setup BOTH trough BOTH}
proc cmp_vmin {cell corner} {
    set rp [file join [Troot] build $cell vmin_$corner.rpt]
    if {![file exists $rp]} { error "missing $rp (tclsh flow/sim.tcl vmin $cell $corner)" }
    set fs [lsort -real -unique [list [T pclk f_min] [T pclk f_nominal]]]
    set grid [vmin_grid [T vmin floor] [Tcorner $corner vdd] [T vmin step]]
    if {[catch {vmin_report_figures [slurp $rp] $cell $corner $fs $grid} fig]} { error "$rp: $fig" }
    set out {}
    foreach pl [vmin_placements] {
        set v [dict get $fig $pl both]
        if {![string is double -strict $v]} { error "$rp: least supply with [vmin_label $pl] is '$v'" }
        dict set out $pl $v
    }
    return $out
}
proc fj {x} { return [format %.4g [expr {$x / 1e-15}]] }
# the figures of one table row that are not finite numbers ({} when all are)
proc cmp_not_numbers {what args} {
    set bad {}
    foreach x $args {
        if {![string is double -strict $x] || [string match -nocase *n* $x]} { lappend bad "MISS $what: '$x' is not a number" }
    }
    return $bad
}

proc compare_run {} {
    set flops [cmp_flops]
    set rpt [list "comparison of the flops [join $flops {, }] (tclsh flow/compare.tcl); every figure from the runs named below, on the extracted netlists"]
    set miss {}
    set vc [lindex [T corners] 0]
    # area and devices
    lappend rpt "" "area and devices:"
    lappend rpt [format "  %-10s %-8s %-9s %-10s %-8s %s" cell clocking width_um area_um2 sites devices]
    foreach c $flops {
        lassign [lef_size [file join [Troot] build $c $c.lef] $c] w h
        set nd [llength [netlist_devices [file join [Troot] build $c $c.spice] $c]]
        lappend rpt [format "  %-10s %-8s %-9.3f %-10.4g %-8.3g %d" $c [sp_clocking $c] $w [expr {$w*$h}] [expr {$w / [T site width]}] $nd]
    }
    set en [dict create]
    foreach k [T corners] {
        foreach c $flops { dict set en $k $c [cmp_energy $c $k] }
    }
    set vm [dict create]
    foreach c $flops { dict set vm $c [cmp_vmin $c $vc] }
    foreach k [T corners] {
        # frequencies every flop ran
        set fs [dict get $en $k [lindex $flops 0] freqs]
        foreach c [lrange $flops 1 end] {
            set fs [lmap f $fs { if {$f ni [dict get $en $k $c freqs]} continue; set f }]
        }
        if {![llength $fs]} { error "corner $k: the flops' energy sessions share no frequency" }
        lappend rpt "" "corner $k ([Tcorner $k vdd] V, [Tcorner $k temp] C, RC [Tcorner $k rc]); energies in fJ per clock cycle, leakage in nW:"
        lappend rpt [format "  %-9s %-8s %-9s %-9s %-7s %-9s %-9s %-9s %-9s %-9s %-9s %-9s" f_MHz cell DQ_rise_ns DQ_fall_ns DQ/T idle_D0 idle_D1 active act_clock act_VPWR idle_clock idle_VPWR]
        foreach f $fs {
            foreach c $flops {
                set e [dict get $en $k $c]
                set s [dict get $e energy $f]
                set dq "- - -"
                set nums [list [dict get $s idle0 total] [dict get $s idle1 total] [dict get $s toggle total] \
                    [dict get $s toggle pclk] [dict get $s toggle vpwr] [dict get $s idle0 pclk] [dict get $s idle1 pclk] \
                    [dict get $s idle0 vpwr] [dict get $s idle1 vpwr]]
                set hasdq [dict exists $e dq $f]
                if {$hasdq} {
                    lassign [dict get $e dq $f] dr df
                    lappend nums $dr $df
                } elseif {[in_frange $f]} {
                    lappend miss "MISS $c $k [vmin_mhz $f]: no D-Q delay inside T pclk f_min .. f_max"
                }
                set bad [cmp_not_numbers "$c $k [vmin_mhz $f]" {*}$nums]
                if {[llength $bad]} { lappend miss {*}$bad; continue }
                if {$hasdq} {
                    set dq [list [format %.4g [expr {$dr/1e-9}]] [format %.4g [expr {$df/1e-9}]] [format %.3f [expr {max($dr,$df)*$f}]]]
                }
                lappend rpt [format "  %-9s %-8s %-9s %-9s %-7s %-9s %-9s %-9s %-9s %-9s %-9s %-9s" [format %g [expr {$f/1e6}]] $c {*}$dq \
                    [fj [dict get $s idle0 total]] [fj [dict get $s idle1 total]] [fj [dict get $s toggle total]] \
                    [fj [dict get $s toggle pclk]] [fj [dict get $s toggle vpwr]] \
                    [fj [expr {0.5*([dict get $s idle0 pclk] + [dict get $s idle1 pclk])}]] \
                    [fj [expr {0.5*([dict get $s idle0 vpwr] + [dict get $s idle1 vpwr])}]]]
            }
        }
        foreach c $flops {
            set e [dict get $en $k $c]
            set l {}
            foreach lv {trough peak} { foreach b {0 1} { lappend l "clock [expr {$lv eq {trough} ? {low} : {high}}] D=$b [format %.4g [expr {[dict get $e leakage $lv $b total]/1e-9}]]" } }
            lappend rpt "  leakage $c: [join $l {, }]; greatest [format %.4g [expr {[dict get $e leak_worst]/1e-9}]]"
        }
        foreach c $flops {
            set r [dict get $en $k $c run]
            lappend rpt "  run $c $k: `[dict get $r command]` of [dict get $r date] on [dict get $en $k $c netlist file]"
        }
    }
    lappend rpt "" "least working supply at $vc (both frequencies [vmin_mhz [T pclk f_min]] and [vmin_mhz [T pclk f_nominal]]), from build/CELL/vmin_$vc.rpt (tclsh flow/sim.tcl vmin CELL $vc):"
    foreach c $flops {
        lappend rpt "  $c: [dict get $vm $c trough] V with D a quarter period before the clock's rising crossing; [dict get $vm $c setup] V with D at the datasheet setup"
    }
    # the claims (from a table that is whole)
    if {[llength $miss]} { return [list 0 [concat $rpt [list ""] $miss]] }
    set sines [lmap c $flops { if {[sp_clocking $c] ne "sine"} continue; set c }]
    set squares [lmap c $flops { if {[sp_clocking $c] ne "square"} continue; set c }]
    lappend rpt "" "the paper's claims, recomputed here and not gated (A 225 MHz Resonant Clocked ASIC Chip, sections 3.2 and 5):"
    foreach k [T corners] {
        set fs [lmap f [dict get $en $k [lindex $flops 0] freqs] { if {![in_frange $f]} continue; set f }]
        foreach c $sines {
            set l {}
            foreach f $fs {
                if {[dict exists $en $k $c dq $f]} { lappend l "[format %.3f [expr {[greatest [dict get $en $k $c dq $f]]*$f}]] at [vmin_mhz $f]" }
            }
            lappend rpt "  $k, delay near a quarter of the period: $c D-Q/T = [join $l {, }]"
        }
        foreach c $sines {
            foreach q $squares {
                set l {}
                foreach f $fs {
                    if {![dict exists $en $k $q energy $f]} continue
                    set a [dict get $en $k $c energy $f]; set b [dict get $en $k $q energy $f]
                    set ia [expr {0.5*([dict get $a idle0 total] + [dict get $a idle1 total])}]
                    set ib [expr {0.5*([dict get $b idle0 total] + [dict get $b idle1 total])}]
                    lappend l "[vmin_mhz $f]: $c idle [fj $ia] fJ ([format %.3f [expr {$ia / [dict get $a toggle total]}]] of its active), $q idle [fj $ib] fJ ([format %.3f [expr {$ib / [dict get $b toggle total]}]] of its active)"
                }
                lappend rpt "  $k, near-zero idle energy: [join $l {; }]"
            }
        }
    }
    foreach c $sines {
        foreach q $squares {
            set a [dict get $vm $c trough]; set b [dict get $vm $q trough]
            lappend rpt "  $vc, minimum supply no worse than conventional: $c [format %.3g $a] V against $q [format %.3g $b] V (D a quarter period before the clock): [expr {$a <= $b + 1e-9 ? {no worse} : {worse}}] by [format %+.3g [expr {$a - $b}]] V; with D at each datasheet setup $c [dict get $vm $c setup] V, $q [dict get $vm $q setup] V"
        }
    }
    if {[llength $miss]} { lappend rpt "" {*}$miss }
    return [list [expr {![llength $miss]}] $rpt]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    # the Makefile keeps this output as build/compare.rpt
    gate compare {
        lassign [compare_run] ok rpt
        gate_end compare $ok $rpt
    }
}
