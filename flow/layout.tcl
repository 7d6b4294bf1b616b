#!/usr/bin/env tclsh
# Layout step and gate: tclsh flow/layout.tcl CELL
#
# Runs Magic on cells/CELL/CELL.tcl through flow/magic/layout.tcl (the draw
# script contract is written at the top of that file), which writes into the
# stage folder build/CELL/stage_layout (stage_dir, flow/common.tcl), then
# reads back what Magic wrote and checks it:
#   - CELL.mag, .gds, .lef exist and are not empty;
#   - the GDS (read by the GDS reader below) has the cell's boundary
#     (235/4) equal to 0 0 W H, W a multiple of the site width, H the row
#     height, and areaid.standardc (81/4) covering the whole boundary;
#   - nsdm (93/44) and psdm (94/20): none in a fill cell; in every other
#     cell their boundary lies at the template's implant_y across the cell
#     (proc implant_misses): for a cell with devices nsdm's top edge and
#     psdm's bottom edge at implant_y, a tap the other way round (n-tap in
#     the nwell, p-tap below), each covering implant_y from
#     [T well implant_inset] to W - implant_inset; every implant stays
#     implant_inset inside every edge of the cell (rows abut side by side
#     and mirror about the rails);
#   - nwell (64/20) from nwell_y to H + overhang and [T well side] past each
#     side;
#   - the saved .mag keeps MASKHINTS_STDCELL equal to FIXED_BBOX, and its
#     MASKHINTS_NSDM / MASKHINTS_PSDM rectangles pass the implant check
#     above (none in a fill cell);
#   - each port of the template row is a port of the .mag with the index of
#     its place in the row; signal pins are li1 labels centred on a track
#     crossing, VPWR/VGND on metal1, VPB on nwell, VNB on pwell;
#   - the LEF has the macro, SITE, SIZE W BY H, and each signal pin has an
#     li1 RECT over its label's centre.
# Prints what it measured and GATE layout: PASS|FAIL.  On a PASS it moves
# the three files into build/CELL (stage_commit, the GDS last: the file the
# Makefile's rule names); on a FAIL or an error they stay in the stage
# folder and build/CELL keeps the previous run's, if any.
#
# The procs gds_read and mag_read are also used by other steps (sourced with
# JOULATCH_LIB set, which skips the main part).

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ---- GDS reader -------------------------------------------------------------
# A GDS real: sign, excess-64 base-16 exponent, 56-bit mantissa.
proc gds_real {bytes} {
    binary scan $bytes cu* b
    if {[llength $b] != 8} { error "GDS real: [llength $b] bytes" }
    set sign [expr {[lindex $b 0] & 0x80 ? -1.0 : 1.0}]
    set exp  [expr {([lindex $b 0] & 0x7f) - 64}]
    set m 0
    foreach x [lrange $b 1 end] { set m [expr {$m * 256 + $x}] }
    return [expr {$sign * $m / pow(2.0, 56) * pow(16.0, $exp)}]
}

