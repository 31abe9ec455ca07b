# Painting in Magic, with every coordinate in integer nm

proc arlic::um_text {length_nm} {
    return [format %.3fum [expr {$length_nm / 1000.0}]]
}

proc arlic::paint_box {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "arlic: empty $layer box $x0 $y0 $x1 $y1"
    }
    box values [um_text $x0] [um_text $y0] [um_text $x1] [um_text $y1]
    paint $layer
}

# A port label on a box of one layer; index sets the port order.
proc arlic::port_label {name layer index x0 y0 x1 y1} {
    box values [um_text $x0] [um_text $y0] [um_text $x1] [um_text $y1]
    label $name c $layer
    port make $index
}

# Boxes in nm that Magic adds to a GDS layer of the edit cell
proc arlic::mask_hint {layer boxes} {
    set values {}
    foreach value $boxes {
        lappend values [format %.3f [expr {$value / 1000.0}]]
    }
    set saved [units]
    units microns
    property MASKHINTS_$layer [join $values]
    units {*}$saved
}

# Shapes and texts on GDS layers that Magic has no type for, added to the
# written GDS by scripts/gds_extra.py
namespace eval arlic {
    variable gds_extra {}
}

proc arlic::gds_box {layer datatype x0 y0 x1 y1} {
    variable gds_extra
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "arlic: empty $layer/$datatype box $x0 $y0 $x1 $y1"
    }
    lappend gds_extra [list box $layer $datatype $x0 $y0 $x1 $y1]
}

proc arlic::gds_text {layer datatype x y text} {
    variable gds_extra
    lappend gds_extra [list text $layer $datatype $x $y $text]
}

proc arlic::new_cell {name} {
    variable gds_extra
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        error "arlic: cell $name exists already"
    }
    set gds_extra {}
    cellname create $name
    load $name
    select top cell
    erase *
}

# Magic's diffusion and contact layers of a tap, ptap (substrate) or ntap
# (n-well)
proc arlic::tap_layers {kind} {
    switch -- $kind {
        ptap {return {hvpsd hvpsc}}
        ntap {return {hvnsd hvnsc}}
        default {error "arlic: unknown ring kind '$kind'"}
    }
}

# A closed tap ring around the inner box x0 y0 x1 y1, ring_nm wide, with a
# full row of contacts and Metal1 over the whole ring. kind is ptap
# (substrate) or ntap (n-well, which the caller paints).
proc arlic::draw_ring {kind x0 y0 x1 y1 ring_nm} {
    lassign [tap_layers $kind] diffusion contact
    set ox0 [expr {$x0 - $ring_nm}]
    set oy0 [expr {$y0 - $ring_nm}]
    set ox1 [expr {$x1 + $ring_nm}]
    set oy1 [expr {$y1 + $ring_nm}]
    set sides [list \
        [list $ox0 $oy0 $ox1 $y0] \
        [list $ox0 $y1 $ox1 $oy1] \
        [list $ox0 $y0 $x0 $y1] \
        [list $x1 $y0 $ox1 $y1]]
    foreach side $sides {
        paint_box $diffusion {*}$side
        paint_box metal1 {*}$side
    }

    # contacts 70 nm inside the diffusion; the side rows stop 180 nm short
    # of the top and bottom rows so that no two cuts come closer than Cnt.b
    set inset 70
    paint_box $contact [expr {$ox0 + $inset}] [expr {$oy0 + $inset}] \
        [expr {$ox1 - $inset}] [expr {$y0 - $inset}]
    paint_box $contact [expr {$ox0 + $inset}] [expr {$y1 + $inset}] \
        [expr {$ox1 - $inset}] [expr {$oy1 - $inset}]
    set side_y0 [expr {$y0 - $inset + 180}]
    set side_y1 [expr {$y1 + $inset - 180}]
    if {$side_y1 - $side_y0 >= 160} {
        paint_box $contact [expr {$ox0 + $inset}] $side_y0 \
            [expr {$x0 - $inset}] $side_y1
        paint_box $contact [expr {$x1 + $inset}] $side_y0 \
            [expr {$ox1 - $inset}] $side_y1
    }
    return [list $ox0 $oy0 $ox1 $oy1]
}
