# ILPA benches under signoff: tclsh blocks/ilpa/benches/run.tcl fft|drain
#
# signoff runs this once a corner with SIGNOFF_DIR, _HEADER, _NETLIST and
# _CORNER set. The deck takes the corner's .ic values from start.ic, which
# the sizing writes, because a deck alone cannot tell ss_hot from ff_hot.

source [file join [file dirname [file normalize [info script]]] fft.tcl]
source [file join [file dirname [file normalize [info script]]] drain.tcl]

namespace eval ::bench {
    variable here [file dirname [file normalize [info script]]]
    variable start_path [file join $here start.ic]
}

# The .ic lines under "* corner NAME" in the sizing's start file
proc ::bench::start_lines {path corner} {
    if {![file isfile $path]} {
        error "bench: no start file $path"
    }
    set lines {}
    set inside 0
    set found 0
    foreach line [split [spice::read_text $path] \n] {
        if {[regexp {^\*\s*corner\s+(\S+)\s*$} $line -> name]} {
            set inside [expr {$name eq $corner}]
            incr found $inside
            continue
        }
        if {$inside && [regexp {^\.ic\s} $line]} {
            lappend lines $line
        }
    }
    if {$found != 1 || ![llength $lines]} {
        error "bench: $path holds no single set of .ic values for corner '$corner'"
    }
    return [join $lines \n]
}

proc ::bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "bench: $name is not set; signoff runs this bench"
    }
    return $::env($name)
}

proc ::bench::run {kind} {
    variable here
    variable start_path
    if {$kind ni {fft drain}} {
        error "bench: unknown bench '$kind'"
    }
    set folder [environment SIGNOFF_DIR]
    set corner [environment SIGNOFF_CORNER]
    set deck [spice::read_text [file join $here $kind.sp]]
    spice::write_text [file join $folder start.ic] "* start of corner $corner\n[start_lines $start_path $corner]\n"
    set deck [string map [list \$HEADER [environment SIGNOFF_HEADER] \$NETLIST [environment SIGNOFF_NETLIST] \
        \$START [file join $folder start.ic] \$ROOT $::sizing::root] $deck]
    spice::write_text [file join $folder run.sp] $deck
    spice::write_text [file join $folder .spiceinit] [spice::init_text]
    set names [expr {$kind eq "fft" ? {trim_code trim_free vddh_off_ma} : {trim_code trim_free}}]
    set printed [spice::simulate $folder run.sp $names]
    puts [format "trim_code = %d" [expr {int([dict get $printed trim_code])}]]
    puts [format "trim_free = %d" [expr {int([dict get $printed trim_free])}]]
    if {$kind eq "fft"} {
        print_figures [fft_figures [file join $folder fft_wave.txt] [dict get $printed vddh_off_ma]]
    } else {
        print_figures [drain_figures [file join $folder drain_chosen.txt] [file join $folder drain_zero.txt]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::bench::run [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
