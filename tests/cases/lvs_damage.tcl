# Deliberate test bugs for the LVS gate's tests (tests/t_lvs.tcl).
# These procs damage a COPY of a netlist under build/tests/; they are
# never applied to the product.  Each returns a line saying what it did.

# Scale the W or L (KEY w|l) of ONE device of a SPICE netlist by FACTOR.
# The device is the first element line whose model matches MODELGLOB and
# that has no parallel twin (another element of the same model on the
# same gate and the same pair of source/drain nets), so that netgen's
# parallel merging cannot average the change away.
proc lvs_scale_one {path key factor {modelglob *}} {
    set f [open $path]; set text [read $f]; close $f
    set lines [split $text \n]
    # element lines: X... d g s b model k=v ...
    set elems {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {![regexp {^[Xx]\S*\s} $l]} { continue }
        set w [regexp -all -inline {\S+} $l]
        set model ""
        foreach t [lrange $w 1 end] { if {![string match *=* $t]} { set model $t } }
        lappend elems [list $i [lindex $w 1] [lindex $w 2] [lindex $w 3] $model]
    }
    foreach e $elems {
        lassign $e i d g s m
        if {![string match $modelglob $m]} { continue }
        set twins 0
        foreach o $elems {
            lassign $o j d2 g2 s2 m2
            if {$j != $i && $m2 eq $m && $g2 eq $g && [lsort [list $d2 $s2]] eq [lsort [list $d $s]]} { incr twins }
        }
        if {$twins} { continue }
        set l [lindex $lines $i]
        if {![regexp -nocase "\\m${key}=(\[-+0-9.eE\]+)" $l -> v]} { continue }
        set nv [format %.6g [expr {$v * $factor}]]
        regsub -nocase "\\m${key}=\[-+0-9.eE\]+" $l "${key}=$nv" l
        lset lines $i $l
        set f [open $path w]; puts -nonewline $f [join $lines \n]; close $f
        return "scaled $key of [lindex [split [string trim $l]] 0] ($m) from $v to $nv (x$factor)"
    }
    error "lvs_scale_one: no single device matching $modelglob with $key= in $path"
}

# Scale the W or L (KEY w|l) of the device named DEV (its element line
# starts with DEV) in a COPY of a netlist by FACTOR (tests/t_damage.tcl
# scales it in a copy's schematic netlist, which the copy's draw script
# reads, and puts the netlist back before LVS).
proc lvs_scale_dev {path dev key factor} {
    set f [open $path]; set text [read $f]; close $f
    set lines [split $text \n]
    set hit [lsearch -all -regexp $lines "^[string map {. \\.} $dev]\\s"]
    if {[llength $hit] != 1} { error "lvs_scale_dev: [llength $hit] element lines of $dev in $path (need 1)" }
    set i [lindex $hit 0]
    set l [lindex $lines $i]
    if {![regexp -nocase "\\m${key}=(\[-+0-9.eE\]+)" $l -> v]} { error "lvs_scale_dev: $dev has no $key= in $path" }
    set nv [format %.6g [expr {$v * $factor}]]
    regsub -nocase "\\m${key}=\[-+0-9.eE\]+" $l "[string toupper $key]=$nv" l
    lset lines $i $l
    set f [open $path w]; puts -nonewline $f [join $lines \n]; close $f
    return "scaled $key of $dev from $v to $nv (x$factor) in [file tail $path]"
}

# Swap two port names A and B in the '.subckt CELL' line of a netlist
# copy (the body is left as it is).
proc lvs_swap_ports {path cell a b} {
    set f [open $path]; set text [read $f]; close $f
    set out {}; set done 0
    foreach l [split $text \n] {
        if {!$done && [regexp -nocase "^\\.subckt\\s+$cell\\s" $l]} {
            set w [regexp -all -inline {\S+} $l]
            set ia [lsearch -exact $w $a]; set ib [lsearch -exact $w $b]
            if {$ia < 2 || $ib < 2} { error "lvs_swap_ports: $a or $b not on the .subckt $cell line" }
            lset w $ia $b; lset w $ib $a
            set l [join $w " "]
            set done 1
        }
        lappend out $l
    }
    if {!$done} { error "lvs_swap_ports: no .subckt $cell in $path" }
    set f [open $path w]; puts -nonewline $f [join $out \n]; close $f
    return "swapped ports $a and $b in .subckt $cell of [file tail $path]"
}

# Keep the first FRACTION of a file's characters (a truncated netlist).
proc lvs_truncate {path fraction} {
    set f [open $path]; set text [read $f]; close $f
    set n [expr {int([string length $text] * $fraction)}]
    set f [open $path w]; puts -nonewline $f [string range $text 0 $n-1]; close $f
    return "kept $n of [string length $text] characters of [file tail $path]"
}

# Replace the body of '.subckt CELL' with nothing (ports and .ends stay).
proc lvs_empty_body {path cell} {
    set f [open $path]; set text [read $f]; close $f
    set out {}; set in 0
    foreach l [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $l]} { set in 1; lappend out $l; continue }
        if {$in && [regexp -nocase {^\.ends} $l]} { set in 0 }
        if {$in} { continue }
        lappend out $l
    }
    set f [open $path w]; puts -nonewline $f [join $out \n]; close $f
    return "emptied .subckt $cell of [file tail $path]"
}

# Insert a line that is no SPICE card after the '.subckt CELL' line.
proc lvs_garble {path cell} {
    set f [open $path]; set text [read $f]; close $f
    set out {}
    foreach l [split $text \n] {
        lappend out $l
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $l]} { lappend out "@@ garbled line @@" }
    }
    set f [open $path w]; puts -nonewline $f [join $out \n]; close $f
    return "inserted a garbled line into [file tail $path]"
}

# Set the W and L tolerance of the MOS device group in a COPY of the kit's
# netgen setup to VALUE (a test of the gate's tolerance term; the kit's
# file itself is never edited).
proc lvs_setup_tolerance {path value} {
    set f [open $path]; set text [read $f]; close $f
    set n [regsub -all {tolerance \{w [0-9.eE+-]+\} \{l [0-9.eE+-]+\}} $text "tolerance {w $value} {l $value}" text]
    if {!$n} { error "lvs_setup_tolerance: no MOS tolerance line in $path" }
    set f [open $path w]; puts -nonewline $f $text; close $f
    return "set $n MOS tolerance lines of the setup copy to $value"
}

# Replace the text OLD by NEW in a file copy; OLD must occur exactly once
# (a draw script that changed so that the damage no longer applies is an
# error, never a silent no-op).
proc lvs_edit {path old new} {
    set f [open $path]; set text [read $f]; close $f
    set n [llength [regexp -all -inline -indices -- [string map {\\ \\\\ . \\. [ \\[ ] \\] $ \\$ ( \\( ) \\) * \\* + \\+ ? \\? ^ \\^ \{ \\\{ \} \\\} | \\|} $old] $text]]
    if {$n != 1} { error "lvs_edit: '$old' occurs $n times in $path (need 1)" }
    set i [string first $old $text]
    set text [string replace $text $i [expr {$i + [string length $old] - 1}] $new]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return "edited [file tail $path]: '$old' -> '$new'"
}

# Append one LINE to a COPY of the kit's netgen setup (a test of the
# gate's tolerance term; the kit's file itself is never edited).
proc lvs_setup_append {path line} {
    set f [open $path a]; puts $f $line; close $f
    return "appended to the setup copy: $line"
}
