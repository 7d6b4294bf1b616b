# Words: no tracked text file credits the work to anyone but what was run or
# read (the joulatch specification, message of 2026-12-17, on files and
# words).  The check lists the tracked files with `git ls-files` in the
# tree's root, reads each (a file holding a NUL byte is not text: it is
# named on the output, not read), and fails naming FILE:LINE for each line
# that matches one of the patterns below, and for wording broken over a line
# end (a line's end joined to the next line's text, comment leaders taken
# off).  Exception: a file under a folder of tests/fixtures/ that
# tests/fixtures/README.md lists as taken from elsewhere may not be edited;
# its hit passes only when UNMET.md holds a row `| words | FILE:LINE | why |`
# for it.  Such a row on any other file, or on a line that no longer hits,
# fails.  A check that cannot run fails: git missing, a folder that is not a
# work tree, an empty list, a listed file that cannot be read, no UNMET.md.
#
# Each pattern is written with one letter in brackets, so that the pattern
# matches the wording but not its own text; this file is scanned like every
# other, with no exception.  The wording the cases plant is written here
# with a '|' inside a word and taken out (words_plain) before it is written
# to a temporary file.

# the patterns (Tcl AREs, matched without regard to case)
set ::words_patterns {
    {\mh[a]nd(?:-|\s+)?(?:made|writ|wrote|typ|pick|tun|craft|cod|draw|drew|edit|check|label|built|build|comput|calcul|count|enter|cop[iy]|plac|rout|select|chos|assembl|annotat|deriv|measur|adjust|fix|sort|tweak|sketch|mark|trac|inspect|verif|fill|tall)\w*}
    {\mby\s+h[a]nds?\M}
    {\mm[a]nual(?:ly\M|[- ]+(?:label|edit|entr|check|inspect|step|review|count|cop[iy]|tun|plac|rout|select|fix|adjust|annotat|sort|trac|verif|intervention|effort|work|test|measur|calcul|comput)\w*)}
    {\mey[e]ball\w*}
    {\mby\s+[e]ye\M}
    {\mp[e]rsons?\M}
    {\mp[e]ople\M}
    {\mh[u]man(?:s|ly)?\M(?![- ]readable)}
    {\ms[o]me(?:one|body)\M}
    {\m(?:re)?t[y]p(?:ed|ing)\M}
    {\mw[e]\s+(?:made|wrote|t[y]ped|checked|counted|picked|chose|drew|label\w*|looked|read|ran|measured|tuned|edited|copied)\M}
}
set ::words_re [join [lmap p $::words_patterns {string cat "(?:" $p ")"}] |]

# a planted text: the '|' inside its words taken out
proc words_plain {s} { return [string map {| ""} $s] }

