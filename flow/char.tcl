# Characterization of a flop on its extracted netlist:
#   tclsh flow/char.tcl CELL CORNER ?-netlist PATH?
#       writes build/CELL/char_CORNER.dict (units s, F, V), checked by the
#       simulation gate (flow/sim.tcl)
#   tclsh flow/char.tcl CELL CORNER -resim ?-netlist PATH?
#       re-simulates, in benches written separately (behavioural-source
#       cosine PCLK, PULSE D, waveform dumps read here in Tcl, no .meas, no
#       bisection), the clock-to-Q points of T char resim_points, setup and
#       hold rise and fall at T char resim_constraint_point (a scan over a
#       bank of flops), and the D and PCLK capacitances (small-signal AC;
#       charge through a PCLK ammeter); writes build/CELL/resim_CORNER.dict
#       for check-arc (flow/writers.tcl), which compares it with the Liberty
#       (the Makefile's rule build/CELL/arc_CORNER.rpt).
# Neither mode compares anything with a limit, so neither prints a verdict
# of its own: each prints what it wrote and exits 0; any error (a run,
# .meas, bracket or capture that fails, a missing input) prints
# "GATE char: FAIL" or "GATE resim: FAIL" and exits 1.  The dict is
# written into the stage folder build/CELL/stage_char_CORNER (or
# stage_resim_CORNER) and moved into build/CELL at the end (stage_dir,
# stage_commit: flow/common.tcl), so a run that errors or is killed leaves
# the previous dict, if any, as it was.
# One ngspice session per corner holds every case: clock-to-Q over the
# PCLK slew x load index, setup and hold bisections (fixed step count, run
# inside ngspice, replayed and checked here), input charges.
# The netlist is the extracted one (build/CELL/CELL.pex_CORNER.spice);
# -netlist names another file for development, and the dict records which.
source [file join [file dirname [file normalize [info script]]] spice.tcl]

# --- index --------------------------------------------------------------
# clock slews (ascending) and the frequency each runs at.  sine: the slews
# of sines at f_max, f_nominal, f_min and T char f_extra, each at its own
# frequency.  square: T square slews and the specification's slowest ramp
# (limit dffpg_ramp_max), all at T pclk f_min.
proc char_index {cell} {
    set slews {}
    if {[sp_clocking $cell] eq "sine"} {
        foreach f [list [T pclk f_max] [T pclk f_nominal] [T pclk f_min] {*}[T char f_extra]] {
            lappend slews [sp_sine_slew $f]
        }
    } else {
        set slews [concat [T square slews] [T limit dffpg_ramp_max]]
    }
    return [dict create slews [lsort -real -unique $slews] \
        loads [lsort -real [T char loads]] dslews [lsort -real [T char dslews]]]
}
# the clock as the dict's method states it
proc char_clock_method {cell} {
    if {[sp_clocking $cell] eq "sine"} {
        return "sine biased at limit pclk_bias x VDD, full swing, trough at t=0; index_slew = 20-80 % transition of a sine of period T = slew / [T pclk sine_slew_per_period] (T pclk f_max, f_nominal, f_min, T char f_extra)"
    }
    return "square: a trapezoid 0 to VDD with linear ramps, rising 50 % crossing T/4 after t=0, falling 3T/4; index_slew = the ramps' 20-80 % transition (T square slews and limit dffpg_ramp_max), every point at T = 1 / T pclk f_min"
}
# the frequency an index slew runs at
proc char_freq {cell slew} {
    if {[sp_clocking $cell] eq "sine"} { return [sp_slew_freq $slew] }
    return [T pclk f_min]
}
# numbers as written to the dict: 6 significant digits
proc fmt6 {x} { return [format %.6g $x] }
proc fmt_tab {t} {
    set o {}
    foreach row $t { set r {}; foreach v $row { lappend r [fmt6 $v] }; lappend o $r }
    return $o
}
proc mid_of {l} { return [lindex $l [expr {[llength $l]/2}]] }

# --- bisection replay (the reducer of setup and hold) -------------------
# trace: list of {s qpre qs qpush tq0} as printed by ngspice: first the
# passing end, then the failing end, then the steps.  expect: 0 or 1, the
# value the case must capture.  A run passes when Q held the other value a
# cycle before (qpre), lies within frac x VDD of the value at the sample
# (qs), and is past 50 % at the push-out limit (qpush: Q at the reference
# point plus (1 + pushout) x the clock-to-Q of the passing end, tq0).  Returns {least_passing greatest_failing}; errors when the
# ends do not bracket, or when ngspice's steps differ from the replay.
proc case_ok {expect qpre qs qpush vdd frac} {
    set lo [expr {$frac*$vdd}]; set hi [expr {(1.0-$frac)*$vdd}]
    set mid [expr {0.5*$vdd}]
    if {$expect} { return [expr {$qs > $hi && $qpre < $lo && $qpush > $mid}] }
    return [expr {$qs < $lo && $qpre > $hi && $qpush < $mid}]
}
# a bisection block's {least-passing greatest-failing} from the parsed
# results RES of its case NAME (its "@@B" lines) and bis_block's INFO
proc bis_read {res name info vdd steps} {
    if {![dict exists $res $name]} { error "no results for $name" }
    set trace {}
    foreach w [dict get $res $name @lines] {
        if {[lindex $w 0] ne "B"} continue
        set w [lrange $w 1 end]
        foreach x $w { if {![string is double -strict $x]} { error "$name: unparsed bisection line '$w'" } }
        lappend trace $w
    }
    return [bisect_replay [dict get $info pass0] [dict get $info fail0] $steps $trace [dict get $info expect] $vdd [T char settle_frac]]
}
proc bisect_replay {pass0 fail0 steps trace expect vdd frac} {
    if {[llength $trace] != $steps + 2} {
        error "bisection trace has [llength $trace] lines, expected [expr {$steps+2}]"
    }
    set tol [expr {1e-4*abs($pass0-$fail0)}]
    foreach line $trace {
        if {[llength $line] != 5} { error "bisection: unparsed line '$line'" }
        foreach x $line { if {![string is double -strict $x]} { error "bisection: unparsed line '$line'" } }
    }
    lassign [lindex $trace 0] s qp qs qx tq0
    if {$tq0 <= 0} { error "bisection: at the passing end Q crossed 50 % $tq0 s after the reference point (not after it)" }
    if {abs($s-$pass0) > $tol} { error "bisection: first run at $s, not the passing end $pass0" }
    if {![case_ok $expect $qp $qs $qx $vdd $frac]} {
        error "bisection: the passing end $pass0 does not capture (Q before $qp, at push-out $qx, after $qs)"
    }
    lassign [lindex $trace 1] s qp qs qx
    if {abs($s-$fail0) > $tol} { error "bisection: second run at $s, not the failing end $fail0" }
    if {[case_ok $expect $qp $qs $qx $vdd $frac]} {
        error "bisection: the failing end $fail0 captures (Q before $qp, at push-out $qx, after $qs): bracket too narrow"
    }
    set p $pass0; set f $fail0
    foreach line [lrange $trace 2 end] {
        lassign $line s qp qs qx
        set mid [expr {($p+$f)/2.0}]
        if {abs($s-$mid) > $tol} { error "bisection: run at $s, replay expects $mid" }
        if {[case_ok $expect $qp $qs $qx $vdd $frac]} { set p $s } else { set f $s }
    }
    return [list $p $f]
}

