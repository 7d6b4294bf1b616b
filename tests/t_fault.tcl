# Tests of the specification's planted fault for pterf (the joulatch
# specification, use case 1): "the pterf pull-down narrowed below the
# cross-coupled PMOS. Capture must fail at ss."
#
# Three narrowed copies, each a patch applied with patch --fuzz=0 to a copy
# of tech, flow, cells and lib under build/tests/NAME, never to the tree
# (each patch's first lines say why):
#   tests/cases/fault_pulldown_narrow.patch       XNT and XNF of
#       cells/pterf_1/pterf_1.sch from W=0.9 L=0.5 to W=0.42 L=0.5: the
#       width narrowed to the least the kit's nfet_01v8_lvt models cover,
#       W/L 0.84 against the cross-coupled PMOS's 0.42/0.35, W/L 1.2;
#   tests/cases/fault_pulldown_narrow_long.patch  the same devices to
#       W=0.42 L=2.5: W/L 0.168, about a seventh of the PMOS's (a longer L
#       widens the cell, 29 sites);
#   tests/fixtures/c-4/narrow_l3.patch            case c-4: the same
#       devices to W=0.42 L=3, W/L 0.14; the cell is 31 sites (14.88 um),
#       as wide as dffdk_1.
# Each copy runs its own steps: netlist, layout, extraction (all corners),
# the layout gate's Magic DRC and KLayout deck (flow/drc.tcl and
# flow/kdrc.tcl: between taps and in their arrangements at the template's
# tap pitch, tap_1.gds and fill_1.gds copied from the healthy build) and
# LVS, each of which must pass (the copy is a consistent, narrowed design,
# not a broken one).  For c-4, the placement its README states (tap_1 |
# copy | fill_1 | tap_1 | copy mirrored in x | fill_1 | tap_1, three rows,
# the middle one mirrored about the shared rail; and tap_1 | copy | tap_1)
# must be the arrangements the two gates built and checked, with 0 Magic
# error boxes and 0 KLayout items.
#
# The capture test is case c-1 (tests/fixtures/c-1: the bench of issue 18
# and its 24 D bits): at ss (models, temperature, supply and RC corner of
# the template's row), at T pclk f_min and f_nominal, one ngspice run each
# (flow/sim.tcl vc_run, the vmin-check bench): PCLK a full-swing sine
# biased at half the supply with its trough at t = 0; D from an ideal
# source, each edge 1 ns long (0-100 %) and centred T char d_lead periods
# before the PCLK 50 % rising crossing, which is the PCLK trough; Q loaded
# with 5 fF and read T sim sample_phase periods after each crossing, at the
# next trough; a bit counts when Q is within T char settle_frac of VDD of
# the bit's rail.  One case per copy and frequency: the healthy extracted
# ss netlist must capture every bit (the control) and the narrowed copy's
# must read at least one bit wrong.  On this bench (runs of 2026-12-18) the
# W-only copy captures every bit at both frequencies and the L=2.5 copy
# every bit at 1 MHz: those three cases are listed misses of UNMET.md; the
# L=2.5 copy reads bits wrong at 5 MHz, and the L=3 copy (c-4) at 1 and at
# 5 MHz (README, section on the planted fault, for the run and its counts).
#
# The score (not a gate) on the W-only copy: setup rise and fall at ss at
# T pclk f_nominal, the first D transition of T char dslews and the middle
# load, by the characterisation's own bisection (bis_block, bisect_replay of
# flow/char.tcl), one ngspice session on the healthy pex_ss netlist and one
# on the narrowed copy's; printed with their move as a fraction of the
# period.  The healthy run must reproduce the healthy dict's setup within
# one bisection step (the same method as the datasheet's figure).
#
# The other cases: the fault case's input removed or garbled (the patch
# missing, truncated, or no longer matching the schematic), each of which
# must stop the copy with an error; each patch on a plain copy of cells
# (it changes its W and L lines only); the narrowed-device check on the
# healthy build's netlists and on copies the test edits (one pull-down narrowed,
# no cross-coupled pair, an unread line, a cut netlist), each of which must
# fail; the c-1 bits file missing or garbled, which must fail.
set argv0 harness
# bis_block, bisect_replay, char_index, mid_of, inst_line and the sp_*
# procs of flow/spice.tcl (through flow/char.tcl), and vc_run, both_edges
# and vmin_mhz of flow/sim.tcl; their main parts do not run when sourced
source [file join [Troot] flow sim.tcl]

