# Tests of the acceptance session (flow/energy.tcl: energy per cycle,
# leakage, D-Q sweep; for a square-clocked flop also the crossover under
# slow clock ramps, the sine clock and the ideal source's figure), its
# independent re-simulation (flow/energy.tcl -resim) and the gate that
# compares them with each other and with the Liberty's power entries
# (check-energy in flow/writers.tcl).  Inputs: the real tree's
# build/CELL/energy_CORNER.dict, .rpt, eresim_CORNER.dict and
# run_energy_CORNER/energy_CORNER.log (made by `make`) of pterf_1 and of the
# template's first square-clocked flop, and lib/*.lib.  Damage:
# tests/cases/energy_damage.tcl and energy_damage_square.tcl on copies
# under build/tests/.
set argv0 harness
source [file join [Troot] flow energy.tcl]

set ::ec_cell pterf_1

# --- helpers ------------------------------------------------------------------
# a copy of tech, flow and lib with the real energy and re-simulation dicts
proc ec_tree {name} {
    set d [scratch_tree en_$name {tech flow lib}]
    file mkdir [file join $d build $::ec_cell]
    foreach c [T corners] {
        foreach f [list energy_$c.dict eresim_$c.dict] {
            set src [file join [Troot] build $::ec_cell $f]
            if {![file exists $src]} { error "build output missing: $src (run make first)" }
            file copy $src [file join $d build $::ec_cell $f]
        }
    }
    return $d
}
proc ec_dict {d c} { return [file join $d build $::ec_cell energy_$c.dict] }
proc ec_rdict {d c} { return [file join $d build $::ec_cell eresim_$c.dict] }
proc ec_lib {d c} { return [file join $d lib [Tcorner $c lib].lib] }
proc ec_pass {d c} { return [must_pass_as check-energy [file join $d flow writers.tcl] check-energy $::ec_cell $c] }
proc ec_fail {d c} { return [must_fail_as check-energy [file join $d flow writers.tcl] check-energy $::ec_cell $c] }
proc ec_other {c} { return [lmap k [T corners] { if {$k eq $c} continue; set k }] }
proc edamage {args} { exec tclsh [file join [Troot] tests cases energy_damage.tcl] {*}$args 2>@1 }
proc miss_lines {out} { return [regexp -all -inline -line {^\s*MISS .*$} $out] }
# every MISS line matches RE, and there is at least one
proc all_miss {out re} {
    set m [miss_lines $out]
    if {![llength $m]} { error "no MISS line:\n$out" }
    foreach l $m { if {![regexp $re $l]} { error "a MISS line not matching /$re/: $l" } }
    return [llength $m]
}
proc ec_real {c} { return [slurp [file join [Troot] build $::ec_cell energy_$c.dict]] }
proc ec_rreal {c} { return [slurp [file join [Troot] build $::ec_cell eresim_$c.dict]] }
# rewrite a dict file of a copy: SCRIPT runs with variable d bound to the dict
proc ec_edit {path script} {
    set d [slurp $path]
    eval $script
    spit_dict $path $d
}
# the value of A at which |A - B| = max(rel |A|, floor) + DELTA, above (+1) or below (-1) B
proc ec_edge {b side floor delta} {
    set a $b
    for {set k 0} {$k < 200} {incr k} {
        set a [expr {$b + $side * (max([T limit arc_rel] * abs($a), $floor) + $delta)}]
    }
    return $a
}
set ::fnom [format %.6g [T pclk f_nominal]]
# the same, as a regular expression
set ::fnom_re [string map {+ \\+ . \\.} $::fnom]

# --- the real tree -----------------------------------------------------------------
foreach corner [T corners] {
    test energy_report_$corner [string map [list CORNER $corner] {
        set rp [file join [Troot] build $::ec_cell energy_CORNER.rpt]
        set t [slurp $rp]
        assert {[regexp {GATE energy: PASS} $t]} "energy_CORNER.rpt:\n[string range $t end-2000 end]"
        set e [ec_real CORNER]
        assert {[dict get $e netlist md5] eq [sp_md5 [sp_pex $::ec_cell CORNER]]} "energy dict made on another netlist"
        # the figures, printed for CI (scores, not limits)
        foreach f [list [format %.6g [T pclk f_min]] $::fnom] {
            set en [dict get $e energy $f]
            puts [format "energy pterf_1 CORNER %g MHz (fJ per cycle): idle D=0 %.3f, idle D=1 %.3f, active %.3f (PCLK %.3f: delivered %.3f, returned %.3f; VPWR %.3f); from build/pterf_1/energy_CORNER.dict (tclsh flow/energy.tcl pterf_1 CORNER)" \
                [expr {$f/1e6}] [expr {[dict get $en idle0 total]/1e-15}] [expr {[dict get $en idle1 total]/1e-15}] \
                [expr {[dict get $en toggle total]/1e-15}] [expr {[dict get $en toggle pclk]/1e-15}] \
                [expr {[dict get $en toggle pclk_delivered]/1e-15}] [expr {[dict get $en toggle pclk_returned]/1e-15}] [expr {[dict get $en toggle vpwr]/1e-15}]]
        }
        set l {}
        foreach lv {trough peak} { foreach b {0 1} { lappend l "PCLK $lv D=$b [format %.4g [expr {[dict get $e leakage $lv $b total]/1e-9}]]" } }
        puts "leakage pterf_1 CORNER (nW): [join $l {, }]"
    }]
    test echeck_real_$corner [string map [list CORNER $corner] {
        set out [must_pass_as check-energy writers.tcl check-energy $::ec_cell CORNER]
        assert {[regexp {power entries of pterf_1 in lib/\S+: (\d+), with a re-simulated point: (\d+)} $out -> n k] && $n == $k && $n == 11} $out
        assert {[regexp {figures compared with the re-simulation: (\d+)} $out -> n] && $n > 100} $out
        # the reproduce check ran at every index point: idle (both D) and active
        set d [slurp [file join [Troot] build $::ec_cell char_CORNER.dict]]
        assert {[llength [regexp -all -inline {Liberty active energy at} $out]] == [llength [dict get $d index_slew]]} $out
        assert {[llength [regexp -all -inline {Liberty idle energy} $out]] == 2 * [llength [dict get $d index_slew]]} $out
        # made on the netlist of the char dict
        assert {[dict get [ec_rreal CORNER] netlist md5] eq [dict get $d netlist md5]}
    }]
}

