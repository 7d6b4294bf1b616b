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

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] < 1} { puts "usage: tclsh flow/extract.tcl CELL ?CORNER ...?"; exit 2 }
    gate extract {
        set corners [lrange $argv 1 end]
        if {![llength $corners]} { set corners [T corners] }
        foreach k $corners { if {$k ni [T corners]} { error "no corner '$k' in the template" } }
        set cell [lindex $argv 0]
        lassign [extract_main $cell $corners] ok lines stage files
        if {$ok} {
            stage_commit $stage $files
            lappend lines "moved [join $files {, }] into build/$cell"
        } else {
            lappend lines "netlists left in $stage, not moved into build/$cell"
        }
        gate_end extract $ok $lines
    }
}
