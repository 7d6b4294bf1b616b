#!/usr/bin/env tclsh
# Magic DRC gate: tclsh flow/drc.tcl NAME
#
# NAME a cell of the template: Magic (`drc style drc(full)`) checks, from the
# GDS files build/C/C.gds of NAME, TAP = [T tap cell] and FILL (the
# template's cell of kind fill), the placements the library makes at the
# template's tap pitch (proc pitch_arrangements):
#   between  TAP | NAME | TAP, abutted in one row;
#   array    three rows at the tap pitch, each TAP | gap | TAP | gap | TAP
#            with the taps [T tap pitch] apart centre to centre, as the
#            block fixes them (flow/block.tcl stage_plan, a tap every tap
#            pitch); a gap holds as many copies of NAME as fit in it,
#            abutted, and FILL in the sites left, the copies of the second
#            gap mirrored in x, so that each edge of NAME meets a tap; the
#            middle row mirrored about x, sharing VPWR with the row below
#            and VGND with the row above.
# A NAME wider than the gap two taps leave cannot be placed at the pitch:
# the gate fails and says so.  Widths are read from the GDS boundaries
# (235/4) and must be whole numbers of sites, as the pitch must.
# Each arrangement is flattened and checked as a whole; every box of
# `drc listall why` is counted, per rule and in total (Magic's own total
# line counts differently and is not read).
# NAME equal to [T block name]: the block's own GDS build/NAME/NAME.gds is
# checked as it is (one arrangement, "block").
# Writes build/NAME/drc.rpt with the arrangements it built; passes when the
# total over the arrangements is at most [T limit drc_errors].  A missing or
# garbled GDS, a Magic crash, a missing DRC section or an unparsed line
# fails.
# flow/kdrc.tcl sources this file for the same arrangements (its main part
# does not run then).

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

