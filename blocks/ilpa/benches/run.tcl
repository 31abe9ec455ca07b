# ILPA benches under signoff: tclsh blocks/ilpa/benches/run.tcl fft|drain|lock
#
# signoff runs this once a corner with SIGNOFF_DIR, _HEADER, _NETLIST and
# _CORNER set. The deck takes the corner's .ic values from start.ic, which
# the sizing writes, because a deck alone cannot tell ss_hot from ff_hot.

source [file join [file dirname [file normalize [info script]]] fft.tcl]
source [file join [file dirname [file normalize [info script]]] drain.tcl]
source [file join [file dirname [file normalize [info script]]] lock.tcl]

namespace eval ::bench {
    variable here [file dirname [file normalize [info script]]]
    variable start_path [file join $here start.ic]
    variable tank_path [file join $here tank.txt]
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

# A deck in this folder, with the kit's .spiceinit
proc ::bench::write_deck {folder name text} {
    file mkdir $folder
    spice::write_text [file join $folder $name] $text
    spice::write_text [file join $folder .spiceinit] [spice::init_text]
}

proc ::bench::deck_text {template substitutions} {
    return [string map $substitutions [spice::read_text $template]]
}

proc ::bench::run {kind} {
    variable start_path
    variable tank_path
    if {$kind ni {fft drain lock}} {
        error "bench: unknown bench '$kind'"
    }
    set folder [environment SIGNOFF_DIR]
    set corner [environment SIGNOFF_CORNER]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    if {$kind eq "lock"} {
        print_figures [lock_run $folder $corner $header $netlist $start_path $tank_path]
    } else {
        print_figures [locked_run $kind $folder $corner $header $netlist $start_path]
    }
}

# The substitutions of every deck: the corner's header, netlist and start
proc ::bench::deck_values {folder corner header netlist start_path} {
    set start [file join $folder start.ic]
    spice::write_text $start "* start of corner $corner\n[start_lines $start_path $corner]\n"
    return [list \$HEADER $header \$NETLIST $netlist \$START $start \$ROOT $::sizing::root]
}

proc ::bench::search_figures {printed} {
    return [dict create trim_code [expr {int([dict get $printed trim_code])}] \
        trim_free [expr {int([dict get $printed trim_free])}]]
}

proc ::bench::locked_run {kind folder corner header netlist start_path} {
    variable here
    write_deck $folder run.sp [deck_text [file join $here $kind.sp] [deck_values $folder $corner $header $netlist $start_path]]
    set names [expr {$kind eq "fft" ? {trim_code trim_free vddh_off_ma} : {trim_code trim_free}}]
    set printed [spice::simulate $folder run.sp $names]
    if {$kind eq "fft"} {
        set figures [fft_figures [file join $folder fft_wave.txt] [dict get $printed vddh_off_ma]]
    } else {
        set figures [drain_figures [file join $folder drain_chosen.txt] [file join $folder drain_zero.txt]]
    }
    return [dict merge [search_figures $printed] $figures]
}

# The search, then one run a frequency, each in its own folder. The
# figures of the search are printed even where the lock figures fail.
proc ::bench::lock_run {folder corner header netlist start_path tank_path} {
    variable here
    variable lock_folder $folder
    variable lock_values [deck_values $folder $corner $header $netlist $start_path]
    write_deck $folder run.sp [deck_text [file join $here lock.sp] $lock_values]
    set printed [spice::simulate $folder run.sp {trim_code trim_free}]
    set search [search_figures $printed]
    variable lock_code [dict get $search trim_code]
    set free [dict get $search trim_free]
    set free_hz [expr {[dict exists $printed free_hz] ? [dict get $printed free_hz] : 0}]
    set tanks [spice::read_dict_text $tank_path]
    if {![dict exists $tanks $corner]} {
        error "bench: $tank_path holds no tank figures for corner '$corner'"
    }
    print_figures [dict create code $lock_code trim_free $free]

    # a stage that does not lock leaves its rows without figures; a run
    # that fails in any other way stops the bench
    if {[catch {lock_figures ::bench::lock_step_run $free $free_hz} figures options]} {
        if {![string match "bench: the *" $figures]} {
            return -options $options $figures
        }
        puts $figures
        return {}
    }
    if {$free} {
        set figures [dict merge $figures [injection_figures [dict get $tanks $corner] $free_hz [dict get $figures free_gate_v]]]
    }
    return $figures
}

proc ::bench::lock_step_run {frequency} {
    variable here
    variable lock_folder
    variable lock_values
    variable lock_code
    set folder [file join $lock_folder [format "step_%.3f" [expr {$frequency / 1e6}]]]
    file delete -force $folder
    write_deck $folder run.sp [step_text [spice::read_text [file join $here lock_step.sp]] $frequency $lock_code $lock_values]
    spice::simulate $folder run.sp {}
    return [step_figures [file join $folder lock_step.txt] $frequency]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::bench::run [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
