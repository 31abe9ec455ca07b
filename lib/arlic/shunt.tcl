# TopMetal1 shunt under the inductor's TopMetal2 turns

namespace eval arlic::inductor {
    # least width (TM1.a) and break either side of the underpass (TM1.b),
    # least TopVia2 array (TV2.a and twice TV2.c), and the gap kept between
    # arrays
    variable tm1_width_nm 1640
    variable tm1_space_nm 1640
    variable via_least_nm 1900
    variable via_gap_nm 100
}

# TopMetal1 under the turns, broken either side of the underpass, and
# TopVia2 arrays that join it to them
proc arlic::inductor::draw_shunt {plan} {
    foreach piece [shunt_pieces $plan] {
        paint_polygon metal6 $piece
    }
    foreach box [shunt_vias $plan] {
        arlic::paint_box via6 {*}$box
    }
}

# The shunt's TopMetal1 follows the turns with its diagonal width rounded
# down to 10 nm, so that an end at right angles to a diagonal lies on the grid
proc arlic::inductor::shunt_plan {plan} {
    return [dict replace $plan diagonal_width [expr {[dict get $plan diagonal_width] / 10 * 10}]]
}

# x (nm) that the TopMetal1 of the runs that the underpass crosses must keep
# to on its left and on its right (TM1.b)
proc arlic::inductor::shunt_break {plan} {
    variable tm1_space_nm
    set start [dict get $plan start]
    return [list [expr {$start - $tm1_space_nm}] \
        [expr {$start + [dict get $plan width] + $tm1_space_nm}]]
}

# The end of the TopMetal1 that comes down a diagonal of normal (-1, -1),
# inner edge -x - y = inner, into a bottom run whose inner edge is y = -edge,
# and must stop at x = limit. far_outer and far_inner are the diagonal's
# corners at its other end. Returns the polygon and its bound, either
# {x limit} (keep x <= limit) or {diagonal value} (keep x - y <= value).
# A square end across the run would leave a wedge under TM1.a when it falls
# within about 2.3 um of the diagonal's outer corner, so the end then runs
# across the diagonal at right angles, short of the run.
proc arlic::inductor::shunt_end {far_outer far_inner inner edge width diagonal_width limit} {
    variable tm1_width_nm
    set wedge [ceil5 [expr {$tm1_width_nm * sqrt(2.0)}]]
    set outer_corner [expr {$edge + $width - $inner - $diagonal_width}]
    set inner_corner [expr {$edge - $inner}]
    if {$limit - $outer_corner >= $wedge} {
        set polygon [list $far_outer [list $outer_corner [expr {-($edge + $width)}]] \
            [list $limit [expr {-($edge + $width)}]]]
        if {$limit >= $inner_corner} {
            lappend polygon [list $limit -$edge] [list $inner_corner -$edge]
        } else {
            lappend polygon [list $limit [expr {-$inner - $limit}]]
        }
        lappend polygon $far_inner
        return [list $polygon [list x $limit]]
    }
    set half [expr {$diagonal_width / 2}]
    set x [expr {min($limit, $outer_corner + $half)}]
    set polygon [list $far_outer [list [expr {$x - $half}] [expr {-$inner - $x - $half}]] \
        [list $x [expr {-$inner - $x}]] $far_inner]
    return [list $polygon [list diagonal [expr {2 * $x + $inner}]]]
}

proc arlic::inductor::mirror {points} {
    set mirrored {}
    foreach point $points {
        lappend mirrored [list [expr {-[lindex $point 0]}] [lindex $point 1]]
    }
    return $mirrored
}

# Both ends at each run that the underpass crosses (the bottom runs of
# turns 1 to turns - 1, pieces 8 k), as {k left right}, each end a
# shunt_end result. The right end is found in the mirror image.
proc arlic::inductor::shunt_ends {plan} {
    set shunt [shunt_plan $plan]
    set sides [path_sides $shunt]
    set pieces [spiral_pieces $shunt]
    set width [dict get $shunt width]
    set diagonal_width [dict get $shunt diagonal_width]
    lassign [shunt_break $plan] left_limit right_limit
    set ends {}
    for {set k 1} {$k < [dict get $plan turns]} {incr k} {
        set edge [lindex [dict get $plan edges] $k]
        set before [lindex $pieces [expr {8 * $k - 1}]]
        set after [lindex $pieces [expr {8 * $k + 1}]]
        set left [shunt_end [lindex $before 0] [lindex $before 3] \
            [lindex $sides [expr {8 * $k - 1}] 2] $edge $width $diagonal_width $left_limit]
        lassign [mirror [list [lindex $after 1] [lindex $after 2]]] far_outer far_inner
        lassign [shunt_end $far_outer $far_inner [lindex $sides [expr {8 * $k + 1}] 2] \
            $edge $width $diagonal_width [expr {-$right_limit}]] polygon bound
        lappend ends [list $k $left [list [mirror $polygon] $bound]]
    }
    return $ends
}

