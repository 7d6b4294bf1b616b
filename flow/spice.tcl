# SPICE bench writing and result reading, shared by flow/sim.tcl and
# flow/char.tcl.  Benches run in ngspice in batch, one thread, one session
# for many cases (each case: `alter` the sources, `tran`, `meas`, echo).
#
# Conventions:
#  - PCLK is a sine biased at the specification's fraction of VDD (limit
#    pclk_bias), swinging as far as the rails allow; it starts at its trough
#    at t = 0, so its rising crossings of 50 % VDD (the reference points)
#    lie at t = sp_ref(f, k).
#  - D is a PWL source; an edge "at t" crosses 50 % VDD at t and is a linear
#    ramp whose 20-80 % transition (T liberty slew_pct) is the given slew.
#  - Each case prints "@@CASE name" after its tran, then its .meas lines;
#    sp_parse reads them and a failed or missing .meas is an error unless
#    the caller names it as allowed to fail.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# the extracted netlist with R and C that the gates and char read
proc sp_pex {cell corner} {
    return [file join [Troot] build $cell $cell.pex_$corner.spice]
}

# fail unless PATH holds .subckt CELL with the template's ports, in order
proc sp_check_netlist {path cell} {
    if {![file exists $path]} { error "missing netlist: $path" }
    set txt [slurp $path]
    # join SPICE continuation lines
    regsub -all {\n\+} $txt { } txt
    set ports [cell_get $cell ports]
    set found 0
    foreach line [split $txt \n] {
        set l [string trim $line]
        if {[string match -nocase ".subckt *" $l]} {
            set w [lrange $l 1 end]
            if {[string equal -nocase [lindex $w 0] $cell]} {
                set got {}
                foreach p [lrange $w 1 end] { if {[string first = $p] < 0} { lappend got $p } }
                if {$got ne $ports} {
                    error "$path: .subckt $cell ports are {$got}, the template's are {$ports}"
                }
                set found 1
            }
        }
    }
    if {!$found} { error "$path: no .subckt $cell" }
    if {![regexp -nocase {\n\s*\.ends} "\n$txt"]} { error "$path: no .ends (truncated?)" }
    return $path
}

# md5 of a file (for the record of which netlist a result was made on)
proc sp_md5 {path} {
    return [lindex [exec md5sum $path] 0]
}

# supplies of a corner: net -> voltage
proc sp_supplies {corner} {
    set vdd [Tcorner $corner vdd]
    set out {}
    foreach n [T supply nets] {
        switch -- $n {
            VPWR - VPB { dict set out $n $vdd }
            VGND - VNB { dict set out $n 0 }
            default { error "supply net $n: no rule for its voltage" }
        }
    }
    return $out
}

# deck header: title, models of the corner, temperature, the netlist, supplies
proc sp_header {corner netlist title} {
    set lib [file join [pdk_tech] combined sky130.lib.spice]
    if {![file exists $lib]} { error "missing model library: $lib" }
    set s "* $title\n"
    append s ".lib $lib [Tcorner $corner spice]\n"
    append s ".include $netlist\n"
    append s ".temp [Tcorner $corner temp]\n"
    append s ".options method=gear\n"
    dict for {n v} [sp_supplies $corner] {
        append s "Vsup_$n $n 0 $v\n"
    }
    return $s
}

# PCLK sine: offset, amplitude (full swing the rails allow)
# PCLK offset and amplitude for a corner, or for a supply given as -vdd V
# (the supply sweep)
proc sp_pclk_levels {corner {vdd ""}} {
    if {$vdd eq ""} { set vdd [Tcorner $corner vdd] }
    set vo [expr {[T limit pclk_bias] * $vdd}]
    set va [expr {min($vo, $vdd - $vo)}]
    if {$va <= 0} { error "PCLK bias [T limit pclk_bias] leaves no swing" }
    return [list $vo $va]
}
# the SIN() argument list for frequency f, trough at t = 0 (at the corner's
# supply, or at the supply VDD when given)
proc sp_sin_args {corner f {vdd ""}} {
    lassign [sp_pclk_levels $corner $vdd] vo va
    return [list $vo $va $f 0 0 -90]
}
# time of the k-th rising crossing of 50 % VDD by the PCLK sine
# the tran line of a case: it runs a few steps past STOP, so that a .meas
# at STOP itself never falls outside the computed interval (ngspice can end
# a hair before the stop time and then reports "out of interval")
proc sp_tran {step stop} {
    return "tran $step [expr {$stop + 4*$step}]"
}

proc sp_ref {corner f k} {
    lassign [sp_pclk_levels $corner] vo va
    set vdd [Tcorner $corner vdd]
    set x [expr {(0.5*$vdd - $vo) / $va}]
    if {abs($x) >= 1} { error "PCLK never crosses 50 % of VDD" }
    set pi [expr {acos(-1)}]
    # phase of the sine argument at the crossing, measured from the trough
    return [expr {(0.25 + asin($x)/(2*$pi) + $k) / $f}]
}
# the 20-80 % transition of a full-swing sine of frequency f, and its inverse
proc sp_sine_slew {f} { return [expr {[T pclk sine_slew_per_period] / $f}] }
proc sp_slew_freq {slew} { return [expr {[T pclk sine_slew_per_period] / $slew}] }

