# Tests of the independent re-simulation of setup, hold and the input
# capacitances (flow/char.tcl -resim, procs rs_*) and of check-arc
# (flow/writers.tcl) on every Liberty entry type.  Inputs: the real tree's
# build/pterf_1/resim_CORNER.dict (made by the Makefile rule
# `tclsh flow/char.tcl pterf_1 CORNER -resim`), build/pterf_1/char_CORNER.dict
# and lib/*.lib.  Damage: tests/cases/resim_damage.tcl (tables or timing
# types swapped), tests/cases/lib_damage.tcl (one value or attribute) and
# tests/cases/resim_bracket_captures.patch, on copies under build/tests/.
# The rs_* unit cases run on inputs written in the test.
source [file join [Troot] flow char.tcl]
source [file join [Troot] flow liberty.tcl]

set ::rs_cell pterf_1
set ::rs_delta_t 5e-12
set ::rs_delta_c 0.005e-15

# --- helpers ------------------------------------------------------------------
# a copy of tech, flow and lib with the real re-simulation dicts
proc rs_tree {name} {
    set d [scratch_tree e3_$name {tech flow lib}]
    file mkdir [file join $d build $::rs_cell]
    foreach c [T corners] {
        file copy [file join [Troot] build $::rs_cell resim_$c.dict] [file join $d build $::rs_cell resim_$c.dict]
    }
    return $d
}
proc rs_lib {d c} { return [file join $d lib [Tcorner $c lib].lib] }
proc rs_pass {d c} { return [must_pass_as check-arc [file join $d flow writers.tcl] check-arc $::rs_cell $c] }
proc rs_fail {d c} { return [must_fail_as check-arc [file join $d flow writers.tcl] check-arc $::rs_cell $c] }
proc rs_other {c} { return [lmap k [T corners] { if {$k eq $c} continue; set k }] }
proc lib_damage {args} { exec tclsh [file join [Troot] tests cases lib_damage.tcl] {*}$args 2>@1 }
proc resim_damage {args} { exec tclsh [file join [Troot] tests cases resim_damage.tcl] {*}$args 2>@1 }
# the MISS lines of a gate's output
proc miss_lines {out} { return [regexp -all -inline -line {^\s*MISS .*$} $out] }
proc one_miss {out re} {
    set m [miss_lines $out]
    if {[llength $m] != 1 || ![regexp $re [lindex $m 0]]} { error "want one MISS matching /$re/, got [llength $m]: [join $m { | }]\n$out" }
}
# the real re-simulation dict of a corner, and one of its points
proc rs_dict {c} { return [slurp [file join [Troot] build $::rs_cell resim_$c.dict]] }
proc rs_point {c match} {
    set hit {}
    foreach p [dict get [rs_dict $c] points] {
        set ok 1
        dict for {k v} $match { if {![dict exists $p $k] || [dict get $p $k] ne $v} { set ok 0 } }
        if {$ok} { lappend hit $p }
    }
    if {[llength $hit] != 1} { error "resim_$c.dict: [llength $hit] points match {$match}" }
    return [lindex $hit 0]
}
# grid position {i j} of (x1, x2) in a Liberty table (in SI units); error off the grid
proc rs_grid {libpath pin from type table x1 x2 s2} {
    set L [lib::read_file $libpath]
    set u [lib::units $L]
    set tab [lib::table [lib::one [lib::timing [lib::group [lib::group $L cell $::rs_cell] pin $pin] $from $type] $table] \
        1.0 [dict get $u time] $s2]
    set ij {}
    foreach x [list $x1 $x2] ix [list i1 i2] {
        set k [lsearch -exact [lmap v [dict get $tab $ix] {expr {abs($v/$x - 1) < 1e-6}}] 1]
        if {$k < 0} { error "$x is not on $ix of $table ([dict get $tab $ix])" }
        lappend ij $k
    }
    return $ij
}
proc rs_units {c} { return [lib::units [lib::read_file [file join [Troot] lib [Tcorner $c lib].lib]]] }
# the test's own statement of the resolution of the two methods (not
# check-arc's code): the char bisection's last bracket, bracket / 2^steps;
# the scan's, bracket / ((n-1)(n+1)^(passes-1)); the hold bracket's failing
# end no earlier than 1.5 D ramps less the hold lead
proc rs_res {kind slew dslew} {
    set per [expr {$slew / [T pclk sine_slew_per_period]}]
    lassign [T char ${kind}_bracket] bf bp
    set lo [expr {$bf * $per}]
    if {$kind eq "hold"} { set lo [expr {max($lo, 1.5*[sp_ramp $dslew] - [T char hold_lead]*$per)}] }
    set w [expr {$bp * $per - $lo}]
    lassign [T char resim_scan] n np
    return [expr {max($w / 2**[T char bisect_steps], $w / (($n - 1) * ($n + 1)**($np - 1)))}]
}
# the table value on SIDE (+1 above, -1 below) of the re-simulated R at which
# |R - table| = max(arc_rel |table|, FLOOR) + DELTA (a fixed point: arc_rel < 1)
proc rs_edge {r side floor delta} {
    set tv $r
    for {set k 0} {$k < 200} {incr k} {
        set tv [expr {$r + $side * (max([T limit arc_rel] * abs($tv), $floor) + $delta)}]
    }
    return $tv
}
# rewrite one point of a copy's resim dict: the point matching MATCH gets KEY VALUE
proc rs_set_point {d c match key value} {
    set p [file join $d build $::rs_cell resim_$c.dict]
    set r [slurp $p]
    set pts {}; set n 0
    foreach pt [dict get $r points] {
        set ok 1
        dict for {k v} $match { if {![dict exists $pt $k] || [dict get $pt $k] ne $v} { set ok 0 } }
        if {$ok} { dict set pt $key $value; incr n }
        lappend pts $pt
    }
    if {$n != 1} { error "$n points match {$match}" }
    dict set r points $pts
    spit $p $r
}
# drop the points for which SCRIPT (on variable pt) is true
proc rs_drop_points {d c script} {
    set p [file join $d build $::rs_cell resim_$c.dict]
    set r [slurp $p]
    set keep {}
    foreach pt [dict get $r points] { if {![eval $script]} { lappend keep $pt } }
    dict set r points $keep
    spit $p $r
}
proc rs_cpoint {} {
    lassign [T char resim_constraint_point] si di
    set idx [char_index $::rs_cell]
    return [list [lindex [dict get $idx slews] $si] [lindex [dict get $idx dslews] $di]]
}