set ::fault_cell pterf_1
set ::fault_corner ss
# the narrowed copies: name -> patch of tests/cases
set ::fault_patches [dict create \
    fault_pulldown_narrow      [file join [Troot] tests cases fault_pulldown_narrow.patch] \
    fault_pulldown_narrow_long [file join [Troot] tests cases fault_pulldown_narrow_long.patch] \
    fault_pulldown_narrow_l3   [file join [Troot] tests fixtures c-4 narrow_l3.patch]]
set ::fault_patch [dict get $::fault_patches fault_pulldown_narrow]

# --- inputs from the healthy build ------------------------------------------
# the healthy build's files the case reads; a missing one is an error
proc fault_healthy {name} {
    set p [file join [Troot] build {*}$name]
    if {![file exists $p]} { error "healthy build output missing: $p (run the flow first)" }
    return $p
}

# apply a patch (a whole path) to the copy DIR with no fuzz: a hunk whose
# context or removed lines differ from the copy fails, never lands elsewhere
proc fault_apply {dir patch} {
    if {![file exists $patch]} { error "missing patch $patch" }
    exec patch -s -p1 --fuzz=0 --no-backup-if-mismatch -d $dir -i $patch 2>@1
}

# the cells the layout gate places beside the copy: the tap and the fill
proc fault_row_cells {} {
    set out [list [T tap cell]]
    foreach c [cells] { if {[cell_get $c kind] eq "fill"} { lappend out $c } }
    return $out
}
# the copy for one case: tech flow cells lib, the healthy files the steps
# need, reference copies of the healthy netlists and dict under healthy/;
# DAMAGE (a script of one argument, the copy's root) runs before the patch;
# then the patch and the copy's own steps, each of which must pass
proc fault_copy {name patch {damage ""}} {
    set c $::fault_cell; set k $::fault_corner
    set d [scratch_tree $name {tech flow cells lib}]
    file mkdir [file join $d build $c] [file join $d healthy]
    foreach r [fault_row_cells] {
        file mkdir [file join $d build $r]
        file copy [fault_healthy [list $r $r.gds]] [file join $d build $r]
    }
    foreach f [list char_$k.dict $c.pex_$k.spice $c.spice $c.lvs.spice] {
        file copy [fault_healthy [list $c $f]] [file join $d healthy $f]
    }
    # the healthy dict must have been made on the healthy extracted netlist
    set hd [slurp [file join $d healthy char_$k.dict]]
    set hm [sp_md5 [file join $d healthy $c.pex_$k.spice]]
    if {[dict get $hd netlist md5] ne $hm} {
        error "the healthy build's char_$k.dict was made on a netlist with md5 [dict get $hd netlist md5], not on its $c.pex_$k.spice ($hm): rebuild it"
    }
    if {$damage ne ""} { apply [list {d} $damage] $d }
    fault_apply $d $patch
    foreach {g script args} [list netlist netlist.tcl [list $c] layout layout.tcl [list $c] \
            extract extract.tcl [list $c] drc drc.tcl [list $c] kdrc kdrc.tcl [list $c] lvs lvs.tcl [list $c]] {
        must_pass_as $g [file join $d flow $script] {*}$args
    }
    return $d
}
# the narrowed copy NAME (a key of ::fault_patches), made once per run of
# this file
proc narrow_copy {{name fault_pulldown_narrow}} {
    if {![info exists ::narrow_dir($name)]} {
        set ::narrow_dir($name) [fault_copy $name [dict get $::fault_patches $name]]
    }
    return $::narrow_dir($name)
}