# --- the characterization bench ------------------------------------------
proc inst_line {cell} {
    return "X1 [join [lmap p [cell_get $cell ports] {sp_node $cell $p}] { }] $cell"
}

# control text for one bisection; kind setup|hold, dir rise|fall (the D
# edge that is timed: setup rise = D rising s before the reference; hold
# rise = D rising h after it, having held 0 since lead*T before it)
proc bis_block {name cell kind dir corner f s dslew steps} {
    set vdd [Tcorner $corner vdd]
    set T [expr {1.0/$f}]
    set ph [T sim sample_phase]
    set lead [expr {[T char d_lead]*$T}]
    set ra [sp_ref $corner $f 0]
    set rb [sp_ref $corner $f 1]
    set tpre [expr {$ra + $ph*$T}]
    set ts [expr {$rb + $ph*$T}]
    set r [sp_ramp $dslew]
    set frac [T char settle_frac]
    set up [expr {$dir eq "rise"}]
    if {$kind eq "setup"} {
        lassign [T char setup_bracket] bf bp
        set pass0 [expr {$bp*$T}]; set fail0 [expr {$bf*$T}]
        set expect $up
        set v0 [expr {$up ? 0 : $vdd}]; set v1 [expr {$up ? $vdd : 0}]
        # D: v0, edge to v1 at rb - s
        set pw "let te = $rb - s\nlet pw = vector(6)\nlet pw\[0\] = 0\nlet pw\[1\] = $v0\nlet pw\[2\] = te - [expr {$r/2}]\nlet pw\[3\] = $v0\nlet pw\[4\] = te + [expr {$r/2}]\nlet pw\[5\] = $v1\n"
    } else {
        lassign [T char hold_bracket] bf bp
        # the value to capture arrives hold_lead*T before the crossing and
        # must last at least one ramp after its own edge
        set lead [expr {[T char hold_lead]*$T}]
        set fail0 [expr {max($bf*$T, -$lead + 1.5*$r)}]
        set pass0 [expr {$bp*$T}]
        set expect [expr {!$up}]
        set v0 [expr {$up ? $vdd : 0}]; set v1 [expr {$up ? 0 : $vdd}]
        set ta [expr {$rb - $lead}]
        # D: v0, edge to v1 at rb - lead (captured), back to v0 at rb + h
        set pw "let te = $rb + s\nlet pw = vector(10)\nlet pw\[0\] = 0\nlet pw\[1\] = $v0\nlet pw\[2\] = [expr {$ta - $r/2}]\nlet pw\[3\] = $v0\nlet pw\[4\] = [expr {$ta + $r/2}]\nlet pw\[5\] = $v1\nlet pw\[6\] = te - [expr {$r/2}]\nlet pw\[7\] = $v1\nlet pw\[8\] = te + [expr {$r/2}]\nlet pw\[9\] = $v0\n"
    }
    set tstep [expr {$T/[T spice steps_per_period]}]
    set half [expr {0.5*$vdd}]
    if {$expect} {
        set okx "(qs gt [expr {(1-$frac)*$vdd}]) * (qpre lt [expr {$frac*$vdd}]) * (qpush gt $half)"
        set qdir rise
    } else {
        set okx "(qs lt [expr {$frac*$vdd}]) * (qpre gt [expr {(1-$frac)*$vdd}]) * (qpush lt $half)"
        set qdir fall
    }
    set run "${pw}alter @vd\[pwl\] = pw\n[sp_tran $tstep $ts]\nmeas tran qpre find v(q) at=$tpre\nmeas tran qs find v(q) at=$ts\n"
    set tail "meas tran qpush find v(q) at=\$&tlim\nlet ok = $okx\necho \"@@B \$&s \$&qpre \$&qs \$&qpush \$&tq0\"\n"
    set c "echo \"@@CASE $name\"\n"
    append c [sp_clk_alter $cell $corner $f $s]
    append c "let lo = $fail0\nlet hi = $pass0\nlet tq0 = 0\nlet tlim = 0\nlet ok = 0\n"
    # the passing end sets the clock-to-Q that the push-out limit scales
    append c "let s = hi\n${run}meas tran tqa when v(q)=$half $qdir=1 td=[expr {$rb - 0.25*$T}]\n"
    append c "let tq0 = tqa - $rb\nlet tlim = $rb + [expr {1.0+[T char pushout]}] * tq0\n$tail destroy all\n"
    append c "let s = lo\n$run$tail destroy all\n"
    append c "repeat $steps\nlet s = (lo + hi) / 2\n$run$tail if ok\nlet hi = s\nelse\nlet lo = s\nend\ndestroy all\nend\n"
    return [list $c [dict create pass0 $pass0 fail0 $fail0 expect $expect]]
}

# control text for a clock-to-Q case: D 0 in cycle 0, 1 in cycle 1, 0 in
# cycle 2, each edge lead*T before its reference point
proc ctq_block {name cell corner f s load dslew} {
    set lv [sp_levels $corner]
    set vdd [dict get $lv vdd]
    set T [expr {1.0/$f}]
    set ph [T sim sample_phase]
    set lead [expr {[T char d_lead]*$T}]
    set r1 [sp_ref $corner $f 1]; set r2 [sp_ref $corner $f 2]
    set pw [sp_pwl 0 [list [list [expr {$r1-$lead}] $vdd] [list [expr {$r2-$lead}] 0]] $dslew]
    # run on to the next reference point so that slow edges finish
    set tstop [expr {$r2 + $T}]
    set w1 [expr {$r1 - $lead}]; set w2 [expr {$r2 - $lead}]
    set d50 [dict get $lv d50]; set lo [dict get $lv lo]; set hi [dict get $lv hi]
    set c [sp_clk_alter $cell $corner $f $s]
    append c "alter @vd\[pwl\] = [sp_vec $pw]\n"
    append c "alter cl = $load\n"
    append c "[sp_tran [expr {$T/[T spice steps_per_period_arcs]}] $tstop]\n"
    append c "echo \"@@CASE $name\"\n"
    append c "meas tran tp1 when v(pclk)=$d50 rise=1 td=$w1\n"
    append c "meas tran tq1 when v(q)=$d50 rise=1 td=$w1\n"
    append c "meas tran r20 when v(q)=$lo rise=1 td=$w1\n"
    append c "meas tran r80 when v(q)=$hi rise=1 td=$w1\n"
    append c "meas tran tp2 when v(pclk)=$d50 rise=1 td=$w2\n"
    append c "meas tran tq2 when v(q)=$d50 fall=1 td=$w2\n"
    append c "meas tran f80 when v(q)=$hi fall=1 td=$w2\n"
    append c "meas tran f20 when v(q)=$lo fall=1 td=$w2\n"
    foreach k {0 1 2} {
        append c "meas tran qs$k find v(q) at=[expr {[sp_ref $corner $f $k] + $ph*$T}]\n"
    }
    append c "destroy all\n"
    return $c
}

