# Reusable drawing procs for the project's Magic Tcl cell scripts.
# Sourced inside Magic (sky130A tech) after tech/template.tcl; every
# coordinate is in um from the cell's bottom-left corner.  The numbers in
# `draw::rule` are the kit's layout rules as Magic's sky130A DRC deck states
# them (rule names in comments); they are not template numbers.
#
# Typical use (a cell script):
#   source [file join [Troot] flow magic draw.tcl]
#   set dev [draw::read_devices NETLIST CELL]
#   set isl [draw::island n $x0 $ybot {{c VGND} {g XI1N} {c db}} $dev]
#   draw::rails $w ; draw::nwell $w ; draw::pin D $x $y

namespace eval draw {
    variable rule [dict create \
        licon        0.17  \
        licon_gate   0.055 \
        diff_licon   0.04  \
        diff_licon_e 0.06  \
        licon_s      0.17  \
        poly_licon   0.05  \
        poly_licon_d 0.08  \
        li_licon_d   0.08  \
        li_w         0.17  \
        li_s         0.17  \
        mcon         0.17  \
        mcon_s       0.19  \
        m1_mcon      0.03  \
        m1_mcon_d    0.06  \
        m1_w         0.14  \
        m1_s         0.14  \
        poly_w       0.15  \
        poly_s       0.21  \
        poly_endcap  0.13  \
        poly_diff    0.075 \
        diff_s       0.27  \
        pc_diff      0.19  \
        pc_pdiff     0.235 \
        nwell_pdiff  0.18  \
        nwell_ndiff  0.34  \
        lvtn_grow    0.18  \
        lvtn_s       0.38  \
        lvtn_fet     0.36  \
        lvtn_sd      0.415 \
        sdm_diff     0.125 \
        sdm_s        0.38  ]
    # licon.1 licon.11 licon.5a licon.5c licon.2 licon.8 licon.8a li.5 li.1
    # li.3 ct.1 ct.2 ct.4 ct.4 m1.1 m1.2 poly.1a poly.2 poly.8 poly.4 difftap.3
    # licon.14 licon.9 nwell.5 diff/tap.9 (lvtn grow and lvtn.2 as Magic's
    # GDS output makes LVTN) nsdm/psdm enclosure of diffusion and nsdm.2/psdm.2
    # (implants of abutting cells must not come closer than sdm_s); lvtn.3a
    # (an lvt gate to a standard-Vt gate, lvtn_fet) and lvtn.3b (the same
    # across source/drain, lvtn_sd), as Magic's deck states them
}

proc draw::r {key} { variable rule; return [dict get $rule $key] }

# round to Magic's internal grid (0.005 um)
proc draw::g {x} { return [expr {round($x * 200.0) / 200.0}] }
proc draw::um {x} { return "[format %.3f [g $x]]um" }

# paint LAYER on the rectangle (any corner order)
proc draw::p {layer x1 y1 x2 y2} {
    set a [expr {min($x1,$x2)}]; set b [expr {min($y1,$y2)}]
    set c [expr {max($x1,$x2)}]; set d [expr {max($y1,$y2)}]
    box values [um $a] [um $b] [um $c] [um $d]
    paint $layer
}
proc draw::e {layer x1 y1 x2 y2} {
    set a [expr {min($x1,$x2)}]; set b [expr {min($y1,$y2)}]
    set c [expr {max($x1,$x2)}]; set d [expr {max($y1,$y2)}]
    box values [um $a] [um $b] [um $c] [um $d]
    erase $layer
}

