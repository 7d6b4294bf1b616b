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
#   attributes: this wrapper does that after the script returns.  It paints
#   no implant (Magic makes nsdm/psdm from the diffusion); the diffusion's
#   own implant (diffusion grown by 0.125 um) stays [T well implant_inset]
#   inside every cell edge and on its side of [T well implant_y].
#
# After the script this wrapper: sets FIXED_BBOX and MASKHINTS_STDCELL (the
# cell boundary, which makes areaid.standardc 81/4 in the GDS); sets the
# implant rectangles from the template row's kind (below, "implants"):
# MASKHINTS_NSDM and MASKHINTS_PSDM, which Magic's GDS output (the kit's
# sky130A tech, `mask-hints NSDM` / `mask-hints PSDM`) ORs into nsdm 93/44
# and psdm 94/20, so that the implant boundary of the cell lies at
# [T well implant_y] from [T well implant_inset] to W - implant_inset; makes the
# port labels ports (those that are not yet) and gives them indices in the order of [T cell C ports], class and
# use (VPWR power, VGND ground, VPB power, VNB ground; data/clock inputs,
# out output); sets LEFclass / LEFsite / LEFsymmetry; saves C.mag; writes
# C.gds and C.lef (`lef write`), all in JOULATCH_OUT; and, because Magic
# 8.3.629 saves MASKHINTS_* lines empty, writes the boundary into the
# MASKHINTS_STDCELL line and the implant rectangles into the MASKHINTS_NSDM
# and MASKHINTS_PSDM lines of the saved .mag (in the .mag's own units), so a
# reload (the block's `def read` over the cells' .mag) keeps 81/4 and the
# implants.  Every step that fails stops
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

# ---- implants ---------------------------------------------------------------------
# kind fill: no diffusion, no implant.  kind tap: psdm from the inset up to
# implant_y (p-tap), nsdm from implant_y up to H - inset (n-tap, in the
# nwell).  Every other kind (devices): nsdm below implant_y, psdm above it.
# Each rectangle spans x from the inset to W - inset.
set kind [dict get [T cell $cell] kind]
set in [T well implant_inset]
set iy [T well implant_y]
set lo [list $in $in [expr {$W - $in}] $iy]
set hi [list $in $iy [expr {$W - $in}] [expr {$H - $in}]]
switch -- $kind {
    fill    { set hints {} }
    tap     { set hints [list NSDM $hi PSDM $lo] }
    default { set hints [list NSDM $lo PSDM $hi] }
}
dict for {layer r} $hints {
    lassign $r x1 y1 x2 y2
    if {!($x2 > $x1 && $y2 > $y1)} { layout_die "implant $layer rectangle $r is empty (width $W, inset $in, implant_y $iy)" }
    property MASKHINTS_$layer [join [lmap v $r {format %.3fum $v}]]
    puts "LAYOUT-IMPLANT $layer $r"
}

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

# repair the MASKHINTS_* lines of the saved .mag (saved empty by Magic
# 8.3.629): MASKHINTS_STDCELL the same numbers as the saved FIXED_BBOX line;
# MASKHINTS_NSDM / _PSDM the implant rectangles in the .mag's units (the
# saved FIXED_BBOX's height over the row height)
set f [open $cell.mag]; set txt [read $f]; close $f
if {![regexp -line {^string FIXED_BBOX (-?\d+ -?\d+ -?\d+ -?\d+)\s*$} $txt -> fb]} {
    layout_die "saved $cell.mag has no FIXED_BBOX line"
}
set per_um [expr {([lindex $fb 3] - [lindex $fb 1]) / double($H)}]
set fix [list STDCELL $fb]
dict for {layer r} $hints {
    set v {}
    foreach x $r {
        set u [expr {$x * $per_um}]
        if {abs($u - round($u)) > 1e-6} { layout_die "implant $layer: $x um is not on the .mag's grid ($per_um units per um)" }
        lappend v [expr {round($u)}]
    }
    dict set fix $layer $v
}
foreach layer {NSDM PSDM} {
    if {![dict exists $fix $layer] && [regexp -line "^string MASKHINTS_$layer" $txt]} {
        layout_die "saved $cell.mag has a MASKHINTS_$layer line, but a $kind cell has no $layer"
    }
}
dict for {layer v} $fix {
    if {[regexp -line "^string MASKHINTS_$layer\\M.*\$" $txt line]} {
        set txt [string map [list $line "string MASKHINTS_$layer $v"] $txt]
    } else {
        regsub -line {^string FIXED_BBOX .*$} $txt "&\nstring MASKHINTS_$layer $v" txt
    }
}
set f [open $cell.mag w]; puts -nonewline $f $txt; close $f

puts "LAYOUT-DONE $cell width $W height $H sites [expr {round($nsite)}]"
flush stdout
quit -noprompt
