# ILPA: the committed schematic against the sizing

source [file join $root blocks ilpa schematic.tcl]

set schematic_committed [spice::read_text [file join $root blocks ilpa ilpa.spice]]

# The first line where two netlists differ, or nothing
proc schematic_difference {committed written} {
    set old [split $committed \n]
    set new [split $written \n]
    for {set index 0} {$index < max([llength $old], [llength $new])} {incr index} {
        if {[lindex $old $index] ne [lindex $new $index]} {
            return [format "line %d: committed '%s', sizing '%s'" [expr {$index + 1}] \
                [lindex $old $index] [lindex $new $index]]
        }
    }
    return ""
}

# The cell's own lines, between .subckt ilpa and .ends ilpa
proc schematic_cell_lines {text} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match ".subckt ilpa *" $line]} {
            set inside 1
        } elseif {$line eq ".ends ilpa"} {
            return $lines
        } elseif {$inside && $line ne "" && ![string match "\\**" $line]} {
            lappend lines $line
        }
    }
    error "schematic: no .subckt ilpa ... .ends ilpa"
}

if {[catch {sizing::schematic_sizing blocks/ilpa/ilpa.params} schematic_sizing]} {
    ok schematic_matches_sizing [list error $schematic_sizing]
} else {
    ok schematic_matches_sizing {
        set difference [schematic_difference $schematic_committed [sizing::schematic_text $schematic_sizing]]
        assert {$difference eq ""} "blocks/ilpa/ilpa.spice differs from the sizing (make schematic-ilpa): $difference"
    }

    ok schematic_bench_figures_match_sizing {
        set committed [spice::read_text [file join $::t::root blocks ilpa benches sizing.ctl]]
        set difference [schematic_difference $committed [sizing::bench_figures_text $schematic_sizing]]
        assert {$difference eq ""} "blocks/ilpa/benches/sizing.ctl differs from the sizing: $difference"
    }

    # a changed value in a copy must be caught
    ok schematic_changed_value_caught {
        set copy [string map {"Xshunt drain VSS cap_cmim w=" "Xshunt drain VSS cap_cmim w=1"} $schematic_committed]
        set difference [schematic_difference $copy [sizing::schematic_text $schematic_sizing]]
        assert {[string match "line *: committed 'Xshunt drain VSS cap_cmim w=1*" $difference]} $difference
    }

    # the VDDPA decoupling of at least 20 pF
    ok schematic_decoupling {
        set terms [dict get $schematic_sizing design terms]
        assert {[regexp -line {^Xdecoupling VDDPA VSS cap_cmim w=([0-9.]+)u l=([0-9.]+)u$} $schematic_committed -> w l]} \
            "no VDDPA decoupling"
        lassign $terms area edge
        set capacitance [expr {$area * $w * $l + 2.0 * $edge * ($w + $l)}]
        assert {$capacitance >= 20e-12 * 0.999} "VDDPA decoupling [expr {$capacitance * 1e12}] pF"
    }
}

ok schematic_ports {
    assert {[regexp -line {^\.subckt ilpa VDDPA VDDH VSS RFIN RFOUT EN_BIAS EN_INJ TRIM0 TRIM1 TRIM2$} $schematic_committed]} \
        "ports"
}

# no ideal element: every line of the cell instantiates a subcircuit
ok schematic_no_ideal_element {
    set ideal [lmap line [schematic_cell_lines $schematic_committed] {
        if {[string match -nocase "x*" $line]} continue
        set line
    }]
    assert {![llength $ideal]} "ideal elements: [join $ideal {; }]"
}
fails schematic_ideal_element_caught "assertion failed: ideal elements: Rload RFOUT VSS 50" {
    set copy [string map {".ends ilpa" "Rload RFOUT VSS 50\n.ends ilpa"} $schematic_committed]
    set ideal [lmap line [schematic_cell_lines $copy] {
        if {[string match -nocase "x*" $line]} continue
        set line
    }]
    assert {![llength $ideal]} "ideal elements: [join $ideal {; }]"
}
fails schematic_no_cell "schematic: no .subckt ilpa ... .ends ilpa" {
    schematic_cell_lines "* empty\n"
}

# ngspice folds case, so an inner net named like a port is that port
proc schematic_port_clashes {text} {
    set ports {VDDPA VDDH VSS RFIN RFOUT EN_BIAS EN_INJ TRIM0 TRIM1 TRIM2}
    set folded [lmap port $ports {string tolower $port}]
    set clashes {}
    foreach line [schematic_cell_lines $text] {
        foreach token [lrange $line 1 end] {
            if {[string first = $token] < 0 && [string tolower $token] in $folded && $token ni $ports} {
                lappend clashes "$token in '$line'"
            }
        }
    }
    return $clashes
}
ok schematic_no_port_clash {
    set clashes [schematic_port_clashes $schematic_committed]
    assert {![llength $clashes]} "inner nets named like ports: [join $clashes {; }]"
}
ok schematic_port_clash_caught {
    set copy [string map {"Xtrim_switch0 plate0 " "Xtrim_switch0 trim0 "} $schematic_committed]
    set clashes [schematic_port_clashes $copy]
    assert {[llength $clashes] == 1 && [string match "trim0 in 'Xtrim_switch0 trim0 *" [lindex $clashes 0]]} $clashes
}

# the switch finger by finger
ok schematic_switch_fingers {
    set fingers [dict get [sizing::read_params blocks/ilpa/ilpa.params] switch fingers]
    assert {[regexp {\.subckt ilpa_switch D G S B\n(.*?)\.ends ilpa_switch} $schematic_committed -> body]} "no ilpa_switch"
    set count [llength [regexp -all -inline -line {^XM[0-9]+ D G S B sg13_hv_nmos } $body]]
    assert {$count == $fingers} "$count finger instances, not $fingers"
}
