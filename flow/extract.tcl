#!/usr/bin/env tclsh
# Extraction step and gate: tclsh flow/extract.tcl CELL ?CORNER ...?
#
# From build/CELL/CELL.mag (written by flow/layout.tcl), on copies inside
# build/CELL/ext/ (Magic writes .ext files beside the cell it loads):
#   build/CELL/CELL.lvs.spice        `extract all`, `ext2spice lvs`, no
#                                    parasitics (style of the first corner)
#   build/CELL/CELL.pex_CORNER.spice for each corner (all of [T corners] when
#                                    none is named): Magic's extract style of
#                                    the corner row ([Tcorner C magic]) with
#                                    `extract do resistance` + `extresist all`
#                                    (R) and coupling/area C (cthresh 0).
# Checks each netlist: one `.subckt CELL` whose ports are the template row's
# ports in order, an `.ends`, and counts devices (X), R and C.  The parasitic
# netlists must hold the LVS netlist's devices and at least one C; a cell with
# devices must also have at least one R besides the zero-ohm port shorts.  A
# cell with no devices (tap, fill) is extracted with C only: extresist makes
# resistors only on nets between device terminals and ports, and Magic
# 8.3.629 crashes in `extresist all` on tap_1.  Prints the counts and
# GATE extract: PASS|FAIL.  A missing file, subckt or port fails.  Magic
# writes the netlists into the stage folder build/CELL/stage_extract
# (stage_dir, flow/common.tcl); on a PASS they move into build/CELL, the
# LVS netlist (the file the Makefile's rule names) last; on a FAIL or an
# error they stay there and build/CELL keeps the previous run's, if any.

source [file join [file dirname [file normalize [info script]]] common.tcl]

# spice_read PATH CELL -> dict ports devices r c ctotal rtotal (units: F, ohm)
proc spice_read {path cell} {
    set txt [slurp $path]
    # join continuation lines
    regsub -all {\n\+} $txt " " txt
    set lines [split $txt \n]
    set ports ""; set in 0; set ends 0; set nsub 0
    set dev 0; set r 0; set c 0; set ct 0.0; set rt 0.0; set r0 0
    foreach l $lines {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} { continue }
        set w [split [regsub -all {\s+} $l " "] " "]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} {
            incr nsub
            if {[lindex $w 1] eq $cell} { set ports [lrange $w 2 end]; set in 1 }
            continue
        }
        if {$k eq ".ends"} { if {$in} { set ends 1; set in 0 }; continue }
        if {!$in} { continue }
        switch -glob -- $k {
            x* { incr dev }
            r* {
                incr r
                set v [spice_value [lindex $w 3]]
                set rt [expr {$rt + $v}]
                if {$v == 0} { incr r0 }
            }
            c* { incr c; set ct [expr {$ct + [spice_value [lindex $w 3]]}] }
            default {
                if {[string match .* $k]} { continue }
                error "$path: element not read by this check: $l"
            }
        }
    }
    if {$ports eq "" && !$ends} { error "$path: no .subckt $cell" }
    if {!$ends} { error "$path: .subckt $cell has no .ends" }
    return [dict create ports $ports devices $dev r $r r0 $r0 c $c ctotal $ct rtotal $rt]
}
proc spice_value {s} {
    set s [string tolower $s]
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?\d+)?)([a-z]*)$} $s -> num suf]} { error "value '$s' not read" }
    set m 1.0
    foreach {p f} {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12} {
        if {[string match $p* $suf]} { set m $f; break }
    }
    return [expr {$num * $m}]
}