# --- netlist readers -------------------------------------------------------
# MOSFET rows of .subckt CELL in a SPICE netlist (xschem's or Magic's):
# list of {name d g s b type w l}, type n or p (the template's device list),
# w the width times m/mult; Magic's node suffixes .tN are dropped.  R and C
# lines are skipped; any other element line, a model outside the template's
# list, or a missing w/l is an error.
proc fet_rows {path cell} {
    set types [dict create]
    dict for {key v} [T device] { dict set types [dict get $v model] [string index $key 0] }
    set txt [slurp $path]
    regsub -all {\n\+} $txt " " txt
    set in 0; set done 0; set rows {}
    foreach line [split $txt \n] {
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        set w [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} { set in [expr {[lindex $w 1] eq $cell}]; continue }
        if {$k eq ".ends"} { if {$in} { set done 1 }; set in 0; continue }
        if {!$in} continue
        if {[string match {[rc]*} $k]} continue
        if {![string match x* $k] || [llength $w] < 6} { error "$path: line not read by fet_rows: $l" }
        set model [lindex $w 5]
        if {![dict exists $types $model]} { error "$path: model $model is not in the template's device list: $l" }
        set p [dict create m 1]
        foreach kv [lrange $w 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $kv -> pk pv]} { error "$path: unparsed parameter '$kv': $l" }
            dict set p [string tolower $pk] $pv
        }
        if {[dict exists $p mult]} { dict set p m [dict get $p mult] }
        foreach q {w l m} {
            if {![dict exists $p $q] || ![string is double -strict [dict get $p $q]]} { error "$path: no numeric $q: $l" }
        }
        set nets [lmap n [lrange $w 1 4] { regsub {\.t\d+$} $n "" }]
        lappend rows [list [lindex $w 0] {*}$nets [dict get $types $model] \
            [expr {[dict get $p w] * [dict get $p m]}] [dict get $p l]]
    }
    if {!$done} { error "$path: no .subckt $cell with its .ends" }
    return $rows
}

# the pterf's two storage nodes and what drives them, found by topology
# (Magic's extracted nets carry no schematic names): the cross-coupled PMOS
# are the p devices with a source/drain on the clock port, each gated by the
# other's node; a pull-down is an n device between a storage node and the
# bottom rail.  Returns a dict: node -> {pw pl nw nl ngate} (widths summed
# over parallel devices, which must share L).  Errors unless there are two
# nodes, cross-coupled, each with PMOS and pull-down.
proc pulldown_pairs {path cell} {
    set clk [cell_get $cell clock]
    set gnd [T rail bottom]
    set rows [fet_rows $path $cell]
    set pm [dict create]
    foreach r $rows {
        lassign $r name dd g s b type w l
        if {$type ne "p" || ($dd ne $clk && $s ne $clk)} continue
        set node [expr {$dd eq $clk ? $s : $dd}]
        dict lappend pm $node [list $g $w $l]
    }
    if {[dict size $pm] != 2} { error "$path: [dict size $pm] nodes reached by a PMOS from $clk ([dict keys $pm]), not 2" }
    lassign [dict keys $pm] n1 n2
    set out [dict create]
    foreach n [list $n1 $n2] o [list $n2 $n1] {
        set pw 0; set pl ""
        foreach x [dict get $pm $n] {
            lassign $x g w l
            if {$g ne $o} { error "$path: the PMOS from $clk to $n is gated by $g, not by the other node $o (not cross-coupled)" }
            if {$pl ne "" && $l != $pl} { error "$path: PMOS from $clk to $n of unequal L ($pl, $l)" }
            set pl $l; set pw [expr {$pw + $w}]
        }
        set nw 0; set nl ""; set ng ""
        foreach r $rows {
            lassign $r name dd g s b type w l
            if {$type ne "n" || [lsort [list $dd $s]] ne [lsort [list $n $gnd]]} continue
            if {$nl ne "" && $l != $nl} { error "$path: pull-downs of $n of unequal L ($nl, $l)" }
            if {$ng ne "" && $g ne $ng} { error "$path: pull-downs of $n with gates $ng and $g" }
            set nl $l; set ng $g; set nw [expr {$nw + $w}]
        }
        if {$nl eq ""} { error "$path: no NMOS from $n to $gnd" }
        dict set out $n [dict create pw $pw pl $pl nw $nw nl $nl ngate $ng]
    }
    return $out
}
# the two pull-downs by their role: XNF is gated by the data port, XNT by
# the other (the inverted data); returns {XNF {w l ratio} XNT {...} pmin R}
# with R the least W/L of the cross-coupled PMOS
proc pulldown_roles {path cell} {
    set pp [pulldown_pairs $path $cell]
    set data [cell_get $cell data]
    set out [dict create]
    set pr {}
    dict for {n v} $pp {
        dict with v {
            set role [expr {$ngate eq $data ? "XNF" : "XNT"}]
            if {[dict exists $out $role]} { error "$path: both pull-downs read as $role (gates of the pair: [dict keys $pp])" }
            dict set out $role [list $nw $nl [expr {$nw/$nl}]]
            lappend pr [expr {$pw/$pl}]
        }
    }
    dict set out pmin [least $pr]
    return $out
}
# the narrowed devices are there: both pull-downs' W/L below the least W/L
# of the cross-coupled PMOS; returns a line of figures, errors otherwise
proc narrowed_check {path cell} {
    set r [pulldown_roles $path $cell]
    set pmin [dict get $r pmin]
    set bad {}; set txt {}
    foreach role {XNT XNF} {
        lassign [dict get $r $role] w l q
        lappend txt [format "%s W %.3g L %.3g W/L %.3g" $role $w $l $q]
        if {!($q < $pmin)} { lappend bad $role }
    }
    set line "[file tail $path]: [join $txt {, }]; cross-coupled PMOS least W/L [format %.3g $pmin]"
    if {[llength $bad]} { error "not narrowed below the cross-coupled PMOS: [join $bad { and }] ($line)" }
    return $line
}
# device names whose lines differ between two xschem netlists of CELL (or
# that one of them lacks)
proc sch_diff {a b cell} {
    foreach side {a b} p [list $a $b] {
        set $side [dict create]
        foreach r [fet_rows $p $cell] { dict set $side [lindex $r 0] [lrange $r 1 end] }
    }
    set names [lsort -unique [concat [dict keys $a] [dict keys $b]]]
    return [lmap n $names {
        if {[dict exists $a $n] && [dict exists $b $n] && [dict get $a $n] eq [dict get $b $n]} continue
        set n
    }]
}

