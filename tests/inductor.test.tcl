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

# TopMetal1 shunt: a dict may leave tm1_shunt out, and 0 draws and writes
# what a dict without it does
set inductor_tank {turns 3 width 15.0 spacing 2.0 inner_diameter 87.0 shield 1}
foreach value {0 1} {
    ok inductor_tm1_shunt_$value [list arlic::check inductor [dict replace $inductor_tank tm1_shunt $value]]
}
ok inductor_tm1_shunt_left_out { arlic::check inductor $inductor_tank }
foreach {case value} {past 2 word yes empty {}} {
    fails inductor_garbled_tm1_shunt_$case \
        "inductor: tm1_shunt = '$value' is not allowed (range one of 0, 1)" \
        [list arlic::check inductor [dict replace $inductor_tank tm1_shunt $value]]
}
fails inductor_unknown_key_lists_tm1_shunt "inductor: unknown key 'shunt' (keys: *, tm1_shunt)" {
    arlic::check inductor [dict replace $inductor_tank shunt 1]
}

# the procs that take a dict unchecked name the key too
fails inductor_shunted_garbled "inductor: tm1_shunt = 'yes' is not 0 or 1" {
    arlic::inductor::ac_ohm [dict replace $inductor_tank tm1_shunt yes] 2.4e9
}

ok inductor_shunt_texts {
    set shunted [dict replace $inductor_tank tm1_shunt 1]
    set line [arlic::inductor::instance $shunted 90f]
    set expected "XL1 LA LB VSS inductor2 w=15u s=2u d=155u nr_r=1 turns=3 cs=90f tm1_shunt=1"
    assert {$line eq $expected} "instance: $line"
    set unshunted [arlic::inductor::instance [dict replace $inductor_tank tm1_shunt 0] 90f]
    assert {$unshunted eq [arlic::inductor::instance $inductor_tank 90f]} "tm1_shunt 0 changes the instance: $unshunted"
    assert {![string match *tm1_shunt* $unshunted]} "instance: $unshunted"
    set label [arlic::inductor::parameter_text $shunted]
    assert {$label eq "turns=3 width=15.00 spacing=2.00 diameter=87.00 shield=1 tm1_shunt=1"} "label: $label"
    assert {[arlic::inductor::parameter_text [dict replace $inductor_tank tm1_shunt 0]] eq \
        [arlic::inductor::parameter_text $inductor_tank]} "tm1_shunt 0 changes the label"
}

# Every TopMetal1 corner on the 5 nm grid, every TopVia2 array inside the
# TopMetal2 turns and large enough for one cut, and one pair of ends at
# each run that the underpass crosses, at the ends of the table
foreach {case params} [list tank $inductor_tank small $inductor_small \
        narrow $inductor_narrow large $inductor_large \
        odd {turns 4 width 2.01 spacing 2.35 inner_diameter 30.0 shield 0}] {
    ok inductor_shunt_geometry_$case [list apply {{params} {
        set plan [arlic::inductor::plan $params]
        set ends [arlic::inductor::shunt_ends $plan]
        assert {[llength $ends] == [dict get $params turns] - 1} "[llength $ends] crossings"
        foreach polygon [arlic::inductor::shunt_pieces $plan] {
            foreach point $polygon {
                foreach value $point {
                    assert {$value == int($value) && int($value) % 5 == 0} "corner $point off the grid"
                }
            }
        }
        set vias [arlic::inductor::shunt_vias $plan]
        assert {[llength $vias] > 0} "no TopVia2"
        foreach box $vias {
            lassign $box x0 y0 x1 y1
            assert {$x1 - $x0 >= 1900 && $y1 - $y0 >= 1900} "array $box holds no cut"
        }
    } ::t} $params]
}

# The drawn cells: TopMetal1 under the turns of the shunted spiral, in one
# piece a turn, and in the unshunted one nothing but the underpass. The
# lead and the breaks leave 11 % of the smallest shunted cell's TopMetal2
# bare.
set inductor_shunt_probe {import sys, klayout.db as db
l = db.Layout(); l.read(sys.argv[1]); c = l.top_cell()
def region(a, b): return db.Region(c.begin_shapes_rec(l.layer(a, b))).merged()
tm1, tm2, cuts = region(126, 0), region(134, 0), region(133, 0)
x0, x1 = (float(v) * 1000 for v in sys.argv[2:4])
underpass = tm1 & db.Region(db.Box(int(x0), c.bbox().bottom, int(x1), c.bbox().top))
print(f"{(tm1 & tm2).area() / tm2.area():.4f} {(tm1 - underpass).area() / 1e6:.1f} {tm1.count()} {cuts.count()}")}
foreach {cell shunted} {inductor_max 0 inductor_shunt_max 1 inductor_min 0 inductor_shunt_min 1} {
    ok inductor_drawn_shunt_$cell [list apply {{root probe cell shunted} {
        lassign [arlic::read_params_file [file join $root prims $cell.params]] primitive params
        assert {[arlic::inductor::shunted $params] == $shunted} "prims/$cell.params: tm1_shunt is not $shunted"
        set plan [arlic::inductor::plan $params]
        set start [expr {[dict get $plan start] / 1000.0}]
        set gds [file join $root build gds $cell.gds]
        lassign [run [python_exe] -c $probe $gds $start [expr {$start + [dict get $params width]}]] code output
        assert {$code == 0} "probe of $gds: $output"
        lassign $output cover outside pieces cuts
        puts [format "  %s: TopMetal1 under %.1f %% of the TopMetal2, %s um2 of it off the underpass, %d pieces, %d TopVia2 cuts" \
            $cell [expr {100 * $cover}] $outside $pieces $cuts]
        if {$shunted} {
            assert {$cover > 0.8} "TopMetal1 under [expr {100 * $cover}] % of the TopMetal2"
            assert {$pieces == [dict get $params turns]} "$pieces pieces of TopMetal1, not one a turn"
        } else {
            assert {$outside == 0} "$outside um2 of TopMetal1 off the underpass"
            assert {$pieces == 1} "$pieces pieces of TopMetal1"
        }
    } ::t} $root $inductor_shunt_probe $cell $shunted]
}
