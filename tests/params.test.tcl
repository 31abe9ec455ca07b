# Parameter checks of every generator

set switch_good {type n fingers 8 finger_width 5.0 length 0.45 strap_current_ma 1.0}
set ring_good {inner_width 10.0 inner_height 10.0 ring_width 0.60}

ok switch_defaults { arlic::check switch [arlic::switch::defaults] }
ok guard_ptap_defaults { arlic::check guard_ptap [arlic::guard_ptap::defaults] }

# missing, unknown and garbled keys
key_cases switch switch $switch_good gate_width {
    fingers abc "is not an integer (range 1 to 160)"
    fingers 4.0 "is not an integer (range 1 to 160)"
    fingers -3 "is not an integer (range 1 to 160)"
    finger_width 1,5 "is not a number (range 0.30 to 10.0)"
    finger_width {} "is not a number (range 0.30 to 10.0)"
    length 0.45u "is not a number (range 0.40 to 1.0)"
    strap_current_ma 1e1 "is not a number (range 0.1 to 14.0)"
    type q "is not allowed (range one of n, p)"
}
key_cases guard_ptap guard_ptap $ring_good shield {
    ring_width wide "is not a number (range 0.30 to 5.0)"
}

# just past and just at each limit
set limits {
    fingers 0 1 160 161
    finger_width 0.295 0.30 10.0 10.005
    length 0.395 0.40 1.0 1.005
    strap_current_ma 0.095 0.1 14.0 14.005
}

set wide {type p fingers 160 finger_width 10.0 length 0.40 strap_current_ma 0.1}
limit_cases switch $wide $limits
fails switch_n_length "switch: length = 0.445 is out of range (range 0.45 to 1.0 for type n)" \
    [list arlic::check switch [dict replace $wide type n length 0.445]]
ok switch_n_length_low [list arlic::check switch [dict replace $wide type n length 0.45]]
fails switch_off_grid "switch: finger_width = 0.303 is not on the 5 nm grid" \
    [list arlic::check switch [dict replace $wide finger_width 0.303]]

set ring_limits {
    inner_width 0.995 1.0 1200.0 1200.005
    inner_height 0.995 1.0 1200.0 1200.005
    ring_width 0.295 0.30 5.0 5.005
}
limit_cases guard_ptap $ring_good $ring_limits

# Strap current against the column rating. One finger of 0.30 um has one
# contact (0.3 mA derated to 0.15 mA), which sets its column's rating.
set narrow {type n fingers 1 finger_width 0.30 length 0.45 strap_current_ma 0.15}
ok switch_strap_at_column_limit [list arlic::check switch $narrow]
fails switch_strap_past_column_limit \
    "switch: strap_current_ma = 0.155 is out of range (range 0.1 to 0.150 for 1 fingers of 0.30 um)" \
    [list arlic::check switch [dict replace $narrow strap_current_ma 0.155]]

# Strap widths by hand: 1.0 mA/um on Metal1 and 2.0 mA/um above, each
# halved for 125 C, so 14 mA needs 28 um of Metal1 and 14 um of Metal2 to 5.
ok switch_strap_width_hand {
    set widths [arlic::switch::strap_widths 14.0]
    assert {[dict get $widths metal1] == 28.0} "metal1 [dict get $widths metal1]"
    foreach layer {metal2 metal3 metal4 metal5} {
        assert {[dict get $widths $layer] == 14.0} "$layer [dict get $widths $layer]"
    }
    set widths [arlic::switch::strap_widths 0.3]
    assert {[dict get $widths metal1] == 1.0} "minimum strap [dict get $widths metal1]"
    set widths [arlic::switch::strap_widths 3.33]
    assert {[dict get $widths metal1] == 6.66} "metal1 rounding [dict get $widths metal1]"
    assert {[dict get $widths metal2] == 3.33} "metal2 rounding [dict get $widths metal2]"
}

# 160 fingers of 10 um: 29 contacts, 24 vias and 0.48 mA of metal a column
ok switch_column_hand {
    set column [arlic::switch::column_ma 10.0]
    assert {abs($column - 0.48) < 1e-9} "column $column"
    set limit [arlic::switch::strap_limit_ma 160 10.0]
    assert {abs($limit - 38.4) < 1e-9} "limit $limit"
}