# --- the real tree -----------------------------------------------------------------
foreach corner [T corners] {
    test resim_real_every_type_$corner [string map [list CORNER $corner] {
        set out [must_pass_as check-arc writers.tcl check-arc pterf_1 CORNER]
        assert {[regexp {entry types of pterf_1 in lib/\S+: (\d+), with a re-simulated point: (\d+)} $out -> n k] && $n == $k && $n >= 10} $out
        foreach re {{setup_rising rise_constraint} {setup_rising fall_constraint} {hold_rising rise_constraint}
                    {hold_rising fall_constraint} {pin D capacitance} {pin PCLK capacitance} {PCLK->Q cell_rise}
                    {PCLK->Q cell_fall} {PCLK->Q rise_transition} {PCLK->Q fall_transition}} {
            assert {[regexp "\n  (?!MISS)\[^\n\]*$re" $out]} "no passing line for $re:\n$out"
        }
        # made on the netlist the Liberty's characterisation used
        set r [rs_dict CORNER]
        set ch [slurp [file join [Troot] build pterf_1 char_CORNER.dict]]
        assert {[dict get $r netlist md5] eq [dict get $ch netlist md5]} "resim and char made on different netlists"
        # the scan resolved its bracket to its resolution, with no capture below it
        dict for {k v} [dict get $r constraints] {
            lassign [rs_cpoint] s ds
            assert {[dict get $v resolution] <= [rs_res [lindex $k 0] $s $ds] * (1 + 1e-6)} "$k: [dict get $v resolution]"
            assert {[dict get $v below_passing] == 0} "$k: scan not monotonic: [dict get $v scan]"
        }
    }]
}

