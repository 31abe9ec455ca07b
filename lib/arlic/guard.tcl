# Closed substrate tap ring

namespace eval arlic::guard_ptap {
    variable table {
        inner_width  {real 1.0 1200.0}
        inner_height {real 1.0 1200.0}
        ring_width   {real 0.30 5.0}
    }
}

proc arlic::guard_ptap::defaults {} {
    return {inner_width 10.0 inner_height 10.0 ring_width 0.60}
}

proc arlic::guard_ptap::check {params} {
    variable table
    arlic::check_params guard_ptap $table $params
    return $params
}

proc arlic::guard_ptap::draw {name params} {
    set width [arlic::nm guard_ptap inner_width [dict get $params inner_width]]
    set height [arlic::nm guard_ptap inner_height [dict get $params inner_height]]
    set ring [arlic::nm guard_ptap ring_width [dict get $params ring_width]]

    arlic::new_cell $name
    lassign [arlic::draw_ring ptap 0 0 $width $height $ring] x0 y0 x1 y1
    arlic::port_label B metal1 1 $x0 $y0 $x1 0
    return $name
}

proc arlic::guard_ptap::netlist {name params} {
    return ".subckt $name B\n.ends $name\n"
}
