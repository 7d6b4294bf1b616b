# The template against the specification's values written in tests/cases.
source [file join [Troot] tests cases spec_limits.tcl]

# same A B: tests/harness.tcl

test template_limits {
    set bad {}
    foreach {key want} $::spec_limits {
        set have [T {*}$key]
        if {[llength $want] > 1} {
            foreach h $have w $want { if {![same $h $w]} { lappend bad "$key: $have != $want" } }
        } elseif {![same $have $want]} { lappend bad "$key: $have != $want" }
    }
    assert {[llength $bad] == 0} [join $bad {; }]
}

test template_row_is_nine_met1_pitches {
    assert {abs([T row height] - [T row tracks]*[T tracks y pitch]) < 1e-9}
    assert {abs([T tracks x pitch] - [T site width]) < 1e-9}
}

test template_corners_and_rc_pairs {
    assert {[T corners] eq [dict keys $::spec_corners]} "corners [T corners]"
    foreach {c want} $::spec_corners {
        dict for {k v} $want {
            assert {[same [Tcorner $c $k] $v]} "corner $c $k: [Tcorner $c $k] != $v"
        }
    }
    # the Magic extract style must be the variant of the paired RC corner
    foreach c [T corners] {
        set style [Tcorner $c magic]
        switch [Tcorner $c rc] {
            nom { assert {$style eq "ngspice()"} "$c: $style" }
            max { assert {$style eq "ngspice(hrhc)"} "$c: $style" }
            min { assert {$style eq "ngspice(lrlc)"} "$c: $style" }
            default { error "corner $c: unknown rc [Tcorner $c rc]" }
        }
    }
}

test template_devices {
    foreach {d want} $::spec_devices {
        set have [T device $d]
        assert {[dict get $have model] eq [dict get $want model]} "$d model"
        if {[dict exists $want lmin]} {
            assert {[dict get $have lmin] >= [dict get $want lmin] - 1e-9} "$d lmin"
        }
    }
}

# A wrong or missing key is an error, never a default
test template_missing_key_fails {
    assert {[catch {T limit nokit_limit}]}
    assert {[catch {T corner nokit}]}
}

# A garbled template copy fails to load
test template_garbled_fails {
    set d [scratch template_garbled]
    set t [slurp [file join [Troot] tech template.tcl]]
    spit $d/template.tcl [string range $t 0 [expr {[string length $t]/2}]]
    set rc [catch {exec tclsh << "source $d/template.tcl; puts \[T row height\]"} msg]
    assert {$rc} "loaded: $msg"
}

# The test compares each value: a template value just off must be seen
test template_just_off_fails {
    foreach {key want} {{row height} 3.34 {limit liberty_rel} 0.0101} {
        set ok [same [T {*}$key] $want]
        assert {!$ok} "$key $want accepted"
    }
}

# README names the two commands .ci/run runs
test readme_commands {
    set r [slurp [file join [Troot] README.md]]
    assert {[regexp -line {^build: *`(.*)`$} $r -> b]} "no build line"
    assert {[regexp -line {^test: *`(.*)`$} $r -> t]} "no test line"
    assert {[string match *test* $t]}
    set ci [slurp [file join [Troot] .ci run]]
    assert {[string match {*README.md*} $ci]}
}

# A square-clocked flop's Liberty clock index reaches the specification's
# slowest ramp (dffpg crossover "under slow clock ramps up to 100 ns"), and
# every flop row names a clocking the benches know
source [file join [Troot] flow char.tcl]
test template_square_index_reaches_slowest_ramp {
    set want [dict get $::spec_limits {limit dffpg_ramp_max}]
    set n 0
    foreach c [cells] {
        if {[cell_get $c kind] ne "flop"} continue
        assert {[cell_get $c clocking] in {sine square}} "$c: clocking [cell_get $c clocking]"
        if {[cell_get $c clocking] ne "square"} continue
        incr n
        set sl [dict get [char_index $c] slews]
        assert {[same [lindex $sl end] $want]} "$c: greatest clock transition [lindex $sl end], the specification's slowest ramp $want"
        foreach s $sl { assert {[sp_ramp $s] < 0.5 / [char_freq $c $s]} "$c: ramp of $s does not fit half a period" }
    }
    assert {$n > 0} "no square-clocked flop in the template"
}