# the index of the PCLK slew of f_nominal in a char dict
proc nominal_slew_index {d} {
    set s [sp_sine_slew [T pclk f_nominal]]
    set i 0
    foreach x [dict get $d index_slew] {
        if {abs($x - $s) <= 1e-6*$s} { return $i }
        incr i
    }
    error "PCLK slew $s of f_nominal is not on the dict's index [dict get $d index_slew]"
}

# --- the setup bisection of the characterisation, one point ----------------
# setup rise and fall of CELL at CORNER on NETLIST at T pclk f_nominal, the
# first D transition of the char index, the middle load: one ngspice
# session (in DIR) of the two bisections char_run writes for this point,
# replayed by bisect_replay.  Returns {rise {pass fail} fall {pass fail}} (s).
proc setup_nominal {cell corner netlist dir} {
    sp_check_netlist $netlist $cell
    set idx [char_index $cell]
    set f [T pclk f_nominal]
    set ds [lindex [dict get $idx dslews] 0]
    set lmid [mid_of [dict get $idx loads]]
    set steps [T char bisect_steps]
    set deck [sp_header $corner $netlist "setup score $cell $corner"]
    append deck [sp_clk_src $cell $corner $f] "VD D 0 pwl(0 0 1e-9 0)\n"
    append deck "[inst_line $cell]\nCL Q 0 $lmid\n.control\n"
    set info [dict create]
    foreach edge {rise fall} {
        lassign [bis_block setup_$edge $cell setup $edge $corner $f [sp_clk_slew $cell $f] $ds $steps] c i
        append deck "alter cl = $lmid\n$c"
        dict set info $edge $i
    }
    append deck "echo \"@@END\"\n.endc\n.end\n"
    set res [sp_parse [sp_run $dir setup_$corner $deck]]
    set out [dict create]
    foreach edge {rise fall} {
        if {![dict exists $res setup_$edge]} { error "no results for setup_$edge in $dir" }
        set trace {}
        foreach w [dict get $res setup_$edge @lines] {
            if {[lindex $w 0] eq "B"} { lappend trace [lrange $w 1 end] }
        }
        set i [dict get $info $edge]
        dict set out $edge [bisect_replay [dict get $i pass0] [dict get $i fail0] $steps $trace \
            [dict get $i expect] [Tcorner $corner vdd] [T char settle_frac]]
    }
    return $out
}

