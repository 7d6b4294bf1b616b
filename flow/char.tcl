# Characterization of a flop on its extracted netlist:
#   tclsh flow/char.tcl CELL CORNER ?-netlist PATH?
#       writes build/CELL/char_CORNER.dict (units s, F, V) and prints
#       "GATE char: PASS|FAIL" (FAIL when any run, .meas or bracket fails)
#   tclsh flow/char.tcl CELL CORNER -resim ?-netlist PATH?
#       re-simulates the arc points named in T char resim_points in a bench
#       written separately (behavioural-source sine, pulse D, waveform
#       dump and crossings computed here in Tcl, no .meas) and writes
#       build/CELL/resim_CORNER.dict for the Liberty arc check.
# One ngspice session per corner holds every case: clock-to-Q over the
# PCLK slew x load index, setup and hold bisections (fixed step count, run
# inside ngspice, replayed and checked here), input charges.
# The netlist is the extracted one (build/CELL/CELL.pex_CORNER.spice);
# -netlist names another file for development, and the dict records which.
source [file join [file dirname [file normalize [info script]]] spice.tcl]

# --- index --------------------------------------------------------------
# PCLK slews: sines at f_max, f_nominal, f_min and T char f_extra
# (ascending slew)
proc char_index {} {
    set slews {}
    foreach f [list [T pclk f_max] [T pclk f_nominal] [T pclk f_min] {*}[T char f_extra]] {
        lappend slews [sp_sine_slew $f]
    }
    return [dict create slews [lsort -real -unique $slews] \
        loads [lsort -real [T char loads]] dslews [lsort -real [T char dslews]]]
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
    return "X1 [join [cell_get $cell ports] { }] $cell"
}

