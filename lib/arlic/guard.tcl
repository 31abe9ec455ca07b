# Closed tap rings: guard_ptap in the substrate, guard_ntap in its own n-well

namespace eval arlic::guard {
    variable table {
        inner_width  {real 1.0 1200.0}
        inner_height {real 1.0 1200.0}
        ring_width   {real 0.30 5.0}
    }

    # ring kind and port of each primitive
    variable kinds {
        guard_ptap {ring ptap port B}
        guard_ntap {ring ntap port VDD}
    }

    # NWell around an n+ tie inside ThickGateOx, SG13G2 Layout Rules NW.e1
    variable well_nm 620
}

namespace eval arlic::guard_ptap {}
namespace eval arlic::guard_ntap {}

proc arlic::guard::defaults {} {
    return {inner_width 10.0 inner_height 10.0 ring_width 0.60}
}

proc arlic::guard::check {primitive params} {
    variable table
    arlic::check_params $primitive $table $params
    return $params
}

proc arlic::guard::draw {primitive name params} {
    variable kinds
    variable well_nm
    set ring [dict get $kinds $primitive ring]
    set width [arlic::nm $primitive inner_width [dict get $params inner_width]]
    set height [arlic::nm $primitive inner_height [dict get $params inner_height]]
    set ring_nm [arlic::nm $primitive ring_width [dict get $params ring_width]]

    arlic::new_cell $name
    lassign [arlic::draw_ring $ring 0 0 $width $height $ring_nm] x0 y0 x1 y1

    # The well is one box over the ring and all it holds, because a well
    # with a hole would need more than the 1.0 um of the smallest inner box
    # to leave room for NW.e1 on the inner edge.
    if {$ring eq "ntap"} {
        arlic::paint_box nwell [expr {$x0 - $well_nm}] [expr {$y0 - $well_nm}] \
            [expr {$x1 + $well_nm}] [expr {$y1 + $well_nm}]
    }
    arlic::port_label [dict get $kinds $primitive port] metal1 1 $x0 $y0 $x1 0
    return $name
}

proc arlic::guard::netlist {primitive name} {
    variable kinds
    set port [dict get $kinds $primitive port]
    return ".subckt $name $port\n.ends $name\n"
}

# guard_ptap (substrate ring, port B) and guard_ntap (n-well ring, port
# VDD for the supply that biases the well) hand their dict to the shared procs
apply {{} {
    foreach primitive {guard_ptap guard_ntap} {
        proc arlic::${primitive}::defaults {} {
            return [arlic::guard::defaults]
        }
        proc arlic::${primitive}::check {params} [format {
            return [arlic::guard::check %1$s $params]
        } $primitive]
        proc arlic::${primitive}::draw {name params} [format {
            return [arlic::guard::draw %1$s $name $params]
        } $primitive]
        proc arlic::${primitive}::netlist {name params} [format {
            return [arlic::guard::netlist %1$s $name]
        } $primitive]
    }
}}
