# Gate admittance of the switch at 2.4 GHz, from prims/benches/gate_admittance.sp

namespace eval ::gate_admittance {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable bench prims/benches/gate_admittance.sp
    variable config signoff/prims.toml
    variable figures {g_ms c_pf}
    variable c_limit_pct 10.0
    variable g_limit_ms 2.0
}

proc ::gate_admittance::path {name} {
    variable root
    return [file join $root $name]
}

proc ::gate_admittance::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::gate_admittance::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Command in the project root
proc ::gate_admittance::in_root {args} {
    variable root
    set here [pwd]
    cd $root
    try {
        return [exec {*}$args 2>@1]
    } finally {
        cd $here
    }
}

proc ::gate_admittance::older {path sources} {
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
proc ::gate_admittance::extracted {cell} {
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

# Run folder with bench, netlist and .spiceinit
proc ::gate_admittance::prepare {folder netlist {vgate ""}} {
    variable bench
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set netlist [path $netlist]
    foreach source [list [path $bench] $netlist $init] {
        if {![file isfile $source]} {
            error "missing $source"
        }
    }

    set folder [path $folder]
    file delete -force $folder
    file mkdir $folder

    set deck [read_text [path $bench]]
    if {$vgate ne ""} {
        if {![string is double -strict $vgate]} {
            error "gate bias '$vgate' is not a number"
        }
        if {[regsub -line {^\.param vgate = \S+$} $deck ".param vgate = $vgate" deck] != 1} {
            error "$bench holds no single '.param vgate' line"
        }
    }
    write_text [file join $folder gate_admittance.sp] $deck
    file copy $netlist [file join $folder switch.spice]

    # We ask for one thread because the system init file can start several
    write_text [file join $folder .spiceinit] "[read_text $init]\nset num_threads=1\n"
    return $folder
}

# ngspice picks up .spiceinit from its working folder
proc ::gate_admittance::simulate {folder} {
    set folder [path $folder]
    set here [pwd]
    cd $folder
    try {
        set status [catch {
            exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b gate_admittance.sp >& run.log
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
    return [parse_figures $log]
}

proc ::gate_admittance::measure {folder netlist {vgate ""}} {
    prepare $folder $netlist $vgate
    return [simulate $folder]
}

# Figures printed as "name = number". An ngspice error line voids the log.
proc ::gate_admittance::parse_figures {log {names ""}} {
    variable figures
    if {$names eq ""} {
        set names $figures
    }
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

# C is taken relative to the smaller value, which keeps the check symmetric
proc ::gate_admittance::compare {first second} {
    variable c_limit_pct
    variable g_limit_ms
    set c_first [dict get $first c_pf]
    set c_second [dict get $second c_pf]
    set smaller [expr {min($c_first, $c_second)}]
    if {$smaller <= 0} {
        error "gate capacitance not positive ($c_first and $c_second pF)"
    }
    set c_pct [expr {100.0 * abs($c_first - $c_second) / $smaller}]
    set g_ms [expr {abs([dict get $first g_ms] - [dict get $second g_ms])}]

    set problems {}
    if {$c_pct > $c_limit_pct} {
        lappend problems [format "C differs by %.2f %% (%g and %g pF, limit %g %%)" \
            $c_pct $c_first $c_second $c_limit_pct]
    }
    if {$g_ms > $g_limit_ms} {
        lappend problems [format "G differs by %.3f mS (%g and %g mS, limit %g mS)" \
            $g_ms [dict get $first g_ms] [dict get $second g_ms] $g_limit_ms]
    }
    if {[llength $problems]} {
        error [join $problems "; "]
    }
    return [dict create c_pct $c_pct g_ms $g_ms]
}
