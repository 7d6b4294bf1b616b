# Tests of the clock-shape comparison and the keeper hold of a sine-clocked
# flop whose row names them (`alt`, `hold`: flow/energy.tcl en_alt,
# en_hold; check-energy's ce_alt_hold in flow/writers.tcl; the datasheet's
# datasheet_alt).  The cell is the template's first flop row with `alt`
# (and with `hold`); inputs: its build/CELL/energy_CORNER.rpt, .dict, the
# session's log run_energy_CORNER/energy_CORNER.log and the alt run's
# alt_CORNER.log beside it, eresim_CORNER.dict
# and datasheet.md (made by `make`).  The verdicts are replayed from the
# log with one measure moved (en_replay's damage), the check on copies of
# the dicts under build/tests/.
set argv0 harness
source [file join [Troot] flow energy.tcl]

proc at_cell {key} {
    foreach c [cells] {
        if {[cell_get $c kind] eq "flop" && [dict exists [T cell $c] $key]} { return $c }
    }
    error "no flop row names `$key`"
}
set ::ac [at_cell alt]
set ::hc [at_cell hold]
set ::fmin [format %.6g [T pclk f_min]]
proc at_log {cell c} { return [file join [Troot] build $cell run_energy_$c energy_$c.log] }
proc at_replay {cell c {dmg ""}} { return [en_replay $cell $c [sp_pex $cell $c] [at_log $cell $c] $dmg] }
proc at_real {cell c} { return [slurp [file join [Troot] build $cell energy_$c.dict]] }
# a damage that sets measure M of case NAME to V
proc at_set {name m v res} {
    if {![dict exists $res $name $m]} { error "no measure $m in case $name" }
    dict set res $name $m $v
    return $res
}
# the frequencies of the alt dict of CELL at corner C
proc at_freqs {cell c} { return [dict get [at_real $cell $c] alt freqs] }
# the segment's measured cycle count (en_read divides the window's integral by it)
proc at_nk {seg} {
    set p [en_pattern]
    return [expr {$seg eq "toggle" ? [llength [dict get $p rise]] + [llength [dict get $p fall]] : [llength [dict get $p $seg]]}]
}

# --- the real runs ------------------------------------------------------------
foreach corner [T corners] {
    test alt_report_$corner [string map [list CORNER $corner] {
        set t [slurp [file join [Troot] build $::ac energy_CORNER.rpt]]
        assert {[regexp {GATE energy: PASS} $t]} [string range $t end-3000 end]
        set e [at_real $::ac CORNER]
        assert {[dict get $e alt clocking] eq [cell_get $::ac alt]}
        # T pclk f_min and f_nominal, each a sweep frequency
        set want [lsort -real -unique [list [format %.6g [T pclk f_min]] [format %.6g [T pclk f_nominal]]]]
        assert {[dict get $e alt freqs] eq $want} "alt frequencies [dict get $e alt freqs], want $want"
        foreach f $want { assert {$f in [dict get $e freqs]} "$f is not a sweep frequency" }
        foreach f $want {
            foreach seg {idle0 toggle idle1} {
                set x [dict get $e energy $f $seg total]; set y [dict get $e alt $f energy $seg total]
                # the verdict is the comparison of the two totals, recomputed here
                assert {[dict get $e alt $f lower $seg] == ($x < $y)} "$f $seg"
                assert {$x < $y} "$f $seg: [sp_clocking $::ac] $x, [cell_get $::ac alt] $y"
            }
            lassign [dict get $e alt $f ctq] cr cf
            assert {$cr > 0 && $cf > 0 && $cr < 0.5/$f && $cf < 0.5/$f} "clock-to-Q $cr $cf at $f"
            puts [format "alt %s CORNER %g MHz (fJ per cycle): active %s %.3f, %s %.3f; idle D=0 %.3f / %.3f; %s clock-to-Q %.2f / %.2f ns; from build/%s/energy_CORNER.dict" $::ac [expr {$f/1e6}] \
                [sp_clocking $::ac] [expr {[dict get $e energy $f toggle total]/1e-15}] [cell_get $::ac alt] [expr {[dict get $e alt $f energy toggle total]/1e-15}] \
                [expr {[dict get $e energy $f idle0 total]/1e-15}] [expr {[dict get $e alt $f energy idle0 total]/1e-15}] [cell_get $::ac alt] [expr {$cr/1e-9}] [expr {$cf/1e-9}] $::ac]
        }
        # the replay of the log gives the same verdict and figures
        lassign [at_replay $::ac CORNER] ok rpt d
        assert {$ok} [join $rpt \n]
        foreach f $want { assert {[same [dict get $d alt $f energy toggle total] [dict get $e alt $f energy toggle total]]} }
    }]
    test hold_report_$corner [string map [list CORNER $corner] {
        set e [at_real $::hc CORNER]
        set lim [expr {(1.0 - [T char settle_frac]) * [Tcorner CORNER vdd]}]
        foreach {nd seg} [cell_get $::hc hold] {
            set v [dict get $e hold $nd $::fmin end]; set m [dict get $e hold $nd $::fmin min]
            assert {$v > $lim && $v <= [Tcorner CORNER vdd] * 1.05} "$nd $v"
            assert {$m <= $v} "$nd: least $m above the end value $v"
            puts [format "keeper hold %s CORNER: %s at the end of the high half-periods %.4f V, least anywhere %.4f V, over %s at %g MHz (limit on the end above %.4f V); from build/%s/energy_CORNER.dict" $::hc $nd $v $m $seg [expr {$::fmin/1e6}] $lim $::hc]
        }
    }]
}

