# Spiral inductor: parameter checks, drawn geometry and netlists

set inductor_good {turns 2 width 2.0 spacing 2.0 inner_diameter 120.0 shield 1}

ok inductor_defaults { arlic::check inductor [arlic::inductor::defaults] }

# missing, unknown and garbled keys
key_cases inductor inductor $inductor_good diameter {
    turns two "is not an integer (range 2 to 6)"
    turns 2.5 "is not an integer (range 2 to 6)"
    width 2,0 "is not a number (range 2.0 to 15.0)"
    spacing {} "is not a number (range 2.0 to 10.0)"
    inner_diameter 1e2 "is not a number (range 16.5 to 250.0)"
    shield on "is not allowed (range one of 0, 1)"
    shield 2 "is not allowed (range one of 0, 1)"
}

limit_cases inductor $inductor_good {
    turns 1 2 6 7
    width 1.995 2.0 15.0 15.005
    spacing 1.995 2.0 10.0 10.005
}

# the diameter's ends need their own turns: 6 narrow turns fit round the
# smallest, and 2 stay under the marker limit round the largest
set inductor_narrow {turns 6 width 2.0 spacing 2.0 inner_diameter 120.0 shield 0}
ok inductor_at_low_inner_diameter {
    arlic::check inductor [dict replace $inductor_narrow inner_diameter 16.5]
}
fails inductor_below_inner_diameter "inductor: inner_diameter = 16.49 is out of range (range 16.5 to 250.0)" {
    arlic::check inductor [dict replace $inductor_narrow inner_diameter 16.49]
}
ok inductor_at_high_inner_diameter {
    arlic::check inductor [dict replace $inductor_good inner_diameter 250.0]
}
fails inductor_above_inner_diameter "inductor: inner_diameter = 250.01 is out of range (range 16.5 to 250.0)" {
    arlic::check inductor [dict replace $inductor_good inner_diameter 250.01]
}

fails inductor_off_grid_width "inductor: width = 2.003 is not on the 5 nm grid" {
    arlic::check inductor [dict replace $inductor_good width 2.003]
}
fails inductor_odd_diameter "inductor: inner_diameter = 100.005 is not a multiple of 0.01 um" {
    arlic::check inductor [dict replace $inductor_good inner_diameter 100.005]
}

# the innermost turn must hold the via pad clear of its own last side
set inductor_small {turns 2 width 2.0 spacing 2.0 inner_diameter 18.11 shield 0}
ok inductor_at_least_diameter { arlic::check inductor $inductor_small }
fails inductor_under_least_diameter \
    "inductor: inner_diameter = 18.1 is too small for 2 turns of 2.0 um at 2.0 um spacing (at least 18.11)" {
    arlic::check inductor [dict replace $inductor_small inner_diameter 18.1]
}

# GFil.i: the marker of the largest cell is 396 um wide, half a micron more
# of width per turn takes it past 400 um
set inductor_large {turns 6 width 8.0 spacing 2.0 inner_diameter 250.0 shield 1}
ok inductor_marker_under_limit { arlic::check inductor $inductor_large }
fails inductor_marker_over_limit \
    "inductor: turns, width, spacing and inner_diameter give a marker 403.00 um wide, over the 400 um of GFil.i" {
    arlic::check inductor [dict replace $inductor_large width 8.5]
}

# Every corner of the spiral on the 5 nm grid, every outer and inner edge
# at 0, 45 or 90 degrees, and each piece starting where the last one ended.
# The joints between pieces lie inside the merged spiral.
foreach {case params} [list good $inductor_good narrow $inductor_narrow \
        small $inductor_small large $inductor_large] {
    ok inductor_spiral_on_grid_$case [list apply {{params} {
        set pieces [arlic::inductor::spiral_pieces [arlic::inductor::plan $params]]
        assert {[llength $pieces] == 8 * [dict get $params turns] + 1} "[llength $pieces] pieces"
        set previous {}
        foreach piece $pieces {
            lassign $piece outer_start outer_end inner_end inner_start
            foreach point $piece {
                foreach value $point {
                    assert {$value == int($value) && int($value) % 5 == 0} "corner $point off the grid"
                }
            }
            foreach {a b} [list $outer_start $outer_end $inner_start $inner_end] {
                set dx [expr {abs([lindex $b 0] - [lindex $a 0])}]
                set dy [expr {abs([lindex $b 1] - [lindex $a 1])}]
                assert {$dx == 0 || $dy == 0 || $dx == $dy} "edge $a $b is not at 0, 45 or 90 degrees"
            }
            if {$previous ne ""} {
                assert {[lindex $previous 1] eq $outer_start && [lindex $previous 2] eq $inner_start} \
                    "pieces do not join: $previous / $piece"
            }
            set previous $piece
        }
    } ::t} $params]
}