# the hits of TEXT: one {LINE MATCHED} per line that holds the wording
# within it or that begins wording broken over its end.  Wording broken
# over line ends is read in the lines joined: each line without its comment
# leaders (blanks, # / * ; > % ! | -) and trailing blanks, joined by a
# space (by nothing after a line that ends in '-'); a line left empty
# breaks the wording.
proc words_hits {text} {
    set lines [split $text \n]
    set starts {}; set o 0
    foreach l $lines { lappend starts $o; incr o [expr {[string length $l] + 1}] }
    set found [dict create]
    foreach m [regexp -all -inline -indices -nocase -- $::words_re $text] {
        lassign $m s e
        set i [lsearch -integer -sorted -bisect $starts $s]
        if {$i == [lsearch -integer -sorted -bisect $starts $e] && ![dict exists $found $i]} {
            dict set found $i [string range $text $s $e]
        }
    }
    set J ""; set jst {}
    foreach l $lines {
        set t [string trimright [regsub {^[\s#/*;>%!|-]*} $l ""]]
        if {$J ne ""} {
            if {$t eq ""} { append J \x01 } elseif {[string index $J end] ne "-"} { append J " " }
        }
        lappend jst [string length $J]
        append J $t
    }
    foreach m [regexp -all -inline -indices -nocase -- $::words_re $J] {
        lassign $m s e
        set i [lsearch -integer -sorted -bisect $jst $s]
        set j [lsearch -integer -sorted -bisect $jst $e]
        if {$j > $i && ![dict exists $found $i]} {
            dict set found $i "[string range $J $s $e] (with line [expr {$j + 1}])"
        }
    }
    set out {}
    foreach i [lsort -integer [dict keys $found]] { lappend out [list [expr {$i + 1}] [dict get $found $i]] }
    return $out
}

# the tracked files of the work tree at ROOT; an error when git cannot run
# there or lists nothing
proc words_files {root} {
    if {[catch {exec git -C $root ls-files -z} out]} { error "git ls-files in $root did not run: $out" }
    set files [lsearch -all -inline -not -exact [split $out \0] ""]
    if {![llength $files]} { error "git ls-files lists no file in $root" }
    return $files
}

# {1 TEXT} for a text file, {0 ""} for one holding a NUL byte; an error
# when PATH cannot be read
proc words_read {path} {
    if {![file isfile $path]} { error "tracked file missing or not a file: $path" }
    if {[catch {open $path rb} f]} { error "tracked file not readable: $path: $f" }
    set b [read $f]; close $f
    if {[string first \0 $b] >= 0} { return {0 ""} }
    return [list 1 [encoding convertfrom utf-8 $b]]
}

# the folders (tests/fixtures/D/) that ROOT's tests/fixtures/README.md
# lists as taken from elsewhere; none when it is missing (every hit fails)
proc words_taken {root} {
    set readme [file join $root tests fixtures README.md]
    if {![file exists $readme]} { return {} }
    set out {}
    foreach line [split [slurp $readme] \n] {
        if {[regexp {^\|\s*`([^`/|]+)/`\s*\|} $line -> d]} { lappend out tests/fixtures/$d/ }
    }
    return $out
}

# UNMET's rows of kind words: their FILE:LINE items
proc words_listed {unmet} {
    set out {}
    foreach line [split [slurp $unmet] \n] {
        if {[regexp {^\|\s*words\s*\|\s*`?([^|`]+?)`?\s*\|} $line -> item]} { lappend out $item }
    }
    return $out
}

# the check over the work tree at ROOT with the unmet list UNMET; returns a
# dict: bad (one line per hit or row to fail on), listed (hits UNMET
# lists), binary (files not read as text), files (the files read as text)
proc words_check {root unmet} {
    set taken [words_taken $root]
    set rows [words_listed $unmet]
    set bad {}; set listed {}; set binary {}; set read {}; set found {}
    foreach f [words_files $root] {
        lassign [words_read [file join $root $f]] text t
        if {!$text} { lappend binary $f; continue }
        lappend read $f
        set fromelse 0
        foreach d $taken { if {[string first $d $f] == 0} { set fromelse 1 } }
        foreach h [words_hits $t] {
            lassign $h ln m
            lappend found $f:$ln
            if {$fromelse && "$f:$ln" in $rows} {
                lappend listed "$f:$ln: '$m'"
            } elseif {$fromelse} {
                lappend bad "$f:$ln: '$m' (a file taken from elsewhere: list it in UNMET.md as a words row)"
            } else {
                lappend bad "$f:$ln: '$m'"
            }
        }
    }
    foreach r $rows {
        set fromelse 0
        foreach d $taken { if {[string first $d $r] == 0} { set fromelse 1 } }
        if {!$fromelse} {
            lappend bad "UNMET.md words row $r: not a file of tests/fixtures/ taken from elsewhere (reword the file instead)"
        } elseif {$r ni $found} {
            lappend bad "UNMET.md words row $r: no such wording there now (take the row off)"
        }
    }
    return [dict create bad $bad listed $listed binary $binary files $read]
}

# a work tree under a scratch folder NAME: git init, the files of FILES (a
# dict: path -> text) written and added; returns the folder
proc words_repo {name files} {
    set d [scratch $name]
    exec git -c init.defaultBranch=main init -q $d 2>@1
    dict for {p t} $files { spit [file join $d $p] $t }
    if {[dict size $files]} { exec git -C $d add -A 2>@1 }
    return $d
}
# a copy of the tracked files of this tree, as a work tree of its own
proc words_copy {name} {
    set d [scratch $name]
    exec git -c init.defaultBranch=main init -q $d 2>@1
    foreach f [words_files [Troot]] {
        file mkdir [file dirname [file join $d $f]]
        file copy [file join [Troot] $f] [file join $d $f]
    }
    exec git -C $d add -A 2>@1
    return $d
}
# the number of lines of a file (its last line's number)
proc words_nlines {path} { return [llength [split [string trimright [slurp $path] \n] \n]] }
# append the line TEXT (words_plain: its | taken out) to PATH; returns its line number
proc words_plant {path text} {
    set f [open $path a]; puts $f [words_plain $text]; close $f
    return [words_nlines $path]
}

set ::words_unmet_none "| kind | item | reason |\n|---|---|---|\n"

# --- the tree as it stands -----------------------------------------------
test words_tree_clean {
    set r [words_check [Troot] [file join [Troot] UNMET.md]]
    foreach l [dict get $r listed] { puts "listed in UNMET.md: $l" }
    if {[llength [dict get $r binary]]} { puts "not text, not read: [join [dict get $r binary] {, }]" }
    puts "[llength [dict get $r files]] tracked text files read"
    # this file is read like every other
    assert {"tests/t_words.tcl" in [dict get $r files]} "tests/t_words.tcl was not read"
    foreach l [dict get $r bad] { puts "  $l" }
    assert {![llength [dict get $r bad]]} "[llength [dict get $r bad]] hits: [join [dict get $r bad] {; }]"
}

# --- the patterns on lines written in the test ---------------------------
test words_each_form_hits {
    foreach s {
        "inputs h|and-made for the test" "h|andmade inputs" "h|and made inputs" "h|and  made inputs" "checked by h|and"
        "a h|and-written trace" "h|andwritten" "the h|and-ty|ped netlist" "tests that h|and-write a dict"
        "h|and-picked points" "h|and-tuned sizes" "h|and-labelled records" "h|and-drawn boxes"
        "h|and-edited copy" "h|and-computed figure" "m|anually checked" "m|anual labelling"
        "m|anual-entry values" "labelled by a p|erson" "a p|erson labelled them" "p|ersons chose"
        "pe|ople labelled the data" "the h|uman reader chose" "h|umans checked" "some|one picked it"
        "some|body wrote it" "e|yeballed the plot" "checked by e|ye" "ret|yped from the paper"
        "values t|yped here" "w|e checked the plot" "BY H|AND"
    } {
        set t [words_plain $s]
        set h [words_hits $t]
        assert {[llength $h] == 1 && [lindex $h 0 0] == 1} "'$t' gave $h"
    }
}
test words_clean_forms_pass {
    foreach t {
        "inputs written in the test" "a bisection trace stated in the test" "boxes written in the test"
        "on the other hand" "the file's handle" "left-hand side" "the ngspice manual"
        "Magic's manual, section 3" "a human-readable report" "labelled by reading each record"
        "a handshake" "entry types" "the type of a value" "handed over" "by handler" "eyelet"
        "personal" "typeset" "we"
    } {
        set h [words_hits $t]
        assert {![llength $h]} "'$t' gave $h"
    }
}
test words_across_line_end {
    # wording broken over a line end, after comment leaders: named at the
    # first line; a blank line between breaks it
    foreach {s want} {
        "ok\n# inputs made by\n# h|and in the test" 2
        "# tests on h|and-\n# made inputs" 1
        "** the\n** h|and\n** picked netlist" 2
        "# labelled by\n# h|and" 1
        "made by\n\nh|and" 0
    } {
        set h [words_hits [words_plain $s]]
        if {$want} {
            assert {[llength $h] == 1 && [lindex $h 0 0] == $want} "'$s' gave $h"
        } else {
            assert {![llength $h]} "'$s' gave $h"
        }
    }
    assert {![llength [words_hits "# on the other\n# hand, the test"]]}
}

# --- a copy of the tree, with the wording planted in a temporary copy ------
test words_copy_clean_passes_planted_fails {
    set d [words_copy words_copy]
    set un [file join $d UNMET.md]
    set r [words_check $d $un]
    assert {![llength [dict get $r bad]]} "the clean copy: [dict get $r bad]"
    assert {[llength [dict get $r files]] == [llength [words_files [Troot]]] - [llength [dict get $r binary]]}
    # one line planted at the end of the copy's flow/block.tcl
    set p [file join $d flow block.tcl]
    set n [words_plant $p "# tested on h|and-made inputs (a line this test plants in a copy)"]
    set r [words_check $d $un]
    assert {[llength [dict get $r bad]] == 1 && [string match "flow/block.tcl:$n: *" [lindex [dict get $r bad] 0]]} [dict get $r bad]
    # a words row in UNMET does not excuse a file of the project
    set f [open $un a]; puts $f "| words | flow/block.tcl:$n | planted |"; close $f
    set r [words_check $d $un]
    assert {[llength [dict get $r bad]] == 2} [dict get $r bad]
}
test words_fixture_taken_listed_or_fails {
    set d [words_copy words_fixture]
    set un [file join $d UNMET.md]
    set readme [file join $d tests fixtures README.md]
    # the folders the README lists: c-1 and c-2 at least
    assert {{tests/fixtures/c-1/} in [words_taken $d] && {tests/fixtures/c-2/} in [words_taken $d]} [words_taken $d]
    set p [file join $d tests fixtures c-1 README.md]
    set n [words_plant $p "Labelled by a p|erson."]
    # not listed: fails
    set r [words_check $d $un]
    assert {[llength [dict get $r bad]] == 1 && [string match "tests/fixtures/c-1/README.md:$n: *" [lindex [dict get $r bad] 0]]} [dict get $r bad]
    # listed: passes, and is named as listed
    set f [open $un a]; puts $f "| words | tests/fixtures/c-1/README.md:$n | a file taken from elsewhere |"; close $f
    set r [words_check $d $un]
    assert {![llength [dict get $r bad]] && [llength [dict get $r listed]] == 1} $r
    # the row off by one line: the hit fails and the row is stale
    spit $un [string map [list "README.md:$n " "README.md:[expr {$n-1}] "] [slurp $un]]
    set r [words_check $d $un]
    assert {[llength [dict get $r bad]] == 2} [dict get $r bad]
    # the same wording in the fixtures' own README (the project's file): fails
    spit $un [slurp [file join [Troot] UNMET.md]]
    spit $p [slurp [file join [Troot] tests fixtures c-1 README.md]]
    set f [open $readme a]; puts $f [words_plain "Labelled by a p|erson."]; close $f
    set r [words_check $d $un]
    assert {[llength [dict get $r bad]] == 1 && [string match "tests/fixtures/README.md:*" [lindex [dict get $r bad] 0]]} [dict get $r bad]
    # without the fixtures' README no folder is taken from elsewhere: the
    # planted fixture line fails even when listed
    file delete $readme
    exec git -C $d add -A 2>@1
    set n [words_plant $p "Labelled by a p|erson."]
    set f [open $un a]; puts $f "| words | tests/fixtures/c-1/README.md:$n | a file taken from elsewhere |"; close $f
    set r [words_check $d $un]
    assert {[llength [dict get $r bad]] == 2} [dict get $r bad]
}
test words_small_tree_each_file {
    # a hit in each of two files: each named at its line; a file holding a
    # NUL byte is named as not read; a clean file passes
    set d [words_repo words_small [dict create \
        UNMET.md $::words_unmet_none \
        a.md [words_plain "clean\nh|and-made\n"] \
        b/c.tcl [words_plain "# ok\n# ok\n# m|anually set\n"] \
        d.txt "clean\n" \
        e.bin "x\0[words_plain h|andmade]"]]
    set r [words_check $d [file join $d UNMET.md]]
    set bad [dict get $r bad]
    assert {[llength $bad] == 2 && [string match "a.md:2: *" [lindex $bad 0]] && [string match "b/c.tcl:3: *" [lindex $bad 1]]} $bad
    assert {[dict get $r binary] eq "e.bin"} [dict get $r binary]
    # the same tree with the two lines reworded passes
    spit [file join $d a.md] "clean\ninputs written in the test\n"
    spit [file join $d b c.tcl] "# ok\n# ok\n# set in the test\n"
    set r [words_check $d [file join $d UNMET.md]]
    assert {![llength [dict get $r bad]]} [dict get $r bad]
}

# --- a check that cannot run fails ---------------------------------------
test words_no_git_fails {
    set d [words_repo words_nogit [dict create UNMET.md $::words_unmet_none a.md "clean\n"]]
    set bin [file join $d emptybin]
    file mkdir $bin
    set rc [with_path $bin { catch {words_check $d [file join $d UNMET.md]} e }]
    assert {$rc && [string match "*git ls-files*did not run*" $e]} $e
}
test words_not_a_work_tree_fails {
    # a folder with a file but no repository; git stops at the folder above
    set d [scratch words_norepo]
    spit [file join $d sub a.md] "clean\n"
    spit [file join $d sub UNMET.md] $::words_unmet_none
    set old [expr {[info exists ::env(GIT_CEILING_DIRECTORIES)] ? $::env(GIT_CEILING_DIRECTORIES) : ""}]
    set ::env(GIT_CEILING_DIRECTORIES) $d
    try {
        set rc [catch {words_check [file join $d sub] [file join $d sub UNMET.md]} e]
    } finally {
        if {$old eq ""} { unset ::env(GIT_CEILING_DIRECTORIES) } else { set ::env(GIT_CEILING_DIRECTORIES) $old }
    }
    assert {$rc && [string match "*did not run*" $e]} $e
}
test words_empty_list_fails {
    # a work tree with nothing tracked (its UNMET.md written but not added)
    set d [words_repo words_empty {}]
    spit [file join $d UNMET.md] $::words_unmet_none
    assert {[catch {words_check $d [file join $d UNMET.md]} e] && [string match "*lists no file*" $e]} $e
}
test words_unreadable_fails {
    # a tracked file gone from the folder, and one replaced by a folder
    set d [words_repo words_unread [dict create UNMET.md $::words_unmet_none a.md "clean\n" b.md "clean\n"]]
    file delete [file join $d a.md]
    assert {[catch {words_check $d [file join $d UNMET.md]} e] && [string match "*a.md*" $e]} $e
    spit [file join $d a.md] "clean\n"
    file delete [file join $d b.md]
    file mkdir [file join $d b.md]
    assert {[catch {words_check $d [file join $d UNMET.md]} e] && [string match "*b.md*" $e]} $e
}
test words_no_unmet_fails {
    set d [words_repo words_nounmet [dict create a.md "clean\n"]]
    assert {[catch {words_check $d [file join $d UNMET.md]} e] && [string match "*missing file*" $e]} $e
}
