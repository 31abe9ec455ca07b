# Gate admittance of the switch at 2.4 GHz, from prims/benches/gate_admittance.sp

namespace eval ::gate_admittance {
    variable bench prims/benches/gate_admittance.sp
    variable figures {g_ms c_pf}
    variable c_limit_pct 10.0
    variable g_limit_ms 2.0
}

source [file join [file dirname [info script]] spice.tcl]

# Run folder with bench, netlist and .spiceinit
proc ::gate_admittance::prepare {folder netlist {vgate ""}} {
    variable bench
    set deck [spice::read_text [spice::path $bench]]
    if {$vgate ne ""} {
        if {![string is double -strict $vgate]} {
            error "gate bias '$vgate' is not a number"
        }
        if {[regsub -line {^\.param vgate = \S+$} $deck ".param vgate = $vgate" deck] != 1} {
            error "$bench holds no single '.param vgate' line"
        }
    }
    return [spice::prepare $folder gate_admittance.sp $deck [list switch.spice $netlist]]
}

proc ::gate_admittance::simulate {folder} {
    variable figures
    return [spice::simulate $folder gate_admittance.sp $figures]
}

proc ::gate_admittance::measure {folder netlist {vgate ""}} {
    prepare $folder $netlist $vgate
    return [simulate $folder]
}

proc ::gate_admittance::extracted {cell} {
    return [spice::extracted $cell]
}

proc ::gate_admittance::parse_figures {log} {
    variable figures
    return [spice::parse_figures $log $figures]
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