# control text for the input-charge case: D 0 0 1 1 0 in cycles 0..4,
# edges lead*T before their reference points; PCLK charge over each
# rising half (trough to peak) of cycles 1..4; D charge from the start of
# each D ramp to the next reference point
proc cap_block {name cell corner f s load dslew} {
    set vdd [Tcorner $corner vdd]
    set T [expr {1.0/$f}]
    set lead [expr {[T char d_lead]*$T}]
    set r [sp_ramp $dslew]
    set r2 [sp_ref $corner $f 2]; set r4 [sp_ref $corner $f 4]
    set pw [sp_pwl 0 [list [list [expr {$r2-$lead}] $vdd] [list [expr {$r4-$lead}] 0]] $dslew]
    set c [sp_clk_alter $cell $corner $f $s]
    append c "alter @vd\[pwl\] = [sp_vec $pw]\n"
    append c "alter cl = $load\n"
    append c "[sp_tran [expr {$T/[T spice steps_per_period]}] [expr {5*$T}]]\n"
    append c "echo \"@@CASE $name\"\n"
    append c "meas tran qdr integ i(vd) from=[expr {$r2-$lead-$r/2}] to=$r2\n"
    append c "meas tran qdf integ i(vd) from=[expr {$r4-$lead-$r/2}] to=$r4\n"
    foreach k {1 2 3 4} {
        append c "meas tran qp$k integ i(vp) from=[expr {$k*$T}] to=[expr {($k+0.5)*$T}]\n"
    }
    append c "destroy all\n"
    return $c
}

proc char_run {cell corner netlist dir} {
    sp_check_netlist $netlist $cell
    set idx [char_index $cell]
    set slews [dict get $idx slews]; set loads [dict get $idx loads]; set dslews [dict get $idx dslews]
    set vdd [Tcorner $corner vdd]
    set steps [T char bisect_steps]
    set lmid [mid_of $loads]
    set clk [cell_get $cell clock]
    set deck [sp_header $corner $netlist "char $cell $corner"]
    append deck [sp_clk_src $cell $corner [T pclk f_nominal]]
    append deck "VD D 0 pwl(0 0 1e-9 0)\n"
    append deck "[inst_line $cell]\nCL Q 0 $lmid\n.control\n"
    set bis {}
    foreach s $slews {
        set f [char_freq $cell $s]
        foreach l $loads {
            append deck [ctq_block "ctq_${s}_$l" $cell $corner $f $s $l [lindex $dslews 0]]
        }
        foreach ds $dslews {
            foreach kind {setup hold} {
                foreach edge {rise fall} {
                    set n "${kind}_${edge}_${s}_$ds"
                    lassign [bis_block $n $cell $kind $edge $corner $f $s $ds $steps] c info
                    append deck "alter cl = $lmid\n$c"
                    dict set bis $n $info
                }
            }
        }
    }
    set scap [mid_of $slews]
    append deck [cap_block caps $cell $corner [char_freq $cell $scap] $scap $lmid [lindex $dslews 0]]
    append deck "echo \"@@END\"\n.endc\n.end\n"
    set t0 [clock milliseconds]
    set log [sp_run $dir char_$corner $deck]
    set secs [expr {([clock milliseconds]-$t0)/1000.0}]
    set res [sp_parse $log]

    # clock-to-Q tables
    set lv [sp_levels $corner]
    set tabs {cell_rise {} cell_fall {} rise_transition {} fall_transition {}}
    foreach s $slews {
        set rows {cell_rise {} cell_fall {} rise_transition {} fall_transition {}}
        foreach l $loads {
            set n "ctq_${s}_$l"
            # captured: Q on the right side of 50 % at the sample of each cycle
            foreach k {0 1 2} want {0 1 0} {
                set q [sp_get $res $n qs$k]
                if {($want && $q < 0.5*$vdd) || (!$want && $q > 0.5*$vdd)} {
                    error "no capture at PCLK slew $s, load $l: Q in cycle $k is $q V, expected $want"
                }
            }
            dict lappend rows cell_rise [expr {[sp_get $res $n tq1] - [sp_get $res $n tp1]}]
            dict lappend rows cell_fall [expr {[sp_get $res $n tq2] - [sp_get $res $n tp2]}]
            dict lappend rows rise_transition [expr {[sp_get $res $n r80] - [sp_get $res $n r20]}]
            dict lappend rows fall_transition [expr {[sp_get $res $n f20] - [sp_get $res $n f80]}]
        }
        foreach k [dict keys $tabs] { dict lappend tabs $k [lmap v [dict get $rows $k] {fmt6 $v}] }
    }
    dict for {k t} $tabs {
        foreach row $t { foreach v $row {
            if {$v <= 0} { error "$k: non-positive value $v" }
        } }
    }
    # setup and hold tables (rows: PCLK slew, columns: D slew)
    set cons {}
    set fails {}
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            set t {}; set tf {}
            foreach s $slews {
                set row {}; set rowf {}
                foreach ds $dslews {
                    set n "${kind}_${edge}_${s}_$ds"
                    lassign [bis_read $res $n [dict get $bis $n] $vdd $steps] p f
                    lappend row $p; lappend rowf $f
                }
                lappend t $row; lappend tf $rowf
            }
            dict set cons $kind $edge [fmt_tab $t]
            dict set fails $kind $edge [fmt_tab $tf]
        }
    }
    # input capacitances from charge
    set cd {}
    foreach m {qdr qdf} { lappend cd [fmt6 [expr {abs([sp_get $res caps $m])/$vdd}]] }
    set cp {}
    foreach k {1 2 3 4} { lappend cp [fmt6 [expr {abs([sp_get $res caps qp$k])/$vdd}]] }

    set d [dict create cell $cell corner $corner vdd $vdd temp [Tcorner $corner temp] \
        rc [Tcorner $corner rc] index_slew [lmap v $slews {fmt6 $v}] index_load $loads index_dslew $dslews]
    set dat [cell_get $cell data]; set out [cell_get $cell out]
    dict set d pins [dict create $dat [dict create cap [greatest $cd]] $clk [dict create cap [greatest $cp]]]
    dict set d arcs [list [list $clk $out rising_edge] $tabs]
    dict set d setup [dict get $cons setup]
    dict set d hold [dict get $cons hold]
    dict set d max_freq [fmt6 [greatest [lmap s $slews {char_freq $cell $s}]]]
    dict set d setup_failing [dict get $fails setup]
    dict set d hold_failing [dict get $fails hold]
    dict set d cap_samples [dict create $dat $cd $clk $cp]
    dict set d netlist [dict create file [file tail $netlist] md5 [sp_md5 $netlist]]
    dict set d run [dict create command "tclsh flow/char.tcl $cell $corner" \
        date [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%SZ -gmt 1] ngspice_seconds $secs]
    dict set d method [dict create \
        sessions "one ngspice session (one thread) for every case of the corner, models '[Tcorner $corner spice]' of the kit's combined library, .temp [Tcorner $corner temp], the netlist named under 'netlist'" \
        pclk [char_clock_method $cell] \
        d "PWL linear ramps; index_dslew = their 20-80 % transition" \
        arcs "D 0,1,0 in cycles 0,1,2, each edge [T char d_lead] T before the PCLK 50 % rising crossing; cell_rise/fall from that crossing to Q crossing [T liberty delay_pct] %; transitions [join [T liberty slew_pct] -] % of VDD; D transition [lindex $dslews 0]; load a capacitor on Q" \
        setup "bisection, [T char bisect_steps] steps inside ngspice from bracket [T char setup_bracket] T, replayed in Tcl: least time from D crossing 50 % to the PCLK 50 % rising crossing at which Q, sampled [T sim sample_phase] T after that crossing, lies within [T char settle_frac] VDD of the new value (and held the old one a cycle before), and Q crossed 50 % by the reference point plus (1 + [T char pushout]) x the clock-to-Q of the passing end (D [lindex [T char setup_bracket] 1] T early); rise = D rising; load [mid_of $loads]; setup_failing holds the greatest failing time" \
        hold "bisection as setup from bracket [T char hold_bracket] T: D takes the value to capture [T char hold_lead] T before the crossing and leaves it h after; least h at which Q keeps the captured value; rise = D rising after the clock (0 captured); hold_failing holds the greatest failing h" \
        pins "D: |charge| from the D source from the start of each D ramp to the next PCLK crossing / VDD, greatest of rising and falling; PCLK: |charge| from the PCLK source over each rising half-period (trough to peak) of cycles 1-4 (D 0 held, D rising, 1 held, D falling) / VDD, greatest; at the middle index slew, middle load" \
        max_freq "the frequency of the smallest index slew (T pclk f_max), at which every clock-to-Q, setup and hold case above captured"]
    return $d
}