# control text for one bisection; kind setup|hold, dir rise|fall (the D
# edge that is timed: setup rise = D rising s before the reference; hold
# rise = D rising h after it, having held 0 since lead*T before it)
proc bis_block {name kind dir corner f dslew steps} {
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
    append c "alter @vp\[sin\] = [sp_vec [sp_sin_args $corner $f]]\n"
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
proc ctq_block {name corner f load dslew} {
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
    set c "alter @vp\[sin\] = [sp_vec [sp_sin_args $corner $f]]\n"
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
proc cap_block {name corner f load dslew} {
    set vdd [Tcorner $corner vdd]
    set T [expr {1.0/$f}]
    set lead [expr {[T char d_lead]*$T}]
    set r [sp_ramp $dslew]
    set r2 [sp_ref $corner $f 2]; set r4 [sp_ref $corner $f 4]
    set pw [sp_pwl 0 [list [list [expr {$r2-$lead}] $vdd] [list [expr {$r4-$lead}] 0]] $dslew]
    set c "alter @vp\[sin\] = [sp_vec [sp_sin_args $corner $f]]\n"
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
    set idx [char_index]
    set slews [dict get $idx slews]; set loads [dict get $idx loads]; set dslews [dict get $idx dslews]
    set vdd [Tcorner $corner vdd]
    set steps [T char bisect_steps]
    set lmid [mid_of $loads]
    set deck [sp_header $corner $netlist "char $cell $corner"]
    append deck "VP PCLK 0 sin([sp_sin_args $corner [T pclk f_nominal]])\n"
    append deck "VD D 0 pwl(0 0 1e-9 0)\n"
    append deck "[inst_line $cell]\nCL Q 0 $lmid\n.control\n"
    set bis {}
    foreach s $slews {
        set f [sp_slew_freq $s]
        foreach l $loads {
            append deck [ctq_block "ctq_${s}_$l" $corner $f $l [lindex $dslews 0]]
        }
        foreach ds $dslews {
            foreach kind {setup hold} {
                foreach edge {rise fall} {
                    set n "${kind}_${edge}_${s}_$ds"
                    lassign [bis_block $n $kind $edge $corner $f $ds $steps] c info
                    append deck "alter cl = $lmid\n$c"
                    dict set bis $n $info
                }
            }
        }
    }
    set fcap [sp_slew_freq [mid_of $slews]]
    append deck [cap_block caps $corner $fcap $lmid [lindex $dslews 0]]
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
                    if {![dict exists $res $n]} { error "no results for $n" }
                    set trace {}
                    foreach w [dict get $res $n @lines] {
                        if {[lindex $w 0] ne "B"} continue
                        set w [lrange $w 1 end]
                        foreach x $w { if {![string is double -strict $x]} { error "$n: unparsed bisection line '$w'" } }
                        lappend trace $w
                    }
                    set info [dict get $bis $n]
                    lassign [bisect_replay [dict get $info pass0] [dict get $info fail0] $steps \
                        $trace [dict get $info expect] $vdd [T char settle_frac]] p f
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
    dict set d pins [dict create D [dict create cap [greatest $cd]] PCLK [dict create cap [greatest $cp]]]
    dict set d arcs [list [list PCLK Q rising_edge] $tabs]
    dict set d setup [dict get $cons setup]
    dict set d hold [dict get $cons hold]
    dict set d max_freq [fmt6 [sp_slew_freq [lindex $slews 0]]]
    dict set d setup_failing [dict get $fails setup]
    dict set d hold_failing [dict get $fails hold]
    dict set d cap_samples [dict create D $cd PCLK $cp]
    dict set d netlist [dict create file [file tail $netlist] md5 [sp_md5 $netlist]]
    dict set d run [dict create command "tclsh flow/char.tcl $cell $corner" \
        date [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%SZ -gmt 1] ngspice_seconds $secs]
    dict set d method [dict create \
        sessions "one ngspice session (one thread) for every case of the corner, models '[Tcorner $corner spice]' of the kit's combined library, .temp [Tcorner $corner temp], the netlist named under 'netlist'" \
        pclk "sine biased at limit pclk_bias x VDD, full swing, trough at t=0; index_slew = 20-80 % transition of a sine of period T = slew / [T pclk sine_slew_per_period] (T pclk f_max, f_nominal, f_min, T char f_extra)" \
        d "PWL linear ramps; index_dslew = their 20-80 % transition" \
        arcs "D 0,1,0 in cycles 0,1,2, each edge [T char d_lead] T before the PCLK 50 % rising crossing; cell_rise/fall from that crossing to Q crossing [T liberty delay_pct] %; transitions [join [T liberty slew_pct] -] % of VDD; D transition [lindex $dslews 0]; load a capacitor on Q" \
        setup "bisection, [T char bisect_steps] steps inside ngspice from bracket [T char setup_bracket] T, replayed in Tcl: least time from D crossing 50 % to the PCLK 50 % rising crossing at which Q, sampled [T sim sample_phase] T after that crossing, lies within [T char settle_frac] VDD of the new value (and held the old one a cycle before), and Q crossed 50 % by the reference point plus (1 + [T char pushout]) x the clock-to-Q of the passing end (D [lindex [T char setup_bracket] 1] T early); rise = D rising; load [mid_of $loads]; setup_failing holds the greatest failing time" \
        hold "bisection as setup from bracket [T char hold_bracket] T: D takes the value to capture [T char hold_lead] T before the crossing and leaves it h after; least h at which Q keeps the captured value; rise = D rising after the clock (0 captured); hold_failing holds the greatest failing h" \
        pins "D: |charge| from the D source from the start of each D ramp to the next PCLK crossing / VDD, greatest of rising and falling; PCLK: |charge| from the PCLK source over each rising half-period (trough to peak) of cycles 1-4 (D 0 held, D rising, 1 held, D falling) / VDD, greatest; at the middle index slew, middle load" \
        max_freq "the frequency of the smallest index slew (T pclk f_max), at which every clock-to-Q, setup and hold case above captured"]
    return $d
}

# --- independent re-simulation of arc points --------------------------
# A bench of its own: PCLK from a behavioural source (VO - VA cos(2 pi f t)),
# D from a PULSE source, Q's load; the waveform is written with wrdata and
# the crossings are found here by linear interpolation (no .meas).  The D
# pulse rises lead*T before the reference point of cycle 2 and falls lead*T
# before that of cycle 3 (the char bench uses cycles 1 and 2).
proc wave_read {path} {
    set t {}; set p {}; set q {}
    foreach line [split [slurp $path] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        if {[llength $w] < 4} { error "$path: short line '$line'" }
        foreach x $w { if {![string is double -strict $x]} { error "$path: unparsed line '$line'" } }
        lappend t [lindex $w 0]; lappend p [lindex $w 1]; lappend q [lindex $w 3]
    }
    if {[llength $t] < 10} { error "$path: too few points" }
    return [list $t $p $q]
}
# first crossing of level v in direction dir (rise|fall) at or after t0
proc crossing {ts vs v dir t0} {
    set n [llength $ts]
    for {set i 1} {$i < $n} {incr i} {
        set tb [lindex $ts $i]
        if {$tb < $t0} continue
        set a [lindex $vs $i-1]; set b [lindex $vs $i]
        if {($dir eq "rise" && $a < $v && $b >= $v) || ($dir eq "fall" && $a > $v && $b <= $v)} {
            set ta [lindex $ts $i-1]
            return [expr {$ta + ($v-$a)*($tb-$ta)/double($b-$a)}]
        }
    }
    error "no $dir crossing of $v V after $t0 s"
}
proc resim_points {cell corner netlist dir} {
    sp_check_netlist $netlist $cell
    set idx [char_index]
    set lv [sp_levels $corner]
    set vdd [dict get $lv vdd]
    set d50 [dict get $lv d50]; set v20 [dict get $lv lo]; set v80 [dict get $lv hi]
    lassign [sp_pclk_levels $corner] vo va
    set pi [expr {acos(-1)}]
    set ds [lindex [dict get $idx dslews] 0]
    set ramp [sp_ramp $ds]
    # group the points by PCLK slew: one session per slew, one instance per load
    set groups [dict create]
    foreach p [T char resim_points] {
        lassign $p si li
        set s [lindex [dict get $idx slews] $si]; set l [lindex [dict get $idx loads] $li]
        if {$s eq "" || $l eq "" || $si < 0 || $li < 0} { error "resim point {$p} is outside the index" }
        dict lappend groups $s $l
    }
    set pts {}
    set g 0
    dict for {s loads} $groups {
        set f [sp_slew_freq $s]; set T [expr {1.0/$f}]
        # rising 50 % crossings of VO - VA cos(2 pi f t): phase acos(-x)
        set x [expr {(0.5*$vdd - $vo)/$va}]
        set ph [expr {acos(-$x)/(2*$pi)}]
        set ref2 [expr {(2+$ph)*$T}]; set ref3 [expr {(3+$ph)*$T}]
        set lead [expr {[T char d_lead]*$T}]
        set td [expr {$ref2 - $lead - $ramp/2}]
        set pw [expr {$T - $ramp}]
        set tstop [expr {$ref3 + [T sim sample_phase]*$T}]
        set deck [sp_header $corner $netlist "resim $cell $corner slew $s"]
        append deck "BP PCLK 0 V = $vo - $va * cos(2 * $pi * $f * time)\n"
        append deck "VD D 0 pulse(0 $vdd $td $ramp $ramp $pw [expr {10*$T}])\n"
        set vecs {v(pclk)}
        set i 0
        foreach l $loads {
            set ports [lmap p [cell_get $cell ports] { expr {$p eq "Q" ? "Q$i" : $p} }]
            append deck "XR$i [join $ports { }] $cell\nCR$i Q$i 0 $l\n"
            lappend vecs v(q$i)
            incr i
        }
        set wave [file join $dir wave_$g.txt]
        file delete -force $wave
        append deck ".control\nset wr_singlescale\n"
        append deck "[sp_tran [expr {$T/[T char resim_steps_per_period]}] $tstop]\n"
        append deck "wrdata $wave [join $vecs { }]\necho \"@@CASE w\"\necho \"@@END\"\n.endc\n.end\n"
        sp_run $dir resim_$g $deck
        if {![file exists $wave]} { error "ngspice wrote no waveform $wave" }
        # columns: t pclk q0 q1 ...
        set cols {}
        foreach line [split [slurp $wave] \n] {
            set w [regexp -all -inline {\S+} $line]
            if {![llength $w]} continue
            if {[llength $w] != [llength $loads] + 2} { error "$wave: line with [llength $w] columns: '$line'" }
            foreach v $w { if {![string is double -strict $v]} { error "$wave: unparsed line '$line'" } }
            for {set c 0} {$c < [llength $w]} {incr c} { lappend col($g,$c) [lindex $w $c] }
        }
        if {![info exists col($g,0)] || [llength $col($g,0)] < 10} { error "$wave: too few points" }
        set ts $col($g,0); set pc $col($g,1)
        set tp2 [crossing $ts $pc $d50 rise [expr {$ref2 - $T/4}]]
        set tp3 [crossing $ts $pc $d50 rise [expr {$ref3 - $T/4}]]
        set i 0
        foreach l $loads {
            set q $col($g,[expr {$i+2}])
            # Q low before the rising case, high before the falling one
            foreach {tt want} [list [expr {$ref2 - $T/4}] 0 [expr {$ref3 - $T/4}] 1 $tstop 0] {
                set k [lsearch -real -sorted -bisect $ts $tt]
                set qv [lindex $q $k]
                if {($want && $qv < $d50) || (!$want && $qv > $d50)} {
                    error "resim slew $s load $l: Q is $qv V at $tt s, expected $want"
                }
            }
            set cr [expr {[crossing $ts $q $d50 rise [expr {$ref2 - $T/4}]] - $tp2}]
            set cf [expr {[crossing $ts $q $d50 fall [expr {$ref3 - $T/4}]] - $tp3}]
            set rt [expr {[crossing $ts $q $v80 rise [expr {$ref2 - $T/4}]] - [crossing $ts $q $v20 rise [expr {$ref2 - $T/4}]]}]
            set ft [expr {[crossing $ts $q $v20 fall [expr {$ref3 - $T/4}]] - [crossing $ts $q $v80 fall [expr {$ref3 - $T/4}]]}]
            foreach {tab v} [list cell_rise $cr cell_fall $cf rise_transition $rt fall_transition $ft] {
                lappend pts [list arc {PCLK Q rising_edge} table $tab slew [fmt6 $s] load $l value [fmt6 $v]]
            }
            incr i
        }
        incr g
    }
    return [dict create cell $cell corner $corner \
        command "tclsh flow/char.tcl $cell $corner -resim" \
        date [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%SZ -gmt 1] \
        netlist [dict create file [file tail $netlist] md5 [sp_md5 $netlist]] \
        method "separate bench: PCLK from a behavioural source VO - VA cos(2 pi f t), D from a PULSE rising [T char d_lead] T before the PCLK 50 % rising crossing of cycle 2 and falling as much before that of cycle 3, one instance per load, waveforms written by wrdata at [T char resim_steps_per_period] steps per period and crossings interpolated in Tcl (no .meas); D transition [lindex [dict get $idx dslews] 0]" \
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
        if {$resim} {
            set d [resim_points $cell $corner $netlist [file join $bd run_resim_$corner]]
            spit [file join $bd resim_$corner.dict] "$d\n"
            foreach p [dict get $d points] { puts "  $p" }
            gate_end resim 1 [list "wrote [file join $bd resim_$corner.dict]"]
        }
        set d [char_run $cell $corner $netlist $dir]
        set out [file join $bd char_$corner.dict]
        # one key per line
        set txt ""
        dict for {k v} $d { append txt [list $k $v] \n }
        spit $out $txt
        set lines [list "netlist: $netlist" "wrote $out"]
        foreach k {index_slew index_load index_dslew pins max_freq} { lappend lines "$k: [dict get $d $k]" }
        foreach k {cell_rise cell_fall rise_transition fall_transition} {
            lappend lines "$k: [dict get [lindex [dict get $d arcs] 1] $k]"
        }
        foreach k {setup hold} { foreach e {rise fall} { lappend lines "$k $e: [dict get $d $k $e]" } }
        lappend lines "ngspice: [dict get $d run ngspice_seconds] s"
        gate_end char 1 $lines
    }
}
