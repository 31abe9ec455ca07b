# Latch-up reach of the ties and the latch-up check

# cells from make layout (build.test.tcl)
set latchup_gds [file join $root build gds]
set latchup_case_dir [file join $root build tests latchup]

file delete -force $latchup_case_dir
lassign [run [python_exe] [file join $root tests cases latchup_cases.py] $latchup_case_dir] \
    cases_code cases_output
ok latchup_cases_written {
    assert {$cases_code == 0} "case writer failed: $cases_output"
}

# every built cell passes
set latchup_built [lsort [glob -nocomplain -directory $latchup_gds *.gds]]
ok latchup_cells_built {
    assert {[llength $latchup_built] > 0} "no GDS in $latchup_gds"
}
foreach path $latchup_built {
    ok latchup_passes_[file rootname [file tail $path]] [list rule_expect latchup $path 0 "*latchup: pass $path*"]
}

# rule edges: at 20 um passes, 5 nm past fails
foreach {name code message} {
    lub_at_limit 0 "latchup: pass *"
    lub_just_past 1 "*LU.b: n+ diffusion at (21.00, 0.00) lies more than 20.0 um*"
    lua_at_limit 0 "latchup: pass *"
    lua_just_past 1 "*LU.a: p+ diffusion at (21.00, 0.00) lies more than 20.0 um*"
    lub_no_contact 1 "*LU.b: n+ diffusion at (2.00, 0.00)*"
    lua_other_well 1 "*LU.a: p+ diffusion at (2.00, 0.00)*"
    slant_inside 0 "latchup: pass *"
    slant_past 1 "*LU.b: n+ diffusion at (15.13, 15.13)*"
} {
    set path [file join $latchup_case_dir $name.gds]
    ok latchup_case_$name [list rule_expect latchup $path $code $message]
}
ok latchup_reports_every_far_part {
    set path [file join $latchup_case_dir two_far.gds]
    lassign [rule_run latchup $path] code output
    assert {$code == 1} "exit $code: $output"
    assert {[string match "*n+ diffusion at (-31.00, 0.00)*" $output]} "output: $output"
    assert {[string match "*n+ diffusion at (30.00, 0.00)*" $output]} "output: $output"
}

# the switch's tie row taken away leaves the middle of its fingers out of reach
ok latchup_fault_tie_row_removed {
    set copy [file join $latchup_case_dir fault_switch_ilpa.gds]
    file copy -force [file join $latchup_gds switch_ilpa.gds] $copy
    lassign [run [python_exe] [file join $root tests cases guard_faults.py] tie_row_removed $copy] \
        code output
    assert {$code == 0} "guard_faults.py: $output"
    rule_expect latchup $copy 1 "*latchup: FAIL $copy: LU.b: n+ diffusion at (18.50, 0.00)*"
}

# files that can't be read, and an empty cell
rule_unreadable_cases latchup
ok latchup_fails_empty_cell [list rule_expect latchup [file join $latchup_case_dir empty.gds] \
    1 "*cell empty holds no shapes*"]