# --- planted cases: each caught at its corner, the other corner passes -------------
foreach corner [T corners] {
    test echeck_returned_dropped_$corner [string map [list CORNER $corner] {
        set d [ec_tree drop]
        edamage drop-returned [ec_dict $d CORNER]
        all_miss [ec_fail $d CORNER] {(pclk|total|idle energy|active energy)}
        foreach o [ec_other CORNER] { ec_pass $d $o }
    }]
    test echeck_parts_swapped_$corner [string map [list CORNER $corner] {
        set d [ec_tree swap]
        edamage swap-parts [ec_dict $d CORNER]
        all_miss [ec_fail $d CORNER] { (pclk|vpwr):}
        foreach o [ec_other CORNER] { ec_pass $d $o }
    }]
    test echeck_idle_for_active_$corner [string map [list CORNER $corner] {
        set d [ec_tree idle]
        edamage idle-for-active [ec_dict $d CORNER] $::fnom
        all_miss [ec_fail $d CORNER] "($::fnom_re Hz toggle|active energy at)"
        foreach o [ec_other CORNER] { ec_pass $d $o }
    }]
    test echeck_factor2_figure_$corner [string map [list CORNER $corner] {
        foreach x {2 0.5} {
            set d [ec_tree f2]
            edamage scale [ec_dict $d CORNER] $::fnom toggle total $x
            all_miss [ec_fail $d CORNER] "($::fnom_re Hz toggle total|active energy at)"
            foreach o [ec_other CORNER] { ec_pass $d $o }
        }
    }]
    test echeck_factor2_liberty_$corner [string map [list CORNER $corner] {
        # the output's rise_power and the clock's fall_power (D held 0) at the
        # nominal frequency's index point, doubled
        set s [sp_sine_slew [T pclk f_nominal]]
        set k [lsearch -real [lmap x [dict get [slurp [file join [Troot] build $::ec_cell char_CORNER.dict]] index_slew] {format %.5g $x}] [format %.5g $s]]
        assert {$k >= 0}
        foreach {pin when table} {Q - rise_power PCLK !D&!Q fall_power} {
            set d [ec_tree f2lib]
            edamage lib-power [ec_lib $d CORNER] $::ec_cell $pin $when $table $k scale 2
            all_miss [ec_fail $d CORNER] "Liberty ($pin internal_power|(idle|active) energy)"
            foreach o [ec_other CORNER] { ec_pass $d $o }
        }
    }]
    # the least of the held states' leakages where the greatest belongs, with
    # the states in the build's order and again with PCLK's trough and peak
    # traded in both dicts (the greatest then sits in the other place)
    test echeck_leak_least_for_greatest_$corner [string map [list CORNER $corner] {
        foreach order {as-built traded} {
            set d [ec_tree least]
            if {$order eq "traded"} {
                foreach p [list [ec_dict $d CORNER] [ec_rdict $d CORNER]] {
                    ec_edit $p {
                        set lk [dict get $d leakage]
                        dict set d leakage [dict create trough [dict get $lk peak] peak [dict get $lk trough]]
                    }
                }
                # and in the Liberty copy, so that all three agree again
                edamage lib-leak-swap [ec_lib $d CORNER] $::ec_cell "!PCLK&!D&!Q" "PCLK&!D&!Q"
                edamage lib-leak-swap [ec_lib $d CORNER] $::ec_cell "!PCLK&D&Q" "PCLK&D&Q"
                ec_pass $d CORNER
            }
            set e [slurp [ec_dict $d CORNER]]
            set tot {}
            foreach lv {trough peak} { foreach b {0 1} { lappend tot [dict get $e leakage $lv $b total] } }
            assert {[lib::least $tot] < [lib::greatest $tot]} "$order: the states are equal"
            edamage leak-least [ec_dict $d CORNER]
            set n [all_miss [ec_fail $d CORNER] {greatest leakage}]
            assert {$n == 1} "$order"
            foreach o [ec_other CORNER] { ec_pass $d $o }
        }
    }]
    test echeck_leak_states_swapped_$corner [string map [list CORNER $corner] {
        # PCLK at its trough and at its peak trade places (D held 0)
        set d [ec_tree lswap]
        edamage lib-leak-swap [ec_lib $d CORNER] $::ec_cell "!PCLK&!D&!Q" "PCLK&!D&!Q"
        set n [all_miss [ec_fail $d CORNER] {leakage_power when}]
        assert {$n == 2}
        foreach o [ec_other CORNER] { ec_pass $d $o }
    }]
}

# the value of A at which |A - B| = K max(rel |A|, floor), on SIDE of B
proc ec_edge_k {b side k floor} {
    set a $b
    for {set i 0} {$i < 200} {incr i} { set a [expr {$b + $side * $k * max([T limit arc_rel] * abs($a), $floor)}] }
    return $a
}
# a value of a power table of the committed Liberty: {value J-per-unit
# index-slew-in-s}; WHEN '-' picks the group with a related_pin
proc ec_libpow {c pin when table k} {
    set L [lib::read_file [file join [Troot] lib [Tcorner $c lib].lib]]
    set u [lib::units $L]
    set hit {}
    foreach x [lib::groups [lib::group [lib::group $L cell $::ec_cell] pin $pin] internal_power] {
        if {($when eq "-" && [lib::attr $x related_pin ""] ne "") || ($when ne "-" && [lib::attr $x when ""] eq $when)} { lappend hit $x }
    }
    if {[llength $hit] != 1} { error "[llength $hit] internal_power groups on $pin when $when" }
    set tab [lib::table [lib::one [lindex $hit 0] $table]]
    return [list [lindex [dict get $tab values] 0 $k] [dict get $u cap] [expr {[lindex [dict get $tab i1] $k] * [dict get $u time]}]]
}