# TopMetal1 polygons: the turns' pieces, with the two diagonals and the run
# at each crossing replaced by the two ends
proc arlic::inductor::shunt_pieces {plan} {
    set pieces [spiral_pieces [shunt_plan $plan]]
    set polygons {}
    set crossing {}
    foreach end [shunt_ends $plan] {
        lassign $end k left right
        lappend crossing [expr {8 * $k - 1}] [expr {8 * $k}] [expr {8 * $k + 1}]
        lappend polygons [lindex $left 0] [lindex $right 0]
    }
    for {set index 0} {$index < [llength $pieces]} {incr index} {
        if {$index ni $crossing} {
            lappend polygons [lindex $pieces $index]
        }
    }
    return $polygons
}

# A via box {x0 y0 x1 y1} kept within a shunt end's bound, on the left
# (side 1) or, in the mirror image, on the right (side -1); empty when
# nothing is left
proc arlic::inductor::bound_box {box bound side} {
    lassign $box x0 y0 x1 y1
    if {$side < 0} {
        lassign [list [expr {-$x1}] [expr {-$x0}]] x0 x1
    }
    lassign $bound kind value
    if {$kind eq "x"} {
        set x1 [expr {min($x1, $value)}]
    } elseif {$x1 - $y0 > $value} {
        return {}
    }
    if {$x1 <= $x0} {
        return {}
    }
    if {$side < 0} {
        lassign [list [expr {-$x1}] [expr {-$x0}]] x0 x1
    }
    return [list $x0 $y0 $x1 $y1]
}

# TopVia2 arrays as boxes {x0 y0 x1 y1} in nm: one along each orthogonal
# run, stopping via_gap_nm short of the diagonals, and squares corner to
# corner along the inner edge of each diagonal, as large as its width
# allows. Magic centres the cuts in each box, so boxes that shared an edge
# could bring cuts of two boxes within 1.0 um, under TV2.b.
proc arlic::inductor::shunt_vias {plan} {
    variable via_gap_nm
    variable via_least_nm
    set shunt [shunt_plan $plan]
    set sides [path_sides $shunt]
    set pieces [spiral_pieces $shunt]
    set square [expr {[dict get $shunt diagonal_width] / 2}]
    set last [expr {[llength $pieces] - 1}]
    set boxes {}
    for {set index 0} {$index <= $last} {incr index} {
        lassign [lindex $sides $index] nx ny inner outer
        lassign [lindex $pieces $index] - - inner_end inner_start
        if {$nx == 0 || $ny == 0} {
            set axis [expr {$nx == 0 ? 0 : 1}]
            set from [lindex $inner_start $axis]
            set to [lindex $inner_end $axis]
            set sense [expr {$to > $from ? 1 : -1}]
            if {$index > 0} {
                set from [expr {$from + $sense * $via_gap_nm}]
            }
            if {$index < $last} {
                set to [expr {$to - $sense * $via_gap_nm}]
            }
            set across [lsort -integer [list [expr {($nx + $ny) * $inner}] [expr {($nx + $ny) * $outer}]]]
            set along [lsort -integer [list $from $to]]
            if {$axis == 0} {
                lappend boxes $index [list [lindex $along 0] [lindex $across 0] [lindex $along 1] [lindex $across 1]]
            } else {
                lappend boxes $index [list [lindex $across 0] [lindex $along 0] [lindex $across 1] [lindex $along 1]]
            }
            continue
        }

        # in the frame X = nx x, Y = ny y the inner edge is X + Y = inner
        set ends [lsort -integer [list [expr {$nx * [lindex $inner_start 0]}] [expr {$nx * [lindex $inner_end 0]}]]]
        for {set x [lindex $ends 0]} {$x <= [lindex $ends 1]} {incr x $square} {
            set xs [lsort -integer [list [expr {$nx * $x}] [expr {$nx * ($x + $square)}]]]
            set ys [lsort -integer [list [expr {$ny * ($inner - $x)}] [expr {$ny * ($inner - $x + $square)}]]]
            lappend boxes $index [list [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]]
        }
    }

    # within the ends at each crossing, then large enough for one cut
    set bounds {}
    foreach end [shunt_ends $plan] {
        lassign $end k left right
        dict set bounds [expr {8 * $k - 1}] [list [list [lindex $left 1] 1]]
        dict set bounds [expr {8 * $k}] [list [list [lindex $left 1] 1] [list [lindex $right 1] -1]]
        dict set bounds [expr {8 * $k + 1}] [list [list [lindex $right 1] -1]]
    }
    set kept {}
    foreach {index box} $boxes {
        set parts [list $box]
        if {[dict exists $bounds $index]} {
            set parts {}
            foreach rule [dict get $bounds $index] {
                set part [bound_box $box {*}$rule]
                if {[llength $part]} {
                    lappend parts $part
                }
            }
        }
        foreach part $parts {
            lassign $part x0 y0 x1 y1
            if {$x1 - $x0 >= $via_least_nm && $y1 - $y0 >= $via_least_nm} {
                lappend kept $part
            }
        }
    }
    return $kept
}
