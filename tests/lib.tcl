# Test helpers shared by tests/*.test.tcl

namespace eval ::t {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# The counts and the listed misses live apart from ::t, where every test
# file runs, so that a test's own variable of the same name cannot reset them
namespace eval ::t::tally {
    variable passed 0
    variable failed 0
    variable missed 0
    variable listed {}
}

lappend auto_path [file join $::t::root lib]
package require arlic

# Test names listed as misses in signoff/pending (rows tests:NAME)
proc ::t::load_listed {} {
    variable root
    upvar #0 ::t::tally::listed listed
    set path [file join $root signoff pending]
    if {![file exists $path]} {
        return
    }
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^tests:(\S+)} $line -> name]} {
            lappend listed $name
        }
    }
    close $channel
}

proc ::t::report {name ok detail} {
    upvar #0 ::t::tally::passed passed ::t::tally::failed failed ::t::tally::missed missed \
        ::t::tally::listed listed
    if {$ok} {
        incr passed
        puts "PASS $name"
    } elseif {$name in $listed} {
        incr missed
        puts "MISS $name (listed in signoff/pending): $detail"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

# Within 0.1 % of a hand figure, which catches a factor of 2 or a flipped sign
proc ::t::hand_compare {what value hand} {
    set error [expr {$value / $hand - 1}]
    if {!(abs($error) <= 0.001)} {
        error [format "%s = %.6g is %+.2f %% from the hand figure %.6g" \
            $what $value [expr {100 * $error}] $hand]
    }
}

proc ::t::assert {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error "assertion failed: $message"
    }
}

# Passes when the script runs without error.
proc ::t::ok {name script} {
    if {[catch {uplevel 1 $script} message]} {
        report $name 0 $message
    } else {
        report $name 1 ""
    }
}

# Passes when the script fails with a message that matches the glob pattern.
proc ::t::fails {name pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        report $name 0 "no error (expected '$pattern')"
    } elseif {![string match $pattern $message]} {
        report $name 0 "message '$message' does not match '$pattern'"
    } else {
        report $name 1 ""
    }
}

proc ::t::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The Python that has the klayout module
proc ::t::python_exe {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

# Runs a command; returns {exit_code output}.
proc ::t::run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [lindex [dict get $options -errorcode] 2]
    if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        set code -1
    }
    return [list $code $output]
}

# One of our GDS checks in rules/ on some files; returns {exit_code output}
proc ::t::rule_run {rule args} {
    variable root
    return [run [python_exe] [file join $root rules $rule.py] {*}$args]
}

# The check on one file must exit with code and print a line matching pattern
proc ::t::rule_expect {rule path code pattern} {
    lassign [rule_run $rule $path] got output
    assert {$got == $code} "exit $got: $output"
    assert {[string match $pattern $output]} "output: $output"
}

# A garbled file, a missing one and no file at all must fail the check
proc ::t::rule_unreadable_cases {rule} {
    variable root
    ok ${rule}_fails_garbled_file [list rule_expect $rule \
        [file join $root tests cases guard_garbled.txt] 2 "*can't read*"]
    ok ${rule}_fails_missing_file [list rule_expect $rule \
        [file join $root build tests no_such.gds] 2 "*no_such.gds: can't read*"]
    ok ${rule}_fails_without_input [list apply {{rule} {
        lassign [rule_run $rule] code output
        assert {$code == 2} "exit $code: $output"
    } ::t} $rule]
}

# At and just past each limit of a key: {key below low high above} rows
proc ::t::limit_cases {primitive base limits} {
    foreach {key below low high above} $limits {
        ok ${primitive}_at_low_$key [list arlic::check $primitive [dict replace $base $key $low]]
        ok ${primitive}_at_high_$key [list arlic::check $primitive [dict replace $base $key $high]]
        fails ${primitive}_below_$key "$primitive: $key = $below is out of range*" \
            [list arlic::check $primitive [dict replace $base $key $below]]
        fails ${primitive}_above_$key "$primitive: $key = $above is out of range*" \
            [list arlic::check $primitive [dict replace $base $key $above]]
    }
}

# Each key missing, one unknown key, a list that is no dict, and garbled
# values given as {key value message} rows
proc ::t::key_cases {name primitive good unknown garbled} {
    foreach key [dict keys $good] {
        fails ${name}_missing_$key "$primitive: $key is missing (range *)" \
            [list arlic::check $primitive [dict remove $good $key]]
    }
    fails ${name}_unknown_key "$primitive: unknown key '$unknown'*" \
        [list arlic::check $primitive [dict replace $good $unknown 1]]
    fails ${name}_not_a_dict "$primitive: parameters are not a Tcl dict" \
        [list arlic::check $primitive [lrange $good 0 2]]
    set index 0
    foreach {key value message} $garbled {
        fails ${name}_garbled_[incr index]_$key "$primitive: $key = '$value' $message" \
            [list arlic::check $primitive [dict replace $good $key $value]]
    }
}

# Magic's layout build of the given .params files into the folder out;
# returns {exit_code output}
proc ::t::magic_build {out params} {
    variable root
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set ::env(ARLIC_BUILD) $out
    set ::env(ARLIC_PARAMS) $params
    set current [pwd]
    cd $root
    try {
        return [run magic -dnull -noconsole -rcfile $rc scripts/build_layout.tcl]
    } finally {
        cd $current
        unset ::env(ARLIC_BUILD) ::env(ARLIC_PARAMS)
    }
}

# Logs that must not parse: tests/cases/PREFIX_log_CASE.txt for each case,
# each failing with its pattern
proc ::t::log_cases {prefix names cases} {
    variable root
    foreach {case pattern} $cases {
        fails ${prefix}_log_$case $pattern [list spice::parse_figures \
            [file join $root tests cases ${prefix}_log_$case.txt] $names]
    }
}