# extract_main CELL CORNERS ?GDS? ?FOLDER?: the netlists of CELL (its row's
# ports, in order) from build/CELL/CELL.mag, or, when GDS is given, from a
# copy of that GDS library (flow/reference.tcl: the kit's, for the reference
# flop; Magic orders the ports by a SPICE file of the row's .subckt line
# written beside the copy), in build/FOLDER (FOLDER defaults to CELL).
# Returns {ok lines stage files bbox}: bbox the cell's boundary as Magic
# read it from the GDS (um; "" for a .mag).
proc extract_main {cell corners {gds ""} {folder ""}} {
    if {![dict exists $::joulatch::table cell $cell]} { error "no template row 'cell $cell'" }
    if {$folder eq ""} { set folder $cell }
    set out [bdir $folder]
    if {$gds eq ""} {
        set src [file join $out $cell.mag]
        if {![file exists $src]} { error "missing $src (run flow/layout.tcl $cell first)" }
        set mt [string trimright [slurp $src]]
        if {![string match "magic*" $mt] || ![string match "*<< end >>" $mt]} { error "$src is not a whole .mag file (no 'magic' header or '<< end >>')" }
    } else {
        set src $gds
        if {![file isfile $src]} { error "missing GDS $src" }
        set f [open $src rb]; set head [read $f 4]; close $f
        # a GDS stream opens with its HEADER record: length 6, type 0, data type 2
        if {[binary scan $head H8 hx] != 1 || $hx ne "00060002"} { error "$src is not a GDS stream (no HEADER record at its start)" }
    }
    set ports [cell_get $cell ports]
    set lines {}; set ok 1; set bbox ""
    # Magic writes the netlists into the stage folder; the main part moves
    # them into build/FOLDER when the gate passes
    set stage [stage_dir $folder extract]
    set jobs [list [list lvs [lindex [T corners] 0] [file join $stage $cell.lvs.spice]]]
    foreach k $corners { lappend jobs [list pex $k [file join $stage $cell.pex_$k.spice]] }
    set lvsdev ""
    foreach j $jobs {
        lassign $j mode corner spice
        set work [file join $out ext [expr {$mode eq "lvs" ? "lvs" : $corner}]]
        file delete -force $work
        file mkdir $work
        set wgds ""; set wports ""
        if {$gds eq ""} {
            file copy $src [file join $work $cell.mag]
        } else {
            set wgds [file join $work [file tail $src]]
            file copy $src $wgds
            set wports [file join $work $cell.ports.spice]
            spit $wports ".subckt $cell $ports\n.ends\n"
        }
        set style [Tcorner $corner magic]
        set log [file join $out extract_[file tail $work].log]
        set txt [run_magic $log [file join [Troot] flow magic extract.tcl] \
            cell $cell work $work mode $mode style $style spice $spice \
            resist [expr {$lvsdev eq "" || $lvsdev > 0}] gds $wgds ports $wports]
        if {[regexp -line {^EXTRACT-ERROR: .*$} $txt m]} { error "$m (see $log)" }
        if {![regexp -line {^EXTRACT-DONE } $txt]} { error "Magic did not finish $mode $corner (see $log)" }
        if {$gds ne ""} {
            if {![regexp -line {^EXTRACT-BBOX (\S+) (\S+) (\S+) (\S+)$} $txt -> x1 y1 x2 y2]} { error "Magic printed no boundary of $cell (see $log)" }
            set bbox [list $x1 $y1 $x2 $y2]
        }
        if {![file exists $spice]} { error "missing $spice" }
        set d [spice_read $spice $cell]
        set name [file tail $spice]
        lappend lines [format "%s (%s, style %s): ports {%s}, %d devices, %d R (%d of 0 ohm, sum %.4g ohm), %d C (sum %.4g fF)" \
            $name $mode $style [dict get $d ports] [dict get $d devices] [dict get $d r] [dict get $d r0] [dict get $d rtotal] [dict get $d c] [expr {[dict get $d ctotal] * 1e15}]]
        if {[dict get $d ports] ne $ports} { lappend lines "FAIL: $name ports are not the template's {$ports}"; set ok 0 }
        if {$mode eq "lvs"} {
            set lvsdev [dict get $d devices]
            if {[dict get $d c] > 0} { lappend lines "FAIL: $name holds parasitic C"; set ok 0 }
        } else {
            if {[dict get $d devices] != $lvsdev} { lappend lines "FAIL: $name has [dict get $d devices] devices, the LVS netlist $lvsdev"; set ok 0 }
            if {[dict get $d c] == 0} { lappend lines "FAIL: $name has no C"; set ok 0 }
            if {$lvsdev > 0 && [dict get $d r] - [dict get $d r0] == 0} { lappend lines "FAIL: $name has no R"; set ok 0 }
            if {$lvsdev == 0} { lappend lines "note: $name: C only, extresist not run (a cell without devices: it adds no R, and crashes Magic on tap_1)" }
        }
    }
    # the files to move, the LVS netlist (the Makefile's target) last
    set files [lmap j [lrange $jobs 1 end] {file tail [lindex $j 2]}]
    lappend files $cell.lvs.spice
    return [list $ok $lines $stage $files $bbox]
}