# --- case c-1: capture with D at the PCLK trough ---------------------------
set ::c1_dir [file join [Troot] tests fixtures c-1]
# the D bits of c-1: one 0 or 1 a line; anything else, fewer than two
# bits or no rising and falling D edge is an error
proc c1_bits {{path ""}} {
    if {$path eq ""} { set path [file join $::c1_dir bits.txt] }
    if {![file exists $path]} { error "missing c-1 bits: $path" }
    set bits {}
    set n 0
    foreach l [split [string trim [slurp $path]] \n] {
        incr n
        set l [string trim $l]
        if {$l ni {0 1}} { error "$path line $n: '$l' is not a bit" }
        lappend bits $l
    }
    if {[llength $bits] < 2 || ![both_edges $bits]} { error "$path: [join $bits {}] lacks a rising or a falling D edge" }
    return $bits
}
# c-1's bench on NETLIST at the fault corner and frequency F, in DIR: D
# edges 1 ns long (0-100 %, so 0.6 ns 20-80 %) centred T char d_lead
# periods before each PCLK 50 % rising crossing (the trough), 5 fF on Q,
# the corner's VDD.  Q read at each sample must equal the bit D held at
# the crossing before it.  Returns the vc_run dict (q, equal, ...)
proc c1_run {netlist dir name f bits} {
    set c $::fault_cell; set k $::fault_corner
    file mkdir $dir
    return [vc_run $c $k $netlist $dir $name $f [Tcorner $k vdd] [expr {[T char d_lead]/$f}] 0.6e-9 5e-15 $bits $bits]
}
proc c1_freqs {} { return [lsort -real -unique [list [T pclk f_min] [T pclk f_nominal]]] }
# the healthy control at frequency F, run once per file
proc c1_healthy {f} {
    if {![info exists ::c1_healthy($f)]} {
        set c $::fault_cell; set k $::fault_corner
        set bits [c1_bits]
        set r [c1_run [fault_healthy [list $c $c.pex_$k.spice]] [file join [Troot] build tests fault_c1_healthy] healthy_[format %g $f] $f $bits]
        set ::c1_healthy($f) $r
    }
    return $::c1_healthy($f)
}

# --- the planted fault ------------------------------------------------------
# the copy NAME's narrowed devices were drawn and extracted (checked once
# per copy); at the fault corner and frequency F, c-1 on the healthy
# netlist captures every bit and on the copy's reads at least one wrong
proc fault_narrowed_drawn {name} {
    if {[info exists ::narrow_drawn($name)]} return
    set c $::fault_cell; set k $::fault_corner
    set d [narrow_copy $name]
    set hd [file join $d healthy]
    set nd [file join $d build $c]
    # the schematic netlist: XNT and XNF only differ from the healthy one
    set diff [sch_diff [file join $hd $c.spice] [file join $nd $c.spice] $c]
    assert {$diff eq {XNF XNT}} "devices changed by the patch: $diff"
    # both narrowed below the cross-coupled PMOS in the schematic's and
    # both extracted netlists; narrower than the healthy pex_ss's
    foreach p [list [file join $nd $c.spice] [file join $nd $c.lvs.spice] [file join $nd $c.pex_$k.spice]] {
        puts "narrowed copy: [narrowed_check $p $c]"
    }
    set h [pulldown_roles [file join $hd $c.pex_$k.spice] $c]
    set n [pulldown_roles [file join $nd $c.pex_$k.spice] $c]
    foreach role {XNT XNF} {
        lassign [dict get $h $role] hw hl hq
        lassign [dict get $n $role] nw nl nq
        puts [format "extracted %s at %s: healthy W %.3g L %.3g, narrowed W %.3g L %.3g" $role $k $hw $hl $nw $nl]
        assert {$nq < $hq} "$role: healthy W/L $hq, narrowed $nq"
    }
    set ::narrow_drawn($name) 1
}
proc fault_capture_case {name f} {
    set c $::fault_cell; set k $::fault_corner
    fault_narrowed_drawn $name
    set d [narrow_copy $name]
    set bits [c1_bits]
    set t0 [clock milliseconds]
    set hr [c1_healthy $f]
    set r [c1_run [file join $d build $c $c.pex_$k.spice] [file join $d c1] narrowed_[format %g $f] $f $bits]
    set wrong 0
    foreach q [dict get $r q] b $bits { if {$q ne $b} { incr wrong } }
    puts [format "c-1 at %s, %s: D bits %s; healthy Q %s; narrowed Q %s (%d of %d wrong); %.1f s" $k [vmin_mhz $f] \
        [join $bits {}] [join [dict get $hr q] {}] [join [dict get $r q] {}] $wrong [llength $bits] [expr {([clock milliseconds] - $t0)/1000.0}]]
    assert {[dict get $hr equal]} "the control failed: the healthy $c at $k, [vmin_mhz $f] read [join [dict get $hr q] {}] for [join $bits {}]"
    if {!$wrong} {
        error "capture did not fail at $k, [vmin_mhz $f] with D at the PCLK trough: the narrowed copy $name captured every bit of c-1"
    }
}
# one case per narrowed copy and frequency of c-1
foreach name [dict keys $::fault_patches] {
    foreach f [c1_freqs] {
        test ${name}_ss_capture_fails_[format %g [expr {$f/1e6}]]MHz [list fault_capture_case $name $f]
    }
}