# ---------------------------------------------------------------- netlist
# Devices of subcircuit CELL in a SPICE netlist (xschem LVS export):
# dict NAME -> {d D g G s S b B model M w W l L nf NF}
proc draw::read_devices {file cell} {
    set f [open $file]; set txt [read $f]; close $f
    # join continuation lines
    regsub -all {\n\+} $txt { } txt
    set in 0
    set devs [dict create]
    foreach line [split $txt \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set w0 [string tolower [lindex $line 0]]
        if {$w0 eq ".subckt"} { set in [expr {[lindex $line 1] eq $cell}]; continue }
        if {$w0 eq ".ends"} { set in 0; continue }
        if {!$in} continue
        if {[string toupper [string index $line 0]] ne "X"} {
            error "draw::read_devices: unexpected line in $cell: $line"
        }
        set name [lindex $line 0]
        set d [dict create d [lindex $line 1] g [lindex $line 2] s [lindex $line 3] \
                   b [lindex $line 4] model [lindex $line 5] nf 1]
        foreach kv [lrange $line 6 end] {
            if {[regexp {^([^=]+)=(.*)$} $kv -> k v]} {
                dict set d [string tolower $k] $v
            }
        }
        foreach k {w l} {
            if {![dict exists $d $k]} { error "draw::read_devices: $name has no $k" }
        }
        dict set devs $name $d
    }
    if {[dict size $devs] == 0} { error "draw::read_devices: no devices of $cell in $file" }
    return $devs
}

# finger width of a device (W is the total over nf fingers)
proc draw::wf {devs name} {
    set d [dict get $devs $name]
    return [g [expr {[dict get $d w] / double([dict get $d nf])}]]
}
# the rows' vertical plan of a cell: {yN yP wN wP}, the NMOS bottom and
# PMOS top edge (the generated LVTN, a gate grown by lvtn_grow, stays half
# an LVTN space inside the row edge) and the widest NMOS and PMOS finger
proc draw::rows {devs} {
    set half [expr {[draw::r lvtn_s]/2.0}]
    set yN [draw::g [expr {$half + [draw::r lvtn_grow]}]]
    set yP [draw::g [expr {[T row height] - $half - [draw::r lvtn_grow]}]]
    set wN 0; set wP 0
    dict for {d v} $devs {
        set w [draw::wf $devs $d]
        if {[string match *nfet* [dict get $v model]]} { set wN [expr {max($wN,$w)}] } \
        else { set wP [expr {max($wP,$w)}] }
    }
    return [list $yN $yP $wN $wP]
}
proc draw::dl {devs name} { return [dict get $devs $name l] }

# magic paint type of a device, from the template's device table
proc draw::fet_type {model} {
    foreach k [dict keys [T device]] {
        if {[dict get [T device $k] model] eq $model} { return [dict get [T device $k] magic] }
    }
    error "draw::fet_type: no template device with model $model"
}

