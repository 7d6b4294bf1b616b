# tap_1: the row's well tap, two sites wide.  Draw script for
# flow/magic/layout.tcl (see the contract at the top of that file): sourced
# inside Magic with the template loaded, `units microns`, origin at the
# bottom-left of the cell boundary.
#
# It ties VPB (nwell) to VPWR through an n-tap (nsubdiff, licon, li1 and an
# mcon to the met1 rail) and VNB (substrate) to VGND through a p-tap the same
# way.  The implants Magic grows from the tap diffusion (by 0.125 um, the
# kit's implant enclosure of tap) stay [T well implant_inset] inside every
# cell edge; the layout wrapper adds the implant rectangles of a tap (psdm
# below [T well implant_y], nsdm above it) over them.  Two sites: one site
# (0.48 um) leaves 0.10 um of implant between the insets, below the kit's
# 0.38 um implant width.  Kit rule figures used here: licon 0.17 um square, tap enclosure of
# licon 0.12 um on the ends, li1 enclosure of licon 0.08 um on the ends,
# implant enclosure of tap 0.125 um.

set H  [T row height]
set W  [expr {2 * [T site width]}]
set xc [expr {$W / 2.0}]
proc tap_paint {layer x1 y1 x2 y2} { box $x1 $y1 $x2 $y2; paint $layer }

# rails: met1 centred on y=0 (VGND) and y=H (VPWR), li1 strips under them
set rw  [expr {[T rail width] / 2.0}]
set lw  [expr {[T rail li1width] / 2.0}]
tap_paint metal1 0 [expr {-$rw}] $W $rw
tap_paint metal1 0 [expr {$H - $rw}] $W [expr {$H + $rw}]
tap_paint locali 0 [expr {-$lw}] $W $lw
tap_paint locali 0 [expr {$H - $lw}] $W [expr {$H + $lw}]

# nwell: from nwell_y to H + overhang, [T well side] past each side
tap_paint nwell [expr {-[T well side]}] [T well nwell_y] [expr {$W + [T well side]}] [expr {$H + [T well overhang]}]

# tap diffusion: x so that diffusion + 0.125 implant stays the inset inside
set dx1 [expr {[T well implant_inset] + 0.125}]
set dx2 [expr {$W - $dx1}]
set c   0.085                ;# half a licon / mcon
# p-tap near the bottom rail, its implant the inset above the cell's
# bottom edge too (rows mirror about the rails: the mirrored tap's implant
# is then twice the inset away): licon centre = inset + implant
# enclosure 0.125 + tap enclosure 0.12 + half a licon 0.085
set py  [expr {[T well implant_inset] + 0.125 + 0.12 + $c}]
tap_paint psubdiff $dx1 [expr {$py - $c - 0.12}] $dx2 [expr {$py + $c + 0.12}]
tap_paint psubdiffcont [expr {$xc - $c}] [expr {$py - $c}] [expr {$xc + $c}] [expr {$py + $c}]
tap_paint locali [expr {$xc - $c}] [expr {-$lw}] [expr {$xc + $c}] [expr {$py + $c + 0.08}]
tap_paint viali  [expr {$xc - $c}] [expr {-$c}] [expr {$xc + $c}] $c
# n-tap near the top rail, the mirror image
set ny  [expr {$H - $py}]
tap_paint nsubdiff $dx1 [expr {$ny - $c - 0.12}] $dx2 [expr {$ny + $c + 0.12}]
tap_paint nsubdiffcont [expr {$xc - $c}] [expr {$ny - $c}] [expr {$xc + $c}] [expr {$ny + $c}]
tap_paint locali [expr {$xc - $c}] [expr {$ny - $c - 0.08}] [expr {$xc + $c}] [expr {$H + $lw}]
tap_paint viali  [expr {$xc - $c}] [expr {$H - $c}] [expr {$xc + $c}] [expr {$H + $c}]

# pwell under the p-tap, for the VNB label
tap_paint pwell $dx1 [expr {$py - $c - 0.12}] $dx2 [expr {$py + $c + 0.12}]

# labels: rails on met1, VPB on nwell (at the n-tap), VNB on pwell (at the p-tap)
box [expr {$xc - $c}] [expr {-$c}] [expr {$xc + $c}] $c
label VGND c metal1
box [expr {$xc - $c}] [expr {$H - $c}] [expr {$xc + $c}] [expr {$H + $c}]
label VPWR c metal1
box [expr {$xc - $c}] [expr {$ny - $c}] [expr {$xc + $c}] [expr {$ny + $c}]
label VPB c nwell
box [expr {$xc - $c}] [expr {$py - $c}] [expr {$xc + $c}] [expr {$py + $c}]
label VNB c pwell

set cell_width $W