# --- case c-4: the copy placed at the template's tap pitch -------------------
# The placement of tests/fixtures/c-4/README.md, written here as rows of
# cells from left to right (COPY the narrowed copy, "h" mirrored in x):
# three rows of ROW, the middle row mirrored about x, and tap_1 | COPY |
# tap_1.  The copy's gates (run by fault_copy) must have built exactly
# these (the rows their reports print) and found 0 Magic error boxes and 0
# KLayout items in each; the copy must be 31 sites (14.88 um) wide.
set ::c4_row     {tap_1 COPY fill_1 tap_1 {COPY h} fill_1 tap_1}
set ::c4_between {tap_1 COPY tap_1}
set ::c4_sites   31
# a row as the gates print it (flow/drc.tcl row_text)
proc c4_text {row cell} {
    return [join [lmap it $row {
        lassign $it c flip
        if {$c eq "COPY"} { set c $cell }
        expr {$flip eq "h" ? "$c (mirrored in x)" : $c}
    }] " | "]
}
proc fault_c4_placement {name} {
    set c $::fault_cell
    set d [narrow_copy $name]
    set b [file join $d build $c]
    # the drawn copy's width, from its GDS boundary (the Magic gate's reader)
    set i [interp create]
    try {
        $i eval [list set argv0 harness]
        $i eval {set argv {}}
        $i eval [list source [file join $d flow drc.tcl]]
        lassign [$i eval [list gds_cell_width [file join $b $c.gds] $c]] w
        set sites [$i eval [list in_sites $w $c]]
    } finally { interp delete $i }
    assert {$sites == $::c4_sites} "the copy is $sites sites ($w um), c-4 states $::c4_sites"
    set between [c4_text $::c4_between $c]
    set row [c4_text $::c4_row $c]
    set drc [slurp [file join $b drc.rpt]]
    set kdrc [slurp [file join $b kdrc.rpt]]
    foreach {what txt pre} [list "Magic's between" $drc "# between: $between (" \
            "Magic's array" $drc "# array: 3 rows of $row (" \
            "KLayout's row" $kdrc "row: $between (" "KLayout's array" $kdrc "array: 3 rows of $row ("] {
        set l [lsearch -inline -glob [split $txt \n] "[string map {\\ \\\\ * \\* ? \\? [ \\[ ] \\]} $pre]*"]
        assert {$l ne ""} "$what is not c-4's ($pre...):\n$txt"
        if {[string match *array* $what]} {
            assert {[string match "*the middle row mirrored about x*" $l]} "$what: $l"
        }
    }
    set counts {}
    foreach a {between array} {
        assert {[regexp -line "^arrangement $a: (\\d+)$" $drc -> n]} "no count of $a in drc.rpt"
        assert {$n == 0} "Magic: $n error boxes in $a"
        lappend counts "Magic $a $n"
    }
    foreach a {row array} {
        assert {[regexp -line "^$a: total items (\\d+) " $kdrc -> n]} "no total of $a in kdrc.rpt"
        assert {$n == 0} "KLayout: $n items in $a"
        lappend counts "KLayout $a $n"
    }
    assert {[regexp -line {^GATE kdrc: PASS$} $kdrc]} $kdrc
    puts "c-4: the copy $sites sites ([format %.3f $w] um); placed as $between and 3 rows of $row (middle row mirrored about x): [join $counts {, }]"
}
test fault_pulldown_narrow_l3_c4_placement {fault_c4_placement fault_pulldown_narrow_l3}