# ---------------------------------------------------------------- devices
# One diffusion island of MOS fingers sharing diffusion.
#   kind  n | p
#   x0    x of the first slot's centre
#   yref  n: bottom edge of the diffusion; p: top edge
#   slots list of {c NET} (contacted column, li1 strap over the contacts),
#         {u NET} (shared, uncontacted node between two gates) and
#         {g DEV} (one finger of device DEV; width W/nf, length L)
#   devs  the device dict of draw::read_devices
#   opts  dict: gap {slotindex extra} adds extra space before a slot
# Returns a dict: x <list of slot centres>, net <list>, kind <list>,
#   dev <list>, ylo <list> yhi <list> (diffusion extent per slot),
#   xl, xr (island diffusion edges).
proc draw::island {kind x0 yref slots devs {opts {}}} {
    set lic [r licon]; set lg [r licon_gate]; set dl [r diff_licon]
    set le [r diff_licon_e]
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set ctype [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set n [llength $slots]
    # widths (x extent) and heights of each slot
    set xs {}; set nets {}; set kinds {}; set ds {}; set hs {}; set ws {}
    foreach s $slots {
        lassign $s k v
        lappend kinds $k
        switch $k {
            c { lappend ws [expr {$lic + 2*$lg}]; lappend nets $v; lappend ds {} }
            u { lappend ws [expr {$lic + 2*$lg}]; lappend nets $v; lappend ds {} }
            g { lappend ws [dl $devs $v]; lappend nets [dict get $devs $v g]; lappend ds $v }
            default { error "draw::island: bad slot $s" }
        }
    }
    # heights: a gate has its finger width; a node the larger of its neighbours
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $kinds $i] eq "g"} {
            lappend hs [wf $devs [lindex $ds $i]]
        } else {
            set h 0
            foreach j [list [expr {$i-1}] [expr {$i+1}]] {
                if {$j >= 0 && $j < $n && [lindex $kinds $j] eq "g"} {
                    set h [expr {max($h, [wf $devs [lindex $ds $j]])}]
                }
            }
            lappend hs $h
        }
    }
    # x positions: slot centres, abutting
    set x $x0
    set gap [expr {[dict exists $opts gap] ? [dict get $opts gap] : {}}]
    for {set i 0} {$i < $n} {incr i} {
        if {$i > 0} {
            set x [expr {$x + [lindex $ws [expr {$i-1}]]/2.0 + [lindex $ws $i]/2.0}]
            if {[dict exists $gap $i]} { set x [expr {$x + [dict get $gap $i]}] }
        }
        lappend xs [g $x]
    }
    # explicit centres (opts at): each at least the abutting position
    if {[dict exists $opts at]} {
        set at [dict get $opts at]
        if {[llength $at] != $n} { error "draw::island: at has [llength $at] values for $n slots" }
        set gap [dict create]
        for {set i 1} {$i < $n} {incr i} {
            set need [expr {[lindex $ws [expr {$i-1}]]/2.0 + [lindex $ws $i]/2.0}]
            set have [expr {[lindex $at $i] - [lindex $at [expr {$i-1}]]}]
            if {$have < $need - 1e-6} { error "draw::island: slot $i at [lindex $at $i] too close" }
            if {$have > $need + 1e-6} { dict set gap $i [expr {$have - $need}] }
        }
        set xs {}
        foreach v $at { lappend xs [g $v] }
    }
    # paint diffusion, gates, contacts
    set ylo {}; set yhi {}
    for {set i 0} {$i < $n} {incr i} {
        set xc [lindex $xs $i]; set w [lindex $ws $i]; set h [lindex $hs $i]
        if {$kind eq "n"} { set y1 $yref; set y2 [expr {$yref + $h}] } \
        else { set y2 $yref; set y1 [expr {$yref - $h}] }
        lappend ylo [g $y1]; lappend yhi [g $y2]
        set xa [expr {$xc - $w/2.0}]; set xb [expr {$xc + $w/2.0}]
        # end columns carry the contact's diffusion overlap
        if {$i == 0} { set xa [expr {$xc - $lic/2.0 - $dl}] }
        if {$i == $n-1} { set xb [expr {$xc + $lic/2.0 + $dl}] }
        # a gap before this slot is filled with diffusion of the node's height
        if {$i > 0 && [dict exists $gap $i]} {
            set hp [expr {min($h, [lindex $hs [expr {$i-1}]])}]
            if {$kind eq "n"} { p $diff [expr {$xa - [dict get $gap $i]}] $yref $xa [expr {$yref+$hp}] } \
            else { p $diff [expr {$xa - [dict get $gap $i]}] [expr {$yref-$hp}] $xa $yref }
        }
        p $diff $xa $y1 $xb $y2
    }
    for {set i 0} {$i < $n} {incr i} {
        set xc [lindex $xs $i]
        switch [lindex $kinds $i] {
            g {
                set dev [lindex $ds $i]
                set L [dl $devs $dev]
                set ft [fet_type [dict get $devs $dev model]]
                set y1 [lindex $ylo $i]; set y2 [lindex $yhi $i]
                p $ft [expr {$xc-$L/2.0}] $y1 [expr {$xc+$L/2.0}] $y2
                p poly [expr {$xc-$L/2.0}] [expr {$y1-[r poly_endcap]}] [expr {$xc+$L/2.0}] $y1
                p poly [expr {$xc-$L/2.0}] $y2 [expr {$xc+$L/2.0}] [expr {$y2+[r poly_endcap]}]
            }
            c {
                set y1 [expr {[lindex $ylo $i] + $le}]; set y2 [expr {[lindex $yhi $i] - $le}]
                set ld [r li_licon_d]
                p locali [expr {$xc-$lic/2.0}] [expr {$y1-$ld}] [expr {$xc+$lic/2.0}] [expr {$y2+$ld}]
                p $ctype [expr {$xc-$lic/2.0}] $y1 [expr {$xc+$lic/2.0}] $y2
            }
        }
    }
    set xl [expr {[lindex $xs 0] - $lic/2.0 - $dl}]
    set xr [expr {[lindex $xs end] + $lic/2.0 + $dl}]
    return [dict create x $xs net $nets kind $kinds dev $ds ylo $ylo yhi $yhi \
                xl [g $xl] xr [g $xr] ctype $ctype]
}

