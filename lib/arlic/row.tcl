# Matched device row shared by pair and mirror
#
# A row is one diffusion strip of units of two fingers each. The fingers of
# a unit share the drain between them and have sources on their outer
# sides, so neighbouring units meet only on a source and every drain lies
# inside its own unit. Dummy fingers at both ends have source diffusion on
# both sides and their gates on the tap ring.

namespace eval arlic::row {
    # Fixed geometry (nm), as in the switch
    variable sd_nm 380
    variable column_nm 220
    variable endcap_nm 180
    variable bridge_y0 -630
    variable bridge_y1 -330
    variable pad_y1 -350
    variable stub_y1 -340
    variable band_gap_nm 650
    variable track_gap_nm 500
    variable strap_gap_nm 600
    variable shield_nm 1000
    variable ring_nm 600
    variable clearance_nm 1000
    variable well_nm 620
}

# Device kind of each layer set
proc arlic::row::layers {type} {
    if {$type eq "n"} {
        return {diffusion hvndiff channel hvnfet contact hvndc ring ptap model sg13_hv_nmos}
    }
    return {diffusion hvpdiff channel hvpfet contact hvpdc ring ntap model sg13_hv_pmos}
}

# Role of each region: S, or the label of the unit whose drain it is
proc arlic::row::regions {units dummies} {
    set fingers [expr {2 * [llength $units] + 2 * $dummies}]
    set roles [lrepeat [expr {$fingers + 1}] S]
    set index 0
    foreach label $units {
        lset roles [expr {$dummies + 2 * $index + 1}] $label
        incr index
    }
    return $roles
}

