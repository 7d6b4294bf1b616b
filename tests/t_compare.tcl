# The comparison of the flops (flow/compare.tcl): it runs on a copy of the
# tree holding the build's inputs of every flop (energy dicts, vmin report,
# LEF, schematic and extracted netlists, char dicts, the reference's dict);
# the copy's inputs removed or garbled make it fail; the greatest of a flop's two D-Q delays is what its
# quarter-period claim prints, whichever edge is the slower.
set argv0 harness
source [file join [Troot] flow compare.tcl]

proc cmp_flops {} { return [lmap c [cells] { if {[cell_get $c kind] ne "flop"} continue; set c }] }
# a copy with tech, flow, cells and the inputs compare.tcl reads
proc cmp_tree {name} {
    set d [scratch_tree $name {tech flow cells}]
    set v [lindex [T corners] 0]
    foreach c [cmp_flops] {
        file mkdir [file join $d build $c]
        set files [list $c.lef $c.spice vmin_$v.rpt]
        foreach k [T corners] { lappend files energy_$k.dict char_$k.dict $c.pex_$k.spice }
        foreach f $files {
            set src [file join [Troot] build $c $f]
            if {![file exists $src]} { error "missing input $src (run make first)" }
            file copy $src [file join $d build $c $f]
        }
    }
    set r [file join build reference [dict get [T reference row] cell].dict]
    if {![file exists [file join [Troot] $r]]} { error "missing input $r (run make first)" }
    file mkdir [file join $d build reference]
    file copy [file join [Troot] $r] [file join $d $r]
    return $d
}
proc cmp_ref_path {d} { return [file join $d build reference [dict get [T reference row] cell].dict] }
proc cmp_run {d} { return [gate_run [file join $d flow compare.tcl]] }

