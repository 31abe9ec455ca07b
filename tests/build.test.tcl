# Build steps: kit check, generator stops, schematics, guard rings

proc python_exe {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

# a kit folder without the Magic tech file
ok build_stops_without_kit {
    set nokit [file join $root build tests nokit]
    file mkdir $nokit
    lassign [run make -C $root layout PDK_ROOT=$nokit] code output
    assert {$code != 0} "make exited 0 without a kit"
    set expected "ARLIC: the kit's Magic tech file $nokit/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech is missing; set PDK_ROOT to the folder that holds ihp-sg13g2"
    assert {[string first $expected $output] >= 0} "output was: $output"
    assert {[string first "-rcfile" $output] < 0} "Magic was started: $output"
}

# the Magic build stops on a bad dict and names the key
ok build_stops_on_bad_dict {
    set out [file join $root build tests bad_dict]
    file delete -force $out
    lassign [magic_build $out [file join $root tests cases switch_too_many_fingers.params]] \
        code output
    assert {$code != 0} "Magic build exited 0"
    assert {[string first "switch: fingers = 161 is out of range (range 1 to 160)" $output] >= 0} \
        "output was: $output"
    assert {![file exists [file join $out gds switch_too_many_fingers.gds]]} "a GDS was written"
}

# committed schematics are the generator's
ok schematics_up_to_date {
    set out [file join $root build tests schematic]
    file delete -force $out
    set params [lsort [glob -directory [file join $root prims] *.params]]
    lassign [run tclsh [file join $root scripts write_schematic.tcl] $out {*}$params] code output
    assert {$code == 0} "generator failed: $output"
    foreach path $params {
        set name [file rootname [file tail $path]]
        set committed [read_file [file join $root prims $name.spice]]
        set fresh [read_file [file join $out $name.spice]]
        assert {$committed eq $fresh} "prims/$name.spice differs from the generator's output"
    }
}

# guard-ring check on the built primitives and on damaged copies
lassign [run make -C $root layout] layout_code layout_output
ok layout_builds {
    assert {$layout_code == 0} "make layout failed: $layout_output"
}

set gds_dir [file join $root build gds]
set case_dir [file join $root build tests guard]
file delete -force $case_dir
lassign [run [python_exe] [file join $root tests cases guard_cases.py] $gds_dir $case_dir] \
    cases_code cases_output
ok guard_cases_written {
    assert {$cases_code == 0} "case writer failed: $cases_output"
}

foreach cell {switch_min switch_max guard_ptap_min guard_ptap_max rppd_min rppd_max} {
    ok guard_passes_$cell [list apply {{root gds_dir cell} {
        lassign [run [python_exe] [file join $root rules guard.py] [file join $gds_dir $cell.gds]] code output
        assert {$code == 0} "guard.py: $output"
    } ::t} $root $gds_dir $cell]
}

set damaged {
    gap 1 "*is not a closed ring*"
    wrong_implant 1 "*is of the wrong implant for its well*"
    no_label 1 "*has no Metal1 label*"
    no_contacts 1 "*has a stretch with no contact within 1.0 um*"
    no_ring 1 "*p MOS gate at * is not inside a closed n+ ring*"
}
foreach {name expected_code pattern} $damaged {
    ok guard_fails_$name [list apply {{root path expected_code pattern} {
        lassign [run [python_exe] [file join $root rules guard.py] $path] code output
        assert {$code == $expected_code} "exit $code: $output"
        assert {[string match $pattern $output]} "output: $output"
    } ::t} $root [file join $case_dir $name.gds] $expected_code $pattern]
}

ok guard_fails_garbled_file {
    lassign [run [python_exe] [file join $root rules guard.py] [file join $root tests cases guard_garbled.txt]] code output
    assert {$code == 2} "exit $code: $output"
    assert {[string match "*can't read*" $output]} "output: $output"
}
ok guard_fails_missing_file {
    lassign [run [python_exe] [file join $root rules guard.py] [file join $root build tests no_such.gds]] code output
    assert {$code == 2} "exit $code: $output"
}
ok guard_fails_without_input {
    lassign [run [python_exe] [file join $root rules guard.py]] code output
    assert {$code == 2} "exit $code: $output"
}
