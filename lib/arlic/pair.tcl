# Common-centroid differential pair, ABBA, with dummies at both ends

namespace eval arlic::pair {
    variable table {
        type         {enum {n p}}
        fingers      {int 8 24}
        finger_width {real 0.30 10.0}
        length       {real 0.40 2.0}
        dummies      {int 1 4}
    }

    # Metal3 tracks and the source strap (nm); the strap is drawn on each
    # of Metal2 to Metal5
    variable track_nm 1000
    variable strap_nm 3000
}

proc arlic::pair::defaults {} {
    return {type n fingers 8 finger_width 5.0 length 1.0 dummies 2}
}

proc arlic::pair::check {params} {
    variable table
    arlic::check_params pair $table $params
    arlic::check_length pair $table $params
    set fingers [scan [dict get $params fingers] %d]
    if {$fingers % 8 != 0} {
        error "pair: fingers = $fingers is not a multiple of 8 (range 8 to 24, in steps of 8)"
    }
    return $params
}

# Units of two fingers in groups of ABBA and BAAB in turn, an even count of
# groups. Each group has its centroid at its own middle, and each unit one
# finger of each orientation. An end source carries one finger's current
# instead of two and so drops less in its column, and alternating the
# groups gives each half one of the two end fingers.
proc arlic::pair::units {fingers} {
    set units {}
    for {set group 0} {$group < $fingers / 4} {incr group} {
        if {$group % 2 == 0} {
            lappend units A B B A
        } else {
            lappend units B A A B
        }
    }
    return $units
}

proc arlic::pair::spec {params} {
    variable track_nm
    variable strap_nm
    set fingers [scan [dict get $params fingers] %d]
    return [dict create \
        type [dict get $params type] \
        units [units $fingers] \
        dummies [scan [dict get $params dummies] %d] \
        width [arlic::nm pair finger_width [dict get $params finger_width]] \
        length [arlic::nm pair length [dict get $params length]] \
        drains {A DA B DB} \
        gates {A GA B GB} \
        diode {} \
        nets {} \
        above [list DA $track_nm DB $track_nm] \
        below [list GA $track_nm GB $track_nm] \
        strap $strap_nm \
        shield 1 \
        ports {DA DB GA GB S B}]
}

proc arlic::pair::draw {name params} {
    arlic::new_cell $name
    arlic::row::draw [spec $params]
    return $name
}

proc arlic::pair::netlist {name params} {
    return [arlic::row::netlist $name [spec $params]]
}