# --- the DC test's placement (a cell row's `dc` entry) --------------------
# tclsh flow/extract.tcl dc CELL CORNER: the placement of the row's dc
# entry (T cell CELL dc: place, drive, probes; see tech/template.tcl) built
# by flow/magic/place.tcl from the placed cells' build/C/C.mag (copies in
# build/CELL/ext/dc_CORNER), its labels replaced by the drive ports (VPWR,
# VGND) and the probe ports, in that order, each on its placed cell's label
# (same layer and rectangle); extracted by flow/magic/extract.tcl (pex, C
# only, the corner's Magic style) into build/CELL/CELL.dc_CORNER.spice, a
# .subckt CELL_dc of those ports.  Checks the .subckt's ports and .ends.
# Stages its output (stage_dir) and moves it into build/CELL on a PASS.

# dc_entry CELL -> dict place drive probes, checked
proc dc_entry {cell} {
    if {![dict exists [T cell $cell] dc]} { error "template row 'cell $cell' has no dc entry" }
    set e [cell_get $cell dc]
    foreach k {place drive probes} { if {![dict exists $e $k]} { error "cell $cell: dc entry has no '$k'" } }
    set n [llength [dict get $e place]]
    if {!$n} { error "cell $cell: dc place is empty" }
    if {$cell ni [dict get $e place]} { error "cell $cell: dc place {[dict get $e place]} does not hold $cell" }
    foreach c [dict get $e place] { if {![dict exists $::joulatch::table cell $c]} { error "cell $cell: dc place names $c, no template cell" } }
    if {[lsort [dict keys [dict get $e drive]]] ne {VGND VPWR}} { error "cell $cell: dc drive must name VPWR and VGND" }
    if {![dict size [dict get $e probes]]} { error "cell $cell: dc has no probes" }
    set names [dict keys [dict get $e drive]]
    dict for {p v} [dict get $e probes] {
        if {[llength $v] != 3} { error "cell $cell: dc probe $p is not {I LABEL RAIL}" }
        if {[lindex $v 2] ni {VPWR VGND}} { error "cell $cell: dc probe $p: rail '[lindex $v 2]' is neither VPWR nor VGND" }
        if {![regexp {^[a-z][a-z0-9_]*$} $p]} { error "cell $cell: dc probe name '$p' (lower-case letters, digits, _)" }
        lappend names $p
    }
    foreach {p v} [concat [dict get $e drive] [dict get $e probes]] {
        set i [lindex $v 0]
        if {![string is integer -strict $i] || $i < 0 || $i >= $n} { error "cell $cell: dc $p: placed cell index '$i' is not 0..[expr {$n - 1}]" }
    }
    return $e
}
# the ports of the placement's .subckt, in order: drive, then probes
proc dc_ports {cell} {
    set e [dc_entry $cell]
    return [concat [dict keys [dict get $e drive]] [dict keys [dict get $e probes]]]
}
# the placed cells of CELL's dc entry (each once)
proc dc_cells {cell} { return [lsort -unique [dict get [dc_entry $cell] place]] }
# the placement netlist of CELL at CORNER
proc dc_netlist {cell corner} { return [file join [Troot] build $cell $cell.dc_$corner.spice] }
# a saved .mag: {width labels}; width from FIXED_BBOX (um), labels
# {text layer x1 y1 x2 y2} (um) of its rlabel lines
proc mag_width_labels {path} {
    set txt [slurp $path]
    if {![regexp -line {^magscale (\d+) (\d+)} $txt -> a b]} { set a 1; set b 1 }
    set u [expr {0.01 * $a / double($b)}]
    if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)\s*$} $txt -> x1 - x2]} { error "$path: no FIXED_BBOX" }
    set labels {}
    set sect ""
    foreach l [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $l -> sect]} continue
        if {$sect ne "labels"} continue
        if {[regexp {^rlabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)$} $l -> lay a1 b1 a2 b2 text]} {
            lappend labels [list $text $lay [expr {$a1 * $u}] [expr {$b1 * $u}] [expr {$a2 * $u}] [expr {$b2 * $u}]]
        } elseif {[regexp {^[rf]label } $l]} {
            error "$path: label line not read: $l"
        }
    }
    return [list [expr {($x2 - $x1) * $u}] $labels]
}
# extract_dc CELL CORNER -> {ok lines stage files}
proc extract_dc {cell corner} {
    set e [dc_entry $cell]
    if {$corner ni [T corners]} { error "no corner '$corner' in the template" }
    set out [bdir $cell]
    set work [file join $out ext dc_$corner]
    file delete -force $work
    file mkdir $work
    set geo [dict create]
    foreach c [dc_cells $cell] {
        set m [file join [Troot] build $c $c.mag]
        if {![file exists $m]} { error "missing $m (run flow/layout.tcl $c first)" }
        set mt [string trimright [slurp $m]]
        if {![string match "magic*" $mt] || ![string match "*<< end >>" $mt]} { error "$m is not a whole .mag file (no 'magic' header or '<< end >>')" }
        file copy $m [file join $work $c.mag]
        dict set geo $c [mag_width_labels $m]
    }
    set places {}; set xs {}; set x 0.0
    foreach c [dict get $e place] {
        lappend places [list $c [format %.3f $x]]
        lappend xs $x
        set x [expr {$x + [lindex [dict get $geo $c] 0]}]
    }
    set labels {}
    foreach {p v} [concat [dict get $e drive] [dict get $e probes]] {
        lassign $v i lab
        set c [lindex [dict get $e place] $i]
        set hit [lsearch -all -inline -index 0 -exact [lindex [dict get $geo $c] 1] $lab]
        if {[llength $hit] != 1} { error "dc $p: [llength $hit] labels '$lab' in build/$c/$c.mag (need exactly one)" }
        lassign [lindex $hit 0] - lay x1 y1 x2 y2
        set dx [lindex $xs $i]
        lappend labels [list $p $lay {*}[lmap v [list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2] {format %.3f $v}]]
    }
    set name ${cell}_dc
    set lines [list "placement: [join [dict get $e place] { | }] (origins x = [join [lmap v $xs {format %.3f $v}] { }] um)"]
    set log [file join $out extract_dc_$corner.log]
    set txt [run_magic [file join $out place_dc_$corner.log] [file join [Troot] flow magic place.tcl] \
        work $work name $name places $places labels $labels]
    if {[regexp -line {^PLACE-ERROR: .*$} $txt m]} { error "$m (see [file join $out place_dc_$corner.log])" }
    if {![regexp -line "^PLACE-DONE $name\$" $txt]} { error "Magic did not finish the placement (see [file join $out place_dc_$corner.log])" }
    set stage [stage_dir $cell dc_$corner]
    set spice [file join $stage [file tail [dc_netlist $cell $corner]]]
    set style [Tcorner $corner magic]
    set txt [run_magic $log [file join [Troot] flow magic extract.tcl] \
        cell $name work $work mode pex style $style spice $spice resist 0 gds "" ports ""]
    if {[regexp -line {^EXTRACT-ERROR: .*$} $txt m]} { error "$m (see $log)" }
    if {![regexp -line {^EXTRACT-DONE } $txt]} { error "Magic did not finish the placement's extraction (see $log)" }
    if {![file exists $spice]} { error "missing $spice" }
    set d [spice_read $spice $name]
    set ports [dc_ports $cell]
    set ok 1
    lappend lines [format "%s (pex, style %s, C only): ports {%s}, %d devices, %d R (%d of 0 ohm), %d C (sum %.4g fF)" \
        [file tail $spice] $style [dict get $d ports] [dict get $d devices] [dict get $d r] [dict get $d r0] [dict get $d c] [expr {[dict get $d ctotal] * 1e15}]]
    if {[dict get $d ports] ne $ports} { lappend lines "FAIL: ports are not the dc entry's {$ports}"; set ok 0 }
    return [list $ok $lines $stage [list [file tail $spice]]]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] < 1} { puts "usage: tclsh flow/extract.tcl CELL ?CORNER ...? | dc CELL CORNER"; exit 2 }
    gate extract {
        if {[lindex $argv 0] eq "dc"} {
            if {[llength $argv] != 3} { puts "usage: tclsh flow/extract.tcl dc CELL CORNER"; exit 2 }
            lassign $argv - cell corner
            lassign [extract_dc $cell $corner] ok lines stage files
        } else {
            set corners [lrange $argv 1 end]
            if {![llength $corners]} { set corners [T corners] }
            foreach k $corners { if {$k ni [T corners]} { error "no corner '$k' in the template" } }
            set cell [lindex $argv 0]
            lassign [extract_main $cell $corners] ok lines stage files
        }
        if {$ok} {
            stage_commit $stage $files
            lappend lines "moved [join $files {, }] into build/$cell"
        } else {
            lappend lines "[join $files {, }] left in $stage, not moved into build/$cell"
        }
        gate_end extract $ok $lines
    }
}
