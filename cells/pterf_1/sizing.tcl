# pterf_1 schematic-level sizing bench (not a gate: a design aid).
#   tclsh cells/pterf_1/sizing.tcl ?-netlist FILE? ?-corners {tt ss}? ?-freqs {1e6 ...}?
#                                  ?-setup FRAC? ?-out DIR?
# Runs the xschem LVS netlist (default build/pterf_1/pterf_1.spice, made by
# `tclsh flow/netlist.tcl pterf_1`) in ngspice, one session per corner (the
# corners run side by side, OMP_NUM_THREADS=1 each), every frequency a case
# of that session (alterparam + reset + tran).  PCLK is a full-swing sine
# biased at half supply, starting at 0 V.  D follows the pattern below, one
# bit per period; each D edge is placed FRAC of a period before PCLK crosses
# half supply on its rise (FRAC 0.25 = at the PCLK minimum) with a 20-80 %
# slew of 5 % of the period.  Q is sampled just before the next D edge
# (about a quarter period after the PCLK peak); a bit is captured when Q is
# past 80 % (for 1) or below 20 % (for 0) of the supply there.  Also printed:
# the delay from PCLK crossing half supply (rising) to Q crossing half supply,
# for cycles where Q changes, and the worst xt/xf level left on the low side
# (the node that must stay low while PCLK rises).
source [file join [file dirname [file normalize [info script]]] .. .. flow common.tcl]

set opt [dict create -netlist [file join [Troot] build pterf_1 pterf_1.spice] \
    -corners [T corners] -freqs [lmap m {1 2 5 10 15 20 25 30 40} {expr {$m*[T pclk f_min]}}] \
    -setup 0.25 -out [file join [Troot] build pterf_1 sizing]]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts "unknown option $k"; exit 2 }
    dict set opt $k $v
}
set pattern {0 1 0 1 1 0 0 1}
set ncyc [expr {[llength $pattern] + 1}]

proc deck {corner netlist freqs setup dir} {
    global pattern ncyc
    set vdd [Tcorner $corner vdd]
    set lib [file join [pdk_tech] combined sky130.lib.spice]
    set f0 [lindex $freqs 0]
    set d "* pterf_1 sizing bench, corner $corner (written by cells/pterf_1/sizing.tcl)\n"
    append d ".lib $lib [Tcorner $corner spice]\n"
    append d ".include $netlist\n"
    append d ".temp [Tcorner $corner temp]\n"
    append d ".param vdd=$vdd freq=$f0\n.param per=\{1/freq\}\n"
    append d "VPWR vpwr 0 \{vdd\}\nVGND vgnd 0 0\n"
    # sine from 0: rises through vdd/2 at per/4 + k*per, peaks at per/2
    append d "VPCLK pclk 0 SIN(\{vdd/2\} \{vdd/2\} \{freq\} 0 0 -90)\n"
    # D: bit k valid from (k + 0.25 - setup)*per; 20-80 % slew 5 % of per
    set pts "0 [expr {[lindex $pattern 0] ? {{vdd}} : 0}]"
    set prev [lindex $pattern 0]
    for {set k 1} {$k < [llength $pattern]} {incr k} {
        set b [lindex $pattern $k]
        if {$b != $prev} {
            set t0 [expr {$k + 0.25 - $setup}]
            set v0 [expr {$prev ? {{vdd}} : 0}]
            set v1 [expr {$b ? {{vdd}} : 0}]
            append pts " \{[format %.4f [expr {$t0 - 0.0375}]]*per\} $v0 \{[format %.4f [expr {$t0 + 0.0375}]]*per\} $v1"
        }
        set prev $b
    }
    append d "VD d 0 PWL($pts)\n"
    append d "XDUT d pclk q vpwr vgnd vpwr vgnd pterf_1\n"
    append d "CQ q 0 2f\n"
    append d ".options savecurrents=0\n"
    append d ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    foreach f $freqs {
        set per [expr {1.0/$f}]
        append d "alterparam freq=$f\nreset\n"
        append d "tran [expr {$per/400}] [expr {$ncyc*$per}] 0 [expr {$per/200}]\n"
        append d "wrdata [file join $dir ${corner}_$f.dat] v(pclk) v(d) v(q) v(xdut.xt) v(xdut.xf) v(xdut.db) v(xdut.qn) v(xdut.qi)\n"
        append d "destroy all\n"
    }
    append d "quit\n.endc\n.end\n"
    return $d
}