# x of the first (or Nth) slot of ISLAND with KIND (c|g|u) on NET
proc draw::slot_x {isl kind net {nth 0}} {
    set k 0
    foreach x [dict get $isl x] n [dict get $isl net] t [dict get $isl kind] {
        if {$t eq $kind && $n eq $net} {
            if {$k == $nth} { return $x }
            incr k
        }
    }
    error "draw::slot_x: no slot $kind $net #$nth"
}
# all x of slots of KIND on NET
proc draw::slot_xs {isl kind net} {
    set r {}
    foreach x [dict get $isl x] n [dict get $isl net] t [dict get $isl kind] {
        if {$t eq $kind && $n eq $net} { lappend r $x }
    }
    return $r
}
# slot index of x
proc draw::slot_i {isl x} {
    set i [lsearch -real [dict get $isl x] $x]
    if {$i < 0} { error "draw::slot_i: no slot at $x" }
    return $i
}
# diffusion extent (ylo yhi) of the slot at x
proc draw::slot_y {isl x} {
    set i [slot_i $isl $x]
    return [list [lindex [dict get $isl ylo] $i] [lindex [dict get $isl yhi] $i]]
}

# ---------------------------------------------------------------- wires
# li1 / met1 / poly straight wire from (x1,y1) to (x2,y2), width w, centred;
# the ends are extended by half the width (square ends)
proc draw::wire {layer x1 y1 x2 y2 w} {
    set h [expr {$w/2.0}]
    p $layer [expr {min($x1,$x2)-$h}] [expr {min($y1,$y2)-$h}] \
             [expr {max($x1,$x2)+$h}] [expr {max($y1,$y2)+$h}]
}
proc draw::li {x1 y1 x2 y2} { wire locali $x1 $y1 $x2 $y2 [r li_w] }
# li1 path through a list of points {x y x y ...}
proc draw::lipath {pts} {
    foreach {x1 y1} [lrange $pts 0 end-2] {x2 y2} [lrange $pts 2 end] {
        if {$x2 eq ""} break
        li $x1 $y1 $x2 $y2
    }
}
# met1 wire (width: mcon pad height, so a via sits flush)
proc draw::m1w {} { return [expr {[r mcon] + 2*[r m1_mcon]}] }
proc draw::m1 {x1 y1 x2 y2 {w {}}} {
    if {$w eq ""} { set w [m1w] }
    wire metal1 $x1 $y1 $x2 $y2 $w
}
proc draw::m1path {pts} {
    foreach {x1 y1} [lrange $pts 0 end-2] {x2 y2} [lrange $pts 2 end] {
        if {$x2 eq ""} break
        m1 $x1 $y1 $x2 $y2
    }
}