# --- limits: one figure just past its limit fails, just inside passes, each side ---
foreach corner [T corners] {
    # the relative term: the VPWR part of the active energy at the nominal
    # frequency (a part, which the Liberty's reproduce check does not read)
    test echeck_limit_rel_$corner [string map [list CORNER $corner] {
        set b [dict get [ec_rreal CORNER] energy $::fnom toggle vpwr]
        set lim [expr {[T limit arc_rel] * abs($b)}]
        assert {$lim > 2 * [T energy abs]} "the floor governs here"
        set dl [expr {1e-3 * $lim}]
        foreach side {1 -1} {
            foreach {delta must} [list $dl fail [expr {-$dl}] pass] {
                set d [ec_tree lim]
                edamage set [ec_dict $d CORNER] $::fnom toggle vpwr [ec_edge $b $side 0 $delta]
                if {$must eq "fail"} { all_miss [ec_fail $d CORNER] "$::fnom_re Hz toggle vpwr" } else { ec_pass $d CORNER }
            }
        }
    }]
    # the floor term: the load's energy in an idle cycle (near zero)
    test echeck_limit_floor_$corner [string map [list CORNER $corner] {
        set b [dict get [ec_rreal CORNER] energy $::fnom idle0 load]
        set fl [T energy abs]
        assert {[T limit arc_rel] * ($b + $fl) < $fl} "the relative term governs here"
        set dl [expr {1e-3 * $fl}]
        foreach side {1 -1} {
            foreach {delta must} [list $dl fail [expr {-$dl}] pass] {
                set d [ec_tree flo]
                set a [expr {$b + $side * ($fl + $delta)}]
                edamage set [ec_dict $d CORNER] $::fnom idle0 load $a
                if {$must eq "fail"} { all_miss [ec_fail $d CORNER] "$::fnom_re Hz idle0 load" } else { ec_pass $d CORNER }
            }
        }
    }]
    # a leakage figure, relative term (the greatest state, PCLK at its peak, D held 1)
    test echeck_limit_leak_$corner [string map [list CORNER $corner] {
        set b [dict get [ec_rreal CORNER] leakage peak 1 total]
        set lim [expr {[T limit arc_rel] * abs($b)}]
        assert {$lim > 2 * [T energy leak_abs]}
        set dl [expr {1e-3 * $lim}]
        foreach side {1 -1} {
            foreach {delta must} [list $dl fail [expr {-$dl}] pass] {
                set d [ec_tree lk]
                ec_edit [ec_dict $d CORNER] [list dict set d leakage peak 1 total [ec_edge $b $side 0 $delta]]
                if {$must eq "fail"} { all_miss [ec_fail $d CORNER] "leakage PCLK peak D=1 total" } else { ec_pass $d CORNER }
            }
        }
    }]
    # a Liberty power entry against the re-simulation, each side: the
    # output's rise_power at the first index point (the reproduce check's
    # tolerance, 5 % of the active energy, is wider there)
    test echeck_limit_liberty_$corner [string map [list CORNER $corner] {
        lassign [ec_libpow CORNER Q - rise_power 0] v es s
        set r [ec_rreal CORNER]
        set f [energy_freq_at $r $s]
        set base [expr {([dict get $r energy $f idle0 total] + [dict get $r energy $f idle1 total]) / 2.0}]
        set vdd [Tcorner CORNER vdd]
        set want [expr {[dict get $r energy $f toggle rise] - $base - [T energy load] * $vdd * $vdd / 2.0}]
        foreach side {1 -1} {
            foreach {k must} {1.01 fail 0.99 pass} {
                set d [ec_tree lib]
                set a [ec_edge_k $want $side $k [T energy abs]]
                edamage lib-power [ec_lib $d CORNER] $::ec_cell Q - rise_power 0 add [expr {$a / $es - $v}]
                if {$must eq "fail"} {
                    all_miss [ec_fail $d CORNER] {Liberty Q internal_power \(related PCLK\) rise_power}
                } else { ec_pass $d CORNER }
            }
        }
    }]
    # the reproduce check alone, each side: the clock's rise_power (D held 0)
    # at the nominal frequency moved so that the idle energy it gives lands
    # just past (or inside) 5 % of the measured one, while the entry stays
    # inside its own limit against the re-simulation
    test echeck_limit_reproduce_$corner [string map [list CORNER $corner] {
        set dd [slurp [file join [Troot] build $::ec_cell char_CORNER.dict]]
        set s0 [sp_sine_slew [T pclk f_nominal]]
        set k0 [lsearch -real [lmap x [dict get $dd index_slew] {format %.5g $x}] [format %.5g $s0]]
        lassign [ec_libpow CORNER PCLK !D&!Q rise_power $k0] ri es s
        lassign [ec_libpow CORNER PCLK !D&!Q fall_power $k0] fa
        set L [lib::read_file [file join [Troot] lib [Tcorner CORNER lib].lib]]
        set lk {}
        foreach g [lib::groups [lib::group $L cell $::ec_cell] leakage_power] { dict set lk [lib::attr $g when] [expr {[lib::attr $g value] * 1e-9}] }
        set f [energy_freq_at [ec_real CORNER] $s]
        set lb [expr {([dict get $lk !PCLK&!D&!Q] + [dict get $lk PCLK&!D&!Q]) / 2.0}]
        set libidle [expr {($ri + $fa) * $es + $lb / $f}]
        set meas [dict get [ec_real CORNER] energy $f idle0 total]
        set ran 0
        foreach side {1 -1} {
            foreach {k must} {1.01 fail 0.99 pass} {
                set a [ec_edge_k $meas $side $k [T energy abs]]
                set x [expr {$a - $libidle}]
                # the entry's own limit against the re-simulation must not bite
                set r [ec_rreal CORNER]
                set want [expr {[dict get $r energy $f idle0 rise_half] - ([dict get $r leakage trough 0 total] + [dict get $r leakage peak 0 total]) / 4.0 / $f}]
                set new [expr {$ri * $es + $x}]
                if {abs($new - $want) > max([T limit arc_rel] * abs($new), [T energy abs])} continue
                incr ran
                set d [ec_tree rep]
                edamage lib-power [ec_lib $d CORNER] $::ec_cell PCLK !D&!Q rise_power $k0 add [expr {$x / $es}]
                if {$must eq "fail"} {
                    all_miss [ec_fail $d CORNER] {Liberty idle energy \(D=0\)}
                } else { ec_pass $d CORNER }
            }
        }
        assert {$ran >= 2} "no side where the reproduce check alone can be moved past its limit"
    }]
}
# --- inputs removed or garbled: the gate fails ----------------------------------------
test echeck_inputs_removed_or_garbled {
    foreach {what script} {
        {no energy dict}     { file delete [ec_dict $d tt] }
        {no re-simulation}   { file delete [ec_rdict $d tt] }
        {no Liberty}         { file delete [ec_lib $d tt] }
        {garbled dict}       { spit [ec_dict $d tt] "cell pterf_1 energy \{1e+06" }
        {a figure not a number} { ec_edit [ec_dict $d tt] {dict set d energy $::fnom idle0 total nan} }
        {a figure missing}   { ec_edit [ec_rdict $d tt] {dict unset d energy $::fnom toggle rise} }
        {a frequency missing in the re-simulation} { ec_edit [ec_rdict $d tt] {dict unset d energy $::fnom} }
        {a leakage state missing} { ec_edit [ec_dict $d tt] {dict unset d leakage peak 0} }
        {re-simulation on another netlist} { ec_edit [ec_rdict $d tt] {dict set d netlist md5 0123} }
        {Liberty without leakage} { set t [slurp [ec_lib $d tt]]; regsub -all {leakage_power \(\) \{[^{}]*\}} $t {} t; spit [ec_lib $d tt] $t }
        {Liberty without internal power} { set t [slurp [ec_lib $d tt]]; regsub -all {internal_power \(\) \{[^{}]*(\{[^{}]*\}[^{}]*)*\}} $t {} t; spit [ec_lib $d tt] $t }
        {Liberty cut} { set t [slurp [ec_lib $d tt]]; spit [ec_lib $d tt] [string range $t 0 [expr {[string length $t]*2/3}]] }
        {wrong cell} { ec_edit [ec_rdict $d tt] {dict set d cell fill_1} }
    } {
        set d [ec_tree in]
        eval $script
        if {[catch {ec_fail $d tt} err]} { error "$what: $err" }
        ec_pass $d ss
    }
}
test echeck_no_args {
    lassign [gate_run writers.tcl check-energy pterf_1] rc out
    assert {$rc != 0 && [regexp {GATE check-energy: FAIL} $out]} $out
}