test compare_real_inputs_pass {
    set d [cmp_tree cmp_real]
    lassign [cmp_run $d] rc out
    assert {$rc == 0 && [regexp {GATE compare: PASS} $out]} $out
    foreach c [cmp_flops] { assert {[regexp "\n\\s+$c: \\S+ V with D a quarter period" $out]} "no least supply line of $c" }
    assert {[regexp {minimum supply no worse than conventional: } $out]} "no minimum supply claim"
    assert {[regexp {near-zero idle energy: } $out]} "no idle energy claim"
    # the three-way table's other figures and the reference rows
    foreach c [cmp_flops] { foreach k [T corners] { assert {[regexp "\n\\s+$c\\s+$k\\s+\[0-9.\]+\\s+\[0-9.\]+\\s+\[0-9.\]+" $out]} "no clock-to-Q line of $c $k" } }
    set ref [dict get [T reference row] cell]
    assert {[regexp "reference, never part of the library: $ref" $out]} "no reference rows"
    assert {[regexp "highest capturing frequency of its grid" $out]} "no low-supply reference row"
    assert {[regexp {against the kit's flop \(the reference\)} $out]} "no minimum-supply claim against the reference"
    # the clock-to-Q printed is the char dict's at the datasheet's stated clock and middle load
    set c [lindex [cmp_flops] 0]; set k [lindex [T corners] 0]
    set cd [slurp [file join [Troot] build $c char_$k.dict]]
    set want [format %.4g [expr {[dict_at $cd [dict get $cd arcs [list [cell_get $c clock] [cell_get $c out] rising_edge] cell_rise] [sp_clk_slew $c [T pclk f_nominal]] 1]/1e-9}]]
    assert {[regexp "\n\\s+$c\\s+$k\\s+$want\\s" $out]} "clock-to-Q of $c $k is not $want ns:\n$out"
}
# the reference's dict removed, garbled or without its low-supply figures fails
foreach how {removed garbled nolow} {
    test compare_reference_$how [list apply {{how} {
        set d [cmp_tree cmp_ref_$how]
        set p [cmp_ref_path $d]
        switch -- $how {
            removed { file delete $p }
            garbled { set t [slurp $p]; spit $p [string range $t 0 [expr {[string length $t] / 3}]] }
            nolow { set e [slurp $p]; dict unset e at [T reference low_corner]; spit_dict $p $e }
        }
        lassign [cmp_run $d] rc out
        assert {$rc != 0 && [regexp {GATE compare: FAIL} $out]} "$how: $out"
    }} $how]
}
# each flop's char dict removed, garbled or stale fails (its clock-to-Q)
foreach c [lmap c [cells] { if {[cell_get $c kind] ne "flop"} continue; set c }] {
    foreach how {removed garbled stale} {
        test compare_${c}_char_$how [list apply {{c how} {
            set d [cmp_tree cmp_char_$how]
            set k [lindex [T corners] 0]
            set p [file join $d build $c char_$k.dict]
            switch -- $how {
                removed { file delete $p }
                garbled { set t [slurp $p]; spit $p [string range $t 0 [expr {[string length $t] / 3}]] }
                stale { set e [slurp $p]; dict set e netlist md5 0; spit_dict $p $e }
            }
            lassign [cmp_run $d] rc out
            assert {$rc != 0 && [regexp {GATE compare: FAIL} $out]} "$c $how: $out"
        }} $c $how]
    }
}
# the highest capturing sweep frequency: the greatest frequency with a D-Q
# delay, whatever the order of the frequencies, and not one without
test compare_fmax_greatest_both_orders {
    foreach fl {{1e+06 5e+06 2e+07} {2e+07 5e+06 1e+06}} {
        set e [dict create freqs $fl dq [dict create 1e+06 {1 1} 5e+06 {1 1}]]
        assert {[cmp_fmax $e] == 5e6} "$fl: [cmp_fmax $e]"
        dict set e dq 2e+07 {1 1}
        assert {[cmp_fmax $e] == 2e7} "$fl: [cmp_fmax $e]"
    }
    assert {[catch {cmp_fmax [dict create freqs {1e+06} dq {}]}]} "no capture passed"
}

# each input of each flop removed, or garbled, fails the step
foreach c [lmap c [cells] { if {[cell_get $c kind] ne "flop"} continue; set c }] {
    foreach f [list energy_[lindex [T corners] end].dict vmin_[lindex [T corners] 0].rpt $c.lef $c.spice] {
        foreach how {removed garbled} {
            test compare_${c}_${f}_$how [list apply {{c f how} {
                set d [cmp_tree cmp_${c}_$how]
                set p [file join $d build $c $f]
                if {$how eq "removed"} { file delete $p } else {
                    set t [slurp $p]
                    spit $p [string range $t 0 [expr {[string length $t] / 3}]]
                }
                lassign [cmp_run $d] rc out
                assert {$rc != 0 && [regexp {GATE compare: FAIL} $out]} "$f $how: $out"
            }} $c $f $how]
        }
    }
}
# a stale energy dict (made on another extracted netlist) fails
test compare_stale_energy_fails {
    set d [cmp_tree cmp_stale]
    set c [lindex [cmp_flops] 0]
    set p [file join $d build $c $c.pex_[lindex [T corners] 0].spice]
    set f [open $p a]; puts $f "* changed"; close $f
    lassign [cmp_run $d] rc out
    assert {$rc != 0 && [regexp {stale} $out]} $out
}

# the quarter-period claim prints the greater of the rising and falling
# D-Q delay over the period: planted unequal, in both orders
test compare_dq_greatest_both_orders {
    set k [lindex [T corners] 0]
    # the first energy-recovering flop (a sine row without `alt`: the claims' own)
    set c [lindex [lmap x [cmp_flops] { if {[sp_clocking $x] ne "sine" || [dict exists [T cell $x] alt]} continue; set x }] 0]
    set f [T pclk f_nominal]
    foreach {dr df} {20e-9 30e-9 30e-9 20e-9} {
        set d [cmp_tree cmp_dq]
        set p [file join $d build $c energy_$k.dict]
        set e [slurp $p]
        set key ""
        foreach x [dict keys [dict get $e dq]] { if {abs($x - $f) <= 1e-6*$f} { set key $x } }
        assert {$key ne ""} "no D-Q at $f in [dict keys [dict get $e dq]]"
        dict set e dq $key [list $dr $df]
        spit_dict $p $e
        lassign [cmp_run $d] rc out
        assert {$rc == 0} $out
        set want [format %.3f [expr {max($dr,$df) * $f}]]
        assert {[regexp "$k, delay near a quarter of the period: $c D-Q/T = \[^\n\]*$want at [format %g [expr {$f/1e6}]] MHz" $out]} "rise $dr fall $df: want $want in:\n$out"
    }
}

# each term of the verdict, one item of one flop at a time: a D-Q delay
# missing at a shared frequency inside T pclk f_min .. f_max fails, the same
# outside it passes; a D-Q delay that is not a number fails
proc cmp_edit {name c k script} {
    set d [cmp_tree $name]
    set p [file join $d build $c energy_$k.dict]
    set e [slurp $p]
    set e [apply [list {e} $script] $e]
    spit_dict $p $e
    return [cmp_run $d]
}
proc cmp_key {e key f} {
    foreach x [dict keys [dict get $e $key]] { if {abs($x - $f) <= 1e-6*$f} { return $x } }
    error "no $key entry at $f"
}
foreach c [lmap c [cells] { if {[cell_get $c kind] ne "flop"} continue; set c }] {
    set k [lindex [T corners] end]
    test compare_${c}_dq_missing_inside_range_fails [string map [list C $c K $k] {
        lassign [cmp_edit cmp_dqin C K {dict unset e dq [cmp_key $e dq [T pclk f_max]]}] rc out
        assert {$rc != 0 && [regexp {MISS C K \S+ MHz: no D-Q delay inside} $out] && [regexp {GATE compare: FAIL} $out]} $out
    }]
    # removed from the corner whose sweep captured above f_max; a flop
    # whose sweep captured above f_max at no corner already lacks them, and
    # the real run (compare_real_inputs_pass) passes with them missing
    test compare_${c}_dq_missing_outside_range_passes [string map [list C $c] {
        set done 0
        foreach K [T corners] {
            set e [slurp [file join [Troot] build C energy_$K.dict]]
            set fo [lindex [lsort -real [dict keys [dict get $e dq]]] end]
            if {$fo <= [T pclk f_max]} continue
            lassign [cmp_edit cmp_dqout C $K [list dict unset e dq $fo]] rc out
            assert {$rc == 0 && [regexp {GATE compare: PASS} $out]} $out
            set done 1; break
        }
        if {!$done} {
            set fx [lmap f [dict get $e freqs] { if {$f <= [T pclk f_max]} continue; set f }]
            assert {[llength $fx]} "no sweep frequency above T pclk f_max"
            foreach f $fx { assert {![dict exists $e dq $f]} "C has a D-Q at $f" }
            lassign [cmp_run [cmp_tree cmp_dqout]] rc out
            assert {$rc == 0 && [regexp {GATE compare: PASS} $out]} $out
        }
    }]
    # (energy_read refuses a garbled energy figure itself; the D-Q delays are this step's to check)
    test compare_${c}_dq_not_a_number_fails [string map [list C $c K $k] {
        lassign [cmp_edit cmp_nan C K {dict set e dq [cmp_key $e dq [T pclk f_min]] [list nan [lindex [dict get $e dq [cmp_key $e dq [T pclk f_min]]] 1]]; set e}] rc out
        assert {$rc != 0 && [regexp {MISS C K \S+ MHz: 'nan' is not a number} $out]} $out
    }]
}