# li1-to-met1 via (mcon) centred at (x,y); dir h: met1 overlap 0.06 on the
# left and right (for a horizontal met1 wire), v: on top and bottom
proc draw::via {x y {dir h}} {
    set c [expr {[r mcon]/2.0}]
    set a [expr {$c + [r m1_mcon]}]; set b [expr {$c + [r m1_mcon_d]}]
    if {$dir eq "h"} { set ex $b; set ey $a } else { set ex $a; set ey $b }
    p locali [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
    p metal1 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    p viali  [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
}

# poly contact centred at (x,y): poly pad and li1 pad.  pdir: the direction
# (h|v) in which poly overlaps the contact by the larger amount; ldir: the
# same for li1.
proc draw::pc {x y {pdir v} {ldir h}} {
    set c [expr {[r licon]/2.0}]
    set a [expr {$c + [r poly_licon]}]; set b [expr {$c + [r poly_licon_d]}]
    if {$pdir eq "h"} { set ex $b; set ey $a } else { set ex $a; set ey $b }
    p poly [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    set b [expr {$c + [r li_licon_d]}]
    if {$ldir eq "h"} { set ex $b; set ey $c } else { set ex $c; set ey $b }
    p locali [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    p pc [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
}

# poly rectangle (gate extension, comb)
proc draw::poly {x1 y1 x2 y2} { p poly $x1 $y1 $x2 $y2 }

# ---------------------------------------------------------------- frame
# met1 rails on the bottom (VGND) and top (VPWR) edges with li1 under them
# and mcons along them at the site pitch
proc draw::rails {width} {
    set H [T row height]
    set rw [expr {[T rail width]/2.0}]
    set lw [expr {[T rail li1width]/2.0}]
    set c [expr {[r mcon]/2.0}]
    foreach y [list 0 $H] {
        p metal1 0 [expr {$y-$rw}] $width [expr {$y+$rw}]
        p locali 0 [expr {$y-$lw}] $width [expr {$y+$lw}]
        for {set x [T tracks x offset]} {$x < $width} {set x [expr {$x + [T site width]}]} {
            p viali [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
        }
    }
}
# nwell from the template's nwell_y to the top edge plus overhang, past both
# sides; pwell (substrate identification, for the VNB label) below it
proc draw::wells {width} {
    set H [T row height]
    set s [T well side]
    p nwell [expr {-$s}] [T well nwell_y] [expr {$width+$s}] [expr {$H + [T well overhang]}]
    p pwell 0 0 $width [T well nwell_y]
}
# li1 from a contact column strap to a rail: bottom (VGND) or top (VPWR)
proc draw::to_rail {x y1 which} {
    set H [T row height]
    set yr [expr {$which eq "bottom" ? 0.0 : $H}]
    li $x $y1 $x $yr
}

# ---------------------------------------------------------------- pins
# track coordinates
proc draw::track_x {k} { return [g [expr {[T tracks x offset] + $k*[T tracks x pitch]}]] }
proc draw::track_y {j} { return [g [expr {[T tracks y offset] + $j*[T tracks y pitch]}]] }
# nearest track index to x
proc draw::track_k {x} {
    return [expr {round(($x - [T tracks x offset]) / [T tracks x pitch])}]
}
# signal pin: li1 box of the template's pin size centred on a track crossing,
# labelled and made a port with index IDX
# port index of each port of CELL's template row (1 for the first, in .subckt order)
proc draw::port_idx {cell} {
    set idx [dict create]
    set i 1
    foreach pn [dict get [T cell $cell] ports] { dict set idx $pn $i; incr i }
    return $idx
}
proc draw::pin {name x y idx {dir input}} {
    set h [expr {[T pin size]/2.0}]
    box values [um [expr {$x-$h}]] [um [expr {$y-$h}]] [um [expr {$x+$h}]] [um [expr {$y+$h}]]
    paint locali
    label $name c locali
    port make $idx
    port class $dir
    port use signal
}
# supply/body pin: label on LAYER over the rectangle
proc draw::spin {name layer x1 y1 x2 y2 idx use} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $idx
    port class bidirectional
    port use $use
}