# --- the bench's clock, by the flop row's clocking ------------------------
# Every bench names its clock node PCLK, whatever the cell's clock pin (the
# row's `clock`; sp_node maps the pin to it).  sine: the power-clock above.
# square: a trapezoid from 0 to VDD whose 50 % rising crossings lie at
# sp_ref (as the sine's) and whose falling ones lie half a period later,
# with linear ramps whose 20-80 % transition is the given slew.
proc sp_clocking {cell} {
    set c [cell_get $cell clocking]
    if {$c ni {sine square}} { error "cell $cell: clocking '$c' is neither sine nor square" }
    return $c
}
# the bench node of a port of CELL (the clock pin -> PCLK)
proc sp_node {cell port} {
    if {[dict exists [T cell $cell] clock] && $port eq [cell_get $cell clock]} { return PCLK }
    return $port
}
# the PULSE() argument list of the square clock (at the corner's supply, or
# at VDD when given); the full ramp must fit inside half a period
proc sp_square_args {corner f slew {vdd ""}} {
    if {$vdd eq ""} { set vdd [Tcorner $corner vdd] }
    set T [expr {1.0/$f}]
    set r [sp_ramp $slew]
    if {$r >= 0.5*$T} { error "square clock: ramp [format %.3g $r] s does not fit half the period [format %.3g $T] s" }
    set t50 [sp_ref $corner $f 0]
    return [list 0 $vdd [expr {$t50 - $r/2.0}] $r $r [expr {0.5*$T - $r}] $T]
}
# the clock's 20-80 % transition of a case at frequency f: a sine's is set
# by f; a square clock's is SLEW when given, else the least of T square
# slews (the sharp clock of the simulation gate and the vmin search)
proc sp_clk_slew {cell f {slew ""}} {
    if {[sp_clocking $cell] eq "sine"} { return [sp_sine_slew $f] }
    if {$slew eq ""} { return [least [T square slews]] }
    return $slew
}
# source line of the bench clock (instance NAME, node NODE) and the alter
# line that sets it for a case
proc sp_clk_src {cell corner f {slew ""} {name VP} {node PCLK} {vdd ""}} {
    if {[sp_clocking $cell] eq "sine"} { return "$name $node 0 sin([sp_sin_args $corner $f $vdd])\n" }
    return "$name $node 0 pulse([sp_square_args $corner $f [sp_clk_slew $cell $f $slew] $vdd])\n"
}
proc sp_clk_alter {cell corner f {slew ""} {name vp} {vdd ""}} {
    set name [string tolower $name]
    if {[sp_clocking $cell] eq "sine"} { return "alter @$name\[sin\] = [sp_vec [sp_sin_args $corner $f $vdd]]\n" }
    return "alter @$name\[pulse\] = [sp_vec [sp_square_args $corner $f [sp_clk_slew $cell $f $slew] $vdd]]\n"
}

# measurement levels of a corner: dict d50 lo hi (V)
proc sp_levels {corner} {
    set vdd [Tcorner $corner vdd]
    lassign [T liberty slew_pct] lo hi
    return [dict create d50 [expr {[T liberty delay_pct]/100.0*$vdd}] \
        lo [expr {$lo/100.0*$vdd}] hi [expr {$hi/100.0*$vdd}] vdd $vdd]
}

# full ramp time of a linear edge whose 20-80 % transition is slew
proc sp_ramp {slew} {
    lassign [T liberty slew_pct] lo hi
    return [expr {$slew * 100.0 / ($hi - $lo)}]
}
# PWL point list for D: initial value v0 (V), then edges {t50 v} with
# the given 20-80 % slew; edges must be in time order and not overlap
proc sp_pwl {v0 edges slew} {
    set r [sp_ramp $slew]
    set pts [list 0 $v0]
    set last 0
    set v $v0
    foreach e $edges {
        lassign $e t nv
        set t0 [expr {$t - $r/2.0}]
        set t1 [expr {$t + $r/2.0}]
        if {$t0 <= $last} { error "D edges overlap or start before t = 0 (edge at $t)" }
        lappend pts $t0 $v $t1 $nv
        set last $t1
        set v $nv
    }
    return $pts
}
# format a list of numbers for an ngspice vector literal
proc sp_vec {l} {
    set o {}
    foreach x $l { lappend o [format %.6g $x] }
    return "\[ [join $o { }] \]"
}