# Draws the row into the current cell. spec is a dict:
#   type       n or p
#   units      unit labels from left to right
#   dummies    dummy fingers at each end
#   width      finger width (nm)
#   length     gate length (nm)
#   drains     label -> drain track
#   gates      label -> gate track
#   diode      labels whose units join drain and gate in one column
#   nets       track -> net, where the two differ
#   above      drain tracks, from the row outwards, with their widths (nm)
#   below      gate tracks, from the row outwards, with their widths (nm)
#   strap      source strap width (nm) of each of Metal2 to Metal5
#   shield     1 for a source line above the first gate track, so that the
#              first and last gate tracks have the same neighbours
#   ports      port names in order; S is the source strap, B the ring
proc arlic::row::draw {spec} {
    variable sd_nm
    variable column_nm
    variable endcap_nm
    variable bridge_y0
    variable bridge_y1
    variable pad_y1
    variable stub_y1
    variable band_gap_nm
    variable track_gap_nm
    variable strap_gap_nm
    variable shield_nm
    variable ring_nm
    variable clearance_nm
    variable well_nm

    dict with spec {}
    set kinds [layers $type]
    set roles [regions $units $dummies]
    set fingers [expr {[llength $roles] - 1}]
    set pitch [expr {$length + $sd_nm}]
    set x_end [expr {$fingers * $pitch + $sd_nm}]
    set half [expr {$column_nm / 2}]

    # drain tracks above the row, gate tracks below it, source strap below those
    set tracks {}
    set y [expr {$width + 60 + $band_gap_nm}]
    foreach {net size} $above {
        dict set tracks $net [list $y [expr {$y + $size}]]
        set y [expr {$y + $size + $track_gap_nm}]
    }
    set top [expr {$y - $track_gap_nm}]
    set y [expr {$bridge_y0 - $band_gap_nm}]
    if {$shield} {
        set shield_y1 $y
        set shield_y0 [expr {$y - $shield_nm}]
        set y [expr {$shield_y0 - $strap_gap_nm}]
    }
    foreach {net size} $below {
        dict set tracks $net [list [expr {$y - $size}] $y]
        set y [expr {$y - $size - $track_gap_nm}]
    }
    set gate_bottom [expr {$y + $track_gap_nm}]
    set strap_y1 [expr {$y + $track_gap_nm - $strap_gap_nm}]
    set strap_y0 [expr {$strap_y1 - $strap}]

    # diffusion, gates and their poly below the strip
    arlic::paint_box [dict get $kinds diffusion] 0 0 $x_end $width
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set gx0 [expr {$finger * $pitch + $sd_nm}]
        set gx1 [expr {$gx0 + $length}]
        arlic::paint_box [dict get $kinds channel] $gx0 0 $gx1 $width
        arlic::paint_box poly $gx0 $width $gx1 [expr {$width + $endcap_nm}]
        arlic::paint_box poly $gx0 $bridge_y1 $gx1 0
    }

    # A poly bridge joins the fingers of each unit and of each dummy group,
    # with a contacted Metal1 pad over it
    set groups {}
    set last_dummy [expr {$dummies - 1}]
    lappend groups [list dummy 0 $last_dummy]
    set index 0
    foreach label $units {
        set first [expr {$dummies + 2 * $index}]
        lappend groups [list $label $first [expr {$first + 1}]]
        incr index
    }
    lappend groups [list dummy [expr {$fingers - $dummies}] [expr {$fingers - 1}]]
    set pads {}
    foreach group $groups {
        lassign $group label first last
        set bx0 [expr {$first * $pitch + $sd_nm}]
        set bx1 [expr {$last * $pitch + $sd_nm + $length}]
        arlic::paint_box poly $bx0 $bridge_y0 $bx1 $bridge_y1
        arlic::paint_box pc [expr {$bx0 + 70}] [expr {$bridge_y0 + 70}] \
            [expr {$bx1 - 70}] [expr {$bridge_y1 - 70}]
        lappend pads [list $label $bx0 $bx1]
    }

    # ring around the row, with its well for a p row
    set inner_x0 [expr {-$clearance_nm}]
    set inner_x1 [expr {$x_end + $clearance_nm}]
    set inner_y0 [expr {$strap_y0 - $clearance_nm}]
    set inner_y1 [expr {$top + $clearance_nm}]
    lassign [arlic::draw_ring [dict get $kinds ring] $inner_x0 $inner_y0 $inner_x1 $inner_y1 \
        $ring_nm] ox0 oy0 ox1 oy1
    if {$type eq "p"} {
        arlic::paint_box nwell [expr {$ox0 - $well_nm}] [expr {$oy0 - $well_nm}] \
            [expr {$ox1 + $well_nm}] [expr {$oy1 + $well_nm}]
    }

    # gate pads; the dummy pads run out to the ring
    set dummy_side 0
    foreach pad $pads {
        lassign $pad label bx0 bx1
        if {$label eq "dummy"} {
            if {$dummy_side == 0} {
                set bx0 $ox0
            } else {
                set bx1 $ox1
            }
            incr dummy_side
        }
        arlic::paint_box metal1 $bx0 $bridge_y0 $bx1 $pad_y1
    }

    # Metal1 and Metal2 columns over every region, and Metal2 paths to the
    # tracks: drains run up to the outermost drain track and gates down to
    # the outermost gate track whichever track they join, so that each net
    # carries the same metal
    set drain_top [lindex [dict get $tracks [lindex $above end-1]] 1]
    set source_columns {}
    set drain_vias {}
    set gate_vias {}
    for {set region 0} {$region <= $fingers} {incr region} {
        set center [expr {$region * $pitch + $sd_nm / 2}]
        set cx0 [expr {$center - $half}]
        set cx1 [expr {$center + $half}]
        arlic::paint_box metal1 $cx0 -60 $cx1 [expr {$width + 60}]
        arlic::paint_box [dict get $kinds contact] [expr {$center - 80}] 70 \
            [expr {$center + 80}] [expr {$width - 70}]
        set role [lindex $roles $region]
        if {$role eq "S"} {
            arlic::paint_box metal2 $cx0 $strap_y0 $cx1 [expr {$width + 60}]
            lappend source_columns $center
            continue
        }
        if {$role in $diode} {
            arlic::paint_box metal2 $cx0 $gate_bottom $cx1 $drain_top
        } else {
            arlic::paint_box metal2 $cx0 -60 $cx1 $drain_top
            arlic::paint_box metal2 $cx0 $gate_bottom $cx1 $stub_y1
        }
        lappend drain_vias $center [dict get $drains $role]
        lappend gate_vias $center [dict get $gates $role]
    }

    # tracks, and the source strap on Metal2 to Metal5
    dict for {net span} $tracks {
        lassign $span ty0 ty1
        arlic::paint_box metal3 0 $ty0 $x_end $ty1
    }
    foreach layer {metal2 metal3 metal4 metal5} {
        arlic::paint_box $layer 0 $strap_y0 $x_end $strap_y1
    }
    if {$shield} {
        arlic::paint_box metal3 0 $shield_y0 $x_end $shield_y1
    }

    # Vias from the lowest level up, because Magic replaces a lower via
    # that a higher one is painted over
    for {set region 0} {$region <= $fingers} {incr region} {
        set center [expr {$region * $pitch + $sd_nm / 2}]
        arlic::paint_box via1 [expr {$center - 100}] 0 [expr {$center + 100}] $width
    }
    foreach {center net} $gate_vias {
        arlic::paint_box via1 [expr {$center - 100}] [expr {$bridge_y0 + 40}] \
            [expr {$center + 100}] [expr {$pad_y1 - 40}]
    }
    foreach {center net} [concat $drain_vias $gate_vias] {
        lassign [dict get $tracks $net] ty0 ty1
        arlic::paint_box via2 [expr {$center - 100}] [expr {$ty0 + 60}] \
            [expr {$center + 100}] [expr {$ty1 - 60}]
    }
    if {$shield} {
        foreach center $source_columns {
            arlic::paint_box via2 [expr {$center - 100}] [expr {$shield_y0 + 60}] \
                [expr {$center + 100}] [expr {$shield_y1 - 60}]
        }
    }
    foreach level {2 3 4} {
        arlic::paint_box via$level 300 [expr {$strap_y0 + 100}] \
            [expr {$x_end - 300}] [expr {$strap_y1 - 100}]
    }

    # ports at the middle of their tracks and strap, B on the ring
    set middle [expr {$x_end / 10 * 5}]
    set index 0
    foreach port $ports {
        incr index
        if {$port eq "B"} {
            arlic::port_label B metal1 $index $ox0 $oy0 $ox1 $inner_y0
        } elseif {$port eq "S"} {
            arlic::port_label S metal5 $index [expr {$middle - 100}] $strap_y0 \
                [expr {$middle + 100}] $strap_y1
        } else {
            lassign [dict get $tracks $port] ty0 ty1
            arlic::port_label $port metal3 $index [expr {$middle - 100}] $ty0 \
                [expr {$middle + 100}] $ty1
        }
    }
}