# --- independent re-simulation ----------------------------------------
# Benches of their own, written apart from the char bench above (whose
# results are the Liberty's); every figure is computed here in Tcl from
# waveforms or small-signal results, with no .meas and no bisection:
#  - clock-to-Q at T char resim_points: PCLK from a behavioural source
#    VO - VA cos(2 pi f t), one instance per load, each fed through its own
#    0 V ammeter on PCLK; D from a PULSE rising lead*T before the PCLK 50 %
#    rising crossing of cycle 2 and falling as much before that of cycle 4
#    (the char bench uses cycles 1 and 2); crossings interpolated here.
#  - PCLK capacitance, at the middle index slew and middle load: the charge
#    through that instance's ammeter over the rising half (trough to peak) of
#    cycles 1-4 (D 0 held, rising, 1 held, falling), trapezoids here, over
#    the PCLK swing read from the waveform; the greatest of the four.
#  - D capacitance: small-signal AC on D at T char resim_cap_bias DC points
#    from 0 to VDD with PCLK held at its trough; C(V) = -Im(i(VD)) / (2 pi f)
#    at T char resim_cap_freq; the mean of C(V) over 0..VDD (trapezoids) is
#    the charge of a full D swing over VDD.
#  - setup and hold at T char resim_constraint_point: a bank of flops on one
#    PCLK, each with a PULSE D of its own; the first pass staggers the timed
#    D edge evenly over the char bracket, each later pass over the bracket
#    that the previous one found (rs_constraints), all passes in one
#    interactive ngspice session (rs_open), the D sources changed by alter;
#    capture judged by rs_capture.

# the columns of a wrdata file written with wr_singlescale: N numbers a line
proc rs_columns {path n} {
    if {![file exists $path]} { error "ngspice wrote no waveform $path" }
    for {set c 0} {$c < $n} {incr c} { set col($c) {} }
    foreach line [split [slurp $path] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        if {[llength $w] != $n} { error "$path: line with [llength $w] columns, expected $n: '$line'" }
        set c 0
        foreach v $w {
            if {![string is double -strict $v]} { error "$path: unparsed line '$line'" }
            lappend col($c) $v
            incr c
        }
    }
    if {[llength $col(0)] < 10} { error "$path: too few points" }
    set out {}
    for {set c 0} {$c < $n} {incr c} { lappend out $col($c) }
    return $out
}
# first crossing of level v at or after t0 (and not after t1 when given) in
# direction dir (rise, fall or any): {time direction}, or "" when none
proc rs_cross {ts vs v dir t0 {t1 ""}} {
    set n [llength $ts]
    set i [expr {max(1, [lsearch -real -sorted -bisect $ts $t0])}]
    for {} {$i < $n} {incr i} {
        set a [lindex $vs $i-1]; set b [lindex $vs $i]
        set d ""
        if {$a < $v && $b >= $v} { set d rise } elseif {$a > $v && $b <= $v} { set d fall }
        if {$d eq "" || ($dir ne "any" && $d ne $dir)} continue
        set ta [lindex $ts $i-1]; set tb [lindex $ts $i]
        set t [expr {$ta + ($v-$a)*($tb-$ta)/double($b-$a)}]
        if {$t < $t0} continue
        if {$t1 ne "" && $t > $t1} { return "" }
        return [list $t $d]
    }
    return ""
}
proc crossing {ts vs v dir t0} {
    set c [rs_cross $ts $vs $v $dir $t0]
    if {$c eq ""} { error "no $dir crossing of $v V after $t0 s" }
    return [lindex $c 0]
}
# value at time t (linear between the points)
proc rs_at {ts vs t} {
    set i [lsearch -real -sorted -bisect $ts $t]
    if {$i < 0 || $i >= [llength $ts] - 1} { error "time $t outside the waveform" }
    set ta [lindex $ts $i]; set tb [lindex $ts $i+1]
    set a [lindex $vs $i]; set b [lindex $vs $i+1]
    return [expr {$tb == $ta ? $a : $a + ($b-$a)*($t-$ta)/double($tb-$ta)}]
}
# integral of vs over [t0, t1] by trapezoids (ends interpolated)
proc rs_integ {ts vs t0 t1} {
    set i0 [lsearch -real -sorted -bisect $ts $t0]
    set i1 [lsearch -real -sorted -bisect $ts $t1]
    if {$i0 < 0 || $i1 >= [llength $ts] - 1} { error "integral over $t0..$t1 outside the waveform" }
    set pt [list [list $t0 [rs_at $ts $vs $t0]]]
    for {set i [expr {$i0+1}]} {$i <= $i1} {incr i} { lappend pt [list [lindex $ts $i] [lindex $vs $i]] }
    lappend pt [list $t1 [rs_at $ts $vs $t1]]
    set s 0.0
    for {set k 1} {$k < [llength $pt]} {incr k} {
        lassign [lindex $pt $k-1] ta a; lassign [lindex $pt $k] tb b
        set s [expr {$s + 0.5*($a+$b)*($tb-$ta)}]
    }
    return $s
}
# rising 50 % crossing of the cosine PCLK in cycle k (computed)
proc rs_ref {corner f k} {
    lassign [sp_pclk_levels $corner] vo va
    set x [expr {(0.5*[Tcorner $corner vdd] - $vo)/$va}]
    return [expr {($k + acos(-$x)/(2*acos(-1)))/$f}]
}
# the re-simulation's clock, a behavioural source of its own: sine, the
# cosine VO - VA cos(2 pi f t); square, VDD x clamp(1/2 + (T/4 - |u|) / r)
# with u the time from the middle of the high half-period, (t mod T) - T/2,
# and r the full ramp of the 20-80 % transition SLEW
proc rs_clk_line {cell corner f slew {node PCLK} {vdd ""}} {
    if {$vdd eq ""} { set vdd [Tcorner $corner vdd] }
    if {[sp_clocking $cell] eq "sine"} {
        lassign [sp_pclk_levels $corner $vdd] vo va
        return "BP $node 0 V = $vo - $va * cos(2 * [expr {acos(-1)}] * $f * time)\n"
    }
    set T [expr {1.0/$f}]; set r [sp_ramp $slew]
    set u "(time - $T * floor(time / $T) - [expr {$T/2.0}])"
    # a PULSE on a node of its own with the trapezoid's corners: ngspice
    # puts its time points there (a behavioural source gives it none), so
    # that a run stepping coarser than the ramp still sees the edges
    set mk "VMK$node MK$node 0 pulse(0 1 [expr {$T/4.0 - $r/2.0}] $r $r [expr {$T/2.0 - $r}] $T)\nRMK$node MK$node 0 1k\n"
    return "BP $node 0 V = $vdd * min(1, max(0, 0.5 + ([expr {$T/4.0}] - abs($u)) / $r))\n$mk"
}
# the clock's low level (its trough)
proc rs_clk_low {cell corner} {
    if {[sp_clocking $cell] eq "sine"} { lassign [sp_pclk_levels $corner] vo va; return [expr {$vo - $va}] }
    return 0
}
# sp_run, its wall time added to ::rs_ngspice_ms
proc rs_run {dir name deck} {
    set t0 [clock milliseconds]
    try { return [sp_run $dir $name $deck] } finally {
        if {[info exists ::rs_ngspice_ms]} { set ::rs_ngspice_ms [expr {$::rs_ngspice_ms + [clock milliseconds] - $t0}] }
    }
}
proc rs_inst {cell name map} {
    return "$name [join [lmap p [cell_get $cell ports] { set n [sp_node $cell $p]; expr {[dict exists $map $n] ? [dict get $map $n] : $n} }] { }] $cell\n"
}

