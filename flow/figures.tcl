# Figures in text, and when a committed figure agrees with the regenerated
# one.  Shared by flow/compare.tcl (readme: the README's comparison tables
# against the report) and flow/writers.tcl (check-datasheet: each committed
# datasheet against the regenerated one).  Needs flow/common.tcl (T).
#
# A committed figure agrees with the regenerated one within the greater of
#   - half a unit of the committed figure's last printed digit (its rounding),
#   - T limit liberty_rel (the specification's limit for a committed Liberty
#     figure against the regenerated one, 1 %) of the regenerated figure,
#   - the template's absolute limit of check-lib for the figure's kind, when
#     its unit names one: a time (ns, ps, us) T limit liberty_abs, a
#     capacitance (fF, pF) T liberty cap_abs, an energy (fJ, pJ) T energy
#     abs, a leakage power (nW, pW, uW) T energy leak_abs.
# A figure with another unit or none (V, MHz, um, %, a count) has no
# absolute limit.

namespace eval ::fig {
    # a printed number: digits, an optional fraction and exponent (its sign,
    # where it has one, is part of the words)
    variable num_re {[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    # unit -> {kind, the unit in SI}
    variable units {ns {time 1e-9} ps {time 1e-12} us {time 1e-6}
                    fF {cap 1e-15} pF {cap 1e-12}
                    fJ {energy 1e-15} pJ {energy 1e-12}
                    nW {leak 1e-9} pW {leak 1e-12} uW {leak 1e-6}}
}
# the numbers of TEXT, each {first last string} (indices into TEXT)
proc ::fig::numbers {text} {
    variable num_re
    set out {}
    foreach m [regexp -all -inline -indices $num_re $text] {
        lassign $m a b
        lappend out [list $a $b [string range $text $a $b]]
    }
    return $out
}
# TEXT's words: each number made '#', runs of blanks one space, trimmed
proc ::fig::words {text} {
    variable num_re
    return [string trim [regsub -all {\s+} [regsub -all $num_re $text #] " "]]
}
# the unit printed right after the number that ends at index LAST of TEXT
# ("" when none of ::fig::units follows it)
proc ::fig::unit_after {text last} {
    variable units
    set rest [string range $text [expr {$last + 1}] end]
    if {[regexp {^\s?([A-Za-z]+)(?![A-Za-z0-9])} $rest -> u] && [dict exists $units $u]} { return $u }
    return ""
}
# the unit a table's column header names in parentheses at its end,
# "target (ns)" -> ns ("" when none)
proc ::fig::unit_of_header {head} {
    variable units
    if {[regexp {\(([A-Za-z]+)\)\s*$} $head -> u] && [dict exists $units $u]} { return $u }
    return ""
}
# half a unit of the last printed digit of the number string S
proc ::fig::rounding {s} {
    if {![regexp {^([0-9]+)(?:\.([0-9]+))?(?:[eE]([-+]?[0-9]+))?$} $s -> i f e]} { error "not a printed number: '$s'" }
    if {$e eq ""} { set e 0 }
    return [expr {0.5 * pow(10, [scan $e %d] - [string length $f])}]
}
# the limit for committed string C against regenerated R, printed in UNIT
# (a unit not in ::fig::units, or none, has no absolute limit)
proc ::fig::limit {c r {unit ""}} {
    variable units
    set lim [expr {max([fig::rounding $c], [T limit liberty_rel] * abs($r))}]
    if {[dict exists $units $unit]} {
        lassign [dict get $units $unit] kind si
        set abs [dict get {time {limit liberty_abs} cap {liberty cap_abs} energy {energy abs} leak {energy leak_abs}} $kind]
        set lim [expr {max($lim, [T {*}$abs] / $si)}]
    }
    return $lim
}
# does committed entry C state regenerated entry R: the same words, and each
# number within fig::limit, its unit the one printed after it in R, or
# else HEADUNIT (the column's).  Returns {} when it does, else a list of the
# disagreements, each {words CTEXT RTEXT} or {figure C R OFF LIMIT UNIT}.
# With WORSTVAR, the name of a variable in the caller holding {ratio c r
# limit}, it is raised to the figure closest to its limit.
proc ::fig::entry_diffs {c r {headunit ""} {worstvar ""}} {
    if {$worstvar ne ""} { upvar 1 $worstvar worst }
    if {[fig::words $c] ne [fig::words $r]} { return [list [list words $c $r]] }
    set out {}
    foreach a [fig::numbers $c] b [fig::numbers $r] {
        set u [fig::unit_after $r [lindex $b 1]]
        if {$u eq ""} { set u $headunit }
        set x [lindex $a 2]; set y [lindex $b 2]
        set lim [fig::limit $x $y $u]
        set d [expr {abs($x - $y)}]
        set ratio [expr {$d / $lim}]
        if {$worstvar ne "" && $ratio > [lindex $worst 0]} { set worst [list $ratio $x $y $lim] }
        if {$d > $lim * (1 + 1e-9) + 1e-300} { lappend out [list figure $x $y $d $lim $u] }
    }
    return $out
}
# one disagreement of fig::entry_diffs in words
proc ::fig::say {d} {
    if {[lindex $d 0] eq "words"} { return "committed '[lindex $d 1]', regenerated '[lindex $d 2]' (the words differ)" }
    lassign $d - x y off lim u
    set u [expr {$u eq "" ? "" : " $u"}]
    return "committed $x$u, regenerated $y$u (off by [format %.4g $off], limit [format %.4g $lim])"
}
