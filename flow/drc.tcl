#!/usr/bin/env tclsh
# Magic DRC gate: tclsh flow/drc.tcl NAME
#
# NAME a cell of the template: Magic (`drc style drc(full)`) checks, from the
# GDS files build/NAME/NAME.gds and build/TAP/TAP.gds (TAP = [T tap cell]):
#   between  TAP | NAME | TAP, abutted in one row;
#   array    two rows of TAP | NAME | NAME | TAP, the upper row mirrored
#            about x so the rows share the VPWR rail and their nwells meet.
# Each arrangement is flattened and checked as a whole; every box of
# `drc listall why` is counted, per rule and in total (Magic's own total
# line counts differently and is not read).
# NAME equal to [T block name]: the block's own GDS build/NAME/NAME.gds is
# checked as it is (one arrangement, "block").
# Writes build/NAME/drc.rpt; passes when the total over the arrangements is
# at most [T limit drc_errors].  A missing or garbled GDS, a Magic crash, a
# missing DRC section or an unparsed line fails.

source [file join [file dirname [file normalize [info script]]] common.tcl]
set ::env(JOULATCH_LIB) 1
source [file join [file dirname [file normalize [info script]]] layout.tcl]
unset ::env(JOULATCH_LIB)

# check the record framing of a GDS file (lengths, ENDLIB); returns the
# structure names.  Used for GDS files whose elements gds_read does not read.
proc gds_scan {path} {
    if {![file exists $path]} { error "missing GDS: $path" }
    set f [open $path rb]; set data [read $f]; close $f
    set n [string length $data]; set pos 0; set names {}; set ended 0
    if {$n < 4} { error "GDS $path: empty or truncated ($n bytes)" }
    while {$pos < $n && !$ended} {
        if {$pos + 4 > $n} { error "GDS $path: truncated record header at byte $pos" }
        binary scan $data @${pos}Sucucu len rt dt
        if {$len < 4 || $pos + $len > $n} { error "GDS $path: bad record length $len at byte $pos" }
        if {$pos == 0 && $rt != 0} { error "GDS $path: does not start with a HEADER record" }
        if {$rt == 6} { lappend names [string trimright [string range $data [expr {$pos+4}] [expr {$pos+$len-1}]] "\0"] }
        if {$rt == 4} { set ended 1 }
        incr pos $len
    }
    if {!$ended} { error "GDS $path: no ENDLIB (truncated)" }
    return $names
}

# width of a cell from its GDS boundary (235/4)
proc gds_cell_width {path cell} {
    set gds [gds_read $path]
    lassign [gds_flat $gds $cell] shapes
    set pts {}
    foreach s $shapes { if {[lindex $s 0] == 235 && [lindex $s 1] == 4} { lappend pts {*}[lindex $s 2] } }
    if {![llength $pts]} { error "GDS $path: no cell boundary 235/4 for $cell" }
    lassign [pts_bbox $pts] x1 y1 x2 y2
    set um [dict get $gds um]
    return [list [expr {($x2 - $x1) * $um}] [expr {($y2 - $y1) * $um}]]
}

proc drc_main {name} {
    set lines {}
    set out [bdir $name]
    set rpt [file join $out drc.rpt]
    file delete -force $rpt
    set work [file join $out drc]
    file delete -force $work
    file mkdir $work
    if {$name eq [T block name]} {
        set g [file join $out $name.gds]
        set names [gds_scan $g]
        if {$name ni $names} { error "GDS $g has no structure $name" }
        set gdss [list $g]
        set layouts [list [list block [list block $name]]]
        lappend lines "block $name: $g as it is"
    } else {
        if {![dict exists $::joulatch::table cell $name]} { error "'$name' is neither a template cell nor the block" }
        set tap [T tap cell]
        set gc [file join [Troot] build $name $name.gds]
        set gt [file join [Troot] build $tap $tap.gds]
        lassign [gds_cell_width $gc $name] wc hc
        lassign [gds_cell_width $gt $tap] wt ht
        set H [T row height]
        foreach {c h} [list $name $hc $tap $ht] {
            if {abs($h - $H) > 0.0005} { error "cell $c is $h um high, not the row height $H" }
        }
        set gdss [lsort -unique [list $gt $gc]]
        set between [list [list $tap 0 0 0] [list $name 0 $wt 0] [list $tap 0 [expr {$wt + $wc}] 0]]
        set array {}
        foreach {orient y} [list 0 0 v [expr {2 * $H}]] {
            lappend array [list $tap $orient 0 $y] [list $name $orient $wt $y] \
                [list $name $orient [expr {$wt + $wc}] $y] [list $tap $orient [expr {$wt + 2 * $wc}] $y]
        }
        set layouts [list [list between $between] [list array $array]]
        lappend lines [format "between: %s | %s | %s (widths %.3f %.3f %.3f um)" $tap $name $tap $wt $wc $wt]
        lappend lines [format "array: 2 rows of %s | %s | %s | %s, upper row mirrored about x at y = %.3f" $tap $name $name $tap $H]
    }
    set log [file join $out drc.log]
    set txt [run_magic $log [file join [Troot] flow magic drc.tcl] work $work gds $gdss layouts $layouts]
    if {[regexp -line {^DRC-ERROR: .*$} $txt m]} { error "$m (see $log)" }
    if {![regexp -line {^DRC-DONE$} $txt]} { error "Magic did not finish (no DRC-DONE in $log)" }

    # parse each section
    set total 0
    set rep "# Magic DRC, style drc(full), boxes of `drc listall why` per rule\n# $name, limit [T limit drc_errors]\n"
    foreach lay $layouts {
        set an [lindex $lay 0]
        set re "\nDRC-BEGIN $an\n(.*?)DRC-END $an (\\d+)\n"
        if {![regexp $re "\n$txt" -> body n]} { error "no DRC section for '$an' in $log" }
        set per [dict create]; set cnt 0
        foreach l [split [string trimright $body \n] \n] {
            if {$l eq ""} { continue }
            if {![regexp {^DRC-ERR (.*) \| (-?[\d.e+-]+) (-?[\d.e+-]+) (-?[\d.e+-]+) (-?[\d.e+-]+)$} $l -> why]} {
                error "unparsed line in the '$an' section of $log: $l"
            }
            dict incr per $why
            incr cnt
        }
        if {$cnt != $n} { error "section '$an': $cnt boxes read, Magic printed $n" }
        append rep "arrangement $an: $cnt\n"
        lappend lines "$an: $cnt error boxes"
        foreach why [lsort [dict keys $per]] {
            append rep "  [dict get $per $why]\t$why\n"
            lappend lines "  [dict get $per $why]  $why"
        }
        incr total $cnt
    }
    append rep "total: $total\n"
    spit $rpt $rep
    set lim [T limit drc_errors]
    lappend lines "total: $total error boxes (the specification's limit: $lim); report $rpt"
    return [list [expr {$total <= $lim}] $lines]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] != 1} { puts "usage: tclsh flow/drc.tcl NAME"; exit 2 }
    gate drc {
        lassign [drc_main [lindex $argv 0]] ok lines
        gate_end drc $ok $lines
    }
}