# --- clock-to-Q points and the PCLK capacitance
proc rs_arcs {cell corner netlist dir} {
    set idx [char_index $cell]
    set arc [list [cell_get $cell clock] [cell_get $cell out] rising_edge]
    set lv [sp_levels $corner]
    set vdd [dict get $lv vdd]
    set d50 [dict get $lv d50]; set v20 [dict get $lv lo]; set v80 [dict get $lv hi]
    set ds [lindex [dict get $idx dslews] 0]
    set ramp [sp_ramp $ds]
    set smid [mid_of [dict get $idx slews]]; set lmid [mid_of [dict get $idx loads]]
    # group the points by PCLK slew: one session per slew, one instance per
    # load; the PCLK capacitance's point (middle slew, middle load) is one
    set groups [dict create $smid [list $lmid]]
    foreach p [T char resim_points] {
        lassign $p si li
        set s [lindex [dict get $idx slews] $si]; set l [lindex [dict get $idx loads] $li]
        if {$s eq "" || $l eq "" || $si < 0 || $li < 0} { error "resim point {$p} is outside the index" }
        if {![dict exists $groups $s] || $l ni [dict get $groups $s]} { dict lappend groups $s $l }
    }
    set pts {}; set capc {}
    set g 0
    dict for {s loads} $groups {
        set f [char_freq $cell $s]; set T [expr {1.0/$f}]
        set ref2 [rs_ref $corner $f 2]; set ref4 [rs_ref $corner $f 4]
        set lead [expr {[T char d_lead]*$T}]
        set td [expr {$ref2 - $lead - $ramp/2}]
        set pw [expr {($ref4 - $lead - $ramp/2) - ($td + $ramp)}]
        set tstop [expr {$ref4 + [T sim sample_phase]*$T}]
        set deck [sp_header $corner $netlist "resim $cell $corner slew $s"]
        append deck [rs_clk_line $cell $corner $f $s]
        append deck "VD D 0 pulse(0 $vdd $td $ramp $ramp $pw [expr {10*$T}])\n"
        set vecs {v(pclk)}
        set i 0
        foreach l $loads {
            append deck "VMP$i PCLK PCLK$i 0\n"
            append deck [rs_inst $cell XR$i [dict create Q Q$i PCLK PCLK$i]]
            append deck "CR$i Q$i 0 $l\n"
            lappend vecs v(q$i) i(vmp$i)
            incr i
        }
        set wave [file join $dir wave_$g.txt]
        file delete -force $wave
        append deck ".control\nset wr_singlescale\n"
        append deck "[sp_tran [expr {$T/[T char resim_steps_per_period]}] $tstop]\n"
        append deck "wrdata $wave [join $vecs { }]\necho \"@@CASE w\"\necho \"@@END\"\n.endc\n.end\n"
        rs_run $dir resim_$g $deck
        # columns: t pclk q0 i0 q1 i1 ...
        set cols [rs_columns $wave [expr {2 + 2*[llength $loads]}]]
        set ts [lindex $cols 0]; set pc [lindex $cols 1]
        set tp2 [crossing $ts $pc $d50 rise [expr {$ref2 - $T/4}]]
        set tp4 [crossing $ts $pc $d50 rise [expr {$ref4 - $T/4}]]
        set i 0
        foreach l $loads {
            set q [lindex $cols [expr {2 + 2*$i}]]
            # Q low before the rising case, high before the falling one, low at the end
            foreach {tt want} [list [expr {$ref2 - $T/4}] 0 [expr {$ref4 - $T/4}] 1 $tstop 0] {
                set qv [rs_at $ts $q [expr {min($tt, [lindex $ts end-1])}]]
                if {($want && $qv < $d50) || (!$want && $qv > $d50)} {
                    error "resim slew $s load $l: Q is $qv V at $tt s, expected $want"
                }
            }
            if {[lsearch -exact [T char resim_points] [list [lsearch -exact [dict get $idx slews] $s] [lsearch -exact [dict get $idx loads] $l]]] >= 0} {
                set cr [expr {[crossing $ts $q $d50 rise [expr {$ref2 - $T/4}]] - $tp2}]
                set cf [expr {[crossing $ts $q $d50 fall [expr {$ref4 - $T/4}]] - $tp4}]
                set rt [expr {[crossing $ts $q $v80 rise [expr {$ref2 - $T/4}]] - [crossing $ts $q $v20 rise [expr {$ref2 - $T/4}]]}]
                set ft [expr {[crossing $ts $q $v20 fall [expr {$ref4 - $T/4}]] - [crossing $ts $q $v80 fall [expr {$ref4 - $T/4}]]}]
                foreach {tab v} [list cell_rise $cr cell_fall $cf rise_transition $rt fall_transition $ft] {
                    lappend pts [list arc $arc table $tab slew [fmt6 $s] load $l value [fmt6 $v]]
                }
            }
            if {$s == $smid && $l == $lmid} {
                set ip [lindex $cols [expr {3 + 2*$i}]]
                foreach k {1 2 3 4} {
                    set ta [expr {$k*$T}]; set tb [expr {($k+0.5)*$T}]
                    set dv [expr {[rs_at $ts $pc $tb] - [rs_at $ts $pc $ta]}]
                    set qc [rs_integ $ts $ip $ta $tb]
                    if {$dv <= 0 || $qc <= 0} { error "PCLK cycle $k: swing $dv V, charge $qc C (not both positive)" }
                    lappend capc [expr {$qc/$dv}]
                }
            }
            incr i
        }
        incr g
    }
    if {[llength $capc] != 4} { error "no PCLK capacitance samples" }
    return [list $pts $capc]
}

