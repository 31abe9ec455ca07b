# Common-centroid pair: parameter checks, pattern, schematic and wiring

source [file join $root scripts spice.tcl]

set pair_good {type n fingers 8 finger_width 5.0 length 1.0 dummies 2}

ok pair_defaults { arlic::check pair [arlic::pair::defaults] }

# missing, unknown and garbled keys
key_cases pair pair $pair_good units {
    fingers eight "is not an integer (range 8 to 24)"
    fingers 8.0 "is not an integer (range 8 to 24)"
    fingers -8 "is not an integer (range 8 to 24)"
    finger_width 5,0 "is not a number (range 0.30 to 10.0)"
    finger_width {} "is not a number (range 0.30 to 10.0)"
    length 1u "is not a number (range 0.40 to 2.0)"
    dummies 1e0 "is not an integer (range 1 to 4)"
    type nmos "is not allowed (range one of n, p)"
}

# just past and just at each limit
limit_cases pair {type p fingers 8 finger_width 5.0 length 1.0 dummies 2} {
    fingers 7 8 24 25
    finger_width 0.295 0.30 10.0 10.005
    length 0.395 0.40 2.0 2.005
    dummies 0 1 4 5
}
fails pair_n_length "pair: length = 0.445 is out of range (range 0.45 to 2.0 for type n)" \
    [list arlic::check pair [dict replace $pair_good length 0.445]]
ok pair_n_length_low [list arlic::check pair [dict replace $pair_good length 0.45]]
fails pair_fingers_not_eight "pair: fingers = 12 is not a multiple of 8 (range 8 to 24, in steps of 8)" \
    [list arlic::check pair [dict replace $pair_good fingers 12]]
fails pair_off_grid "pair: finger_width = 5.002 is not on the 5 nm grid" \
    [list arlic::check pair [dict replace $pair_good finger_width 5.002]]

# ABBA and BAAB in turn: each half's centroid, and its second moment about
# the middle, the same, and one end unit in each half
ok pair_units {
    assert {[arlic::pair::units 8] eq {A B B A B A A B}} "8: [arlic::pair::units 8]"
    assert {[arlic::pair::units 16] eq {A B B A B A A B A B B A B A A B}} \
        "16: [arlic::pair::units 16]"
    foreach fingers {8 16 24} {
        set units [arlic::pair::units $fingers]
        set middle [expr {([llength $units] - 1) / 2.0}]
        set sums {A 0.0 B 0.0}
        set squares {A 0.0 B 0.0}
        set index 0
        foreach label $units {
            dict set sums $label [expr {[dict get $sums $label] + $index}]
            dict set squares $label [expr {[dict get $squares $label] + ($index - $middle) ** 2}]
            incr index
        }
        assert {[dict get $sums A] == [dict get $sums B]} "centroids apart at $fingers: $sums"
        assert {[dict get $squares A] == [dict get $squares B]} "moments apart at $fingers: $squares"
        assert {[llength [lsearch -all $units A]] * 2 == $fingers} "A units at $fingers: $units"
        assert {[lindex $units 0] ne [lindex $units end]} "both ends alike at $fingers: $units"
    }
}

# one instance a finger: each half its fingers, dummies shorted with the gate on B
ok pair_netlist {
    set text [arlic::netlist pair p8 $pair_good]
    assert {[string match ".subckt p8 DA DB GA GB S B\n*" $text]} "ports: $text"
    set halves [regexp -all -line {^XM\d+ DA GA S B sg13_hv_nmos w=5u l=1u } $text]
    set others [regexp -all -line {^XM\d+ DB GB S B sg13_hv_nmos w=5u l=1u } $text]
    set dummies [regexp -all -line {^XM\d+ S B S B sg13_hv_nmos w=5u l=1u } $text]
    assert {$halves == 8 && $others == 8 && $dummies == 4} "$halves A, $others B, $dummies dummies"
    assert {[regexp -all -line {^XM} $text] == 20} "device count: $text"
    assert {[string first " m=" $text] < 0} "multiplier in: $text"
}

# A unit's two fingers share the drain between them, so each finger has
# half of a drain region and half of a source region, and the end dummies
# the outer source whole: 0.38 x 5 / 2 = 0.95 um2, 0.38 x 5 = 1.9 um2 with
# 2 x 0.38 + 5 = 5.76 um of perimeter
ok pair_netlist_areas {
    set text [arlic::netlist pair p8 [dict replace $pair_good type p]]
    set inner [regexp -all -line {^XM\d+ D[AB] G[AB] S B sg13_hv_pmos w=5u l=1u ad=0.95p as=0.95p pd=0.38u ps=0.38u$} $text]
    assert {$inner == 16} "$inner active fingers with half regions: $text"
    set outer [regexp -all -line {^XM\d+ S B S B sg13_hv_pmos w=5u l=1u ad=0.95p as=1.9p pd=0.38u ps=5.76u$} $text]
    assert {$outer == 1} "$outer left end dummies: $text"
}

# Both halves carry the same metal: their drain and gate nets in the
# extracted pair_max hold the same wiring capacitance within 5 %. Before
# the source line above the gate tracks, the gates were 9 % apart.
proc pair_net_capacitance {netlist} {
    set totals {}
    foreach line [split [read_file $netlist] \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} {
            continue
        }
        foreach node [list $first $second] {
            set net [lindex [split $node _] 0]
            if {![dict exists $totals $net]} {
                dict set totals $net 0.0
            }
            dict set totals $net [expr {[dict get $totals $net] + $value}]
        }
    }
    return $totals
}

ok pair_max_same_metal {
    set totals [pair_net_capacitance [spice::extracted pair_max]]
    foreach {first second} {DA DB GA GB} {
        set a [dict get $totals $first]
        set b [dict get $totals $second]
        puts [format "  pair_max %s %.2f fF, %s %.2f fF" $first [expr {$a * 1e15}] \
            $second [expr {$b * 1e15}]]
        assert {abs($a / $b - 1) < 0.05} "$first $a F against $second $b F"
    }
}
