# Magic-side: the opening that flow/magic/drc.tcl, extract.tcl and
# layout.tcl share.  Each sources it from its own folder, then names its
# message tag and the environment values it reads:
#   source [file join [file dirname [info script]] session.tcl]
#   session DRC {work WORK gds GDS}    ;# sets work from JOULATCH_WORK, ...
# A missing value is an error: session_die prints "TAG-ERROR: ..." and quits
# Magic (exit 1); the caller (a flow/*.tcl step) then fails.

proc session_die {msg} {
    puts "$::session_tag-ERROR: $msg"
    flush stdout
    quit -noprompt
    exit 1
}

# session TAG {VAR KEY ...}: the message tag; each global VAR set from env
# JOULATCH_KEY
proc session {tag vars} {
    set ::session_tag $tag
    if {[catch {
        foreach {var key} $vars { set ::$var $::env(JOULATCH_$key) }
    } msg]} { session_die "environment: $msg" }
}
