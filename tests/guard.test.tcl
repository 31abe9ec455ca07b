# Guard rings and the guard check

# cells from make layout (build.test.tcl), with the damaged copies beside them
set guard_gds [file join $root build gds]
set guard_case_dir [file join [file dirname $guard_gds] tests guard]

# guard_ntap parameters
set ntap_good {inner_width 10.0 inner_height 10.0 ring_width 0.60}
ok guard_ntap_defaults { arlic::check guard_ntap [arlic::guard_ntap::defaults] }
key_cases guard_ntap guard_ntap $ntap_good well {
    inner_width 10u "is not a number (range 1.0 to 1200.0)"
    inner_height {} "is not a number (range 1.0 to 1200.0)"
    ring_width 0,6 "is not a number (range 0.30 to 5.0)"
}
limit_cases guard_ntap $ntap_good {
    inner_width 0.995 1.0 1200.0 1200.005
    inner_height 0.995 1.0 1200.0 1200.005
    ring_width 0.295 0.30 5.0 5.005
}
fails guard_ntap_off_grid "guard_ntap: inner_width = 10.003 is not on the 5 nm grid" \
    [list arlic::check guard_ntap [dict replace $ntap_good inner_width 10.003]]
ok guard_ntap_netlist {
    set text [arlic::netlist guard_ntap ring $ntap_good]
    assert {$text eq ".subckt ring VDD\n.ends ring\n"} "netlist: $text"
}

# damaged copies of the built cells
file delete -force $guard_case_dir
lassign [run [python_exe] [file join $root tests cases guard_cases.py] $guard_gds $guard_case_dir] \
    cases_code cases_output
ok guard_cases_written {
    assert {$cases_code == 0} "case writer failed: $cases_output"
}

# every built cell passes, and every primitive's cells are built
set built [lsort [glob -nocomplain -directory $guard_gds *.gds]]
ok guard_every_cell_built {
    set names {}
    foreach path $built {
        lappend names [file rootname [file tail $path]]
    }
    foreach params [glob -directory [file join $root prims] *.params] {
        set name [file rootname [file tail $params]]
        assert {$name in $names} "no [file join $guard_gds $name.gds]"
    }
    foreach name {cmim_min cmim_max inductor_min inductor_max} {
        assert {$name in $names} "no [file join $guard_gds $name.gds]"
    }
}
foreach path $built {
    ok guard_passes_[file rootname [file tail $path]] {
        lassign [rule_run guard $path] code output
        foreach line [split $output \n] {
            if {[string match "guard: note *" $line]} {
                puts "  $line"
            }
        }
        assert {$code == 0} "guard.py: $output"
    }
}

set damaged {
    gap 1 "p+ tap at (*, *) is not a closed ring"
    ntap_gap 1 "n+ tap at (*, *) is not a closed ring"
    wrong_implant 1 "tap diffusion at (*, *) is of the wrong implant for its well"
    ntap_no_well 1 "tap diffusion at (*, *) is of the wrong implant for its well"
    no_label 1 "p+ tap at (*, *) has no Metal1 label"
    no_contacts 1 "p+ tap at (*, *) has a stretch with no contact within 1.0 um"
    no_ring 1 "p MOS gate at (*, *) is not inside a closed n+ ring"
    ring_cut_below 1 "p MOS gate at (*, *) is not inside a closed n+ ring"
    shield_removed 1 "inductor at (*, *) was drawn with a shield and has lost it"
    shield_half 1 "inductor at (*, *) was drawn with a shield and has lost it"
    shield_off_ring 1 "inductor at (*, *) has a shield that is not joined by Metal1 to a closed p+ ring"
    shield_solid 1 "inductor at (*, *) has a shield with no slots at (*, *)"
    no_inductor_label 1 "inductor at (*, *) has no 'inductor2' label"
    no_shield_word 1 "inductor at (*, *) has no single shield=0 or shield=1"
    empty 1 "cell empty holds no shapes"
}
foreach {name code message} $damaged {
    set path [file join $guard_case_dir $name.gds]
    ok guard_fails_$name [list rule_expect guard $path $code "*guard: FAIL $path: $message*"]
}
ok guard_passes_shield_two_strips_lost [list rule_expect guard \
    [file join $guard_case_dir shield_two_strips_lost.gds] 0 "*guard: pass *"]

# files that can't be read
rule_unreadable_cases guard
ok guard_reads_every_file {
    set clean [file join $guard_gds guard_ntap_min.gds]
    lassign [rule_run guard [file join $root tests cases guard_garbled.txt] $clean] code output
    assert {$code == 2} "exit $code: $output"
    assert {[string match "*guard: pass $clean*" $output]} "output: $output"
}

# the faults' build steps, on copies
foreach {fault cell message} {
    guard_ring_removed switch_max "n MOS gate at (*, *) is not inside a closed p+ ring"
    shield_removed inductor_max "inductor at (*, *) was drawn with a shield and has lost it"
} {
    ok guard_fault_$fault {
        set copy [file join $guard_case_dir fault_$cell.gds]
        file copy -force [file join $guard_gds $cell.gds] $copy
        lassign [run [python_exe] [file join $root tests cases guard_faults.py] $fault $copy] \
            code output
        assert {$code == 0} "guard_faults.py: $output"
        rule_expect guard $copy 1 "*guard: FAIL $copy: $message*"
    }
}
ok guard_fault_unknown {
    lassign [run [python_exe] [file join $root tests cases guard_faults.py] ring_cut] code output
    assert {$code == 2} "exit $code: $output"
}
