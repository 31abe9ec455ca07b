# ILPA sizing: the figures at every trim code

source [file join $root blocks ilpa sizing.tcl]

proc codes_drivens {values} {
    set drivens [dict create]
    foreach {code value} $values {
        dict set drivens $code [dict create pae_pct $value pout_dbm 7.0 de_pct 30.0]
    }
    return $drivens
}

# The neighbour that loses more, on either side
foreach {case values worst neighbour} {
    lower_above {3 19.0 4 19.5 5 18.2} 1.3 5
    lower_below {3 18.2 4 19.5 5 19.0} 1.3 3
    edge {0 19.5 1 18.7 2 18.0} 0.8 1
} {
    ok codes_neighbour_$case [list apply {{values worst neighbour} {
        set code [expr {$neighbour == 1 ? 0 : 4}]
        set figures [sizing::neighbour_pae [codes_drivens $values] $code]
        assert {abs([dict get $figures loss] - $worst) < 1e-9} "loss [dict get $figures loss], not $worst"
        assert {[dict get $figures neighbour] == $neighbour} "neighbour [dict get $figures neighbour], not $neighbour"
    } ::t} $values $worst $neighbour]
}
ok codes_neighbour_gain {
    set figures [sizing::neighbour_pae [codes_drivens {3 19.6 4 19.5 5 19.7}] 4]
    assert {abs([dict get $figures loss] + 0.1) < 1e-9} "loss [dict get $figures loss], not -0.1"
}
fails codes_neighbour_garbled "sizing: PAE at code 5 = '18.x' is not a number" {
    sizing::neighbour_pae [codes_drivens {3 19.0 4 19.5 5 18.x}] 4
}
fails codes_neighbour_missing_code "sizing: no driven run at code 6" {
    sizing::neighbour_pae [codes_drivens {3 19.0 4 19.5 5 18.2}] 6
}
fails codes_neighbour_alone "sizing: code 4 has no driven neighbour" {
    sizing::neighbour_pae [codes_drivens {2 19.0 4 19.5 6 18.2}] 4
}

# A made-up sizing: tt with a free run at every code, ss_hot driven at
# every code with code 4 chosen
proc codes_sizing {pae stopped} {
    set codes {}
    set frees [dict create]
    for {set code 0} {$code < 8} {incr code} {
        lappend codes [dict create code $code margin [expr {1.6 - 0.02 * $code}] f_hz 2.4e9]
        set free [expr {$code == $stopped ? {runs_free 0 growth 0.80} : \
            [list runs_free 1 growth 1.5 frequency_hz [expr {2.5e9 - 30e6 * $code}]]}]
        dict set frees $code $free
    }
    set values {}
    for {set code 0} {$code < 8} {incr code} {
        lappend values $code [expr {$code == 5 ? $pae : 27.5}]
    }
    set sizing [dict create results [dict create tt [dict create codes $codes] ss_hot [dict create codes $codes]]]
    dict set sizing transient tt [dict create code 3 rule free frees $frees drivens {}]
    dict set sizing transient ss_hot [dict create code 4 rule driven frees {} drivens [codes_drivens $values]]
    return $sizing
}

# one point of detuning is allowed, 1.01 is not
ok codes_judge_within {
    set problems [sizing::judge_codes [codes_sizing 26.5 -1]]
    assert {![llength $problems]} "problems: $problems"
}
ok codes_judge_past {
    set problems [sizing::judge_codes [codes_sizing 26.49 -1]]
    set hand "PAE at ss_hot falls 1.01 points from code 4 to code 5, over the 1 point that one code of detuning may cost"
    assert {$problems eq [list $hand]} "problems: $problems"
}

# one code that stops oscillating is named
ok codes_judge_stopped {
    set problems [sizing::judge_codes [codes_sizing 27.5 6]]
    set hand "free run at tt code 6 does not oscillate (hand margin 1.48), so calibration sees no frequency there"
    assert {$problems eq [list $hand]} "problems: $problems"
}
fails codes_table_missing_free "sizing: no free run at code 7" {
    set sizing [codes_sizing 27.5 -1]
    dict unset sizing transient tt frees 7
    sizing::judge_codes $sizing
}
ok codes_report {
    set lines [sizing::report_codes [codes_sizing 27.5 6]]
    set text [join $lines \n]
    assert {[string match "*tt * 6: 1.48 no (x0.80)*" $text]} $text
    assert {[string match "*PAE 27.50 % at code 4, 27.50 % at code 3 and 27.50 % at code 5, at most 0.00 points lost*" $text]} $text
}