# --- an interactive ngspice session (ngspice -p) for runs whose stimulus
# depends on the run before: the kit's models load once (about 4 s a load),
# the sources change by alter.  Every line ngspice prints goes to DIR/NAME.log;
# an error line, a missing marker or an early end is an error.
proc rs_open {dir name deck} {
    need_tool ngspice
    file mkdir $dir
    spit [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    spit [file join $dir $name.sp] $deck
    set ::env(OMP_NUM_THREADS) 1
    set old [pwd]
    cd $dir
    set rc [catch {open "|ngspice -p $name.sp 2>@1" r+} h]
    cd $old
    if {$rc} { error "ngspice did not start on [file join $dir $name.sp]: $h" }
    fconfigure $h -buffering line
    return [dict create h $h log [open [file join $dir $name.log] w] n 0 sp [file join $dir $name.sp]]
}
# send CMDS (lines of ngspice commands); returns the lines printed until they end
proc rs_cmd {sessVar cmds} {
    upvar 1 $sessVar s
    dict incr s n
    set mark "@@DONE[dict get $s n]"
    set h [dict get $s h]; set log [dict get $s log]
    puts $h "$cmds\necho $mark"
    flush $h
    set out {}
    set t0 [clock milliseconds]
    while {[gets $h line] >= 0} {
        puts $log $line
        if {[string trim $line] eq $mark} {
            if {[info exists ::rs_ngspice_ms]} { set ::rs_ngspice_ms [expr {$::rs_ngspice_ms + [clock milliseconds] - $t0}] }
            foreach l $out {
                if {[regexp -nocase {^\s*(fatal|error)} $l] || [regexp -nocase {(no such (file|vector)|could not find|unknown subckt|unable to find|undefined)} $l]} {
                    error "ngspice on [dict get $s sp] reported: $l"
                }
            }
            return $out
        }
        lappend out $line
    }
    flush $log
    error "ngspice on [dict get $s sp] ended during '[lindex [split $cmds \n] 0]':\n[join [lrange $out end-20 end] \n]"
}
proc rs_close {sessVar} {
    upvar 1 $sessVar s
    set h [dict get $s h]
    catch { puts $h quit; flush $h }
    while {[gets $h line] >= 0} { puts [dict get $s log] $line }
    close [dict get $s log]
    if {[catch {close $h} err]} { error "ngspice on [dict get $s sp] ended with an error: $err" }
}

# --- D capacitance: small-signal AC over the D bias, one instance with PCLK
# held at the trough by a DC source, a session of its own (in the bank's
# session each AC point's operating point costs the whole bank)
proc rs_dcap {cell corner netlist dir} {
    set load [mid_of [dict get [char_index $cell] loads]]
    set deck [sp_header $corner $netlist "resim $cell $corner D capacitance"]
    append deck [rs_dcap_deck $cell $corner $load] ".control\n[rs_dcap_cmds $corner]\n.endc\n.end\n"
    return [rs_dcap_result $corner [split [rs_run $dir resim_dcap $deck] \n]]
}
proc rs_dcap_deck {cell corner load} {
    return "VCP PCLKC 0 [rs_clk_low $cell $corner]\nVCD DC 0 dc 0 ac 1\n[rs_inst $cell XC [dict create D DC PCLK PCLKC Q QC]]CC QC 0 $load\n"
}
proc rs_dcap_cmds {corner} {
    set n [T char resim_cap_bias]
    if {$n < 3} { error "T char resim_cap_bias $n: too few bias points" }
    set fac [T char resim_cap_freq]
    set w [expr {2*acos(-1)*$fac}]
    set c "echo \"@@CASE dcap\"\n"
    for {set k 0} {$k < $n} {incr k} {
        set v [expr {[Tcorner $corner vdd]*$k/($n-1.0)}]
        append c "alter vcd dc = $v\nac lin 1 $fac $fac\nlet c = -imag(i(vcd)) / $w\necho \"@@C $v \$&c\"\ndestroy all\n"
    }
    return "${c}echo \"@@END\""
}
# {mean least greatest} of C(V) from the printed lines
proc rs_dcap_result {corner lines} {
    set n [T char resim_cap_bias]
    set vdd [Tcorner $corner vdd]
    set res [sp_parse [join $lines \n]]
    if {![dict exists $res dcap]} { error "no results of the D capacitance case" }
    set vs {}; set cs {}
    foreach l [dict get $res dcap @lines] {
        if {[lindex $l 0] ne "C"} continue
        if {[llength $l] != 3} { error "D capacitance: unparsed line '$l'" }
        lassign $l - v c
        if {![string is double -strict $v] || ![string is double -strict $c]} { error "D capacitance: unparsed line '$l'" }
        if {$c <= 0} { error "D capacitance at $v V: $c F (not positive)" }
        lappend vs $v; lappend cs $c
    }
    if {[llength $vs] != $n} { error "D capacitance: [llength $vs] bias points of $n" }
    if {abs([lindex $vs 0]) > 1e-12 || abs([lindex $vs end] - $vdd) > 1e-9} { error "D capacitance: bias points from [lindex $vs 0] to [lindex $vs end] V, not 0 to $vdd" }
    set s 0.0
    for {set k 1} {$k < $n} {incr k} {
        set s [expr {$s + 0.5*([lindex $cs $k]+[lindex $cs $k-1])*([lindex $vs $k]-[lindex $vs $k-1])}]
    }
    return [list [expr {$s/$vdd}] [least $cs] [greatest $cs]]
}

# --- setup and hold: a bank of flops, scanned
# the D source of a bank flop: kind setup|hold, edge rise|fall (the timed D
# edge), x the scanned time (setup: the D edge x before the reference
# crossing rb; hold: x after it, D having taken the value to capture
# hold_lead T before rb).  Returns {PULSE-arguments new-Q-value}.
proc rs_pulse {kind edge x rb T ramp vdd} {
    set up [expr {$edge eq "rise"}]
    if {$kind eq "setup"} {
        set v0 [expr {$up ? 0 : $vdd}]; set v1 [expr {$up ? $vdd : 0}]
        set td [expr {$rb - $x - $ramp/2.0}]
        set pw [expr {10*$T}]
        set qnew $up
    } else {
        set v0 [expr {$up ? $vdd : 0}]; set v1 [expr {$up ? 0 : $vdd}]
        set td [expr {$rb - [T char hold_lead]*$T - $ramp/2.0}]
        set pw [expr {($rb + $x - $ramp/2.0) - ($td + $ramp)}]
        set qnew [expr {!$up}]
    }
    if {$td <= 0 || $pw <= 0} { error "$kind $edge at $x s: the D pulse does not fit (start $td s, width $pw s)" }
    return [list [list $v0 $v1 $td $ramp $ramp $pw [expr {20*$T}]] $qnew]
}
# Does a bank flop capture?  This bench's criterion: Q on the old side of
# 50 % at t_old (half a period before the reference); its first 50 %
# crossing after t_old goes to the new side, at most (1 + T char pushout) x
# REF after the PCLK crossing tp (REF: the clock-to-Q of the bank flop whose
# D edge sits at the passing end of the bracket; "" while that one is
# judged); no crossing back before the sample at tp + T sim sample_phase x T;
# at the sample Q within T char settle_frac x VDD of the new rail.  Returns
# {ok clock-to-Q} (clock-to-Q "" when Q never crossed to the new side).
proc rs_capture {ts q qnew tp t_old tsam vdd ref} {
    set half [expr {0.5*$vdd}]
    set q0 [rs_at $ts $q $t_old]
    if {($qnew && $q0 >= $half) || (!$qnew && $q0 <= $half)} {
        error "bank flop: Q is $q0 V half a period before the reference, not the old value (bench broken)"
    }
    set c [rs_cross $ts $q $half any $t_old $tsam]
    if {$c eq ""} { return [list 0 ""] }
    lassign $c tq d
    if {$d ne [expr {$qnew ? "rise" : "fall"}]} { return [list 0 ""] }
    set ctq [expr {$tq - $tp}]
    set ok 1
    if {$ref ne "" && $ctq > (1.0 + [T char pushout])*$ref} { set ok 0 }
    if {[rs_cross $ts $q $half any [expr {$tq + 1e-15}] $tsam] ne ""} { set ok 0 }
    set qs [rs_at $ts $q $tsam]
    set tol [expr {[T char settle_frac]*$vdd}]
    if {($qnew && $qs < $vdd - $tol) || (!$qnew && $qs > $tol)} { set ok 0 }
    return [list $ok $ctq]
}
# the bank's deck: one cosine PCLK; flop I (of N) with its own PULSE source
# VDI on net DI, output QI with LOAD; the sources are set by rs_bank_pass
proc rs_bank_deck {cell corner netlist f slew load n} {
    set deck [sp_header $corner $netlist "resim $cell $corner setup/hold bank and D capacitance"]
    append deck [rs_clk_line $cell $corner $f $slew]
    for {set i 0} {$i < $n} {incr i} {
        append deck "VD$i D$i 0 pulse(0 0 0 1e-9 1e-9 1e-9 1)\n"
        append deck [rs_inst $cell XB$i [dict create D D$i Q Q$i]]
        append deck "CB$i Q$i 0 $load\n"
    }
    return $deck
}
# one pass of the bank: CASES a list of {key kind edge x}, one per flop;
# returns {RESULTS REFS}: RESULTS key -> list of {x ok clock-to-Q measured}
# (measured: setup = tp - D 50 %, hold = D 50 % - tp, both read from the
# waveform); REFS key -> REF
proc rs_bank_pass {sessVar corner dir name f ds cases refs} {
    upvar 1 $sessVar sess
    set vdd [Tcorner $corner vdd]
    set T [expr {1.0/$f}]
    set ramp [sp_ramp $ds]
    set rb [rs_ref $corner $f 1]
    set tsam [expr {$rb + [T sim sample_phase]*$T}]
    set cmds ""
    set vecs {v(pclk)}
    set i 0; set info {}
    foreach c $cases {
        lassign $c key kind edge x
        lassign [rs_pulse $kind $edge $x $rb $T $ramp $vdd] pa qnew
        append cmds "alter @vd$i\[pulse\] = \[ [join [lmap v $pa {format %.9g $v}] { }] \]\n"
        lappend vecs v(d$i) v(q$i)
        lappend info [list $key $kind $edge $x $qnew]
        incr i
    }
    set wave [file join $dir wave_$name.txt]
    file delete -force $wave
    append cmds "set wr_singlescale\n[sp_tran [expr {$T/[T char resim_scan_steps]}] [expr {$tsam + 0.05*$T}]]\n"
    append cmds "wrdata $wave [join $vecs { }]\ndestroy all"
    rs_cmd sess $cmds
    set cols [rs_columns $wave [expr {2 + 2*[llength $cases]}]]
    set ts [lindex $cols 0]; set pc [lindex $cols 1]
    set d50 [expr {0.5*$vdd}]
    set tp [crossing $ts $pc $d50 rise [expr {$rb - $T/4}]]
    set tsam [expr {$tp + [T sim sample_phase]*$T}]
    set out [dict create]
    # a case without REF yet: its flop of greatest x (the passing end of the
    # bracket) is judged first, and its clock-to-Q is REF
    set first {}
    set i 0
    foreach c $info {
        set key [lindex $c 0]
        if {![dict exists $refs $key] && (![dict exists $first $key] || [lindex $c 3] > [lindex $info [dict get $first $key] 3])} {
            dict set first $key $i
        }
        incr i
    }
    set order [dict values $first]
    for {set i 0} {$i < [llength $info]} {incr i} { if {$i ni $order} { lappend order $i } }
    foreach i $order {
        lassign [lindex $info $i] key kind edge x qnew
        set dv [lindex $cols [expr {2 + 2*$i}]]; set q [lindex $cols [expr {3 + 2*$i}]]
        set isref [expr {[dict exists $first $key] && [dict get $first $key] == $i}]
        set ref [expr {$isref ? "" : [dict get $refs $key]}]
        lassign [rs_capture $ts $q $qnew $tp [expr {$rb - $T/2}] $tsam $vdd $ref] ok ctq
        if {$isref} {
            if {!$ok} { error "bank $name: $kind $edge at the passing end $x s does not capture" }
            dict set refs $key $ctq
        }
        # the timed D edge: setup its only edge, hold the return after rb - hold_lead T
        set t0 [expr {$kind eq "setup" ? 0.0 : $rb - [T char hold_lead]*$T + $ramp}]
        set te [crossing $ts $dv $d50 $edge $t0]
        set m [expr {$kind eq "setup" ? $tp - $te : $te - $tp}]
        dict lappend out $key [list $x $ok $ctq $m]
    }
    return [list $out $refs]
}
# the bracket a scan found: ROWS {x ok ...} in any order; from the greatest
# x inside [lo, hi] down, the run of passing rows and the first failing row
# below it.  Returns {failing-row least-passing-row}; errors when the
# greatest x fails or no row fails.
proc rs_boundary {rows lo hi} {
    set pass ""; set fail ""
    foreach r [lsort -real -decreasing -index 0 $rows] {
        lassign $r x ok
        if {$x > $hi || $x < $lo} continue
        if {$ok} { set pass $r } else { set fail $r; break }
    }
    if {$pass eq ""} { error "the greatest time scanned fails: no passing end" }
    if {$fail eq ""} { error "no scanned time fails: no failing end" }
    return [list $fail $pass]
}
# the scan of T char resim_scan {flops passes} for the four cases at one
# index point, in one interactive ngspice session; returns key -> {value x
# resolution ctq ref below_passing scan} (value: the measured time of the
# least passing flop above the greatest failing one)
proc rs_constraints {cell corner netlist dir} {
    set idx [char_index $cell]
    lassign [T char resim_constraint_point] si di
    set s [lindex [dict get $idx slews] $si]; set ds [lindex [dict get $idx dslews] $di]
    if {$s eq "" || $ds eq "" || $si < 0 || $di < 0} { error "resim constraint point {$si $di} is outside the index" }
    lassign [T char resim_scan] nf np
    if {$nf < 3 || $np < 1} { error "T char resim_scan {$nf $np}: too few flops or passes" }
    set f [char_freq $cell $s]; set T [expr {1.0/$f}]
    set ramp [sp_ramp $ds]
    set load [mid_of [dict get $idx loads]]
    set br {}
    foreach kind {setup hold} {
        lassign [T char ${kind}_bracket] bf bp
        set lo [expr {$bf*$T}]
        # hold: the D pulse must hold the captured value for a ramp and a half
        if {$kind eq "hold"} { set lo [expr {max($lo, 1.5*$ramp - [T char hold_lead]*$T)}] }
        foreach edge {rise fall} { dict set br "$kind $edge" [list $lo [expr {$bp*$T}]] }
    }
    set deck [rs_bank_deck $cell $corner $netlist $f $s $load [expr {$nf * [dict size $br]}]]
    append deck ".end\n"
    set sess [rs_open $dir resim_bank $deck]
    try {
        set refs [dict create]
        set seen [dict create]
        for {set p 1} {$p <= $np} {incr p} {
            set cases {}
            dict for {key b} $br {
                lassign $b lo hi
                for {set k 0} {$k < $nf} {incr k} {
                    if {$p == 1} { set x [expr {$lo + ($hi-$lo)*$k/($nf-1.0)}] } else { set x [expr {$lo + ($hi-$lo)*($k+1)/($nf+1.0)}] }
                    lappend cases [list $key {*}$key $x]
                }
            }
            lassign [rs_bank_pass sess $corner $dir p$p $f $ds $cases $refs] res refs
            dict for {key rows} $res {
                foreach r $rows { dict lappend seen $key $r }
                if {$p == 1} {
                    set rows [lsort -real -index 0 $rows]
                    if {[lindex $rows 0 1]} { error "$key: the failing end [lindex $rows 0 0] s of the bracket captures" }
                }
                lassign [dict get $br $key] lo hi
                if {[catch {rs_boundary [dict get $seen $key] $lo $hi} fp]} { error "$key, pass $p: $fp" }
                lassign $fp fail pass
                dict set br $key [list [lindex $fail 0] [lindex $pass 0]]
                dict set found $key $pass
            }
        }
    } finally {
        rs_close sess
    }
    set out [dict create point [list $s $ds] load $load]
    dict for {key b} $br {
        lassign $b lo hi
        set pass [dict get $found $key]
        # points that capture below the bracket (a non-monotonic scan) are counted
        set odd 0
        foreach r [dict get $seen $key] { if {[lindex $r 1] && [lindex $r 0] < $lo} { incr odd } }
        dict set out $key [dict create value [lindex $pass 3] x [lindex $pass 0] resolution [expr {$hi - $lo}] \
            ctq [lindex $pass 2] ref [dict get $refs $key] below_passing $odd \
            scan [lmap r [lsort -real -index 0 [dict get $seen $key]] {list [fmt6 [lindex $r 0]] [lindex $r 1]}]]
    }
    return $out
}

proc resim_points {cell corner netlist dir} {
    sp_check_netlist $netlist $cell
    set t0 [clock milliseconds]
    set ::rs_ngspice_ms 0
    set cons [rs_constraints $cell $corner $netlist $dir]
    lassign [rs_dcap $cell $corner $netlist $dir] cd cdmin cdmax
    lassign [rs_arcs $cell $corner $netlist $dir] pts capc
    set secs [expr {([clock milliseconds]-$t0)/1000.0}]
    lassign [dict get $cons point] s ds
    set clk [cell_get $cell clock]; set dat [cell_get $cell data]
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            set r [dict get $cons "$kind $edge"]
            lappend pts [list arc [list $clk $dat ${kind}_[cell_get $cell edge]] table ${edge}_constraint \
                slew [fmt6 $s] dslew [fmt6 $ds] value [fmt6 [dict get $r value]] \
                resolution [fmt6 [dict get $r resolution]]]
        }
    }
    lappend pts [list pin $dat cap [fmt6 $cd]] [list pin $clk cap [fmt6 [greatest $capc]]]
    set idx [char_index $cell]
    set clkm [expr {[sp_clocking $cell] eq "sine" ? "a behavioural source VO - VA cos(2 pi f t)" : "a behavioural trapezoid VDD x clamp(1/2 + (T/4 - |(t mod T) - T/2|) / ramp)"}]
    return [dict create cell $cell corner $corner \
        command "tclsh flow/char.tcl $cell $corner -resim" \
        date [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%SZ -gmt 1] \
        netlist [dict create file [file tail $netlist] md5 [sp_md5 $netlist]] \
        seconds [dict create total $secs ngspice [expr {$::rs_ngspice_ms/1000.0}]] \
        method [dict create \
            arcs "separate bench: the clock from $clkm, D from a PULSE rising [T char d_lead] T before the PCLK 50 % rising crossing of cycle 2 and falling as much before that of cycle 4, one instance per load each on its own PCLK ammeter, waveforms written by wrdata at [T char resim_steps_per_period] steps per period and crossings interpolated in Tcl (no .meas); D transition [lindex [dict get $idx dslews] 0]" \
            constraints "a bank of [lindex [T char resim_scan] 0] flops per case (setup/hold x D rise/fall) on one clock ($clkm) at the index point slew [fmt6 $s] s, D transition [fmt6 $ds] s, load [dict get $cons load] F, each with its own PULSE D; pass 1 spreads the timed D edge evenly over the char bracket, each later pass ([lindex [T char resim_scan] 1] in all, one interactive ngspice session, tran at [T char resim_scan_steps] steps per period) over the previous pass's bracket; a flop captures when Q, old before, crosses 50 % once to the new side within (1 + [T char pushout]) x the clock-to-Q of the passing end's flop, does not cross back before the sample [T sim sample_phase] T after the PCLK crossing, and is within [T char settle_frac] VDD of the new rail there; value: D 50 % to PCLK 50 % read from the waveform of the least passing flop above the greatest failing one; resolution: the last bracket's width" \
            pins "D: mean over 0..VDD of the small-signal C(V) = -Im(i)/(2 pi f) at [T char resim_cap_bias] DC bias points, [T char resim_cap_freq] Hz, PCLK at its trough (C(V) from [fmt6 $cdmin] to [fmt6 $cdmax] F); PCLK: charge through the instance's ammeter over the rising half of cycles 1-4 of the arc bench (middle slew, middle load) over the swing read there, greatest of [lmap c $capc {fmt6 $c}]"] \
        constraints [dict remove $cons point load] \
        points $pts]
}

