# fill_1: one-site filler.  Draw script for flow/magic/layout.tcl (see the
# contract at the top of that file).  Rails, their li1 strips and the nwell
# only; VPB is labelled on the nwell and VNB on a small pwell box, so the
# cell has the row's four supply ports.  It has no tap: it is placed between
# tap_1 cells, whose nwell it continues.

set H  [T row height]
set W  [T site width]
set xc [expr {$W / 2.0}]
proc fill_paint {layer x1 y1 x2 y2} { box $x1 $y1 $x2 $y2; paint $layer }

set rw [expr {[T rail width] / 2.0}]
set lw [expr {[T rail li1width] / 2.0}]
fill_paint metal1 0 [expr {-$rw}] $W $rw
fill_paint metal1 0 [expr {$H - $rw}] $W [expr {$H + $rw}]
fill_paint locali 0 [expr {-$lw}] $W $lw
fill_paint locali 0 [expr {$H - $lw}] $W [expr {$H + $lw}]
fill_paint nwell [expr {-[T well side]}] [T well nwell_y] [expr {$W + [T well side]}] [expr {$H + [T well overhang]}]

# label boxes: 0.17 um squares (half 0.085) at the cell's centre line
set c 0.085
fill_paint pwell [expr {$xc - $c}] [expr {0.40 - $c}] [expr {$xc + $c}] [expr {0.40 + $c}]
box [expr {$xc - $c}] [expr {0.40 - $c}] [expr {$xc + $c}] [expr {0.40 + $c}]
label VNB c pwell
box [expr {$xc - $c}] [expr {$H - 0.40 - $c}] [expr {$xc + $c}] [expr {$H - 0.40 + $c}]
label VPB c nwell
box [expr {$xc - $c}] [expr {-$c}] [expr {$xc + $c}] $c
label VGND c metal1
box [expr {$xc - $c}] [expr {$H - $c}] [expr {$xc + $c}] [expr {$H + $c}]
label VPWR c metal1

set cell_width $W