# --- damaged Liberty copies: each must fail at its corner, the other corner passes ---
foreach corner [T corners] {
    test resim_setup_hold_doubled_$corner [string map [list CORNER $corner] {
        lassign [rs_cpoint] s ds
        foreach type {setup_rising hold_rising} {
            foreach t {rise_constraint fall_constraint} {
                set d [rs_tree dbl]
                lassign [rs_grid [rs_lib $d CORNER] D PCLK $type $t $s $ds [dict get [rs_units CORNER] time]] i j
                lib_damage lib-value [rs_lib $d CORNER] pterf_1 D $type $t $i $j scale 2
                one_miss [rs_fail $d CORNER] "$type $t"
                foreach o [rs_other CORNER] { rs_pass $d $o }
            }
        }
    }]
    test resim_rise_fall_swapped_$corner [string map [list CORNER $corner] {
        foreach type {setup_rising hold_rising} {
            set d [rs_tree rf]
            resim_damage swap-tables [rs_lib $d CORNER] pterf_1 D $type rise_constraint fall_constraint
            set m [miss_lines [rs_fail $d CORNER]]
            assert {[llength $m] == 2 && [regexp "$type rise_constraint" [lindex $m 0]] && [regexp "$type fall_constraint" [lindex $m 1]]} [join $m |]
            foreach o [rs_other CORNER] { rs_pass $d $o }
        }
    }]
    test resim_setup_hold_swapped_$corner [string map [list CORNER $corner] {
        set d [rs_tree sh]
        resim_damage swap-types [rs_lib $d CORNER] pterf_1 D setup_rising hold_rising
        set m [miss_lines [rs_fail $d CORNER]]
        assert {[llength $m] == 4} [join $m |]
        foreach o [rs_other CORNER] { rs_pass $d $o }
    }]
    test resim_cap_halved_$corner [string map [list CORNER $corner] {
        foreach pin {D PCLK} {
            set d [rs_tree cap]
            lib_damage lib-attr [rs_lib $d CORNER] pterf_1 $pin capacitance scale 0.5
            one_miss [rs_fail $d CORNER] "pin $pin capacitance"
            foreach o [rs_other CORNER] { rs_pass $d $o }
        }
    }]
    # min for max: the Liberty's input capacitance is the greatest of the char
    # samples (build/pterf_1/char_CORNER.dict cap_samples); the least in its
    # place must be caught.  D's two samples (rising, falling) lie closer
    # than the specification's 5 % at both corners (2026-12-17 run), so the D
    # case is expected to fail: a listed miss, not removed.
    foreach pin {PCLK D} {
        test resim_cap_least_for_greatest_${pin}_$corner [string map [list CORNER $corner PIN $pin] {
            set ch [slurp [file join [Troot] build pterf_1 char_CORNER.dict]]
            set sm [dict get $ch cap_samples PIN]
            assert {[least $sm] < [greatest $sm]} "samples $sm"
            set d [rs_tree least]
            set cs [dict get [rs_units CORNER] cap]
            lib_damage lib-attr [rs_lib $d CORNER] pterf_1 PIN capacitance set [format %.7g [expr {[least $sm] / $cs}]]
            one_miss [rs_fail $d CORNER] "pin PIN capacitance"
            foreach o [rs_other CORNER] { rs_pass $d $o }
        }]
    }
}