# --- the session's report on its own log, damaged (no ngspice) -----------------------
# the real log read again passes; one in-range frequency whose energy
# instance misses a toggling cycle fails, one outside the range does not
proc q_flip {name k res} {
    set v [dict get $res $name q$k]
    dict set res $name q$k [expr {$v > 0.25 ? 0.0 : 0.6}]
    return $res
}
proc en_log {c} { return [file join [Troot] build $::ec_cell run_energy_$c energy_$c.log] }
foreach corner [T corners] {
    test energy_replay_$corner [string map [list CORNER $corner] {
        lassign [en_replay $::ec_cell CORNER [sp_pex $::ec_cell CORNER] [en_log CORNER]] ok rpt d
        assert {$ok} [join $rpt \n]
        # the figures read again equal the dict that make wrote
        set e [ec_real CORNER]
        foreach f [dict get $e freqs] { assert {[same [dict get $d energy $f toggle total] [dict get $e energy $f toggle total]]} }
    }]
}
test energy_replay_one_frequency_misses {
    set k [lindex [dict get [en_pattern] rise] 0]
    foreach {f must} [list [format %.6g [T pclk f_min]] 0 [format %.6g [T pclk f_max]] 0 7e+06 1] {
        lassign [en_replay $::ec_cell tt [sp_pex $::ec_cell tt] [en_log tt] [list q_flip "e$f" $k]] ok rpt
        assert {$ok == $must} "$f: verdict $ok\n[join $rpt \n]"
        if {!$must} { assert {[string match "*$f Hz: Q of the energy instance did not follow D*" [join $rpt \n]]} }
    }
    # the sweep instance at the nominal frequency misses its capture
    lassign [en_replay $::ec_cell tt [sp_pex $::ec_cell tt] [en_log tt] [list q_flip "dq$::fnom" 1]] ok rpt
    assert {!$ok}
    # a leakage case whose Q is not D
    lassign [en_replay $::ec_cell tt [sp_pex $::ec_cell tt] [en_log tt] {apply {{res} { dict set res leak_peak_1 qend 0.0; return $res }}}] ok rpt
    assert {!$ok}
}
test energy_replay_missing_or_failed_measure {
    foreach dmg {
        {apply {{res} { dict unset res e5e+06 toggle_pd; return $res }}}
        {apply {{res} { dict set res e1e+06 idle1_pcn FAILED; return $res }}}
        {apply {{res} { dict unset res leak_trough_0; return $res }}}
        {apply {{res} { dict set res e2e+06 q3 FAILED; return $res }}}
    } {
        assert {[catch {en_replay $::ec_cell tt [sp_pex $::ec_cell tt] [en_log tt] $dmg} err]} "passed with $dmg"
    }
}

# --- the session and the re-simulation cannot run: they fail ---------------------------
proc en_copy {name} {
    set d [scratch_tree en_$name {tech flow}]
    file mkdir [file join $d build $::ec_cell]
    foreach c [T corners] {
        foreach f [list $::ec_cell.pex_$c.spice char_$c.dict energy_$c.dict] {
            file copy [file join [Troot] build $::ec_cell $f] [file join $d build $::ec_cell $f]
        }
    }
    return $d
}
test energy_missing_inputs_fail {
    foreach {what file} {netlist pterf_1.pex_tt.spice {char dict} char_tt.dict} {
        set d [en_copy miss]
        file delete [file join $d build $::ec_cell $file]
        set out [must_fail_as energy [file join $d flow energy.tcl] $::ec_cell tt]
        assert {![file exists [file join $d build $::ec_cell energy_tt.dict]]} "$what: an old dict was left"
    }
    set d [en_copy miss2]
    must_fail_as energy [file join $d flow energy.tcl] $::ec_cell nocorner
    must_fail_as energy [file join $d flow energy.tcl] tap_1 tt
}
test energy_ngspice_killed_or_silent_fail {
    foreach mode {kill noreport} {
        set d [en_copy $mode]
        set bin [tool_stub $d ngspice "*energy_tt*" $mode]
        with_path "$bin:$::env(PATH)" { must_fail_as energy [file join $d flow energy.tcl] $::ec_cell tt }
        assert {![file exists [file join $d build $::ec_cell energy_tt.dict]]}
    }
    # the re-simulation: one of its runs killed
    set d [en_copy rkill]
    set bin [tool_stub $d ngspice "*eresim_1e+06*" kill]
    with_path "$bin:$::env(PATH)" { must_fail_as eresim [file join $d flow energy.tcl] $::ec_cell tt -resim }
    assert {![file exists [file join $d build $::ec_cell eresim_tt.dict]]}
}
test eresim_truncated_waveform_fails {
    # the waveform reader on a cut file: a line with too few columns
    set d [scratch en_wave]
    set lines {}
    for {set i 0} {$i < 20} {incr i} { lappend lines "[expr {$i*1e-9}] 0.1 0.2 0.3 0.4 0.5 0.6" }
    lappend lines "2e-8 0.1 0.2"
    spit $d/w.txt [join $lines \n]
    assert {[catch {rs_columns $d/w.txt 7}]}
    spit $d/w.txt [join [lrange $lines 0 3] \n]
    assert {[catch {rs_columns $d/w.txt 7}]}
}