# gds_read PATH -> dict: um (microns per database unit) and structs:
#   NAME -> {shapes {{layer dt {x y x y ...}} ...}
#            texts  {{layer dt x y string} ...}
#            srefs  {{sname x y reflect angle} ...}}
# Anything it cannot read (a truncated or unknown record, PATH, AREF,
# magnified references, no ENDLIB) is an error, never a skip.  Records with
# no geometry (dates, names of the library, fonts, properties) are read and
# dropped.
proc gds_read {path} {
    if {![file exists $path]} { error "missing GDS: $path" }
    set f [open $path rb]; set data [read $f]; close $f
    set n [string length $data]
    if {$n < 4} { error "GDS $path: empty or truncated ($n bytes)" }
    set names {0 HEADER 1 BGNLIB 2 LIBNAME 3 UNITS 4 ENDLIB 5 BGNSTR 6 STRNAME
        7 ENDSTR 8 BOUNDARY 9 PATH 10 SREF 11 AREF 12 TEXT 13 LAYER 14 DATATYPE
        15 WIDTH 16 XY 17 ENDEL 18 SNAME 19 COLROW 21 NODE 22 TEXTTYPE
        23 PRESENTATION 25 STRING 26 STRANS 27 MAG 28 ANGLE 31 REFLIBS 32 FONTS
        33 PATHTYPE 34 GENERATIONS 35 ATTRTABLE 38 ELFLAGS 43 PROPATTR
        44 PROPVALUE 45 BOX 46 BOXTYPE 47 PLEX 48 BGNEXTN 49 ENDEXTN}
    set pos 0; set structs [dict create]; set cur ""; set el ""; set e {}
    array set acc {}
    set um ""; set ended 0
    while {$pos < $n} {
        if {$ended} {
            # padding after ENDLIB must be zeros
            if {[string trim [string range $data $pos end] "\0"] ne ""} { error "GDS $path: data after ENDLIB" }
            break
        }
        if {$pos + 4 > $n} { error "GDS $path: truncated record header at byte $pos" }
        binary scan $data @${pos}Sucucu len rt dt
        if {$len < 4 || $pos + $len > $n} { error "GDS $path: bad record length $len at byte $pos" }
        if {![dict exists $names $rt]} { error "GDS $path: unknown record type $rt at byte $pos" }
        set rec [dict get $names $rt]
        set body [string range $data [expr {$pos + 4}] [expr {$pos + $len - 1}]]
        incr pos $len
        switch -- $rec {
            UNITS {
                if {[string length $body] != 16} { error "GDS $path: bad UNITS" }
                set um [expr {[gds_real [string range $body 8 15]] * 1e6}]
            }
            ENDLIB { set ended 1 }
            BGNSTR { set cur "" }
            STRNAME {
                set cur [string trimright $body "\0"]
                if {[dict exists $structs $cur]} { error "GDS $path: structure $cur defined twice" }
                dict set structs $cur 1
                foreach k {shapes texts srefs} { set acc($cur,$k) {} }
            }
            ENDSTR { set cur "" }
            BOUNDARY - BOX - TEXT - SREF {
                if {$cur eq ""} { error "GDS $path: element outside a structure at byte $pos" }
                set el $rec
                set e [dict create layer -1 dt -1 reflect 0 angle 0.0 xy {} string "" sname ""]
            }
            PATH - AREF - NODE { error "GDS $path: $rec elements are not read by this reader" }
            LAYER    { binary scan $body S v; dict set e layer $v }
            DATATYPE - TEXTTYPE - BOXTYPE { binary scan $body S v; dict set e dt $v }
            XY       { binary scan $body I* v; dict set e xy $v }
            SNAME    { dict set e sname [string trimright $body "\0"] }
            STRING   { dict set e string [string trimright $body "\0"] }
            STRANS   {
                binary scan $body Su bits
                if {$bits & 0x0006} { error "GDS $path: absolute MAG/ANGLE in STRANS" }
                dict set e reflect [expr {($bits & 0x8000) ? 1 : 0}]
            }
            MAG {
                set m [gds_real $body]
                if {abs($m - 1.0) > 1e-9} { error "GDS $path: MAG $m is not read by this reader" }
            }
            ANGLE { dict set e angle [gds_real $body] }
            ENDEL {
                if {$el eq ""} { error "GDS $path: ENDEL without element" }
                set xy [dict get $e xy]
                switch -- $el {
                    BOUNDARY - BOX {
                        if {[llength $xy] < 8 || [llength $xy] % 2} { error "GDS $path: $el with [llength $xy] coordinates" }
                        lappend acc($cur,shapes) [list [dict get $e layer] [dict get $e dt] $xy]
                    }
                    TEXT {
                        if {[llength $xy] != 2} { error "GDS $path: TEXT without one point" }
                        lappend acc($cur,texts) [list [dict get $e layer] [dict get $e dt] {*}$xy [dict get $e string]]
                    }
                    SREF {
                        if {[llength $xy] != 2} { error "GDS $path: SREF without one point" }
                        lappend acc($cur,srefs) [list [dict get $e sname] {*}$xy [dict get $e reflect] [dict get $e angle]]
                    }
                }
                set el ""
            }
            default {}
        }
    }
    if {!$ended} { error "GDS $path: no ENDLIB (truncated)" }
    if {$um eq ""} { error "GDS $path: no UNITS record" }
    set out [dict create]
    foreach name [dict keys $structs] {
        dict set out $name [dict create shapes $acc($name,shapes) texts $acc($name,texts) srefs $acc($name,srefs)]
    }
    return [dict create um $um structs $out]
}