# --- limits: just past fails, just inside passes, on each side, one point, one corner ---
# SPEC: {name match table-kind term}: the point of the real resim dict, and
# the term of the limit that must govern there (res: the methods' resolution;
# rel: arc_rel x |table|)
proc rs_edge_case {corner name match term} {
    set r [rs_point $corner $match]
    set u [rs_units $corner]
    if {[dict exists $r pin]} {
        set v [dict get $r cap]; set floor [T liberty cap_abs]; set delta $::rs_delta_c
    } else {
        set v [dict get $r value]; set delta $::rs_delta_t
        lassign [dict get $r arc] from to type
        if {[dict exists $r dslew]} {
            set floor [expr {max([T limit arc_abs], [rs_res [lindex [split $type _] 0] [dict get $r slew] [dict get $r dslew]])}]
        } else { set floor [T limit arc_abs] }
    }
    foreach side {1 -1} {
        foreach {dd verdict} [list $delta fail [expr {-$delta}] pass] {
            set tv [rs_edge $v $side $floor $dd]
            set rel [expr {[T limit arc_rel] * abs($tv)}]
            if {$term eq "res"} { assert {$rel < $floor - 2*$delta} "$name: arc_rel term $rel governs, not the floor $floor" }
            if {$term eq "rel"} { assert {$rel > $floor + 2*$delta} "$name: the floor $floor governs, not arc_rel ($rel)" }
            set d [rs_tree edge]
            if {[dict exists $r pin]} {
                lib_damage lib-attr [rs_lib $d $corner] pterf_1 [dict get $r pin] capacitance set [format %.9g [expr {$tv / [dict get $u cap]}]]
                set re "pin [dict get $r pin] capacitance"
            } else {
                set t [dict get $r table]
                if {[dict exists $r dslew]} {
                    set ij [rs_grid [rs_lib $d $corner] $to $from $type $t [dict get $r slew] [dict get $r dslew] [dict get $u time]]
                } else {
                    set ij [rs_grid [rs_lib $d $corner] $to $from $type $t [dict get $r slew] [dict get $r load] [dict get $u cap]]
                }
                lib_damage lib-value [rs_lib $d $corner] pterf_1 $to $type $t {*}$ij set [format %.9g [expr {$tv / [dict get $u time]}]]
                set re "$t at slew"
            }
            if {$verdict eq "fail"} { one_miss [rs_fail $d $corner] $re } else { rs_pass $d $corner }
            foreach o [rs_other $corner] { rs_pass $d $o }
        }
    }
}
foreach corner [T corners] {
    test resim_edge_setup_resolution_$corner [list rs_edge_case $corner setup {arc {PCLK D setup_rising} table fall_constraint} res]
    test resim_edge_hold_rel_$corner [list rs_edge_case $corner hold {arc {PCLK D hold_rising} table rise_constraint} rel]
    test resim_edge_cap_rel_$corner [list rs_edge_case $corner cap {pin PCLK} rel]
    test resim_edge_delay_rel_$corner [list rs_edge_case $corner delay {arc {PCLK Q rising_edge} table cell_rise slew 1.024e-07} rel]
}
# the absolute floors, which no real value reaches: the copy's Liberty and
# re-simulation values are written by the test (0.1 fF against cap_abs, 10 ps
# against arc_abs); the other corner is left real and passes
foreach corner [T corners] {
    test resim_edge_cap_floor_$corner [string map [list CORNER $corner] {
        set c0 0.1e-15
        assert {[T limit arc_rel] * $c0 < [T liberty cap_abs] - 2e-18}
        foreach side {1 -1} {
            foreach {dd verdict} {0.002e-15 fail -0.002e-15 pass} {
                set d [rs_tree floor]
                lib_damage lib-attr [rs_lib $d CORNER] pterf_1 PCLK capacitance set [format %.9g [expr {$c0 / [dict get [rs_units CORNER] cap]}]]
                rs_set_point $d CORNER {pin PCLK} cap [format %.9g [expr {$c0 + $side * ([T liberty cap_abs] + $dd)}]]
                if {$verdict eq "fail"} { one_miss [rs_fail $d CORNER] "pin PCLK capacitance" } else { rs_pass $d CORNER }
                foreach o [rs_other CORNER] { rs_pass $d $o }
            }
        }
    }]
    test resim_edge_delay_floor_$corner [string map [list CORNER $corner] {
        set t0 10e-12
        assert {[T limit arc_rel] * $t0 < [T limit arc_abs] - 1e-12}
        set m {arc {PCLK Q rising_edge} table rise_transition slew 1.024e-07}
        set r [rs_point CORNER $m]
        foreach side {1 -1} {
            foreach {dd verdict} {0.5e-12 fail -0.5e-12 pass} {
                set d [rs_tree dfloor]
                set ij [rs_grid [rs_lib $d CORNER] Q PCLK rising_edge rise_transition [dict get $r slew] [dict get $r load] [dict get [rs_units CORNER] cap]]
                lib_damage lib-value [rs_lib $d CORNER] pterf_1 Q rising_edge rise_transition {*}$ij set [format %.9g [expr {$t0 / [dict get [rs_units CORNER] time]}]]
                rs_set_point $d CORNER $m value [format %.9g [expr {$t0 + $side * ([T limit arc_abs] + $dd)}]]
                if {$verdict eq "fail"} { one_miss [rs_fail $d CORNER] "rise_transition at slew" } else { rs_pass $d CORNER }
                foreach o [rs_other CORNER] { rs_pass $d $o }
            }
        }
    }]
}

