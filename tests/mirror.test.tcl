# Current mirror: parameter checks, pattern, straps and schematic

set mirror_good {type n ratio 4 unit_fingers 2 finger_width 5.0 length 1.0 density_ua_um 5.0}

ok mirror_defaults { arlic::check mirror [arlic::mirror::defaults] }

# missing, unknown and garbled keys
key_cases mirror mirror $mirror_good dummies {
    ratio four "is not an integer (range 1 to 8)"
    ratio 4.0 "is not an integer (range 1 to 8)"
    unit_fingers -2 "is not an integer (range 2 to 8)"
    finger_width 5,0 "is not a number (range 0.30 to 10.0)"
    length {} "is not a number (range 0.40 to 2.0)"
    density_ua_um 5uA "is not a number (range 0.1 to 20.0)"
    type P "is not allowed (range one of n, p)"
}

# just past and just at each limit
limit_cases mirror {type p ratio 2 unit_fingers 4 finger_width 5.0 length 1.0 density_ua_um 5.0} {
    ratio 0 1 8 9
    unit_fingers 0 2 8 10
    finger_width 0.295 0.30 10.0 10.005
    length 0.395 0.40 2.0 2.005
    density_ua_um 0.095 0.1 20.0 20.005
}
fails mirror_n_length "mirror: length = 0.445 is out of range (range 0.45 to 2.0 for type n)" \
    [list arlic::check mirror [dict replace $mirror_good length 0.445]]
ok mirror_n_length_low [list arlic::check mirror [dict replace $mirror_good length 0.45]]
fails mirror_odd_fingers "mirror: unit_fingers = 3 is not even (range 2 to 8, in steps of 2)" \
    [list arlic::check mirror [dict replace $mirror_good unit_fingers 3]]
fails mirror_both_odd "mirror: ratio = 3 with unit_fingers = 2 leaves both devices an odd count of units*" \
    [list arlic::check mirror [dict replace $mirror_good ratio 3]]
ok mirror_odd_ratio_four [list arlic::check mirror [dict replace $mirror_good ratio 3 unit_fingers 4]]
fails mirror_off_grid "mirror: length = 1.001 is not on the 5 nm grid" \
    [list arlic::check mirror [dict replace $mirror_good length 1.001]]

# rows that read the same both ways, with the reference spread through them
ok mirror_units {
    assert {[arlic::mirror::units 4 2] eq {O O R O O}} "4, 2: [arlic::mirror::units 4 2]"
    assert {[arlic::mirror::units 1 4] eq {R O O R}} "1, 4: [arlic::mirror::units 1 4]"
    assert {[arlic::mirror::units 2 2] eq {O R O}} "2, 2: [arlic::mirror::units 2 2]"
    foreach ratio {1 2 3 4 5 6 7 8} {
        foreach unit_fingers {2 4 6 8} {
            set params [dict replace $mirror_good ratio $ratio unit_fingers $unit_fingers]
            if {[catch {arlic::check mirror $params}]} {
                continue
            }
            set units [arlic::mirror::units $ratio $unit_fingers]
            assert {$units eq [lreverse $units]} "$ratio, $unit_fingers: $units"
            set reference [llength [lsearch -all $units R]]
            set output [llength [lsearch -all $units O]]
            assert {$reference * 2 == $unit_fingers && $output == $ratio * $reference} \
                "$ratio, $unit_fingers: $units"
        }
    }
}

# The largest mirror: 8 reference units among 32 output units, none of
# them at either end and none two apart from the next
ok mirror_units_spread {
    set units [arlic::mirror::units 8 8]
    set places [lsearch -all $units R]
    assert {$places eq {4 13 22 31}} "reference at $places"
}

# Hand figures at 5 uA/um: 2 fingers of 5 um carry 50 uA and the output
# 200 uA. At 20 uA/um and ratio 8 the reference carries 0.2 mA and the
# output 1.6 mA, whose track needs 1.6 um at 1 mA/um (Metal3, derated),
# and the strap 1.8 um on each of Metal2 to Metal5. No track is under 1 um.
ok mirror_currents_hand {
    lassign [arlic::mirror::currents_ma $mirror_good] reference output
    assert {abs($reference - 0.05) < 1e-12 && abs($output - 0.2) < 1e-12} "$reference, $output mA"
    set spec [arlic::mirror::spec [dict replace $mirror_good ratio 8 density_ua_um 20.0]]
    assert {[dict get $spec above] eq {IN 1000 OUT 1600}} "drain tracks [dict get $spec above]"
    assert {[dict get $spec strap] == 1800} "strap [dict get $spec strap]"
    assert {[dict get $spec below] eq {G 1000}} "gate track [dict get $spec below]"
}

# reference diode-connected, output on OUT, dummies shorted with the gate on B
ok mirror_netlist {
    set text [arlic::netlist mirror m4 $mirror_good]
    assert {[string match ".subckt m4 IN OUT S B\n*" $text]} "ports: $text"
    set reference [regexp -all -line {^XM\d+ IN IN S B sg13_hv_nmos w=5u l=1u } $text]
    set output [regexp -all -line {^XM\d+ OUT IN S B sg13_hv_nmos w=5u l=1u } $text]
    set dummies [regexp -all -line {^XM\d+ S B S B sg13_hv_nmos w=5u l=1u } $text]
    assert {$reference == 2 && $output == 8 && $dummies == 4} "$reference, $output, $dummies"
    assert {[string first " m=" $text] < 0} "multiplier in: $text"
}