# transform a point list by an SREF: reflect about x, rotate, translate
proc gds_xform {xy ref ang dx dy} {
    set a [expr {round($ang) % 360}]
    if {$a % 90} { error "GDS: reference angle $ang is not a multiple of 90" }
    set out {}
    foreach {x y} $xy {
        if {$ref} { set y [expr {-$y}] }
        switch -- $a {
            0   { set u $x;            set v $y }
            90  { set u [expr {-$y}];  set v $x }
            180 { set u [expr {-$x}];  set v [expr {-$y}] }
            270 { set u $y;            set v [expr {-$x}] }
        }
        lappend out [expr {$u + $dx}] [expr {$v + $dy}]
    }
    return $out
}

# gds_flat GDS TOP -> {shapes texts}, all in database units, with every
# reference below TOP applied
proc gds_flat {gds top {depth 0}} {
    set structs [dict get $gds structs]
    if {![dict exists $structs $top]} { error "GDS: no structure '$top' (has: [dict keys $structs])" }
    if {$depth > 50} { error "GDS: references nest deeper than 50" }
    set s [dict get $structs $top]
    set shapes [dict get $s shapes]; set texts [dict get $s texts]
    foreach r [dict get $s srefs] {
        lassign $r sname x y ref ang
        lassign [gds_flat $gds $sname [expr {$depth + 1}]] sh tx
        foreach p $sh { lappend shapes [list [lindex $p 0] [lindex $p 1] [gds_xform [lindex $p 2] $ref $ang $x $y]] }
        foreach t $tx {
            lassign $t l d tx0 ty0 str
            lassign [gds_xform [list $tx0 $ty0] $ref $ang $x $y] u v
            lappend texts [list $l $d $u $v $str]
        }
    }
    return [list $shapes $texts]
}

# bounding box {x1 y1 x2 y2} of a point list
proc pts_bbox {xy} {
    set xs {}; set ys {}
    foreach {x y} $xy { lappend xs $x; lappend ys $y }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}
# is a closed point list an axis-aligned rectangle?
proc pts_is_rect {xy} {
    lassign [pts_bbox $xy] x1 y1 x2 y2
    set pts {}
    foreach {x y} $xy { lappend pts "$x,$y" }
    set pts [lsort -unique $pts]
    return [expr {[llength $pts] == 4 && [lsort $pts] eq [lsort [list $x1,$y1 $x1,$y2 $x2,$y1 $x2,$y2]]}]
}
# rects_cover (area of a union of rectangles in a window): flow/common.tcl

# ---- .mag reader (labels, ports, properties) ----------------------------------
# mag_read PATH -> dict: scale (um per .mag unit), labels {{layer x1 y1 x2 y2
# text port_index_or_empty} ...}, props {KEY value ...}
proc mag_read {path} {
    set txt [slurp $path]
    if {![string match "magic*" $txt]} { error ".mag $path does not start with 'magic'" }
    set scale 0.01
    if {[regexp -line {^magscale (\d+) (\d+)} $txt -> a b]} { set scale [expr {0.01 * $a / double($b)}] }
    set labels {}; set props [dict create]; set sect ""
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line -> sect]} { continue }
        if {$sect eq "labels"} {
            if {[regexp {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) (.*)$} $line -> l x1 y1 x2 y2 rest]} {
                lappend labels [list $l [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}] [lindex $rest end] ""]
            } elseif {[regexp {^port (\d+) } $line -> idx]} {
                if {![llength $labels]} { error ".mag $path: port line before any label" }
                lset labels end 6 $idx
            } elseif {[string trim $line] ne ""} {
                error ".mag $path: label line not parsed: $line"
            }
        } elseif {$sect eq "properties"} {
            if {[regexp {^string (\S+) ?(.*)$} $line -> k v]} { dict set props $k $v }
        }
    }
    return [dict create scale $scale labels $labels props $props]
}