test fault_pulldown_narrow_setup_score {
    set c $::fault_cell; set k $::fault_corner
    set d [narrow_copy]
    set T [expr {1.0/[T pclk f_nominal]}]
    set t0 [clock milliseconds]
    set h [setup_nominal $c $k [file join $d healthy $c.pex_$k.spice] [file join $d score healthy]]
    set n [setup_nominal $c $k [file join $d build $c $c.pex_$k.spice] [file join $d score narrowed]]
    set secs [expr {([clock milliseconds] - $t0)/1000.0}]
    lassign [T char setup_bracket] bf bp
    set step [expr {($bp - $bf)*$T / pow(2, [T char bisect_steps])}]
    # the same method as the healthy datasheet's figure: the healthy run
    # gives the healthy dict's setup at this point within one step
    set hdict [slurp [file join $d healthy char_$k.dict]]
    set si [nominal_slew_index $hdict]
    set parts {}
    foreach e {rise fall} {
        set hs [lindex [dict get $h $e] 0]; set ns [lindex [dict get $n $e] 0]
        set ds [lindex [dict get $hdict setup $e] $si 0]
        assert {abs($hs - $ds) <= $step*1.001} "healthy setup $e here $hs s, in the healthy dict $ds s"
        set mv [expr {$ns - $hs}]
        lappend parts [format "%s healthy %.3f ns, narrowed %.3f ns, move %+.3f ns (%+.4f T)" $e [expr {$hs*1e9}] [expr {$ns*1e9}] [expr {$mv*1e9}] [expr {$mv/$T}]]
    }
    puts [format "score, not a gate: setup at %s, PCLK %g Hz (T %.0f ns), D transition %g s, load %g F, bisection step %.3f ns (%.4f T); %s; a positive move is D's latest arrival moved earlier; ngspice %.1f s" \
        $k [T pclk f_nominal] [expr {$T*1e9}] [lindex [T char dslews] 0] [mid_of [lsort -real [T char loads]]] [expr {$step*1e9}] [expr {$step/$T}] [join $parts {; }] $secs]
}