# --- the Makefile's rule build/CELL/arc_CORNER.rpt: the limit through make -----------
# A copy of the tree for make (tests/cases/make_tree.tcl: the Makefile,
# sources and pterf_1's build files up to the re-simulation dict, with times
# make finds up to date) whose committed Liberty has the cell_rise point of
# the re-simulation (PCLK slew 102.4 ns) set just past check-arc's limit
# (|re-simulated - table| = arc_rel x |table| + 5 ps) or just inside it
# (- 5 ps): `make build/pterf_1/arc_CORNER.rpt` runs check-arc alone and
# leaves a report ending GATE check-arc: FAIL with that one MISS, or PASS.
source [file join [Troot] tests cases make_tree.tcl]
proc rs_make_edge {corner delta verdict} {
    set m {arc {PCLK Q rising_edge} table cell_rise slew 1.024e-07}
    set r [rs_point $corner $m]
    set u [rs_units $corner]
    set d [make_tree e3_make_$verdict [list pterf_1/pterf_1.spice pterf_1/pterf_1.cdl pterf_1/pterf_1.gds pterf_1/pterf_1.lvs.spice \
        pterf_1/char_$corner.dict pterf_1/resim_$corner.dict]]
    set rpt build/pterf_1/arc_$corner.rpt
    make_current $d build/pterf_1/resim_$corner.dict
    set tv [rs_edge [dict get $r value] 1 [T limit arc_abs] $delta]
    assert {[T limit arc_rel] * abs($tv) > [T limit arc_abs] + 2 * abs($delta)} "the floor arc_abs governs at $tv, not arc_rel"
    set ij [rs_grid [rs_lib $d $corner] Q PCLK rising_edge cell_rise [dict get $r slew] [dict get $r load] [dict get $u cap]]
    lib_damage lib-value [rs_lib $d $corner] pterf_1 Q rising_edge cell_rise {*}$ij set [format %.9g [expr {$tv / [dict get $u time]}]]
    # make must run check-arc and nothing else (no char or re-simulation)
    lassign [make_run $d -n $rpt] rc plan
    set runs [regexp -all -inline -line {tclsh flow/\S+[^;]*} $plan]
    assert {$rc == 0 && $runs eq [list "tclsh flow/writers.tcl check-arc pterf_1 $corner > $rpt.tmp 2>&1"]} "make would run more than check-arc:\n$plan"
    lassign [make_run $d $rpt] rc out
    assert {$rc == 0} "make $rpt exited $rc:\n$out"
    set txt [slurp [file join $d $rpt]]
    assert {[lindex [split [string trim $txt] \n] end] eq "GATE check-arc: [string toupper $verdict]"} $txt
    if {$verdict eq "fail"} { one_miss $txt "cell_rise at slew" } else { assert {![llength [miss_lines $txt]]} $txt }
    make_current $d $rpt
}
foreach corner [lrange [T corners] 0 0] {
    test resim_make_rule_past_limit_$corner [list rs_make_edge $corner $::rs_delta_t fail]
    test resim_make_rule_inside_limit_$corner [list rs_make_edge $corner [expr {-$::rs_delta_t}] pass]
}

