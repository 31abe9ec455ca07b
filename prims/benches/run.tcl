# Primitive benches under signoff: tclsh prims/benches/run.tcl mirror|pair CELL
#
# signoff runs this once a corner and sample with SIGNOFF_DIR, _HEADER,
# _NETLIST and _VDD set. The bench reads the cell's own dict from prims/.

namespace eval ::prims_bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}
lappend auto_path [file join $::prims_bench::root lib]
package require arlic
source [file join $::prims_bench::root scripts spice.tcl]
source [file join $::prims_bench::root prims benches mirror.tcl]
source [file join $::prims_bench::root prims benches pair.tcl]

proc ::prims_bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "prims bench: $name is not set; signoff runs this bench"
    }
    return $::env($name)
}

proc ::prims_bench::write_deck {folder name text} {
    file mkdir $folder
    spice::write_text [file join $folder $name] $text
    spice::write_text [file join $folder .spiceinit] [spice::init_text]
}

proc ::prims_bench::print_figures {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

proc ::prims_bench::run {kind cell} {
    variable root
    if {$kind ni {mirror pair}} {
        error "prims bench: unknown bench '$kind'"
    }
    lassign [arlic::read_params_file [file join $root prims $cell.params]] primitive params
    if {$primitive ne $kind} {
        error "prims bench: $cell is a $primitive, not a $kind"
    }
    arlic::check $primitive $params
    set arguments [list [environment SIGNOFF_DIR] $cell $params [environment SIGNOFF_HEADER] \
        [environment SIGNOFF_NETLIST] [environment SIGNOFF_VDD]]
    print_figures [${kind}_run {*}$arguments]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::prims_bench::run {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
