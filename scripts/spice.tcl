# ngspice runs for the project's own benches and tests

namespace eval ::spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable config signoff/prims.toml
}

proc ::spice::path {name} {
    variable root
    return [file join $root $name]
}

proc ::spice::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::spice::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Command in the project root
proc ::spice::in_root {args} {
    variable root
    set here [pwd]
    cd $root
    try {
        return [exec {*}$args 2>@1]
    } finally {
        cd $here
    }
}

proc ::spice::older {path sources} {
    if {![file isfile $path]} {
        return 1
    }
    foreach source $sources {
        if {[file mtime $path] < [file mtime $source]} {
            return 1
        }
    }
    return 0
}

# Extracted netlist, refreshed from the GDS and the sign-off configuration
proc ::spice::extracted {cell} {
    variable config
    set layout [path build/gds/$cell.gds]
    set netlist [path build/extracted/$cell.spice]
    if {![file isfile $layout]} {
        error "no layout build/gds/$cell.gds (run make layout)"
    }
    set sources [list $layout [path $config]]
    if {[older $netlist $sources]} {
        if {[catch {in_root signoff extract $config $cell} output]} {
            error "signoff extract $cell failed: $output"
        }
    }
    if {[older $netlist $sources]} {
        error "signoff extract left no fresh build/extracted/$cell.spice"
    }
    return $netlist
}

# A fresh run folder holding the deck, the files it includes and the kit's
# .spiceinit. files is a list of {name source} pairs, sources relative to
# the project root.
proc ::spice::prepare {folder deck_name deck_text files} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $init]} {
        error "missing $init"
    }
    foreach {name source} $files {
        if {![file isfile [path $source]]} {
            error "missing [path $source]"
        }
    }

    set folder [path $folder]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder $deck_name] $deck_text
    foreach {name source} $files {
        file copy [path $source] [file join $folder $name]
    }

    # We ask for one thread because the system init file can start several
    write_text [file join $folder .spiceinit] "[read_text $init]\nset num_threads=1\n"
    return $folder
}

# ngspice picks up .spiceinit from its working folder
proc ::spice::simulate {folder deck_name names} {
    set folder [path $folder]
    set here [pwd]
    cd $folder
    try {
        set status [catch {
            exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $deck_name >& run.log
        } message]
    } finally {
        cd $here
    }
    set log [file join $folder run.log]
    if {$status} {
        set tail ""
        if {[file isfile $log]} {
            set tail [join [lrange [split [string trim [read_text $log]] \n] end-4 end] \n]
        }
        error "ngspice failed in $folder: $message\n$tail"
    }
    return [parse_figures $log $names]
}

# Figures printed as "name = number". An ngspice error line voids the log.
proc ::spice::parse_figures {log names} {
    if {![file isfile $log]} {
        error "no log $log"
    }
    set text [read_text $log]
    if {[string trim $text] eq ""} {
        error "empty log $log"
    }

    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice error in $log: [string trim $line]"
        }
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }

        # Tcl reads nan and inf as doubles
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "unparsed figure in $log: '[string trim $line]'"
        }
        if {[dict exists $found $name]} {
            error "figure $name printed twice in $log"
        }
        dict set found $name [expr {double($value)}]
    }

    foreach name $names {
        if {![dict exists $found $name]} {
            error "figure $name missing from $log"
        }
    }
    return $found
}
