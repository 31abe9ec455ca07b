# Build steps: kit check, generator stops, schematics, layouts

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
    set written [lsort [glob -tails -directory $out *.spice]]
    set committed [lsort [glob -tails -directory [file join $root prims] *.spice]]
    assert {$written eq $committed} "prims holds $committed, the generator writes $written"
    foreach name $written {
        set text [read_file [file join $root prims $name]]
        assert {$text eq [read_file [file join $out $name]]} "prims/$name differs from the generator's output"
    }
}

# layouts into build/gds, which the later test files read
lassign [run make -C $root layout] layout_code layout_output
ok layout_builds {
    assert {$layout_code == 0} "make layout failed: $layout_output"
}
