# Magic-side layout wrapper: draws one cell from its draw script and writes
# its .mag, GDS and LEF.  Run by flow/layout.tcl (tclsh) through run_magic;
# never run on a cell loaded from $PDK_ROOT.
#
# Environment: JOULATCH_ROOT (tree), JOULATCH_CELL (cell name),
#              JOULATCH_OUT (the caller's stage folder build/C/stage_layout).
#
# ---- The contract for a draw script cells/C/C.tcl ----------------------------
# * It is sourced at global level inside Magic, after tech/template.tcl is
#   sourced (so [T ...], [Tcorner ...], [Troot] work) and after `load C` of a
#   new, empty cell, with the working folder JOULATCH_OUT.  `snap internal` and
#   `units microns` are set: `box x1 y1 x2 y2` takes microns.  The variable
#   `cell` holds the cell name.
# * It paints the cell with the origin at the bottom-left corner of the cell
#   boundary (0,0); the width is a multiple of [T site width], the height is
#   [T row height].  It paints rails (met1 of [T rail width] centred on y=0,
#   VGND, and on y=height, VPWR, with li1 strips of [T rail li1width] under
#   them), nwell (from [T well nwell_y] to height + [T well overhang], and
#   [T well side] past each side), devices, li1/met1 wiring and labels.
# * Labels: exactly one label per port of [T cell C ports]: signal pins on
#   li1 ("locali") centred on a track crossing (x = [T tracks x offset] +
#   k*[T tracks x pitch], y = [T tracks y offset] + j*[T tracks y pitch]);
#   VPWR and VGND on metal1 (the rails); VPB on nwell; VNB on pwell (a small
#   pwell box painted where the label sits).  A port label the script has
#   not made a port itself must not overlap another label (Magic's `port
#   make` takes the one label under the box); a script may make its port
#   labels ports itself (`port make`), and this wrapper then sets their
#   index, class and use by name.  Other (internal) labels may be present;
#   they do not become ports.
# * It sets the Tcl variable `cell_width` (um).
# * It does not save, write GDS/LEF, or set FIXED_BBOX / MASKHINTS / port
#   attributes: this wrapper does that after the script returns.
#
# After the script this wrapper: sets FIXED_BBOX and MASKHINTS_STDCELL (the
# cell boundary, which makes areaid.standardc 81/4 in the GDS); makes the
# port labels ports (those that are not yet) and gives them indices in the order of [T cell C ports], class and
# use (VPWR power, VGND ground, VPB power, VNB ground; data/clock inputs,
# out output); sets LEFclass / LEFsite / LEFsymmetry; saves C.mag; writes
# C.gds and C.lef (`lef write`), all in JOULATCH_OUT; and, because Magic
# 8.3.629 saves MASKHINTS_STDCELL empty, writes the boundary into that line
# of the saved .mag so a reload keeps 81/4.  Every step that fails stops
# Magic with a message starting "LAYOUT-ERROR"; the caller then fails.
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] session.tcl]
session LAYOUT {root ROOT cell CELL out OUT}
interp alias {} layout_die {} session_die

source [file join $root tech template.tcl]

set draw [file join $root cells $cell $cell.tcl]
if {![file exists $draw]} { layout_die "no draw script $draw" }
if {![dict exists $::joulatch::table cell $cell]} { layout_die "no template row 'cell $cell'" }

cd $out
foreach ext {mag gds lef} { file delete -force $cell.$ext }

units microns
snap internal
# a cell of this name on Magic's search path (the kit's folders) would be
# loaded instead of a new one: refuse that
foreach d [concat . [path search]] {
    set d [subst -nocommands -nobackslashes $d]
    if {[file exists [file join $d $cell.mag]]} { layout_die "a cell $cell exists on Magic's path: $d" }
}
load $cell
select clear

set cell_width ""
if {[catch {uplevel #0 [list source $draw]} msg]} {
    layout_die "draw script $draw: $msg"
}
if {![string is double -strict $cell_width] || $cell_width <= 0} {
    layout_die "draw script did not set cell_width (got '$cell_width')"
}
set W $cell_width
set H [T row height]
set nsite [expr {$W / [T site width]}]
if {abs($nsite - round($nsite)) > 1e-6} {
    layout_die "cell_width $W is not a multiple of the site width [T site width]"
}

# ---- boundary and areaid.standardc -------------------------------------------
load $cell
set bb "0um 0um ${W}um ${H}um"
property FIXED_BBOX $bb
property MASKHINTS_STDCELL $bb

# ---- ports ------------------------------------------------------------------------
set row [T cell $cell]
set ports [dict get $row ports]
set inputs {}
foreach k {clock data} { if {[dict exists $row $k]} { lappend inputs [dict get $row $k] } }
set outputs {}
if {[dict exists $row out]} { lappend outputs [dict get $row out] }
set i 0
foreach p $ports {
    incr i
    select clear
    # a label the draw script made a port already is found by name;
    # otherwise the label is found and made a port here
    if {[catch {port $p index} cur]} { set cur "" }
    if {$cur eq ""} {
        if {[catch {findlabel $p} msg]} { layout_die "port $p: no label ($msg)" }
        # findlabel leaves the box on the label
        if {[catch {port make $i} msg]} { layout_die "port $p: port make: $msg" }
    }
    if {[catch {port $p index $i} msg]} { layout_die "port $p: port index $i: $msg" }
    switch -- $p {
        VPWR { set cls bidirectional; set use power }
        VGND { set cls bidirectional; set use ground }
        VPB  { set cls bidirectional; set use power }
        VNB  { set cls bidirectional; set use ground }
        default {
            set use signal
            if {$p in $outputs} { set cls output } elseif {$p in $inputs} { set cls input } else { set cls bidirectional }
        }
    }
    if {[catch {port $p class $cls; port $p use $use} msg]} { layout_die "port $p: class/use: $msg" }
    set got [port $p index]
    if {$got ne $i} { layout_die "port $p: index '$got', not $i (two labels under the box when it was made?)" }
    puts "LAYOUT-PORT $p index $i class $cls use $use"
}
select clear

# ---- LEF properties -----------------------------------------------------------
switch -- [dict get $row kind] {
    tap     { set lefclass "CORE WELLTAP" }
    fill    { set lefclass "CORE SPACER" }
    default { set lefclass "CORE" }
}
property LEFclass $lefclass
property LEFsite [T site name]
property LEFsymmetry "X Y"

# ---- outputs ----------------------------------------------------------------------
if {[catch {save $cell} msg]} { layout_die "save: $msg" }
if {[catch {gds write $cell} msg]} { layout_die "gds write: $msg" }
if {[catch {lef write $cell} msg]} { layout_die "lef write: $msg" }

# repair the MASKHINTS_STDCELL line of the saved .mag (saved empty by Magic
# 8.3.629): the same numbers as the saved FIXED_BBOX line
set f [open $cell.mag]; set txt [read $f]; close $f
if {![regexp -line {^string FIXED_BBOX (-?\d+ -?\d+ -?\d+ -?\d+)\s*$} $txt -> fb]} {
    layout_die "saved $cell.mag has no FIXED_BBOX line"
}
if {[regexp -line {^string MASKHINTS_STDCELL.*$} $txt line]} {
    set txt [string map [list $line "string MASKHINTS_STDCELL $fb"] $txt]
} else {
    regsub -line {^string FIXED_BBOX .*$} $txt "&\nstring MASKHINTS_STDCELL $fb" txt
}
set f [open $cell.mag w]; puts -nonewline $f $txt; close $f

puts "LAYOUT-DONE $cell width $W height $H sites [expr {round($nsite)}]"
flush stdout
quit -noprompt
