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
#   build/C/char_CORNER.dict    (clock-to-Q at the datasheet's stated clock)
#   build/reference/REF.dict    (flow/reference.tcl: the kit's flop of T
#       reference, never part of the library, run by the same benches at
#       its own supply and at the joulatch flops' tt supply)
# and prints one table per corner at every frequency that all flops' energy
# sessions ran, then the paper's claims ("A 225 MHz Resonant Clocked ASIC
# Chip", sections 3.2 and 5) recomputed from the table: D-Q delay near a
# quarter of the period, near-zero idle energy, minimum supply no worse than
# conventional (each energy-recovering flop, a sine-clocked row without
# `alt`, against each other flop and the reference).  The
# claims are printed, never gated.  The step's verdict is whether every
# input was read and every figure of the table is there: it fails on a
# missing or garbled input, on a figure that is not a finite number, and on
# a flop without a D-Q delay at a shared frequency inside T pclk f_min ..
# f_max (each MISS is printed).
set here [file dirname [file normalize [info script]]]
source [file join $here sim.tcl]
source [file join $here figures.tcl]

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
# clock-to-Q of CELL at CORNER from its char dict: {rise fall} (s) at the
# datasheet's stated clock (nominal_slew: a sine's at T pclk f_nominal, a
# square's sharp edge) and the middle char load
proc cmp_ctq {cell corner} {
    set p [file join [Troot] build $cell char_$corner.dict]
    if {![file exists $p]} { error "missing $p (tclsh flow/char.tcl $cell $corner)" }
    set d [slurp $p]
    if {[catch {dict size $d}]} { error "$p is not a Tcl dict" }
    if {![dict exists $d netlist md5] || [dict get $d netlist md5] ne [sp_md5 [sp_pex $cell $corner]]} {
        error "$p was made on another netlist than [sp_pex $cell $corner] (stale)"
    }
    set arc [list [cell_get $cell clock] [cell_get $cell out] rising_edge]
    set li [expr {[llength [dict get $d index_load]] / 2}]
    set out {}
    foreach t {cell_rise cell_fall} {
        if {![dict exists $d arcs $arc $t]} { error "$p: no arcs {$arc} $t" }
        lappend out [dict_at $d [dict get $d arcs $arc $t] [nominal_slew $cell] $li]
    }
    return $out
}
# the highest sweep frequency at which an energy dict's D-Q sweep captured
proc cmp_fmax {e} {
    set pairs [lmap f [dict get $e freqs] {list $f [dict exists $e dq $f]}]
    set h [highest_capture $pairs]
    if {$h eq ""} { error "no sweep frequency captured" }
    return $h
}
proc fj {x} { return [format %.4g [expr {$x / 1e-15}]] }
# the reference flop (T reference, flow/reference.tcl): its dict, checked
proc cmp_reference {} {
    set cell [dict get [T reference row] cell]
    set p [file join [Troot] build reference $cell.dict]
    if {![file exists $p]} { error "missing $p (tclsh flow/reference.tcl)" }
    set d [slurp $p]
    if {[catch {dict size $d}]} { error "$p is not a Tcl dict" }
    foreach k {cell area_um2 devices at run netlist} { if {![dict exists $d $k]} { error "$p: no key '$k'" } }
    if {[dict get $d cell] ne $cell} { error "$p is for [dict get $d cell], not $cell" }
    foreach c [list [T reference corner] [T reference low_corner]] {
        foreach k {vdd temp ctq setup energy dq freqs} { if {![dict exists $d at $c $k]} { error "$p: no 'at $c $k'" } }
    }
    return [list $p $d]
}
# the reference's lines and its figures that are not numbers
proc cmp_reference_lines {} {
    lassign [cmp_reference] p d
    set cell [dict get $d cell]
    set kc [T reference corner]; set lc [T reference low_corner]
    set rpt {}; set miss {}
    set k [dict get $d at $kc]
    lappend rpt "" "reference, never part of the library: $cell (the kit's cell, extracted by the project's Magic flow from a copy of the kit's GDS), run by the same benches; from $p (`[dict get $d run command]` of [dict get $d run date]):"
    lappend rpt [format "  area %.4g um2, %d devices" [dict get $d area_um2] [dict get $d devices]]
    set c [dict get $k ctq]
    lappend rpt [format "  at its own supply (%s V, %s C, RC %s): clock-to-Q rise / fall %.4g / %.4g ps at %g MHz (clock and D transitions %g ps), setup rise / fall %.4g / %.4g ps" \
        [dict get $k vdd] [dict get $k temp] [dict get $k rc] [expr {[dict get $c rise]/1e-12}] [expr {[dict get $c fall]/1e-12}] [expr {[dict get $c f]/1e6}] [expr {[dict get $c slew]/1e-12}] \
        [expr {[dict get $k setup rise]/1e-12}] [expr {[dict get $k setup fall]/1e-12}]]
    lappend miss {*}[cmp_not_numbers "$cell $kc clock-to-Q" [dict get $c rise] [dict get $c fall]]
    lappend rpt [format "    %-9s %-11s %-11s %-9s %-9s %-9s %-9s %-9s %-9s" f_MHz DQ_rise_ps DQ_fall_ps idle_D0 idle_D1 active act_Qload act_clock act_VPWR]
    foreach f [dict get $k freqs] {
        set s [dict get $k energy $f]
        set dq [expr {[dict exists $k dq $f] ? [dict get $k dq $f] : {- -}}]
        set nums [list [dict get $s idle0 total] [dict get $s idle1 total] [dict get $s toggle total] [dict get $s toggle load] [dict get $s toggle pclk] [dict get $s toggle vpwr]]
        if {[dict exists $k dq $f]} { lappend nums {*}$dq } else { lappend miss "MISS $cell $kc [vmin_mhz $f]: no D-Q delay" }
        set bad [cmp_not_numbers "$cell $kc [vmin_mhz $f]" {*}$nums]
        if {[llength $bad]} { lappend miss {*}$bad; continue }
        lappend rpt [format "    %-9s %-11.4g %-11.4g %-9s %-9s %-9s %-9s %-9s %-9s" [format %g [expr {$f/1e6}]] [expr {[lindex $dq 0]/1e-12}] [expr {[lindex $dq 1]/1e-12}] \
            [fj [dict get $s idle0 total]] [fj [dict get $s idle1 total]] [fj [dict get $s toggle total]] [fj [dict get $s toggle load]] [fj [dict get $s toggle pclk]] [fj [dict get $s toggle vpwr]]]
    }
    lappend rpt "    (energies in fJ per cycle, the clock from the bench's CMOS driver, its part the driver's supply less the same chain unloaded; each includes charging the [format %g [expr {[T energy load]/1e-15}]] fF Q load from VPWR, act_Qload that part of active)"
    if {[dict exists $k ideal]} {
        dict for {f e} [dict get $k ideal] {
            lappend rpt "  on an ideal square clock source at [vmin_mhz $f] (the source's integral, returned charge counted): idle [fj [dict get $e idle0 total]] / [fj [dict get $e idle1 total]] fJ, active [fj [dict get $e toggle total]] fJ"
        }
    }
    if {[dict exists $k leak_worst]} { lappend rpt [format "  greatest leakage of the held states %.4g nW" [expr {[dict get $k leak_worst]/1e-9}]] }
    if {[dict exists $k vmin least]} { lappend rpt "  least working supply at [vmin_mhz [dict get $k vmin f]] (D a quarter period before the clock's rising edge): [dict get $k vmin least] V ([dict get $k vmin below] V fails)" }
    set l [dict get $d at $lc]
    if {![dict exists $l f_capture]} { error "$p: no 'at $lc f_capture'" }
    set f [dict get $l f_capture]
    set s [dict get $l energy $f]
    lappend rpt [format "  at the joulatch flops' %s supply (%s V, %s C): highest capturing frequency of its grid %g kHz; there clock-to-Q rise / fall %.4g / %.4g ns, D-Q %.4g / %.4g ns, idle %s / %s fJ, active %s fJ" \
        $lc [dict get $l vdd] [dict get $l temp] [expr {$f/1e3}] [expr {[dict get $l ctq rise]/1e-9}] [expr {[dict get $l ctq fall]/1e-9}] \
        [expr {[lindex [dict get $l dq $f] 0]/1e-9}] [expr {[lindex [dict get $l dq $f] 1]/1e-9}] [fj [dict get $s idle0 total]] [fj [dict get $s idle1 total]] [fj [dict get $s toggle total]]]
    return [list $rpt $miss $d]
}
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
    # clock-to-Q and the highest working frequency per corner
    lappend rpt "" "clock-to-Q (char dicts, the datasheet's stated clock and the middle char load [format %g [expr {[mid_of [T char loads]]/1e-15}]] fF) and the highest sweep frequency that captured (energy sessions, D at the setup):"
    lappend rpt [format "  %-10s %-7s %-12s %-12s %s" cell corner ctq_rise_ns ctq_fall_ns f_max_MHz]
    foreach k [T corners] {
        foreach c $flops {
            set cq [cmp_ctq $c $k]
            set hf [cmp_fmax [dict get $en $k $c]]
            set bad [cmp_not_numbers "$c $k clock-to-Q" {*}$cq]
            if {[llength $bad]} { lappend miss {*}$bad; continue }
            lappend rpt [format "  %-10s %-7s %-12.4g %-12.4g %g" $c $k [expr {[lindex $cq 0]/1e-9}] [expr {[lindex $cq 1]/1e-9}] [expr {$hf/1e6}]]
        }
    }
    foreach k [T corners] {
        # frequencies every flop ran
        set fs [dict get $en $k [lindex $flops 0] freqs]
        foreach c [lrange $flops 1 end] {
            set fs [lmap f $fs { if {$f ni [dict get $en $k $c freqs]} continue; set f }]
        }
        if {![llength $fs]} { error "corner $k: the flops' energy sessions share no frequency" }
        lappend rpt "" "corner $k ([Tcorner $k vdd] V, [Tcorner $k temp] C, RC [Tcorner $k rc]); energies in fJ per clock cycle, leakage in nW; each energy includes charging the [format %g [expr {[T energy load]/1e-15}]] fF Q load from VPWR, act_Qload that part of active (VPWR x the charge into the load):"
        lappend rpt [format "  %-9s %-8s %-9s %-9s %-7s %-9s %-9s %-9s %-9s %-9s %-9s %-9s %-9s" f_MHz cell DQ_rise_ns DQ_fall_ns DQ/T idle_D0 idle_D1 active act_Qload act_clock act_VPWR idle_clock idle_VPWR]
        foreach f $fs {
            foreach c $flops {
                set e [dict get $en $k $c]
                set s [dict get $e energy $f]
                set dq "- - -"
                set nums [list [dict get $s idle0 total] [dict get $s idle1 total] [dict get $s toggle total] [dict get $s toggle load] \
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
                lappend rpt [format "  %-9s %-8s %-9s %-9s %-7s %-9s %-9s %-9s %-9s %-9s %-9s %-9s %-9s" [format %g [expr {$f/1e6}]] $c {*}$dq \
                    [fj [dict get $s idle0 total]] [fj [dict get $s idle1 total]] [fj [dict get $s toggle total]] [fj [dict get $s toggle load]] \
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
    lassign [cmp_reference_lines] rl rm ref
    lappend rpt {*}$rl
    lappend miss {*}$rm
    # the claims (from a table that is whole)
    if {[llength $miss]} { return [list 0 [concat $rpt [list ""] $miss]] }
    # the energy-recovering flops, whose sine clock pin is their power-clock,
    # against the conventional ones (vmin_sides in flow/sim.tcl, shared with
    # the supply sweep's claim); a claim without a pair or a figure says so
    lassign [vmin_sides $flops] sines squares
    set gap [vmin_sides_gap $flops]
    lappend rpt "" "the paper's claims, recomputed here and not gated (A 225 MHz Resonant Clocked ASIC Chip, sections 3.2 and 5):"
    foreach k [T corners] {
        set fs [lmap f [dict get $en $k [lindex $flops 0] freqs] { if {![in_frange $f]} continue; set f }]
        if {![llength $sines]} { lappend rpt "  $k, delay near a quarter of the period: not recomputed, no energy-recovering flop (a sine-clocked row without `alt`) among [join $flops {, }]" }
        foreach c $sines {
            set l {}
            foreach f $fs {
                if {[dict exists $en $k $c dq $f]} { lappend l "[format %.3f [expr {[greatest [dict get $en $k $c dq $f]]*$f}]] at [vmin_mhz $f]" }
            }
            lappend rpt "  $k, delay near a quarter of the period: [expr {[llength $l] ? "$c D-Q/T = [join $l {, }]" : "$c: not recomputed, no D-Q delay at a shared frequency inside [vmin_mhz [T pclk f_min]] .. [vmin_mhz [T pclk f_max]]"}]"
        }
        if {$gap ne ""} { lappend rpt "  $k, near-zero idle energy: not compared, $gap" }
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
                lappend rpt "  $k, near-zero idle energy: [expr {[llength $l] ? [join $l {; }] : "$c against $q: not compared, no shared frequency inside [vmin_mhz [T pclk f_min]] .. [vmin_mhz [T pclk f_max]]"}]"
            }
        }
    }
    set kv [dict get $ref at [T reference corner] vmin]
    foreach c $sines {
        lappend rpt "  $vc, minimum supply no worse than conventional, against the kit's flop (the reference): $c [format %.3g [dict get $vm $c trough]] V at [vmin_mhz [T pclk f_min]] and [vmin_mhz [T pclk f_nominal]], [dict get $ref cell] [dict get $kv least] V at [vmin_mhz [dict get $kv f]] (both with D a quarter period before the clock)"
    }
    if {$gap ne ""} { lappend rpt "  $vc, minimum supply no worse than conventional: not compared, $gap" }
    foreach c $sines {
        foreach q $squares {
            lappend rpt "  $vc, [vmin_claim $c [dict get $vm $c trough] $q [dict get $vm $q trough] [vmin_claim_how] [T vmin step]]; with D at each datasheet setup $c [dict get $vm $c setup] V, $q [dict get $vm $q setup] V"
        }
    }
    lappend rpt "" "README tables: the tables the README's comparison section is to hold as they stand (this step does not read the README; tclsh flow/compare.tcl readme, run by tests/t_compare.tcl, compares every entry of it with these):" \
        {*}[cmp_readme_tables $flops $en $vm $ref]
    if {[llength $miss]} { lappend rpt "" {*}$miss }
    return [list [expr {![llength $miss]}] $rpt]
}

# --- the README's tables ----------------------------------------------------
# The README's comparison section is these markdown tables, made from the
# figures above (no other source): every flop at T pclk f_nominal at every
# corner and the reference at T reference f and its own supply; then the
# reference at the joulatch flops' supply and on an ideal square source.
# Delays and energies with 4 significant digits, D-Q / T with 3 decimals.
proc cmp_g {x {scale 1}} { return [format %.4g [expr {$x/$scale}]] }
proc cmp_pair {a b {scale 1}} { return "[cmp_g $a $scale] / [cmp_g $b $scale]" }
# the key of frequency F among the keys of dict D (stored as formatted text)
proc cmp_fkey {d f what} {
    foreach k [dict keys $d] { if {abs($k - $f) <= 1e-9*$f} { return $k } }
    error "$what: no entry at [vmin_mhz $f]"
}
# the row of the Q load's part of active: every energy of the tables
# includes charging T energy load on Q from VPWR (flow/energy.tcl, load)
proc cmp_load_label {} {
    return "of active: charging the [format %g [expr {[T energy load]/1e-15}]] fF Q load (VPWR x its charge)"
}
proc cmp_md_row {label cells} { return "| $label | [join $cells { | }] |" }
proc cmp_readme_tables {flops en vm ref} {
    set vc [lindex [T corners] 0]
    set fn [T pclk f_nominal]
    set rc [dict get $ref cell]
    set kc [T reference corner]; set lc [T reference low_corner]
    set k [dict get $ref at $kc]
    set fr [T reference f]
    set rows {}
    set head {}
    set cols {}
    foreach cr [T corners] {
        foreach c $flops {
            lappend head "$c $cr [Tcorner $cr vdd] V"
            set e [dict get $en $cr $c]
            set fk [cmp_fkey [dict get $e energy] $fn "$c $cr energy"]
            set s [dict get $e energy $fk]
            set dq [dict get $e dq [cmp_fkey [dict get $e dq] $fn "$c $cr D-Q"]]
            set cq [cmp_ctq $c $cr]
            lassign [lef_size [file join [Troot] build $c $c.lef] $c] w h
            set col [list [cmp_pair {*}$dq 1e-9] [format %.3f [expr {[greatest $dq]*$fn}]] [cmp_pair {*}$cq 1e-9] \
                [cmp_g [cmp_fmax $e] 1e6] [cmp_pair [dict get $s idle0 total] [dict get $s idle1 total] 1e-15] \
                [cmp_g [dict get $s toggle total] 1e-15] [cmp_g [dict get $s toggle load] 1e-15] \
                [cmp_pair [dict get $s toggle pclk] [dict get $s toggle vpwr] 1e-15] \
                [cmp_g [dict get $e leak_worst] 1e-9] \
                [expr {$cr eq $vc ? [format %.3g [dict get $vm $c trough]] : "not searched"}] \
                [expr {$cr eq $vc ? "[format %.4g [expr {$w*$h}]], [llength [netlist_devices [file join [Troot] build $c $c.spice] $c]]" : ""}]]
            lappend cols $col
        }
    }
    # the reference at its own supply and T reference f
    lappend head "$rc (kit) [Tcorner $kc spice] [dict get $k vdd] V"
    set fk [cmp_fkey [dict get $k energy] $fr "$rc $kc energy"]
    set s [dict get $k energy $fk]
    set dq [dict get $k dq [cmp_fkey [dict get $k dq] $fr "$rc $kc D-Q"]]
    set pairs [lmap f [dict get $k freqs] {list $f [dict exists $k dq $f]}]
    set kv [dict get $k vmin]
    lappend cols [list [cmp_pair {*}$dq 1e-9] [format %.3f [expr {[greatest $dq]*$fr}]] \
        [cmp_pair [dict get $k ctq rise] [dict get $k ctq fall] 1e-9] [cmp_g [highest_capture $pairs] 1e6] \
        [cmp_pair [dict get $s idle0 total] [dict get $s idle1 total] 1e-15] [cmp_g [dict get $s toggle total] 1e-15] \
        [cmp_g [dict get $s toggle load] 1e-15] \
        [cmp_pair [dict get $s toggle pclk] [dict get $s toggle vpwr] 1e-15] [cmp_g [dict get $k leak_worst] 1e-9] \
        "[format %.3g [dict get $kv least]] (its own benches, [vmin_mhz [dict get $kv f]])" \
        "[format %.4g [dict get $ref area_um2]], [dict get $ref devices]"]
    set labels [list "D-Q delay, D at the setup, rise / fall (ns)" "D-Q / T (greater edge)" "clock-to-Q, rise / fall (ns)" \
        "highest sweep frequency that captured (MHz)" "idle, D held 0 / 1" "active" [cmp_load_label] "active, clock part / VPWR part" \
        "greatest leakage (nW)" "least working supply at $vc, D a quarter period early (V)" "area (um2), devices"]
    lappend rows [cmp_md_row "" $head] [cmp_md_row "---" [lrepeat [llength $head] ---]]
    set i 0
    foreach lab $labels {
        lappend rows [cmp_md_row $lab [lmap col $cols { lindex $col $i }]]
        incr i
    }
    # the reference at the joulatch flops' supply, at the highest frequency
    # of its grid that captured, and on an ideal square source at T reference f
    set l [dict get $ref at $lc]
    set fc [dict get $l f_capture]
    set sl [dict get $l energy $fc]
    set h2 [list "$rc (kit) [Tcorner $lc spice] [dict get $l vdd] V at [format %g [expr {$fc/1e3}]] kHz, the highest of its grid that captured"]
    set c1 [list [cmp_pair {*}[dict get $l dq $fc] 1e-9] [cmp_pair [dict get $l ctq rise] [dict get $l ctq fall] 1e-9] \
        [cmp_pair [dict get $sl idle0 total] [dict get $sl idle1 total] 1e-15] [cmp_g [dict get $sl toggle total] 1e-15] \
        [cmp_g [dict get $sl toggle load] 1e-15]]
    set cols2 [list $c1]
    if {[dict exists $k ideal]} {
        set ik [cmp_fkey [dict get $k ideal] $fr "$rc $kc ideal source"]
        set ie [dict get $k ideal $ik]
        lappend h2 "$rc (kit) [Tcorner $kc spice] [dict get $k vdd] V, ideal square clock source at [vmin_mhz $fr]"
        lappend cols2 [list "not run" "not run" [cmp_pair [dict get $ie idle0 total] [dict get $ie idle1 total] 1e-15] [cmp_g [dict get $ie toggle total] 1e-15] \
            [cmp_g [dict get $ie toggle load] 1e-15]]
    }
    lappend rows "" [cmp_md_row "" $h2] [cmp_md_row "---" [lrepeat [llength $h2] ---]]
    set i 0
    foreach lab [list "D-Q delay, D at the setup, rise / fall (ns)" "clock-to-Q, rise / fall (ns)" "idle, D held 0 / 1" "active" [cmp_load_label]] {
        lappend rows [cmp_md_row $lab [lmap col $cols2 { lindex $col $i }]]
        incr i
    }
    return $rows
}

# --- the README's comparison against the report (tclsh flow/compare.tcl readme) ---
# The README's comparison section: from its line that starts "The
# comparison of the flops" to the next "## " heading or the end.  Every
# markdown table there must equal, in order, a table of the report's README
# section (the lines after "README tables:" up to the next line that is
# neither a table line nor blank): the same header, the same row labels in
# the same order, and in each entry the same words and as many numbers,
# each README number within half a unit of its last printed digit of the
# report's, or within the specification's limit for a committed figure
# against the regenerated one (T limit liberty_rel, 1 %, as for the
# committed Liberty): two builds of one tree differ by up to 0.2 % in these
# figures, because Magic writes an extracted netlist's parasitic
# capacitors in another order from run to run (and, for the kit's cell,
# some on other nets), so the printed rounding alone would fail a correct
# table on a rebuild.  A line of the section outside a table must state no figure: a
# number followed by a unit of a figure (fJ, pJ, ps, ns, us, nW, uW, kHz, V,
# mV, um2, %) is an unchecked figure.
proc readme_section {text} {
    set lines [split $text \n]
    set i [lsearch -regexp $lines {^The comparison of the flops}]
    if {$i < 0} { error "no line starting 'The comparison of the flops'" }
    set out {}
    foreach l [lrange $lines $i end] {
        if {[string match "## *" $l]} break
        lappend out $l
    }
    return $out
}
# the report's README section
proc report_readme_section {text} {
    set lines [split $text \n]
    set i [lsearch -regexp $lines {^\s*README tables:}]
    if {$i < 0} { error "no 'README tables:' section" }
    set out {}
    foreach l [lrange $lines $i+1 end] {
        set t [string trim $l]
        if {$t ne "" && [string index $t 0] ne "|"} break
        lappend out $t
    }
    return $out
}
# the markdown tables of LINES: a list of tables, each a list of rows, each
# a list of trimmed entries (the separator row |---| dropped); a table line
# without its closing | or a table without its separator row is an error
proc md_tables {lines} {
    set tabs {}; set cur {}; set n 0
    foreach l [concat $lines [list ""]] {
        incr n
        set t [string trim $l]
        if {[string index $t 0] ne "|"} {
            if {[llength $cur]} {
                if {[llength $cur] < 2 || ![regexp {^[-: ]+$} [join [lindex $cur 1] ""]]} { error "a table without its separator row: [lindex $cur 0]" }
                lappend tabs [lreplace $cur 1 1]
                set cur {}
            }
            continue
        }
        if {[string index $t end] ne "|" || [string length $t] < 2} { error "line $n: a table row without its closing '|': $t" }
        lappend cur [lmap e [split [string range $t 1 end-1] |] { string trim $e }]
    }
    return $tabs
}
# does README entry R state report entry X: the same words, as many
# numbers, each within the greater of R's printed rounding (half a unit of
# its last digit) and T limit liberty_rel of X's (flow/figures.tcl; the
# README's entries print no unit after a figure, so no absolute limit)
proc md_entry_agrees {r x} { return [expr {![llength [fig::entry_diffs $r $x]]}] }
# the README's figures against the report's: a list of disagreements, each
# naming the entry (table, row label, column header) and both texts
proc readme_diffs {readme_lines report_lines} {
    set rt [md_tables $readme_lines]
    set xt [md_tables $report_lines]
    set out {}
    if {![llength $xt]} { error "the report's README section holds no table" }
    if {[llength $rt] != [llength $xt]} { lappend out "the README's comparison section holds [llength $rt] tables, the report [llength $xt]" }
    set ti 0
    foreach r $rt x $xt {
        incr ti
        if {$r eq "" || $x eq ""} break
        set rh [lindex $r 0]; set xh [lindex $x 0]
        if {$rh ne $xh} { lappend out "table $ti: header '[join $rh { | }]', the report's '[join $xh { | }]'"; continue }
        set rl [lmap row [lrange $r 1 end] { lindex $row 0 }]
        set xl [lmap row [lrange $x 1 end] { lindex $row 0 }]
        if {$rl ne $xl} { lappend out "table $ti: rows '[join $rl {', '}]', the report's '[join $xl {', '}]'"; continue }
        foreach rrow [lrange $r 1 end] xrow [lrange $x 1 end] {
            if {[llength $rrow] != [llength $xh]} { lappend out "table $ti, row '[lindex $rrow 0]': [llength $rrow] entries, the header [llength $xh]"; continue }
            foreach a [lrange $rrow 1 end] b [lrange $xrow 1 end] h [lrange $xh 1 end] {
                if {![md_entry_agrees $a $b]} { lappend out "table $ti, row '[lindex $rrow 0]', column '$h': README '$a', report '$b'" }
            }
        }
    }
    # figures outside the tables
    foreach l $readme_lines {
        if {[string index [string trim $l] 0] eq "|"} continue
        foreach m [regexp -all -inline {[0-9]+(?:\.[0-9]+)?(?:\s*[-/+]\s*[0-9]+(?:\.[0-9]+)?)*\s*(?:fJ|pJ|ps|ns|us|nW|uW|kHz|mV|V|um2|%)(?![A-Za-z0-9])} $l] {
            lappend out "a figure outside the tables, not compared with the report: '$m' in: [string trim $l]"
        }
    }
    return $out
}
proc readme_check {readme report} {
    foreach p [list $readme $report] { if {![file exists $p]} { error "missing $p" } }
    set rep [slurp $report]
    if {![regexp {GATE compare: PASS} $rep]} { error "$report is not a passing comparison (no 'GATE compare: PASS')" }
    set rl [readme_section [slurp $readme]]
    set xl [report_readme_section $rep]
    set diffs [readme_diffs $rl $xl]
    set n 0
    foreach t [md_tables $rl] { foreach row [lrange $t 1 end] { incr n [expr {[llength $row] - 1}] } }
    set rpt [list "README: $readme (its comparison section, [llength $rl] lines, [llength [md_tables $rl]] tables, $n entries)" \
        "report: $report (its README tables, [llength [md_tables $xl]] tables)"]
    foreach d $diffs { lappend rpt "DIFFERS: $d" }
    lappend rpt "[llength $diffs] disagreements"
    return [list [expr {![llength $diffs]}] $rpt]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "readme"} {
        gate readme {
            if {[llength $argv] > 3} { error "usage: tclsh flow/compare.tcl readme ?README? ?REPORT?" }
            set rd [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join [Troot] README.md]}]
            set rp [expr {[llength $argv] > 2 ? [lindex $argv 2] : [file join [Troot] build compare.rpt]}]
            lassign [readme_check $rd $rp] ok rpt
            gate_end readme $ok $rpt
        }
    }
    # the Makefile keeps this output as build/compare.rpt
    gate compare {
        lassign [compare_run] ok rpt
        gate_end compare $ok $rpt
    }
}