# --- main -------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set args $argv
    if {[llength $args] < 2} {
        puts "usage: tclsh flow/char.tcl CELL CORNER ?-resim? ?-netlist PATH?"
        puts "GATE char: FAIL"; exit 1
    }
    lassign $args cell corner
    set args [lrange $args 2 end]
    set resim 0
    set netlist ""
    while {[llength $args]} {
        set a [lindex $args 0]; set args [lrange $args 1 end]
        switch -- $a {
            -resim { set resim 1 }
            -netlist { set netlist [file normalize [lindex $args 0]]; set args [lrange $args 1 end] }
            default { puts "unknown option $a"; puts "GATE char: FAIL"; exit 1 }
        }
    }
    set gname [expr {$resim ? "resim" : "char"}]
    gate $gname {
        if {$corner ni [T corners]} { error "unknown corner '$corner'" }
        if {[cell_get $cell kind] ne "flop"} { error "$cell is not a flop" }
        if {$netlist eq ""} { set netlist [sp_pex $cell $corner] }
        set bd [bdir $cell]
        set dir [file join $bd run_char_$corner]
        # the dict is written into a stage folder and moved into build/CELL
        # (stage_dir, stage_commit: flow/common.tcl) once the run is through
        if {$resim} {
            set d [resim_points $cell $corner $netlist [file join $bd run_resim_$corner]]
            set stage [stage_dir $cell resim_$corner]
            spit [file join $stage resim_$corner.dict] "$d\n"
            set out [lindex [stage_commit $stage [list resim_$corner.dict]] 0]
            foreach p [dict get $d points] { puts "  $p" }
            puts "  wrote $out (compared with lib/[Tcorner $corner lib].lib by tclsh flow/writers.tcl check-arc $cell $corner)"
            puts "  ngspice [dict get $d seconds ngspice] s of [dict get $d seconds total] s"
            exit 0
        }
        set d [char_run $cell $corner $netlist $dir]
        set stage [stage_dir $cell char_$corner]
        spit_dict [file join $stage char_$corner.dict] $d
        set out [lindex [stage_commit $stage [list char_$corner.dict]] 0]
        set lines [list "netlist: $netlist" "wrote $out (checked by the simulation gate, tclsh flow/sim.tcl $cell $corner)"]
        foreach k {index_slew index_load index_dslew pins max_freq} { lappend lines "$k: [dict get $d $k]" }
        foreach k {cell_rise cell_fall rise_transition fall_transition} {
            lappend lines "$k: [dict get [lindex [dict get $d arcs] 1] $k]"
        }
        foreach k {setup hold} { foreach e {rise fall} { lappend lines "$k $e: [dict get $d $k $e]" } }
        lappend lines "ngspice: [dict get $d run ngspice_seconds] s"
        foreach l $lines { puts "  $l" }
        exit 0
    }
}