# ---- the gate -------------------------------------------------------------------
# the gate's tolerance on a measured length (um): float noise, a tenth of
# Magic's 0.005 um grid
proc tol {} { return 0.0005 }
proc near {a b} { return [expr {abs($a - $b) < [tol]}] }
# The misses of one implant layer LNAME (nsdm|psdm) of a cell of KIND, from
# RECTS, its shapes as rectangles {x1 y1 x2 y2} (um).  The layer lies below
# implant_y IY (nsdm of a cell with devices, psdm of a tap) or above it (the
# other one).  Its edge facing IY must lie at IY: the bounding box's top
# (below) or bottom (above) within [tol] of IY, and the rectangles must
# cover the whole of a strip [tol] thick that lies [tol] from IY on the
# layer's side, from INSET to W - INSET (so the edge runs at IY across the
# cell between the insets).  Every shape stays INSET inside every edge of
# the W x H cell.  Returns the FAIL lines (none when it passes); when
# MEASVAR is given, sets it in the caller to a line of what was measured.
# A rectangle that is not four numbers with x1 < x2 and y1 < y2 is an
# error.  Tested in tests/t_reduce.tcl on rectangles written in the test.
proc implant_misses {lname kind rects iy inset W H {measVar ""}} {
    if {$measVar ne ""} { upvar 1 $measVar meas }
    set meas "$lname: no shapes"
    if {$lname ni {nsdm psdm}} { error "implant_misses: layer '$lname' is neither nsdm nor psdm" }
    foreach v [list $iy $inset $W $H] {
        if {![string is double -strict $v]} { error "implant_misses: '$v' is not a number" }
    }
    if {![llength $rects]} { return [list "FAIL: $lname: no shapes"] }
    foreach r $rects {
        if {[llength $r] != 4} { error "implant_misses: $lname rectangle '$r' is not 4 numbers" }
        foreach v $r { if {![string is double -strict $v]} { error "implant_misses: $lname rectangle '$r' is not 4 numbers" } }
        lassign $r a b c d
        if {!($a < $c && $b < $d)} { error "implant_misses: $lname rectangle '$r' is empty or reversed" }
    }
    lassign [pts_bbox [concat {*}$rects]] x1 y1 x2 y2
    set t [tol]
    set below [expr {($lname eq "nsdm") != ($kind eq "tap")}]
    set out {}
    if {$below} {
        set which top; set edge $y2
        set sy1 [expr {$iy - 2 * $t}]; set sy2 [expr {$iy - $t}]
    } else {
        set which bottom; set edge $y1
        set sy1 [expr {$iy + $t}]; set sy2 [expr {$iy + 2 * $t}]
    }
    set sx1 $inset; set sx2 [expr {$W - $inset}]
    set want [expr {$sx2 - $sx1}]
    set got [expr {$want > 0 ? [rects_cover $rects $sx1 $sy1 $sx2 $sy2] / $t : 0.0}]
    set meas [format "%s: %d shapes, x %.4f..%.4f, y %.4f..%.4f; %s edge at y %.4f (implant_y %s); covers %.4f of the %.4f um along implant_y between the insets (%s um)" \
        $lname [llength $rects] $x1 $x2 $y1 $y2 $which $edge $iy $got $want $inset]
    if {![near $edge $iy]} {
        lappend out [format "FAIL: %s %s edge at y %.4f, not at implant_y %s" $lname $which $edge $iy]
    }
    if {$want <= 0 || $want - $got > $t} {
        lappend out [format "FAIL: %s covers %.4f of the %.4f um along implant_y between the insets" $lname $got $want]
    }
    if {$x1 < $inset - $t || $x2 > $W - $inset + $t} {
        lappend out "FAIL: $lname closer than the implant inset $inset um to a side"
    }
    if {$y1 < $inset - $t || $y2 > $H - $inset + $t} {
        lappend out "FAIL: $lname closer than the implant inset $inset um to the top or bottom edge"
    }
    return $out
}
proc on_grid {v off pitch} {
    set k [expr {($v - $off) / $pitch}]
    return [expr {abs($k - round($k)) * $pitch < [tol]}]
}