# orthogonal runs are exactly one width wide, and the outermost full turn
# spans the outer diameter that the instance's d is taken from
ok inductor_outer_diameter {
    set plan [arlic::inductor::plan $inductor_large]
    set right 0
    foreach piece [arlic::inductor::spiral_pieces $plan] {
        foreach point $piece {
            set right [expr {max($right, [lindex $point 0])}]
        }
    }
    # 250 + 2 x 6 x 8 + 2 x 5 x 2 = 366 um across flats
    assert {2 * $right == 366000} "drawn outer diameter [expr {2 * $right}] nm"
    set bottom [lindex [arlic::inductor::spiral_pieces $plan] 0]
    assert {[lindex $bottom 3 1] - [lindex $bottom 0 1] == 8000} "first run [lindex $bottom] is not 8 um wide"
}

ok inductor_instance {
    set line [arlic::inductor::instance $inductor_large 95f]
    set expected "XL1 LA LB VSS inductor2 w=8u s=2u d=350u nr_r=1 turns=6 cs=95f"
    assert {$line eq $expected} "instance: $line"
}

ok inductor_extracted_netlist {
    set text [arlic::inductor::extracted ind $inductor_large]
    set capacitance [arlic::inductor::capacitance_text $inductor_large]
    set expected [join [list ".subckt ind LA LB VSS" \
        "XL1 LA LB VSS inductor2 w=8u s=2u d=350u nr_r=1 turns=6 cs=0" \
        "C1 LA VSS $capacitance" "C2 LB VSS $capacitance" ".ends ind" ""] \n]
    assert {$text eq $expected} "extracted: $text"
}

# the marker's pins and texts go into the GDS by scripts/gds_extra.py
set inductor_extra_dir [file join $root build tests gds_extra]
file delete -force $inductor_extra_dir
file mkdir $inductor_extra_dir
foreach {case text code} {
    good "box 27 2 -1000 -1000 1000 1000\ntext 63 0 0 0 turns=2 shield=1\n" 0
    garbled "box 27 2 -1000 -1000 1000\n" 1
    unknown "circle 27 2 0 0 1000\n" 1
} {
    ok inductor_gds_extra_$case [list apply {{root folder case text code} {
        set gds [file join $folder $case.gds]
        file copy -force [file join $root build gds guard_ptap_min.gds] $gds
        set extra [file join $folder $case.extra]
        set channel [open $extra w]
        puts -nonewline $channel $text
        close $channel
        lassign [run [python_exe] [file join $root scripts gds_extra.py] $gds $extra] got output
        assert {$got == $code} "exit $got: $output"
        if {$code == 0} {
            set probe {import sys, klayout.db as db
l = db.Layout(); l.read(sys.argv[1]); c = l.top_cell()
texts = [s.text_string for s in c.shapes(l.layer(63, 0)).each() if s.is_text()]
boxes = [str(s.box) for s in c.shapes(l.layer(27, 2)).each() if s.is_box()]
print(texts, boxes)}
            lassign [run [python_exe] -c $probe $gds] got output
            assert {$got == 0 && $output eq "\['turns=2 shield=1'\] \['(-1000,-1000;1000,1000)'\]"} \
                "GDS holds $output"
        } else {
            assert {[string match "*can't read*" $output]} "output: $output"
        }
    } ::t} $root $inductor_extra_dir $case $text $code]
}
ok inductor_gds_extra_missing {
    lassign [run [python_exe] [file join $root scripts gds_extra.py] \
        [file join $root build tests gds_extra no_such.gds] [file join $root build tests gds_extra good.extra]] got output
    assert {$got != 0} "exit 0 on a missing GDS: $output"
}
