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

# A Tcl dict written over several lines, with # comment lines
proc ::spice::read_dict_text {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {![regexp {^\s*#} $line]} {
            lappend lines $line
        }
    }
    return [join $lines \n]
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
    set init [init_text]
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

    write_text [file join $folder .spiceinit] $init
    return $folder
}

# The kit's .spiceinit, asking for one thread because the system init file
# can start several, and without the progress lines of long runs
proc ::spice::init_text {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $init]} {
        error "missing $init"
    }
    return "[read_text $init]\nset num_threads=1\nset norefvalue\n"
}

# ngspice picks up .spiceinit from its working folder
proc ::spice::simulate {folder deck_name names} {
    return [lindex [simulate_many [list [list $folder $deck_name $names]]] 0]
}

proc ::spice::workers {} {
    if {[info exists ::env(ARLIC_WORKERS)]} {
        set count $::env(ARLIC_WORKERS)
    } elseif {[catch {exec nproc} count]} {
        set count 1
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "ARLIC_WORKERS = '$count' is not a positive integer"
    }
    return $count
}

# Runs each {folder deck names} job in its own folder, at most one ngspice
# a worker, and returns the figures in the order of the jobs. The first
# failure is raised once every started run has ended.
proc ::spice::simulate_many {jobs} {
    variable running 0
    variable finished {}
    set limit [workers]
    set index 0
    set failures {}
    while {$index < [llength $jobs] || $running > 0} {
        while {$running < $limit && $index < [llength $jobs]} {
            lassign [lindex $jobs $index] folder deck_name
            set directory [path $folder]
            set script "exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b '$deck_name' > run.log 2>&1"
            set here [pwd]
            cd $directory
            try {
                set channel [open "|[list sh -c $script]" r]
            } finally {
                cd $here
            }
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ::spice::collect $channel $index]
            incr running
            incr index
        }
        vwait ::spice::running
    }
    set results {}
    for {set index 0} {$index < [llength $jobs]} {incr index} {
        lassign [lindex $jobs $index] folder deck_name names
        set log [file join [path $folder] run.log]
        if {[dict get $finished $index] ne ""} {
            set tail ""
            if {[file isfile $log]} {
                set tail [join [lrange [split [string trim [read_text $log]] \n] end-4 end] \n]
            }
            lappend failures "ngspice failed in [path $folder]: [dict get $finished $index]\n$tail"
            continue
        }
        if {[catch {parse_figures $log $names} figures]} {
            lappend failures $figures
            continue
        }
        lappend results $figures
    }
    if {[llength $failures]} {
        error [lindex $failures 0]
    }
    return $results
}

proc ::spice::collect {channel index} {
    variable running
    variable finished
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    dict set finished $index [expr {$status ? ($message eq "" ? "exit status non-zero" : $message) : ""}]
    incr running -1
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
        if {[regexp -nocase {timestep too small|simulation\(s\) aborted} $line failure]} {
            error "ngspice run in $log stopped: $failure"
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