# --- inputs removed or garbled: check-arc fails ---------------------------------------
test resim_inputs_removed_or_garbled {
    set c [lindex [T corners] 0]
    set d [rs_tree bad]
    set p [file join $d build pterf_1 resim_$c.dict]
    set good [slurp $p]
    file delete $p
    rs_fail $d $c
    spit $p [string range $good 0 [expr {[string length $good] / 2}]]
    rs_fail $d $c
    # no constraint points: each of the four tables is a miss
    spit $p $good
    rs_drop_points $d $c {dict exists $pt dslew}
    set m [miss_lines [rs_fail $d $c]]
    assert {[llength $m] == 4 && [regexp {no re-simulated point for the Liberty's rise_constraint of PCLK->D setup_rising} [join $m]]} [join $m |]
    # no capacitance points
    spit $p $good
    rs_drop_points $d $c {dict exists $pt pin}
    assert {[llength [miss_lines [rs_fail $d $c]]] == 2}
    # a value that is not a number; a point without its D transition
    spit $p $good
    rs_set_point $d $c {arc {PCLK D hold_rising} table fall_constraint} value x
    rs_fail $d $c
    spit $p $good
    set r [dict get $good points]
    spit $p [dict replace $good points [lmap pt $r { if {[dict exists $pt dslew]} { dict remove $pt dslew } else { set pt } }]]
    rs_fail $d $c
    # a scan that claims a bracket wider than its resolution
    spit $p $good
    rs_set_point $d $c {arc {PCLK D setup_rising} table rise_constraint} resolution 1e-6
    rs_fail $d $c
    # a point of a timing group the Liberty does not hold
    spit $p $good
    rs_pass $d $c
    lib_damage lib-drop-timing [rs_lib $d $c] pterf_1 D hold_rising
    rs_fail $d $c
    # the Liberty missing
    file delete [rs_lib $d $c]
    rs_fail $d $c
}

# --- the re-simulation itself fails when its scan cannot bracket ------------------------
test resim_bracket_captures {
    set c [lindex [T corners] 0]
    set d [scratch_tree e3_bracket {tech flow}]
    file mkdir [file join $d build pterf_1]
    file copy [sp_pex pterf_1 $c] [file join $d build pterf_1]
    apply_patch $d resim_bracket_captures.patch
    set out [must_fail_as resim [file join $d flow char.tcl] pterf_1 $c -resim]
    assert {[regexp {failing end \S+ s of the bracket captures} $out]} $out
    assert {![file exists [file join $d build pterf_1 resim_$c.dict]]}
}

# --- units of the re-simulation, on inputs written in the test -----------------------------------
test resim_boundary_both_orders {
    set rows {{-3 0} {-2 0} {-1 1} {0 0} {1 1} {2 1} {3 1}}
    foreach r [list $rows [lreverse $rows]] {
        lassign [rs_boundary $r -3 3] f p
        assert {[lindex $f 0] == 0 && [lindex $p 0] == 1} "$f $p"
        # inside a narrower bracket
        lassign [rs_boundary $r -3 -1] f p
        assert {[lindex $f 0] == -2 && [lindex $p 0] == -1} "$f $p"
    }
    assert {[catch {rs_boundary {{0 0} {1 0}} 0 1}]} "top fails"
    assert {[catch {rs_boundary {{0 1} {1 1}} 0 1}]} "none fails"
}
proc rs_wave {edges} {
    # Q of 0.5 V swing: piecewise linear through {t v} points, 1 ns grid 0..200 ns
    set ts {}; set vs {}
    for {set k 0} {$k <= 200} {incr k} {
        set t [expr {$k * 1e-9}]
        lappend ts $t
        lappend vs [interp1 [lmap e $edges {lindex $e 0}] [lmap e $edges {lindex $e 1}] [expr {min($t, [lindex $edges end 0])}]]
    }
    return [list $ts $vs]
}
test resim_capture_criterion {
    # Q rises 0 -> 0.5 V between 95 and 105 ns: 50 % at 100 ns; PCLK at 80 ns
    lassign [rs_wave {{0 0} {95e-9 0} {105e-9 0.5} {200e-9 0.5}}] ts q
    lassign [rs_capture $ts $q 1 80e-9 50e-9 180e-9 0.5 20e-9] ok ctq
    assert {$ok && abs($ctq - 20e-9) < 1e-12} "$ok $ctq"
    # pushed out past (1 + pushout) x REF
    set ref [expr {20e-9 / (1 + [T char pushout]) - 0.1e-9}]
    assert {[lindex [rs_capture $ts $q 1 80e-9 50e-9 180e-9 0.5 $ref] 0] == 0}
    set ref [expr {20e-9 / (1 + [T char pushout]) + 0.1e-9}]
    assert {[lindex [rs_capture $ts $q 1 80e-9 50e-9 180e-9 0.5 $ref] 0] == 1}
    # the other sense: a falling capture of the same wave is no capture; a
    # wave that is high before is an error (the bench's state)
    assert {[catch {rs_capture $ts $q 0 80e-9 50e-9 180e-9 0.5 20e-9}]}
    lassign [rs_wave {{0 0.5} {95e-9 0.5} {105e-9 0} {200e-9 0}}] ts qf
    assert {[lindex [rs_capture $ts $qf 0 80e-9 50e-9 180e-9 0.5 20e-9] 0] == 1}
    assert {[catch {rs_capture $ts $qf 1 80e-9 50e-9 180e-9 0.5 20e-9}]}
    # crossing back before the sample; not settled at the sample
    lassign [rs_wave {{0 0} {95e-9 0} {105e-9 0.5} {150e-9 0.5} {160e-9 0} {200e-9 0}}] ts qb
    assert {[lindex [rs_capture $ts $qb 1 80e-9 50e-9 180e-9 0.5 20e-9] 0] == 0}
    lassign [rs_wave {{0 0} {95e-9 0} {105e-9 0.42} {200e-9 0.42}}] ts qs
    assert {[lindex [rs_capture $ts $qs 1 80e-9 50e-9 180e-9 0.5 20e-9] 0] == 0}
    lassign [rs_wave {{0 0} {95e-9 0} {105e-9 0.46} {200e-9 0.46}}] ts qs
    assert {[lindex [rs_capture $ts $qs 1 80e-9 50e-9 180e-9 0.5 20e-9] 0] == 1}
    # never crossing
    lassign [rs_wave {{0 0} {200e-9 0.2}}] ts qn
    assert {[rs_capture $ts $qn 1 80e-9 50e-9 180e-9 0.5 20e-9] eq {0 {}}}
}
test resim_wave_helpers {
    lassign [rs_wave {{0 0} {100e-9 0.5} {200e-9 0.5}}] ts v
    assert {abs([lindex [rs_cross $ts $v 0.25 rise 0] 0] - 50e-9) < 1e-15}
    assert {[rs_cross $ts $v 0.25 fall 0] eq ""}
    assert {[rs_cross $ts $v 0.25 rise 60e-9] eq ""}
    assert {[rs_cross $ts $v 0.25 any 0 40e-9] eq ""}
    # trapezoids: integral of the ramp over 0..100 ns is 25 nVs; 50..150 ns is 43.75 nVs
    assert {abs([rs_integ $ts $v 0 100e-9] - 25e-9) < 1e-15}
    assert {abs([rs_integ $ts $v 50.5e-9 150.5e-9] - (0.5*(0.2525+0.5)*49.5e-9 + 0.5*50.5e-9)) < 1e-15}
    assert {abs([rs_at $ts $v 50.5e-9] - 0.2525) < 1e-12}
    assert {[catch {rs_at $ts $v 300e-9}]}
}
test resim_columns_garbled_fail {
    set d [scratch e3_cols]
    set p [file join $d w.txt]
    set good ""
    for {set k 0} {$k < 20} {incr k} { append good "$k [expr {$k*2}] [expr {$k*3}]\n" }
    spit $p $good
    lassign [rs_columns $p 3] a b c
    assert {[lindex $c end] == 57 && [llength $a] == 20}
    assert {[catch {rs_columns $p 4}]} "column count"
    spit $p [string map {"7 14 21" "7 1x4 21"} $good]
    assert {[catch {rs_columns $p 3}]} "unparsed"
    spit $p [string range $good 0 20]
    assert {[catch {rs_columns $p 3}]} "too few points"
    file delete $p
    assert {[catch {rs_columns $p 3}]} "missing"
}

# the scan's interactive ngspice session killed, or ending without output:
# the re-simulation fails (stand-in ngspice from tests/harness.tcl tool_stub,
# misbehaving on the pipe-mode call only)
test resim_session_killed_or_silent {
    set c [lindex [T corners] 0]
    foreach mode {kill noreport} {
        set d [scratch_tree e3_sess_$mode {tech flow}]
        file mkdir [file join $d build pterf_1]
        file copy [sp_pex pterf_1 $c] [file join $d build pterf_1]
        set bin [tool_stub $d ngspice "-p *" $mode]
        with_path "$bin:$::env(PATH)" {
            set out [must_fail_as resim [file join $d flow char.tcl] pterf_1 $c -resim]
        }
        assert {[regexp {ngspice on \S+resim_bank.sp ended} $out]} "$mode: $out"
        assert {![file exists [file join $d build pterf_1 resim_$c.dict]]}
    }
}