# --- a square-clocked flop: the session, its re-simulation and check-energy ---------
# The first flop row of the template whose clocking is square; its real
# tree's build/CELL/energy_CORNER.dict, .rpt, eresim_CORNER.dict and
# run_energy_CORNER/energy_CORNER.log (made by `make`) and lib/*.lib.
# Damage: tests/cases/energy_damage_square.tcl (and energy_damage.tcl) on
# copies under build/tests/.
set ::sq_cell [lindex [lmap c [cells] { if {[cell_get $c kind] eq "flop" && [sp_clocking $c] eq "square"} { set c } else continue }] 0]
# a case of this part: BODY runs with ::ec_cell the square-clocked flop
# (the helpers above read it), CORNER mapped to each corner when given
proc sq_test {name body} {
    test $name [list apply {{body} {
        if {$::sq_cell eq ""} { error "the template has no square-clocked flop row" }
        set ::ec_cell $::sq_cell
        try { uplevel #0 $body } finally { set ::ec_cell pterf_1 }
    }} $body]
}
proc sqdamage {args} { exec tclsh [file join [Troot] tests cases energy_damage_square.tcl] {*}$args 2>@1 }
set ::fmin [format %.6g [T pclk f_min]]
set ::fmin_re [string map {+ \\+ . \\.} $::fmin]
# the crossover transitions of the real dict, ascending
proc sq_ramps {c} { return [lsort -real [dict keys [dict get [ec_real $c] crossover]]] }
proc re_of {x} { return [string map {+ \\+ . \\.} $x] }

foreach corner [T corners] {
    sq_test energy_report_sq_$corner [string map [list CORNER $corner] {
        set t [slurp [file join [Troot] build $::ec_cell energy_CORNER.rpt]]
        assert {[regexp {GATE energy: PASS} $t]} "energy_CORNER.rpt:\n[string range $t end-2000 end]"
        set e [ec_real CORNER]
        assert {[dict get $e netlist md5] eq [sp_md5 [sp_pex $::ec_cell CORNER]]} "energy dict made on another netlist"
        assert {[dict get $e clocking] eq "square"}
        # every clock transition of the char index is a crossover point (the Liberty reads them)
        set d [slurp [file join [Troot] build $::ec_cell char_CORNER.dict]]
        foreach s [dict get $d index_slew] { assert {[lsearch -real [sq_ramps CORNER] $s] >= 0} "index transition $s has no crossover point" }
        # the figures, printed for CI (scores, not limits)
        set l {}
        dict for {rp x} [dict get $e crossover] {
            lappend l [format "%g ns (pin %.3g/%.3g ns): idle D=0 %+.4f, active %+.4f (clock %+.4f, VPWR %+.4f)" [expr {$rp/1e-9}] \
                [expr {[dict get $x ramp_rise]/1e-9}] [expr {[dict get $x ramp_fall]/1e-9}] [expr {[dict get $x added idle0 total]/1e-15}] \
                [expr {[dict get $x added toggle total]/1e-15}] [expr {[dict get $x added toggle pclk]/1e-15}] [expr {[dict get $x added toggle vpwr]/1e-15}]]
        }
        puts "crossover $::ec_cell CORNER at [dict get $e crossover_f] Hz, fJ per cycle added over the driver alone: [join $l {; }]; from build/$::ec_cell/energy_CORNER.dict (tclsh flow/energy.tcl $::ec_cell CORNER)"
        set s [dict get $e sine]; set q [dict get $e energy [dict get $e sine_f]]; set i [dict get $e ideal]
        puts [format "energy %s CORNER %g MHz (fJ per cycle): driver's square: idle D=0 %.3f, active %.3f (clock %.3f, VPWR %.3f); sine clock: idle D=0 %.3f, active %.3f (clock %.3f, VPWR %.3f); ideal source's integral %.3f (idle D=0)" \
            $::ec_cell [expr {[dict get $e sine_f]/1e6}] [expr {[dict get $q idle0 total]/1e-15}] [expr {[dict get $q toggle total]/1e-15}] \
            [expr {[dict get $q toggle pclk]/1e-15}] [expr {[dict get $q toggle vpwr]/1e-15}] [expr {[dict get $s idle0 total]/1e-15}] \
            [expr {[dict get $s toggle total]/1e-15}] [expr {[dict get $s toggle pclk]/1e-15}] [expr {[dict get $s toggle vpwr]/1e-15}] [expr {[dict get $i idle0 pclk]/1e-15}]]
        set l {}
        foreach lv {trough peak} nm {low high} { foreach b {0 1} { lappend l "clock $nm D=$b [format %.4g [expr {[dict get $e leakage $lv $b total]/1e-9}]]" } }
        puts "leakage $::ec_cell CORNER (nW): [join $l {, }]"
    }]
    sq_test echeck_real_sq_$corner [string map [list CORNER $corner] {
        set out [must_pass_as check-energy writers.tcl check-energy $::ec_cell CORNER]
        assert {[regexp "power entries of $::ec_cell in lib/\\S+: (\\d+), with a re-simulated point: (\\d+)" $out -> n k] && $n == $k && $n == 11} $out
        assert {[regexp {figures compared with the re-simulation: (\d+)} $out -> n] && $n > 300} $out
        # each crossover transition, the ideal source and the sine clock compared
        foreach rp [sq_ramps CORNER] { assert {[regexp "crossover [re_of $rp] s: active" $out]} "crossover $rp:\n$out" }
        assert {[regexp {ideal source at \S+ Hz: clock source} $out] && [regexp {sine clock at \S+ Hz: clock source} $out]} $out
        set d [slurp [file join [Troot] build $::ec_cell char_CORNER.dict]]
        assert {[llength [regexp -all -inline {Liberty active energy at} $out]] == [llength [dict get $d index_slew]]} $out
        assert {[dict get [ec_rreal CORNER] netlist md5] eq [dict get $d netlist md5]}
    }]
}

# --- planted cases on the square-clocked flop: each caught at its corner, the other corner passes
foreach corner [T corners] {
    foreach {op re} {
        ideal-for-driver    {FMIN Hz (idle0|idle1|toggle) (pclk|pclk_delivered|pclk_returned|total):}
        sine-for-square     {sine clock (idle0|idle1|toggle) }
        pin-edges-swapped   { pin ramp_(rise|fall):}
        halves-swapped      {crossover \S+ s idle[01] (rise|fall)_half:}
        added-over-slowest  {crossover \S+ s added (idle0|idle1|toggle) (total|pclk|vpwr):}
    } {
        sq_test echeck_sq_${op}_$corner [string map [list CORNER $corner OP $op RE [string map [list FMIN $::fmin_re] $re]] {
            set d [ec_tree sq]
            sqdamage OP [ec_dict $d CORNER]
            all_miss [ec_fail $d CORNER] {RE}
            foreach o [ec_other CORNER] { ec_pass $d $o }
        }]
    }
    # a factor of 2 either way on one figure of each new entry: the slowest
    # crossover's active energy (also read by the Liberty's reproduce check),
    # the sine clock's active energy, the ideal source's integral, the
    # series resistor
    sq_test echeck_sq_factor2_$corner [string map [list CORNER $corner] {
        set slow [lindex [sq_ramps CORNER] end]
        foreach {path re} [list \
            [list crossover $slow toggle total] "(crossover [re_of $slow] s toggle total|Liberty active energy at \\S+ Hz \\(\\S+ transition [re_of [format %g $slow]] s\\))" \
            {sine toggle total} {sine clock toggle total} \
            {ideal idle0 pclk} {ideal source idle0 pclk} \
            [list crossover $slow R] "crossover [re_of $slow] s R:"] {
            foreach x {2 0.5} {
                set d [ec_tree sqf2]
                sqdamage scale [ec_dict $d CORNER] $x {*}$path
                all_miss [ec_fail $d CORNER] $re
                foreach o [ec_other CORNER] { ec_pass $d $o }
            }
        }
    }]
}

# --- limits on the square-clocked flop's new entries: just past fails, just inside passes, each side
foreach corner [T corners] {
    # the relative term, on a part that the Liberty's reproduce check does
    # not read: the slowest crossover's active VPWR part, the ideal
    # source's and the sine clock's, the driver's supply at the nominal
    # frequency; and the pin's measured rise (a time)
    sq_test echeck_sq_limit_rel_$corner [string map [list CORNER $corner] {
        set slow [lindex [sq_ramps CORNER] end]
        set mid [lindex [sq_ramps CORNER] 1]
        foreach {path re floor} [list \
            [list crossover $slow toggle vpwr] "crossover [re_of $slow] s toggle vpwr:" [T energy abs] \
            {ideal toggle vpwr} {ideal source toggle vpwr:} [T energy abs] \
            {sine toggle vpwr} {sine clock toggle vpwr:} [T energy abs] \
            [list energy $::fnom toggle clock_supply] "$::fnom_re Hz toggle clock_supply:" [T energy abs] \
            [list crossover $mid ramp_rise] "crossover [re_of $mid] s pin ramp_rise:" [T limit arc_abs] \
            [list crossover $mid R] "crossover [re_of $mid] s R:" 0] {
            set b [dict get [ec_rreal CORNER] {*}$path]
            set lim [expr {[T limit arc_rel] * abs($b)}]
            assert {$lim > 2 * $floor} "the floor governs at $path"
            set dl [expr {1e-3 * $lim}]
            foreach side {1 -1} {
                foreach {delta must} [list $dl fail [expr {-$dl}] pass] {
                    set d [ec_tree sqlim]
                    sqdamage set [ec_dict $d CORNER] [ec_edge $b $side $floor $delta] {*}$path
                    if {$must eq "fail"} { all_miss [ec_fail $d CORNER] $re } else { ec_pass $d CORNER }
                }
            }
        }
    }]
    # the floor term (T energy added_abs): the part added over the sharp
    # point whose relative term lies under the floor (the least |VPWR part
    # added| of an idle segment)
    sq_test echeck_sq_limit_floor_$corner [string map [list CORNER $corner] {
        set r [ec_rreal CORNER]
        set best ""
        foreach rp [lrange [sq_ramps CORNER] 1 end] {
            foreach seg {idle0 idle1} {
                set v [dict get $r crossover $rp added $seg vpwr]
                if {$best eq "" || abs($v) < abs([lindex $best 2])} { set best [list $rp $seg $v] }
            }
        }
        lassign $best rp seg b
        set fl [T energy added_abs]
        assert {[T limit arc_rel] * (abs($b) + $fl) < $fl} "the relative term governs here ($rp $seg $b)"
        set dl [expr {1e-3 * $fl}]
        foreach side {1 -1} {
            foreach {delta must} [list $dl fail [expr {-$dl}] pass] {
                set d [ec_tree sqflo]
                sqdamage set [ec_dict $d CORNER] [expr {$b + $side * ($fl + $delta)}] crossover $rp added $seg vpwr
                if {$must eq "fail"} { all_miss [ec_fail $d CORNER] "crossover [re_of $rp] s added $seg vpwr:" } else { ec_pass $d CORNER }
            }
        }
    }]
}

# --- the square-clocked flop's inputs removed or garbled: the gate fails ---------------
sq_test echeck_sq_inputs_removed_or_garbled {
    set slow [lindex [sq_ramps tt] end]
    foreach {what script} {
        {no crossover in the re-simulation} { sqdamage drop [ec_rdict $d tt] crossover }
        {a crossover transition missing in the re-simulation} { sqdamage drop [ec_rdict $d tt] crossover $slow }
        {a crossover transition missing in the main dict} { sqdamage drop [ec_dict $d tt] crossover $slow }
        {no sine clock} { sqdamage drop [ec_dict $d tt] sine }
        {no ideal source} { sqdamage drop [ec_rdict $d tt] ideal }
        {the ideal source's integral not a number} { sqdamage set [ec_dict $d tt] nan ideal idle0 pclk }
        {no series resistor} { sqdamage drop [ec_dict $d tt] crossover $slow R }
        {no pin ramp} { sqdamage drop [ec_rdict $d tt] energy $::fnom ramp_fall }
        {sine clock at another frequency} { sqdamage set [ec_rdict $d tt] 2e+06 sine_f }
    } {
        set d [ec_tree sqin]
        eval $script
        if {[catch {ec_fail $d tt} err]} { error "$what: $err" }
        ec_pass $d ss
    }
}

# --- the square session's report on its own log, damaged (no ngspice) ------------------
sq_test energy_replay_sq {
    foreach c [T corners] {
        lassign [en_replay $::ec_cell $c [sp_pex $::ec_cell $c] [en_log $c]] ok rpt d
        assert {$ok} [join $rpt \n]
        set e [ec_real $c]
        foreach f [dict get $e freqs] { assert {[same [dict get $d energy $f toggle total] [dict get $e energy $f toggle total]]} }
        dict for {rp x} [dict get $e crossover] { assert {[same [dict get $d crossover $rp added toggle total] [dict get $x added toggle total]]} }
        assert {[same [dict get $d sine toggle total] [dict get $e sine toggle total]] && [same [dict get $d ideal idle0 pclk] [dict get $e ideal idle0 pclk]]}
    }
    # Q of a crossover case, of the ideal source's and of the sine clock's
    # case that misses a toggling cycle fails the verdict
    set k [lindex [dict get [en_pattern] rise] 0]
    foreach dmg [list [list q_flip x1 $k] [list q_flip sine ${k}i] [list q_flip ideal ${k}i]] {
        lassign [en_replay $::ec_cell tt [sp_pex $::ec_cell tt] [en_log tt] $dmg] ok rpt
        assert {!$ok} "$dmg passed"
    }
    # a calibration's crossing or a pin ramp not measured: the report cannot be made
    foreach dmg {
        {apply {{res} { dict set res cal1 tcr FAILED; return $res }}}
        {apply {{res} { dict unset res x1 ramp_rise; return $res }}}
        {apply {{res} { dict unset res ideal toggle_pdi; return $res }}}
    } {
        assert {[catch {en_replay $::ec_cell tt [sp_pex $::ec_cell tt] [en_log tt] $dmg} err]} "passed with $dmg"
    }
}

# --- procs of the square session on inputs written in the test --------------------------------------
test energy_sq_freqs_same_for_both_clockings {
    set a [en_freqs [dict create cell pterf_1 index_slew [lmap f [list [T pclk f_max] [T pclk f_nominal] [T pclk f_min] {*}[T char f_extra]] {sp_sine_slew $f}]]]
    set b [en_freqs [dict create cell $::sq_cell index_slew {1e-9 1e-8 4e-8 1e-7}]]
    assert {$a eq $b} "$a | $b"
    assert {[format %.6g [T pclk f_min]] in $b && [format %.6g [T pclk f_max]] in $b}
}
test energy_sq_series_resistor {
    # R = ramp / (ln 4 C): 10 ns over ln 4 x 4 fF; the least transition is the driver alone
    set d [dict create cell $::sq_cell index_slew {1e-9 1e-8 4e-8 1e-7} pins [dict create [cell_get $::sq_cell clock] {cap 4e-15}]]
    assert {abs([en_sq_r $d 1e-8] - 1e-8 / (log(4) * 4e-15)) < 1e-5 * [en_sq_r $d 1e-8]}
    assert {[en_sq_r $d 1e-9] == 1e-3}
    assert {[lindex [en_sq_ramps $d] 0] == [least [T square slews]]}
    # a least transition that is not the sharp clock's is refused
    assert {[catch {en_sq_ramps [dict replace $d index_slew {2e-9 1e-8}]}]}
    # the re-simulation's resistors, computed on their own
    assert {[er_sq_rs $::sq_cell $d {1e-09 1e-08}] eq [list 0 [expr {1e-8 / (2.0 * log(2.0) * 4e-15)}]]}
}
test energy_sq_wave_and_marks {
    # the re-simulation's trapezoid: 50 % at the crossings, the rails a half ramp away
    set T 1e-6; set r 2e-9; set tr 2.4e-7; set tf 7.6e-7
    set w [er_sq_wave 0.5 $T $r $tr $tf]
    foreach {t want} [list $tr 0.25 $tf 0.25 [expr {$tr + $r/2}] 0.5 [expr {$tr - $r/2}] 0 [expr {$tf + $r/2}] 0 [expr {$tr + $T}] 0.25 0.5e-6 0.5 0 0] {
        set v [expr [string map [list time $t] $w]]
        assert {abs($v - $want) < 1e-9} "at $t: $v, want $want"
    }
    # complemented
    set v [expr [string map [list time 0.5e-6] [er_sq_wave 0.5 $T $r $tr $tf 1]]]
    assert {abs($v) < 1e-9}
    # the marker's corners: rise from tr - r/2, fall from tf - r/2, a crossing before t = 0 taken a period later
    assert {[regexp {pulse\(0 1 (\S+) (\S+) (\S+) (\S+) (\S+)\)} [er_sq_marks M $T $r $tr $tf] -> td a b pw per]}
    assert {abs($td - ($tr - $r/2)) < 1e-15 && abs($pw - ($tf - $tr - $r)) < 1e-15 && $per == $T}
    regexp {pulse\(0 1 (\S+) } [er_sq_marks M $T $r -1e-8 4e-7] -> td
    assert {abs($td - (1e-6 - 1e-8 - 1e-9)) < 1e-15} $td
}

# --- procs on inputs written in the test -------------------------------------------------------------
test energy_leak_worst_both_orders {
    set a [dict create trough {0 {total 1e-9} 1 {total 1e-9}} peak {0 {total 2e-9} 1 {total 1.5e-9}}]
    set b [dict create trough {0 {total 2e-9} 1 {total 1.5e-9}} peak {0 {total 1e-9} 1 {total 1e-9}}]
    assert {[en_leak_worst $a] == 2e-9}
    assert {[en_leak_worst $b] == 2e-9}
}
test energy_pattern_counts {
    set p [en_pattern]
    set c [T energy cycles]
    assert {[dict get $p n] == [dict get $c idle0] + [dict get $c toggle] + [dict get $c idle1]}
    assert {[llength [dict get $p rise]] == [llength [dict get $p fall]]}
    foreach k [dict get $p rise] { assert {[lindex [dict get $p bits] $k] == 1 && [lindex [dict get $p bits] $k-1] == 0} }
    foreach k [dict get $p fall] { assert {[lindex [dict get $p bits] $k] == 0 && [lindex [dict get $p bits] $k-1] == 1} }
    foreach k [dict get $p idle0] { assert {[lindex [dict get $p bits] $k] == 0 && [lindex [dict get $p bits] $k-1] == 0} }
    foreach k [dict get $p idle1] { assert {[lindex [dict get $p bits] $k] == 1 && [lindex [dict get $p bits] $k-1] == 1} }
    # the re-simulation's pattern: the same counts, another order
    set q [er_pattern]
    assert {[llength [dict get $q bits]] == [dict get $p n]}
    assert {[dict get $q bits] ne [dict get $p bits]}
}
test energy_er_energy_parts {
    # a capacitor C on a sine source: net zero over a period, delivered =
    # returned = C VA^2 ... split by the sign of the power, per interval
    set ts {}; set vs {}; set is {}
    set C 1e-15; set f 1e6; set vo 0.25; set va 0.25; set n 4000
    for {set k 0} {$k <= $n} {incr k} {
        set t [expr {$k/double($n)/$f}]
        lappend ts $t
        lappend vs [expr {$vo - $va*cos(2*acos(-1)*$f*$t)}]
        # current into the + terminal of the source = - current into the capacitor
        lappend is [expr {-$C*$va*2*acos(-1)*$f*sin(2*acos(-1)*$f*$t)}]
    }
    lassign [er_energy $ts $vs $is 0 [expr {0.999/$f}]] net pos neg
    assert {abs($net) < 1e-3 * $pos} "net $net"
    # delivered: from trough to peak, C (Vpeak^2 - Vtrough^2)/2
    set want [expr {$C*(($vo+$va)**2 - ($vo-$va)**2)/2}]
    assert {abs($pos - $want) < 1e-3*$want} "pos $pos want $want"
    assert {abs($neg + $want) < 1e-3*$want} "neg $neg"
    # a resistor on a DC source: all delivered
    lassign [er_energy {0 1e-6 2e-6} {0.5 0.5 0.5} {-1e-6 -1e-6 -1e-6} 0 1.5e-6] net pos neg
    assert {abs($net - 0.5*1e-6*1.5e-6) < 1e-20 && $neg == 0}
}
test energy_when_parse {
    assert {[ce_when "!PCLK&D&Q" {PCLK D Q}] eq {PCLK 0 D 1 Q 1}}
    assert {[ce_when "D & !Q" {D Q}] eq {D 1 Q 0}}
    foreach bad {"D&" "D|Q" "!D" "D&D&Q" "D&Q&X"} {
        assert {[catch {ce_when $bad {D Q}}]} "accepted '$bad'"
    }
}
test energy_cmp_limit_terms {
    # relative term: 5 % of 1.0
    lassign [ce_cmp 1.0 1.0499 0.05 0.01] p; assert {$p}
    lassign [ce_cmp 1.0 1.0501 0.05 0.01] p; assert {!$p}
    lassign [ce_cmp 1.0 0.9501 0.05 0.01] p; assert {$p}
    lassign [ce_cmp 1.0 0.9499 0.05 0.01] p; assert {!$p}
    # floor term
    lassign [ce_cmp 0.001 0.0109 0.05 0.01] p; assert {$p}
    lassign [ce_cmp 0.001 0.0111 0.05 0.01] p; assert {!$p}
    lassign [ce_cmp 0.001 -0.0089 0.05 0.01] p; assert {$p}
    lassign [ce_cmp 0.001 -0.0091 0.05 0.01] p; assert {!$p}
}
test energy_power_figures_hand_made {
    # one frequency, known parts: the decomposition of the Liberty writer
    set f 1e6; set T 1e-6; set vdd 0.5; set load 5e-15
    set e [dict create vdd $vdd load $load freqs [list 1e+06] \
        leakage [dict create trough {0 {total 1e-9} 1 {total 3e-9}} peak {0 {total 2e-9} 1 {total 5e-9}}] \
        energy [dict create 1e+06 [dict create \
            idle0 {total 1e-15 rise_half 0.9e-15 fall_half 0.1e-15} \
            idle1 {total 3e-15 rise_half 2.5e-15 fall_half 0.5e-15} \
            toggle {rise 10e-15 fall 8e-15}]]]
    set pw [power_figures pterf_1 $e [list [expr {[T pclk sine_slew_per_period] / $f}]]]
    assert {abs([dict get $pw cell_leak] - 2.75e-9) < 1e-20}
    assert {[dict get $pw leak] eq {!PCLK&!D&!Q 1e-9 !PCLK&D&Q 3e-9 PCLK&!D&!Q 2e-9 PCLK&D&Q 5e-9}}
    # D held 0: leakage 1.5 nW over half a period is 0.75 fJ
    assert {abs([lindex [dict get $pw clk !D&!Q rise] 0] - 0.15e-15) < 1e-24}
    assert {abs([lindex [dict get $pw clk !D&!Q fall] 0] - (-0.65e-15)) < 1e-24}
    assert {abs([lindex [dict get $pw clk D&Q rise] 0] - 0.5e-15) < 1e-24}
    # output: 10 fJ less the idle mean 2 fJ less C V^2 / 2 = 0.625 fJ
    assert {abs([lindex [dict get $pw q rise] 0] - 7.375e-15) < 1e-24}
    assert {abs([lindex [dict get $pw q fall] 0] - 5.375e-15) < 1e-24}
    # no figures at a frequency the session did not run: an error
    assert {[catch {power_figures pterf_1 $e [list [expr {[T pclk sine_slew_per_period] / 2e6}]]}]}
}
# en_ramp_points: every ramp of a PWL cut into T energy ramp_points pieces
# on the straight line between its corners, flat stretches left whole
test energy_ramp_points {
    set n [T energy ramp_points]
    set pwl {0 0.5 1e-6 0.5 1.002e-6 0 2e-6 0}
    set out [en_ramp_points $pwl]
    assert {[llength $out] == 2*(4 + $n - 1)} "[llength $out] values: $out"
    assert {[lrange $out 0 3] eq {0 0.5 1e-6 0.5}} $out
    assert {[lrange $out end-3 end] eq {1.002e-6 0 2e-6 0}} $out
    set tp -1
    foreach {t v} $out {
        assert {$t > $tp} "times not rising: $out"
        if {$t > 1e-6 && $t < 1.002e-6} { assert {abs($v - (0.5 - 0.5*($t - 1e-6)/2e-9)) < 1e-9} "off the ramp at $t: $v" }
        set tp $t
    }
    assert {[en_ramp_points {0 0 1e-6 0}] eq {0 0 1e-6 0}}
}

# --- the Q load's part of the cell's figures ----------------------------------
# The energy benches charge the Q load (T energy load) from VPWR through the
# cell's output stage, so the cell's VPWR figure and its total hold what the
# load costs; the load figure (flow/energy.tcl: v(VPWR) times the charge into
# the load while it charges) states that part.  Each case runs the
# re-simulation's own bench (er_case, er_sq_case for a square-clocked flop)
# again at T pclk f_nominal with no load on Q and compares it with the
# re-simulation dict of the build (the same bench with the load):
#  - active VPWR falls by the load figure, within 10 % of it;
#  - the load figure lies within 10 % of C V^2 / 2 per cycle (one rising Q
#    every other cycle when D toggles every cycle: C V^2 per rise);
#  - idle VPWR moves by less than 10 % of the load figure (Q does not move).
# Cases: every flop of the template at its first corner, and the first
# sine-clocked flop at every other corner.  A factor of 2 in the load figure
# (e.g. the energy stored in the load, C V^2 / 2 per rise, which the figure
# was before) fails the first two checks.
proc el_noload {cell corner f} {
    set nl [file join [Troot] build $cell $cell.pex_$corner.spice]
    if {![file exists $nl]} { error "build output missing: $nl (run make first)" }
    set dir [file join [Troot] build tests energy_noload_${cell}_$corner]
    file delete -force $dir
    if {[sp_clocking $cell] eq "sine"} { return [er_case $cell $corner $nl $dir $f 0] }
    set d [slurp [file join [Troot] build $cell char_$corner.dict]]
    set dl [er_sq_delays $cell $corner $nl $dir [er_sq_rs $cell $d [list [lindex [lsort -real [T square slews]] 0]]]]
    return [dict get [er_sq_case $cell $corner $nl $dir e0 $f [list 0 {*}[lindex $dl 0]] "" 0 0] xe]
}
proc el_check {cell corner} {
    set r [slurp [file join [Troot] build $cell eresim_$corner.dict]]
    set f [cmp_key [dict get $r energy] [T pclk f_nominal]]
    set w [dict get $r energy $f]
    set o [el_noload $cell $corner $f]
    set vdd [Tcorner $corner vdd]
    set ld [dict get $w toggle load]
    set drop [expr {[dict get $w toggle vpwr] - [dict get $o toggle vpwr]}]
    set cv [expr {[T energy load] * $vdd * $vdd / 2.0}]
    set msg [format "%s %s at %g MHz: active VPWR %.4g fJ with the load, %.4g fJ without (drop %.4g fJ); load figure %.4g fJ; C V^2/2 %.4g fJ; idle VPWR %.4g / %.4g fJ with, %.4g / %.4g fJ without" \
        $cell $corner [expr {$f/1e6}] [expr {[dict get $w toggle vpwr]/1e-15}] [expr {[dict get $o toggle vpwr]/1e-15}] [expr {$drop/1e-15}] \
        [expr {$ld/1e-15}] [expr {$cv/1e-15}] [expr {[dict get $w idle0 vpwr]/1e-15}] [expr {[dict get $w idle1 vpwr]/1e-15}] \
        [expr {[dict get $o idle0 vpwr]/1e-15}] [expr {[dict get $o idle1 vpwr]/1e-15}]]
    puts $msg
    assert {[dict get $o follows]} "no-load bench: Q does not follow D ($msg)"
    assert {abs($drop - $ld) <= 0.1 * $ld} "active VPWR does not fall by the load figure: $msg"
    assert {abs($ld - $cv) <= 0.1 * $cv} "the load figure is not C V^2 / 2 per cycle: $msg"
    foreach s {idle0 idle1} {
        assert {abs([dict get $w $s vpwr] - [dict get $o $s vpwr]) < 0.1 * $ld} "$s VPWR moves with the load: $msg"
    }
}
proc cmp_key {d f} {
    foreach k [dict keys $d] { if {abs($k - $f) <= 1e-9*$f} { return $k } }
    error "no entry at $f Hz among [dict keys $d]"
}
set ::el_flops [lmap c [cells] { if {[cell_get $c kind] ne "flop"} continue; set c }]
foreach ::el_c $::el_flops {
    test energy_load_part_${::el_c}_[lindex [T corners] 0] { el_check $::el_c [lindex [T corners] 0] }
}
foreach ::el_k [lrange [T corners] 1 end] {
    set ::el_s [lindex [lmap c $::el_flops { if {[sp_clocking $c] ne "sine"} continue; set c }] 0]
    test energy_load_part_${::el_s}_$::el_k { el_check $::el_s $::el_k }
}

# --- the paper's claims in a sine-clocked flop's report (issue 30) ----------
# recomputed from the items the session gives; with no item the line says
# the claim was not recomputed and prints no figure (never "= " and nothing)
test energy_claim_lines_items_or_not_recomputed {
    set l [en_claim_dq {{0.106 at 1e+06 Hz} {0.260 at 5e+06 Hz}}]
    assert {[string match "*, recomputed, not gated: D-Q delay near a quarter of the period; here D-Q/T (*) = 0.106 at 1e+06 Hz, 0.260 at 5e+06 Hz" $l]} $l
    set l [en_claim_idle {{0.251 (D held 0), 0.255 (D held 1) at 1e+06 Hz}}]
    assert {[string match "*, recomputed, not gated: near-zero idle energy; here idle energy / active energy per cycle = 0.251 (D held 0), 0.255 (D held 1) at 1e+06 Hz" $l]} $l
    foreach l [list [en_claim_dq {}] [en_claim_idle {}]] {
        assert {[string match "paper's claim (*), not recomputed: *; no sweep frequency inside [T pclk f_min] .. [T pclk f_max] Hz *" $l]} $l
        assert {![regexp {recomputed, |here |= } $l]} "a figure or verdict in a claim not recomputed: $l"
    }
}