# read a wrdata file: list of rows {t pclk d q xt xf}
proc readdat {path} {
    set rows {}
    set f [open $path]
    gets $f hdr
    while {[gets $f l] >= 0} {
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w]} continue
        foreach x $w { if {![string is double -strict $x]} { close $f; error "unparsed line in $path: $l" } }
        lappend rows $w
    }
    close $f
    if {[llength $rows] < 10} { error "too few points in $path" }
    return $rows
}
proc at {rows col t} {
    set prev [lindex $rows 0]
    foreach r $rows {
        if {[lindex $r 0] >= $t} {
            set t0 [lindex $prev 0]; set t1 [lindex $r 0]
            if {$t1 == $t0} { return [lindex $r $col] }
            set a [expr {($t - $t0)/($t1 - $t0)}]
            return [expr {[lindex $prev $col] + $a*([lindex $r $col]-[lindex $prev $col])}]
        }
        set prev $r
    }
    error "time $t past the end"
}
# first time after t0 where column col crosses v
proc cross {rows col v t0} {
    set prev ""
    foreach r $rows {
        if {[lindex $r 0] < $t0} { set prev $r; continue }
        if {$prev ne "" && ([lindex $prev $col]-$v)*([lindex $r $col]-$v) <= 0 && [lindex $prev $col] != [lindex $r $col]} {
            set a [expr {($v-[lindex $prev $col])/([lindex $r $col]-[lindex $prev $col])}]
            return [expr {[lindex $prev 0] + $a*([lindex $r 0]-[lindex $prev 0])}]
        }
        set prev $r
    }
    return ""
}

set netlist [dict get $opt -netlist]
if {![file exists $netlist]} { puts "missing netlist $netlist (run tclsh flow/netlist.tcl pterf_1)"; exit 1 }
set dir [dict get $opt -out]
file mkdir $dir
need_tool ngspice
set ::env(OMP_NUM_THREADS) 1
set freqs [dict get $opt -freqs]
set pids {}
foreach c [dict get $opt -corners] {
    foreach f $freqs { file delete -force [file join $dir ${c}_$f.dat] }
    spit [file join $dir $c.cir] [deck $c $netlist $freqs [dict get $opt -setup] $dir]
    lappend pids $c [exec ngspice -b [file join $dir $c.cir] > [file join $dir $c.log] 2>@1 &]
}
# wait for both sessions
foreach {c pid} $pids {
    while {![catch {exec kill -0 $pid}]} { after 500 }
}
set ran 1
set summary {}
foreach c [dict get $opt -corners] {
    set upto ""; set broken 0
    set vdd [Tcorner $c vdd]
    puts "corner $c: vdd $vdd V, [Tcorner $c temp] C, model [Tcorner $c spice], pattern $pattern, setup [dict get $opt -setup] T"
    puts [format "  %-8s %-8s %-22s %-10s %-10s %s" f_MHz capture Q_sampled tpq_ns tpq/T low_node_max_V]
    foreach f $freqs {
        set p [file join $dir ${c}_$f.dat]
        if {![file exists $p]} { puts "  [expr {$f/1e6}] MHz: no data (see [file join $dir $c.log])"; set ran 0; set broken 1; continue }
        set rows [readdat $p]
        set per [expr {1.0/$f}]
        set got {}; set ok 1; set tq {}; set lowmax 0
        set qprev ""
        for {set k 0} {$k < [llength $pattern]} {incr k} {
            set b [lindex $pattern $k]
            set ts [expr {($k + 1.25 - [dict get $opt -setup] - 0.08)*$per}]
            set q [at $rows 3 $ts]
            if {$q > 0.8*$vdd} { lappend got 1 } elseif {$q < 0.2*$vdd} { lappend got 0 } else { lappend got x }
            if {[lindex $got end] ne $b} { set ok 0 }
            # D-side low node: xf when D=1 (col 5), xt when D=0 (col 4), over the PCLK rise
            set col [expr {$b ? 5 : 4}]
            foreach r $rows {
                set t [lindex $r 0]
                if {$t >= $k*$per + 0.25*$per && $t <= ($k+0.5)*$per && [lindex $r $col] > $lowmax} { set lowmax [lindex $r $col] }
            }
            if {$k > 0 && $b != [lindex $pattern $k-1]} {
                set tc [expr {($k + 0.25)*$per}]
                set tx [cross $rows 3 [expr {$vdd/2}] [expr {$tc - 0.25*$per}]]
                if {$tx ne ""} { lappend tq [expr {($tx - $tc)}] }
            }
        }
        set worst nan
        if {[llength $tq]} { set worst [tcl::mathfunc::max {*}$tq] }
        if {!$ok} { set broken 1 } elseif {!$broken} { set upto $f }
        puts [format "  %-8s %-8s %-22s %-10s %-10s %.3f" [expr {$f/1e6}] [expr {$ok ? "yes" : "NO"}] [join $got {}] \
            [expr {$worst eq "nan" ? "-" : [format %.2f [expr {$worst*1e9}]]}] \
            [expr {$worst eq "nan" ? "-" : [format %.3f [expr {$worst/$per}]]}] $lowmax]
    }
    set last [expr {$upto eq {} ? {none} : "[expr {$upto/1e6}] MHz"}]
    lappend summary "corner $c: captures 0 and 1 at every listed frequency from [expr {[lindex $freqs 0]/1e6}] MHz up to $last"
}
foreach l $summary { puts $l }
puts "netlist: $netlist"
# a run that could not finish fails; capture misses are results, not errors
if {!$ran} { puts "sizing bench: a session did not finish"; exit 1 }
exit 0