# run ngspice in batch on DECK in folder DIR (name.sp, name.log); one
# thread.  Error on a non-zero exit, a missing end marker, or an error line
# of ngspice other than a failed .meas.  Returns the log text.
proc sp_run {dir name deck} {
    need_tool ngspice
    # stdout line-buffered: ngspice's notes go to stderr unbuffered, and
    # with stdout block-buffered into the same log a note could land in
    # the middle of a .meas line (seen in an energy session of dffdk_1,
    # 2026-12-17: "hend_st_4 Note: Starting dynamic gmin stepping")
    need_tool stdbuf
    file mkdir $dir
    spit [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set sp [file join $dir $name.sp]
    spit $sp $deck
    set log [file join $dir $name.log]
    set ::env(OMP_NUM_THREADS) 1
    set old [pwd]
    cd $dir
    set rc [catch {exec stdbuf -oL ngspice -b $name.sp >& $log} msg]
    cd $old
    set txt [expr {[file exists $log] ? [slurp $log] : ""}]
    set tail [join [lrange [split $txt \n] end-20 end] \n]
    if {$rc} { error "ngspice failed on $sp:\n$tail\n$msg" }
    if {[string first "@@END" $txt] < 0} { error "ngspice on $sp ended without its end marker:\n$tail" }
    set case ""
    foreach line [split $txt \n] {
        regexp {^@@CASE\s+(\S+)} $line -> case
        if {[regexp -nocase {^\s*(fatal|error)} $line] && ![regexp -nocase {^\s*error: measure} $line]} {
            error "ngspice on $sp reported: $line[expr {$case ne {} ? " (in or after case $case)" : {}}]"
        }
        if {[regexp -nocase {(no such file|could not find|unknown subckt|unable to find)} $line]} {
            error "ngspice on $sp reported: $line"
        }
    }
    return $txt
}

# parse a log into a dict: case -> {meas -> value | FAILED}; "@@name words"
# echo lines other than @@CASE/@@END are collected under key @lines of the
# case (a list of word lists)
proc sp_parse {txt} {
    set res [dict create]
    set cur ""
    foreach line [split $txt \n] {
        set l [string trim $line]
        if {[regexp {^@@CASE\s+(\S+)} $l -> c]} {
            set cur $c
            if {[dict exists $res $cur]} { error "case $cur printed twice" }
            dict set res $cur [dict create @lines {}]
            continue
        }
        if {$l eq "@@END"} { set cur ""; continue }
        if {$cur eq ""} continue
        if {[regexp {^@@(\S.*)$} $l -> rest]} {
            dict with res $cur { lappend @lines $rest }
            continue
        }
        if {[regexp {^meas\s+tran\s+(\S+)\s.*failed!$} $l -> m]} {
            dict set res $cur [string tolower $m] FAILED
            continue
        }
        if {[regexp {^(\w+)\s+=\s+(\S+)} $l -> m v]} {
            set m [string tolower $m]
            if {[string is double -strict $v]} {
                if {![dict exists $res $cur $m]} { dict set res $cur $m $v }
            }
        }
    }
    return $res
}

# a measured value of a case; error when missing, failed or not a number
proc sp_get {res case m} {
    if {![dict exists $res $case]} { error "no results for case $case (ngspice stopped early?)" }
    if {![dict exists $res $case $m]} { error "case $case: .meas $m missing from the log" }
    set v [dict get $res $case $m]
    if {$v eq "FAILED"} { error "case $case: .meas $m failed" }
    if {![string is double -strict $v]} { error "case $case: .meas $m gave '$v'" }
    return $v
}
# as sp_get, but a failed .meas gives "" (the caller must have a reason)
proc sp_get_opt {res case m} {
    if {![dict exists $res $case $m]} { error "case $case: .meas $m missing from the log" }
    set v [dict get $res $case $m]
    if {$v eq "FAILED"} { return "" }
    return $v
}

# --- reducers (tested on inputs written in tests/t_char.tcl) ---
proc greatest {l} {
    if {![llength $l]} { error "greatest of nothing" }
    set m [lindex $l 0]
    foreach x $l { if {$x > $m} { set m $x } }
    return $m
}
proc least {l} {
    if {![llength $l]} { error "least of nothing" }
    set m [lindex $l 0]
    foreach x $l { if {$x < $m} { set m $x } }
    return $m
}

# linear interpolation of y over ascending x at x0; outside the range the
# nearest end's y/x ratio is used when scale is 1 (values that scale with
# the period), else an error
proc interp1 {xs ys x0 {scale 0}} {
    set n [llength $xs]
    if {$n != [llength $ys] || $n < 1} { error "interp1: bad table" }
    if {$x0 < [lindex $xs 0] || $x0 > [lindex $xs end]} {
        if {!$scale} { error "interp1: $x0 outside [lindex $xs 0]..[lindex $xs end]" }
        set i [expr {$x0 < [lindex $xs 0] ? 0 : $n-1}]
        return [expr {[lindex $ys $i] * $x0 / [lindex $xs $i]}]
    }
    for {set i 0} {$i < $n-1} {incr i} {
        set xa [lindex $xs $i]; set xb [lindex $xs $i+1]
        if {$x0 >= $xa && $x0 <= $xb} {
            if {$xb == $xa} { return [lindex $ys $i] }
            set u [expr {($x0-$xa)/double($xb-$xa)}]
            return [expr {[lindex $ys $i] + $u*([lindex $ys $i+1]-[lindex $ys $i])}]
        }
    }
    return [lindex $ys end]
}