# One instance per finger, as Magic extracts it. A shared source or drain
# is split evenly between its two fingers; dummies have their source on
# both sides and their gate on B.
proc arlic::row::netlist {name spec} {
    variable sd_nm
    dict with spec {}
    set model [dict get [layers $type] model]
    set roles [regions $units $dummies]
    set fingers [expr {[llength $roles] - 1}]
    set sd [expr {$sd_nm / 1000.0}]
    set w [expr {$width / 1000.0}]
    set l [expr {$length / 1000.0}]

    set lines [list ".subckt $name [join $ports]"]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set sides {}
        foreach region [list $finger [expr {$finger + 1}]] {
            lappend sides [concat [arlic::finger_side $region $fingers $sd $w] \
                [list [lindex $roles $region]]]
        }
        set drain_side [expr {[lindex $sides 0 2] eq "S" ? 1 : 0}]
        set drain [lindex $sides $drain_side]
        set source [lindex $sides [expr {1 - $drain_side}]]
        set role [lindex $drain 2]
        if {$role eq "S"} {
            set drain_net S
            set gate_net B
        } else {
            set drain_net [dict get $drains $role]
            set gate_net [dict get $gates $role]
            foreach side {drain_net gate_net} {
                if {[dict exists $nets [set $side]]} {
                    set $side [dict get $nets [set $side]]
                }
            }
        }
        lappend lines [format "XM%d %s %s S B %s w=%s l=%s ad=%s as=%s pd=%s ps=%s" \
            [expr {$finger + 1}] $drain_net $gate_net $model [arlic::spice_um $w] \
            [arlic::spice_um $l] [arlic::spice_area [lindex $drain 0]] \
            [arlic::spice_area [lindex $source 0]] [arlic::spice_um [lindex $drain 1]] \
            [arlic::spice_um [lindex $source 1]]]
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}