# boundary box {x1 y1 x2 y2} (um) of a cell from its GDS, on LAYER {L D}
# (the cell boundary 235/4 unless named)
proc gds_cell_box {path cell {layer {235 4}}} {
    if {![file isfile $path]} { error "GDS missing: $path" }
    set gds [gds_read $path]
    lassign [gds_flat $gds $cell] shapes
    lassign $layer bl bd
    set pts {}
    foreach s $shapes { if {[lindex $s 0] == $bl && [lindex $s 1] == $bd} { lappend pts {*}[lindex $s 2] } }
    if {![llength $pts]} { error "GDS $path: no cell boundary $bl/$bd for $cell" }
    set um [dict get $gds um]
    return [lmap v [pts_bbox $pts] { expr {$v * $um} }]
}
# width and height of a cell from its GDS boundary (um)
proc gds_cell_width {path cell {layer {235 4}}} {
    lassign [gds_cell_box $path $cell $layer] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# --- the arrangements: the library's placement at the tap pitch ------------
# LEN (um) as a whole number of sites (T site width); an error otherwise
proc in_sites {len what} {
    set site [T site width]
    set n [expr {round($len / $site)}]
    if {$n < 1 || abs($n * $site - $len) > 0.0005} {
        error "$what: $len um is not a whole number of sites ($site um)"
    }
    return $n
}
# one row at the tap pitch, widths in sites (NS of NAME, TS of TAP, FS of
# FILL, PITCH the tap pitch centre to centre): the gap two taps leave is
# PITCH - TS sites (a tap's left edge every PITCH sites, as the block fixes
# them); it holds as many copies of NAME as fit, abutted, and FILL in the
# sites left.  Two gaps, the copies of the second mirrored in x.  Returns a
# dict: gap, n (copies per gap), k (fills per gap) and items, the row from
# left to right as {CELL FLIP}, FLIP 0 or h (mirrored in x).  NAME wider
# than the gap is an error: the library cannot place it at its pitch.
proc pitch_row {name ns tap ts fill fs pitch} {
    foreach v [list $ns $ts $fs $pitch] w [list $name $tap $fill "the tap pitch"] {
        if {![string is integer -strict $v] || $v < 1} { error "$w: $v is not a positive whole number of sites" }
    }
    set gap [expr {$pitch - $ts}]
    if {$gap < 1} { error "the tap pitch ($pitch sites) leaves no site between two $tap ($ts sites)" }
    if {$ns > $gap} {
        error "$name ($ns sites) does not fit between two $tap at the template's tap pitch ($pitch sites centre to centre, $gap sites between the taps): the library cannot place it"
    }
    set n [expr {$gap / $ns}]
    set rest [expr {$gap - $n * $ns}]
    if {$rest % $fs} { error "the $rest sites a gap leaves beside $n $name are not a whole number of $fill ($fs sites)" }
    set k [expr {$rest / $fs}]
    set items [list [list $tap 0]]
    foreach flip {0 h} {
        for {set i 0} {$i < $n} {incr i} { lappend items [list $name $flip] }
        for {set i 0} {$i < $k} {incr i} { lappend items [list $fill 0] }
        lappend items [list $tap 0]
    }
    return [dict create gap $gap n $n k $k items $items]
}
# a row as text: "tap_1 | pterf_1 | fill_1 x11 | tap_1 | pterf_1 (mirrored
# in x) | ...", a run of one cell the same way round written once with xN
proc row_text {items} {
    set out {}; set prev ""; set cnt 0
    foreach it [concat $items [list {}]] {
        if {$it eq $prev} { incr cnt; continue }
        if {$prev ne ""} {
            lassign $prev c flip
            set t [expr {$flip eq "h" ? "$c (mirrored in x)" : $c}]
            lappend out [expr {$cnt > 1 ? "$t x$cnt" : $t}]
        }
        set prev $it; set cnt 1
    }
    return [join $out " | "]
}
# the placements of ROWS (each a list of {CELL FLIP} from left to right, row
# r from y = r x H, the odd rows mirrored about x so that neighbouring rows
# share a rail), WIDTHS cell -> sites: a list of {CELL ORIENT X Y}, X Y the
# lower-left corner of the placed cell's boundary (um), ORIENT 0, h
# (mirrored in x), v (mirrored about x) or 180 (both)
proc rows_places {rows widths} {
    set site [T site width]; set H [T row height]
    set out {}
    set r 0
    foreach row $rows {
        set x 0
        foreach it $row {
            lassign $it c flip
            set o [expr {$r % 2 ? ($flip eq "h" ? "180" : "v") : ($flip eq "h" ? "h" : "0")}]
            lappend out [list $c $o [format %.3f [expr {$x * $site}]] [format %.3f [expr {$r * $H}]]]
            incr x [dict get $widths $c]
        }
        incr r
    }
    return $out
}
# the gate's arrangements of the cell NAME from build/C/C.gds of NAME, the
# tap and the fill, their boundaries read on LAYER: a dict
#   gds      cell -> GDS path
#   box      cell -> boundary box {x1 y1 x2 y2} (um)
#   layouts  {between PLACES array PLACES} (rows_places)
#   lines    what was built, for the report
proc pitch_arrangements {name {layer {235 4}}} {
    set tap [T tap cell]
    set fills {}
    foreach c [cells] { if {[cell_get $c kind] eq "fill"} { lappend fills $c } }
    if {[llength $fills] != 1} { error "the template's cell table has [llength $fills] cells of kind fill ($fills), not one" }
    set fill [lindex $fills 0]
    set H [T row height]
    set gds [dict create]; set box [dict create]; set sites [dict create]
    foreach c [lsort -unique [list $name $tap $fill]] {
        set g [file join [Troot] build $c $c.gds]
        dict set gds $c $g
        set b [gds_cell_box $g $c $layer]
        dict set box $c $b
        lassign $b x1 y1 x2 y2
        if {abs(($y2 - $y1) - $H) > 0.0005} { error "cell $c is [expr {$y2 - $y1}] um high, not the row height $H" }
        dict set sites $c [in_sites [expr {$x2 - $x1}] "$c width"]
    }
    set pitch [in_sites [T tap pitch] "the tap pitch"]
    set pr [pitch_row $name [dict get $sites $name] $tap [dict get $sites $tap] $fill [dict get $sites $fill] $pitch]
    set between [list [list $tap 0] [list $name 0] [list $tap 0]]
    set items [dict get $pr items]
    set nrows 3
    set rows [lrepeat $nrows $items]
    set w [tcl::mathop::+ {*}[lmap it $items { dict get $sites [lindex $it 0] }]]
    set site [T site width]
    set lines {}
    set sz [lmap c [list $tap $name $fill] { set n [dict get $sites $c]; string cat $n [expr {$n == 1 ? " site" : " sites"}] }]
    lassign $sz tsz nsz fsz
    lappend lines [format "between: %s (%s, %s, %s; a site %.3f um)" [row_text $between] $tsz $nsz $tsz $site]
    lappend lines [format "array: the tap pitch %.3f um (%d sites, centre to centre) leaves %d sites between two %s (%s): %d %s (%s) and %d %s (%s) per gap" \
        [T tap pitch] $pitch [dict get $pr gap] $tap $tsz [dict get $pr n] $name $nsz [dict get $pr k] $fill $fsz]
    lappend lines [format "array: %d rows of %s (%d sites, %.3f um), the middle row mirrored about x (VPWR shared at y = %.3f, VGND at y = %.3f)" \
        $nrows [row_text $items] $w [expr {$w * $site}] $H [expr {2 * $H}]]
    return [dict create gds $gds box $box lines $lines \
        layouts [list between [rows_places [list $between] $sites] array [rows_places $rows $sites]]]
}
# a placement's parent point for the child's origin (Magic's getcell with
# `child 0 0 parent X Y`): the boundary's lower-left corner at X Y after
# the orientation
proc magic_place {pl box} {
    lassign $pl c o x y
    lassign $box x1 y1 x2 y2
    set px [expr {$o in {h 180} ? $x + $x2 : $x - $x1}]
    set py [expr {$o in {v 180} ? $y + $y2 : $y - $y1}]
    return [list $c $o [format %.3f $px] [format %.3f $py]]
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
        set arr [pitch_arrangements $name]
        set gdss [lsort -unique [dict values [dict get $arr gds]]]
        set layouts {}
        dict for {an places} [dict get $arr layouts] {
            lappend layouts [list $an [lmap pl $places { magic_place $pl [dict get $arr box [lindex $pl 0]] }]]
        }
        lappend lines {*}[dict get $arr lines]
    }
    set log [file join $out drc.log]
    set txt [run_magic $log [file join [Troot] flow magic drc.tcl] work $work gds $gdss layouts $layouts]
    if {[regexp -line {^DRC-ERROR: .*$} $txt m]} { error "$m (see $log)" }
    if {![regexp -line {^DRC-DONE$} $txt]} { error "Magic did not finish (no DRC-DONE in $log)" }

    # parse each section
    set total 0
    set rep "# Magic DRC, style drc(full), boxes of `drc listall why` per rule\n# $name, limit [T limit drc_errors]\n"
    foreach l $lines { append rep "# $l\n" }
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