# --- the fault case's inputs removed or garbled -----------------------------
test fault_patch_missing_errors {
    assert {[catch {fault_copy fault_patch_missing [file join [Troot] tests cases fault_no_such.patch]} e]} "a missing patch gave a copy"
    assert {[string match "*missing patch*" $e]} $e
}
test fault_patch_truncated_errors {
    # the patch cut in the middle of its second hunk
    set d [scratch fault_patch_truncated_src]
    set lines [split [slurp $::fault_patch] \n]
    set i [lsearch -all -regexp $lines {^@@ }]
    assert {[llength $i] == 2} "the patch has [llength $i] hunks"
    set p [file join $d cut.patch]
    spit $p [join [lrange $lines 0 [expr {[lindex $i 1] + 2}]] \n]\n
    assert {[catch {fault_copy fault_patch_truncated $p} e]} "a truncated patch gave a copy"
    assert {[string match "patch: *" $e]} "refused, but not by patch: $e"
    puts "refused: [string range [string map {\n " | "} $e] 0 200]"
}
test fault_patch_stale_schematic_errors {
    # the copy's schematic with XNT already resized (W 0.9 -> 1.0): the
    # patch no longer applies there and the case errors, never narrows
    # another device
    set e ""
    set r [catch {fault_copy fault_patch_stale $::fault_patch {
        set p [file join $d cells pterf_1 pterf_1.sch]
        set txt [slurp $p]
        set n [regsub {(\{name=XNT\nL=0\.5\n)W=0\.9\n} $txt "\\1W=1.0\n" txt]
        if {$n != 1} { error "the damage did not find XNT's W=0.9" }
        spit $p $txt
    }} e]
    assert {$r} "the patch applied to a changed schematic"
    assert {[string match "*FAILED*" $e]} $e
}
# each patch applies to a plain copy of cells (its hunks match today's
# schematic) and changes the W and L lines of XNT and XNF only
foreach {name want} {fault_pulldown_narrow {{W=0.9 -> W=0.42} {W=0.9 -> W=0.42}}
                     fault_pulldown_narrow_long {{L=0.5 -> L=2.5} {W=0.9 -> W=0.42} {L=0.5 -> L=2.5} {W=0.9 -> W=0.42}}
                     fault_pulldown_narrow_l3 {{L=0.5 -> L=3} {W=0.9 -> W=0.42} {L=0.5 -> L=3} {W=0.9 -> W=0.42}}} {
    test ${name}_patch_clean_tree_applies [list apply {{name want} {
        set d [scratch ${name}_clean]
        file copy [file join [Troot] cells] [file join $d cells]
        fault_apply $d [dict get $::fault_patches $name]
        set a [split [slurp [file join [Troot] cells pterf_1 pterf_1.sch]] \n]
        set b [split [slurp [file join $d cells pterf_1 pterf_1.sch]] \n]
        assert {[llength $a] == [llength $b]}
        set changed {}
        set names {}
        set i 0
        foreach x $a y $b {
            if {$x ne $y} {
                lappend changed "$x -> $y"
                # the device whose block holds the line
                for {set j $i} {$j >= 0} {incr j -1} { if {[regexp {\{name=(\S+)$} [lindex $a $j] -> nm]} { lappend names $nm; break } }
            }
            incr i
        }
        assert {$changed eq $want} $changed
        assert {[lsort -unique $names] eq {XNF XNT}} $names
    }} $name $want]
}
# c-1's bits file missing, with a line that is not a bit, or without a
# falling D edge: an error, never a run
test fault_c1_bits_missing_or_garbled_fail {
    set d [scratch fault_c1_bits]
    assert {[catch {c1_bits [file join $d none.txt]} e] && [string match "*missing*" $e]} $e
    set src [slurp [file join $::c1_dir bits.txt]]
    spit [file join $d x.txt] [string map {"\n1\n" "\nx\n"} $src]
    assert {[catch {c1_bits [file join $d x.txt]} e] && [string match "*not a bit*" $e]} $e
    spit [file join $d rise.txt] "0\n0\n1\n1\n"
    assert {[catch {c1_bits [file join $d rise.txt]} e] && [string match "*edge*" $e]} $e
    assert {[llength [c1_bits]] == 24} "c-1 holds [llength [c1_bits]] bits"
}

# --- the narrowed-device check on the healthy netlists and the test's edited copies -------
test fault_narrowed_check_healthy_fails {
    # the healthy build's netlists: pull-downs W/L 1.8 above the PMOS's 1.2
    foreach f {pterf_1.spice pterf_1.lvs.spice pterf_1.pex_ss.spice} {
        set p [fault_healthy [list pterf_1 $f]]
        assert {[catch {narrowed_check $p pterf_1} e]} "$f passed the narrowed check"
        assert {[string match "*not narrowed*XNT and XNF*" $e]} $e
    }
}
test fault_narrowed_check_one_side {
    # one pull-down narrowed, the other healthy, each way round: the check
    # names the healthy one
    set d [scratch fault_narrowed_one_side]
    set src [slurp [fault_healthy {pterf_1 pterf_1.spice}]]
    foreach {narrow other} {XNT XNF XNF XNT} {
        set p [file join $d $narrow.spice]
        set n [regsub -line "^($narrow \[^\\n\]* )W=0\\.9 " $src {\1W=0.42 } txt]
        assert {$n == 1} "no $narrow line with W=0.9"
        spit $p $txt
        assert {[catch {narrowed_check $p pterf_1} e]} "$narrow alone passed"
        assert {[string match "*not narrowed*: $other (*" $e]} $e
    }
}
test fault_narrowed_check_garbled_fails {
    set d [scratch fault_narrowed_garbled]
    set src [slurp [fault_healthy {pterf_1 pterf_1.spice}]]
    # the PMOS from PCLK removed: no cross-coupled pair
    set p [file join $d nopair.spice]
    spit $p [regsub -all -line {^XP[TF] .*\n} $src ""]
    assert {[catch {narrowed_check $p pterf_1} e]} "no pair passed"
    assert {[string match "*not 2*" $e]} $e
    # an element the reader does not know
    set p [file join $d unread.spice]
    spit $p [string map {".ends" "Q1 a b c npn\n.ends"} $src]
    assert {[catch {narrowed_check $p pterf_1} e]} "an unread line passed"
    assert {[string match "*not read*" $e]} $e
    # cut before .ends
    set p [file join $d cut.spice]
    spit $p [string range $src 0 [expr {[string first ".ends" $src] - 1}]]
    assert {[catch {narrowed_check $p pterf_1} e]} "a cut netlist passed"
    # the PMOS gates swapped to their own drains: not cross-coupled
    set p [file join $d notcross.spice]
    spit $p [string map {"XPT xt xf PCLK" "XPT xt xt PCLK" "XPF xf xt PCLK" "XPF xf xf PCLK"} $src]
    assert {[catch {narrowed_check $p pterf_1} e]} "an uncoupled pair passed"
    assert {[string match "*not cross-coupled*" $e]} $e
}

test fault_setup_nominal_missing_netlist {
    set d [scratch fault_setup_missing]
    assert {[catch {setup_nominal pterf_1 ss [file join $d none.spice] $d} e]} "a missing netlist gave a setup"
    assert {[string match "*missing netlist*" $e]} $e
}