# --- the verdict's terms, one item just past the limit while the rest pass -------
# each segment at one frequency: XA's window integral set so that its total
# lies a hair below (fails) or above (passes) XE's on the row's own clock
test alt_lower_each_segment_each_side {
    set c [lindex [T corners] 0]
    set e [at_real $::ac $c]
    foreach f [list [lindex [at_freqs $::ac $c] 0] [lindex [at_freqs $::ac $c] end]] {
        foreach seg {idle0 toggle idle1} {
            set own [dict get $e energy $f $seg total]
            foreach {fac must} {0.999 0 1.001 1} {
                set v [expr {$own * $fac * [at_nk $seg]}]
                lassign [at_replay $::ac $c [list at_set "alt$f" ${seg}_pta $v]] ok rpt d
                assert {$ok == $must} "$f $seg x$fac: verdict $ok\n[join [lsearch -all -inline $rpt *FAIL*] \n]"
                assert {[dict get $d alt $f lower $seg] == $must}
                # the other segments and frequencies keep their verdict
                foreach g [at_freqs $::ac $c] { foreach s {idle0 toggle idle1} {
                    if {$g eq $f && $s eq $seg} continue
                    assert {[dict get $d alt $g lower $s] == 1} "$g $s changed"
                } }
                if {!$must} { assert {[string match "*[cell_get $::ac alt]: FAIL*" [join $rpt \n]]} }
            }
        }
    }
}
# the two totals in both orders: swapping the row's and the alt's figures flips the verdict
test alt_lower_both_orders {
    set c [lindex [T corners] 0]
    set e [at_real $::ac $c]
    set f [lindex [at_freqs $::ac $c] 0]
    set own [dict get $e energy $f toggle total]; set oth [dict get $e alt $f energy toggle total]
    assert {$own != $oth}
    # XA given XE's total: equal is not lower (fails); XA given a total under XE's: fails
    set nk [at_nk toggle]
    lassign [at_replay $::ac $c [list at_set "alt$f" toggle_pta [expr {$own*$nk}]]] ok
    assert {!$ok} "equal totals passed"
    set dmg [list apply {{f own oth nk res} {
        set res [at_set "alt$f" toggle_pta [expr {$own*$nk}] $res]
        return [at_set "e$f" toggle_pt [expr {$oth*$nk}] $res]
    }} $f $own $oth $nk]
    lassign [at_replay $::ac $c $dmg] ok rpt d
    assert {!$ok} "swapped totals passed"
}
test alt_q_does_not_follow {
    set c [lindex [T corners] 0]
    set f [lindex [at_freqs $::ac $c] end]
    set k [lindex [dict get [en_pattern] rise] 0]
    lassign [at_replay $::ac $c [list at_set "alt$f" q${k}a 0.0]] ok rpt
    assert {!$ok}
    assert {[string match "*Q of XA did not follow D*" [join $rpt \n]]}
}
test alt_missing_measure_fails {
    set c [lindex [T corners] 0]
    set f [lindex [at_freqs $::ac $c] 0]
    foreach m {toggle_pka idle1_pta cka_rise qa_fall} {
        set dmg [list apply {{n m res} { dict unset res $n $m; return $res }} "alt$f" $m]
        assert {[catch {at_replay $::ac $c $dmg} err]} "passed without $m"
    }
}
# the hold: at f_min one node's value at the end of one high half-period a
# hair under the limit fails, a hair over passes (that cycle's end the
# least), the other node untouched; a low end at another frequency, and a
# low least-anywhere at f_min, are printed, not judged
test hold_each_node_each_side {
    set c [lindex [T corners] 0]
    set lim [expr {(1.0 - [T char settle_frac]) * [Tcorner $c vdd]}]
    foreach {nd seg} [cell_get $::hc hold] {
        foreach k [list [lindex [dict get [en_pattern] $seg] 0] [lindex [dict get [en_pattern] $seg] end]] {
            foreach {v must} [list [expr {$lim - 1e-4}] 0 [expr {$lim + 1e-4}] 1] {
                lassign [at_replay $::hc $c [list at_set "e$::fmin" hend_[string tolower $nd]_$k $v]] ok rpt d
                assert {$ok == $must} "$nd cycle $k $v: $ok"
                assert {[same [dict get $d hold $nd $::fmin end] [expr {min($v, [dict get [at_real $::hc $c] hold $nd $::fmin end])}]]} "$nd: the end value is not the least"
                if {!$must} { assert {[string match "*$nd ($seg), end / min:*does not hold: FAIL*" [join $rpt \n]]} }
                foreach {n2 s2} [cell_get $::hc hold] { if {$n2 ne $nd} { assert {[dict get $d hold $n2 $::fmin end] > $lim} } }
            }
        }
    }
    set nd [lindex [cell_get $::hc hold] 0]; set seg [lindex [cell_get $::hc hold] 1]
    set k [lindex [dict get [en_pattern] $seg] 0]
    set fx [lindex [dict get [at_real $::hc $c] freqs] end]
    lassign [at_replay $::hc $c [list at_set "e$fx" hend_[string tolower $nd]_$k 0.0]] ok
    assert {$ok} "a node low at $fx Hz (not f_min) failed the verdict"
    lassign [at_replay $::hc $c [list at_set "e$::fmin" hmin_[string tolower $nd] 0.0]] ok
    assert {$ok} "a low least-anywhere failed the verdict"
}
test alt_rows_checked {
    # an alt on a square row, or an alt other than square, is an error
    set row [T cell $::ac]
    dict set ::joulatch::table cell $::ac alt sine
    assert {[catch {en_alt $::ac}]}
    dict set ::joulatch::table cell $::ac $row
    assert {[en_alt $::ac] eq "square"}
    dict set ::joulatch::table cell $::hc hold {st idle2}
    assert {[catch {en_hold $::hc}]}
    dict set ::joulatch::table cell $::hc hold {st}
    assert {[catch {en_hold $::hc}]}
    dict set ::joulatch::table cell $::hc [dict get $row]
    foreach c [cells] {
        if {[cell_get $c kind] ne "flop" || [dict exists [T cell $c] alt]} continue
        assert {[en_alt $c] eq ""}
    }
}