proc layout_main {cell} {
    set lines {}
    set ok 1
    if {![dict exists $::joulatch::table cell $cell]} { error "no template row 'cell $cell'" }
    set draw [file join [Troot] cells $cell $cell.tcl]
    if {![file exists $draw]} { error "missing draw script $draw" }
    # Magic writes into the stage folder, where the checks below read; the
    # main part moves the files into build/CELL when the gate passes
    set out [stage_dir $cell layout]
    set log [file join [bdir $cell] layout.log]
    set txt [run_magic $log [file join [Troot] flow magic layout.tcl] cell $cell out $out]
    if {[regexp -line {^LAYOUT-ERROR: .*$} $txt m]} { error "$m (see $log)" }
    if {![regexp -line {^LAYOUT-DONE } $txt]} { error "Magic did not finish the layout (no LAYOUT-DONE in $log)" }
    foreach ext {mag gds lef} {
        set p [file join $out $cell.$ext]
        if {![file exists $p] || [file size $p] == 0} { error "missing or empty output $p" }
    }
    set row [T cell $cell]
    set kind [dict get $row kind]
    set H [T row height]; set sw [T site width]

    # -- GDS --
    set gds [gds_read [file join $out $cell.gds]]
    set um [dict get $gds um]
    lassign [gds_flat $gds $cell] shapes texts
    set by [dict create]
    foreach s $shapes {
        lassign $s l d xy
        set pts {}
        foreach v $xy { lappend pts [expr {$v * $um}] }
        dict lappend by $l/$d $pts
    }
    # boundary 235/4
    if {![dict exists $by 235/4]} { error "GDS has no cell boundary (235/4)" }
    lassign [pts_bbox [concat {*}[dict get $by 235/4]]] bx1 by1 bx2 by2
    set W [expr {$bx2 - $bx1}]
    lappend lines [format "boundary (235/4): %.3f %.3f %.3f %.3f  width %.3f um, height %.3f um" $bx1 $by1 $bx2 $by2 $W [expr {$by2 - $by1}]]
    if {!([near $bx1 0] && [near $by1 0])} { lappend lines "FAIL: boundary does not start at 0,0"; set ok 0 }
    if {![near [expr {$by2 - $by1}] $H]} { lappend lines "FAIL: height is not the row height $H"; set ok 0 }
    set ns [expr {$W / $sw}]
    if {abs($ns - round($ns)) * $sw > [tol] || round($ns) < 1} {
        lappend lines [format "FAIL: width %.3f is not a multiple of the site width %s" $W $sw]; set ok 0
    } else { lappend lines "sites: [expr {round($ns)}] x $sw um" }
    # areaid.standardc 81/4 over the whole boundary
    set rects {}
    if {[dict exists $by 81/4]} {
        foreach p [dict get $by 81/4] {
            if {![pts_is_rect $p]} { error "81/4 polygon is not a rectangle (not read by this check): $p" }
            lappend rects [pts_bbox $p]
        }
    }
    set cov [rects_cover $rects $bx1 $by1 $bx2 $by2]
    set full [expr {($bx2 - $bx1) * ($by2 - $by1)}]
    lappend lines [format "areaid.standardc (81/4): %d shapes, covering %.4f of %.4f um2 of the boundary" [llength $rects] $cov $full]
    if {![llength $rects] || abs($cov - $full) > 1e-6} { lappend lines "FAIL: 81/4 does not cover the whole cell boundary"; set ok 0 }

    # implants: a fill cell has none; every other kind has both, their
    # boundary at implant_y (implant_misses)
    set iy [T well implant_y]
    set inset [T well implant_inset]
    set implants [expr {$kind ne "fill"}]
    foreach {lname ld} {nsdm 93/44 psdm 94/20} {
        if {![dict exists $by $ld]} {
            if {!$implants} { lappend lines "$lname ($ld): none (a $kind cell has none)"; continue }
            lappend lines "FAIL: $lname ($ld): none in a $kind cell"; set ok 0; continue
        }
        if {!$implants} { lappend lines "FAIL: $lname ($ld): [llength [dict get $by $ld]] shapes in a $kind cell, which has none"; set ok 0; continue }
        set rects {}
        foreach p [dict get $by $ld] {
            if {![pts_is_rect $p]} { error "$lname ($ld) polygon is not a rectangle (not read by this check): $p" }
            lappend rects [pts_bbox $p]
        }
        set m [implant_misses $lname $kind $rects $iy $inset $W $H meas]
        lappend lines "GDS $meas"
        foreach f $m { lappend lines $f; set ok 0 }
    }
    # nwell
    if {![dict exists $by 64/20]} { lappend lines "FAIL: no nwell (64/20)"; set ok 0 } else {
        lassign [pts_bbox [concat {*}[dict get $by 64/20]]] x1 y1 x2 y2
        set want [list [expr {-[T well side]}] [T well nwell_y] [expr {$W + [T well side]}] [expr {$H + [T well overhang]}]]
        lappend lines [format "nwell (64/20): x %.3f..%.3f, y %.3f..%.3f (template: x %.3f..%.3f, y %.3f..%.3f)" $x1 $x2 $y1 $y2 \
            [lindex $want 0] [lindex $want 2] [lindex $want 1] [lindex $want 3]]
        foreach got [list $x1 $y1 $x2 $y2] w $want what {left bottom right top} {
            if {![near $got $w]} { lappend lines "FAIL: nwell $what edge at $got, not $w"; set ok 0 }
        }
    }

    # -- .mag: MASKHINTS, ports, labels --
    set mag [mag_read [file join $out $cell.mag]]
    set props [dict get $mag props]
    foreach k {FIXED_BBOX MASKHINTS_STDCELL} {
        if {![dict exists $props $k] || [llength [dict get $props $k]] != 4} {
            lappend lines "FAIL: saved .mag has no 4-number $k"; set ok 0
        }
    }
    if {$ok && [dict get $props FIXED_BBOX] ne [dict get $props MASKHINTS_STDCELL]} {
        lappend lines "FAIL: saved MASKHINTS_STDCELL differs from FIXED_BBOX"; set ok 0
    }
    # the saved implant rectangles: what Magic writes into the GDS when it
    # loads this .mag again (as the block's `def read` does), checked as
    # the GDS's are
    set sc [dict get $mag scale]
    foreach {lname key} {nsdm MASKHINTS_NSDM psdm MASKHINTS_PSDM} {
        set v [expr {[dict exists $props $key] ? [dict get $props $key] : ""}]
        if {!$implants} {
            if {$v ne ""} { lappend lines "FAIL: saved .mag has $key '$v' in a $kind cell"; set ok 0 } \
            else { lappend lines "saved .mag $key: none" }
            continue
        }
        set good [expr {[llength $v] > 0 && [llength $v] % 4 == 0}]
        foreach x $v { if {![string is integer -strict $x]} { set good 0 } }
        if {!$good} { lappend lines "FAIL: saved .mag has no rectangles in $key ('$v')"; set ok 0; continue }
        set rects {}
        foreach {a b c d} $v { lappend rects [lmap x [list $a $b $c $d] {expr {$x * $sc}}] }
        set m [implant_misses $lname $kind $rects $iy $inset $W $H meas]
        lappend lines "saved .mag $key $meas"
        foreach f $m { lappend lines $f; set ok 0 }
    }
    set ports [dict get $row ports]
    set supplies [T supply nets]
    set want_layer {VPWR metal1 VGND metal1 VPB nwell VNB pwell}
    set pins [dict create]
    set i 0
    foreach p $ports {
        incr i
        set found {}
        foreach lb [dict get $mag labels] {
            if {[lindex $lb 5] eq $p} { lappend found $lb }
        }
        if {[llength $found] != 1} { lappend lines "FAIL: port $p has [llength $found] labels (one expected)"; set ok 0; continue }
        lassign [lindex $found 0] l x1 y1 x2 y2 t idx
        set cx [expr {($x1 + $x2) / 2.0}]; set cy [expr {($y1 + $y2) / 2.0}]
        if {$idx ne $i} { lappend lines "FAIL: port $p has index '$idx', expected $i"; set ok 0 }
        if {$p in $supplies} {
            set wl [dict get $want_layer $p]
            if {$l ne $wl} { lappend lines "FAIL: port $p labelled on $l, not $wl"; set ok 0 }
            lappend lines [format "port %d %s on %s at %.3f,%.3f" $i $p $l $cx $cy]
        } else {
            set trk [expr {[on_grid $cx [T tracks x offset] [T tracks x pitch]] && [on_grid $cy [T tracks y offset] [T tracks y pitch]]}]
            lappend lines [format "port %d %s on %s at %.3f,%.3f (track crossing: %s)" $i $p $l $cx $cy [expr {$trk ? "yes" : "NO"}]]
            if {$l ne "locali"} { lappend lines "FAIL: signal pin $p is not on li1"; set ok 0 }
            if {!$trk} { lappend lines "FAIL: signal pin $p is not centred on a track crossing"; set ok 0 }
            if {$cx < 0 || $cx > $W || $cy < 0 || $cy > $H} { lappend lines "FAIL: pin $p outside the cell"; set ok 0 }
            dict set pins $p [list $cx $cy]
        }
    }

    # -- LEF --
    set lef [slurp [file join $out $cell.lef]]
    if {![regexp -line "^MACRO $cell\\s*$" $lef]} { lappend lines "FAIL: LEF has no MACRO $cell"; set ok 0 }
    if {![regexp -line "^\\s*SITE [T site name] ;" $lef]} { lappend lines "FAIL: LEF has no SITE [T site name]"; set ok 0 }
    if {![regexp -line {^\s*SIZE (\S+) BY (\S+) ;} $lef -> lw lh] || ![near $lw $W] || ![near $lh $H]} {
        lappend lines "FAIL: LEF SIZE is not $W BY $H"; set ok 0
    } else { lappend lines "LEF: SIZE $lw BY $lh, SITE [T site name]" }
    dict for {p c} $pins {
        lassign $c cx cy
        if {![regexp "PIN $p\\n(.*?)END $p\\n" $lef -> pbody]} { lappend lines "FAIL: LEF has no PIN $p"; set ok 0; continue }
        set hit 0
        foreach blk [regexp -all -inline {LAYER li1 ;[^L]*} $pbody] {
            foreach {- a b c d} [regexp -all -inline {RECT (\S+) (\S+) (\S+) (\S+) ;} $blk] {
                if {$cx >= $a && $cx <= $c && $cy >= $b && $cy <= $d} { set hit 1 }
            }
        }
        if {!$hit} { lappend lines "FAIL: LEF pin $p has no li1 RECT over its label"; set ok 0 }
    }
    return [list $ok $lines $out]
}

if {![info exists ::env(JOULATCH_LIB)] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] != 1} { puts "usage: tclsh flow/layout.tcl CELL"; exit 2 }
    gate layout {
        set cell [lindex $argv 0]
        lassign [layout_main $cell] ok lines stage
        if {$ok} {
            stage_commit $stage [list $cell.mag $cell.lef $cell.gds]
            lappend lines "moved $cell.mag, $cell.lef, $cell.gds into build/$cell"
        } else {
            lappend lines "outputs left in $stage, not moved into build/$cell"
        }
        gate_end layout $ok $lines
    }
}