# --- check-energy on copies: the alt figures and the hold against the re-simulation ---
proc at_tree {name cell} {
    set d [scratch_tree at_$name {tech flow lib}]
    file mkdir [file join $d build $cell]
    foreach c [T corners] {
        foreach f [list energy_$c.dict eresim_$c.dict] { file copy [file join [Troot] build $cell $f] [file join $d build $cell $f] }
    }
    return $d
}
proc at_edit {path script} { set d [slurp $path]; eval $script; spit_dict $path $d }
test alt_check_energy_damaged_resim {
    set c [lindex [T corners] 0]
    set f [lindex [at_freqs $::ac $c] end]
    set rel [file join build $::ac eresim_$c.dict]
    # untouched: passes
    set d [at_tree ok $::ac]
    must_pass_as check-energy [file join $d flow writers.tcl] check-energy $::ac $c
    # the alt active energy doubled in the re-simulation
    set d [at_tree x2 $::ac]
    at_edit [file join $d $rel] [list dict set d alt $f toggle total [expr {2*[dict get [slurp [file join [Troot] $rel]] alt $f toggle total]}]]
    set out [must_fail_as check-energy [file join $d flow writers.tcl] check-energy $::ac $c]
    assert {[regexp -line "^\\s*MISS [cell_get $::ac alt] clock at [string map {+ \\+ . \\.} $f] Hz toggle total" $out]} $out
    # clock-to-Q's rise and fall swapped
    set d [at_tree swap $::ac]
    set cq [dict get [slurp [file join [Troot] $rel]] alt $f ctq]
    at_edit [file join $d $rel] [list dict set d alt $f ctq [lreverse $cq]]
    set out [must_fail_as check-energy [file join $d flow writers.tcl] check-energy $::ac $c]
    assert {[regexp {MISS .*clock-to-Q rise} $out]} $out
    # the re-simulation's own totals make the alt shape the lower: the orders disagree
    set d [at_tree order $::ac]
    at_edit [file join $d $rel] [list dict set d alt $f idle1 total [expr {0.5*[dict get [slurp [file join [Troot] $rel]] energy $f idle1 total]}]]
    set out [must_fail_as check-energy [file join $d flow writers.tcl] check-energy $::ac $c]
    assert {[regexp {MISS lower shape, idle1} $out]} $out
    # no alt figures at all in the re-simulation
    set d [at_tree none $::ac]
    at_edit [file join $d $rel] {dict unset d alt}
    must_fail_as check-energy [file join $d flow writers.tcl] check-energy $::ac $c
    # each hold figure moved past its limit against the re-simulation
    set hrel [file join build $::hc energy_$c.dict]
    set nd [lindex [cell_get $::hc hold] 0]
    foreach key {end min} {
        set d [at_tree hold$key $::hc]
        at_edit [file join $d $hrel] [list dict set d hold $nd $::fmin $key [expr {0.9*[dict get [slurp [file join [Troot] $hrel]] hold $nd $::fmin $key]}]]
        set out [must_fail_as check-energy [file join $d flow writers.tcl] check-energy $::hc $c]
        assert {[regexp "MISS least $nd [expr {$key eq {end} ? {at the end} : {anywhere}}]" $out]} $out
    }
}

# --- the datasheet names the shape and states the circuit ---------------------------
test alt_datasheet {
    set t [slurp [file join [Troot] build $::ac datasheet.md]]
    assert {[string match "*Its Liberty is characterised on the [sp_clocking $::ac]*" $t]}
    assert {[string match "*## Circuit*" $t]}
    foreach c [T corners] {
        set e [at_real $::ac $c]
        set f [lindex [dict get $e alt freqs] 0]
        set x [format %.3f [expr {[dict get $e energy $f toggle total]/1e-15}]]
        set y [format %.3f [expr {[dict get $e alt $f energy toggle total]/1e-15}]]
        assert {[string match "*| $c | [format %g [expr {$f/1e6}]] |*| $x / $y |*" $t]} "$c $f $x $y"
    }
    if {[dict exists [T cell $::ac] hold]} { assert {[string match "*\*\*Keepers.\*\**" $t]} }
}
