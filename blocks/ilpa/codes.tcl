# ILPA sizing: the figures at every trim code

namespace eval ::sizing {
    # PAE that one code of detuning may cost at the hot corners (points)
    variable neighbour_loss_max 1.0
}

proc ::sizing::pae_at {drivens code} {
    if {![dict exists $drivens $code]} {
        error "sizing: no driven run at code $code"
    }
    set value [dict get $drivens $code pae_pct]
    if {![string is double -strict $value]} {
        error "sizing: PAE at code $code = '$value' is not a number"
    }
    return $value
}

# PAE at a code and at each neighbour that was driven, and the larger loss
proc ::sizing::neighbour_pae {drivens code} {
    set own [pae_at $drivens $code]
    set neighbours [dict create]
    set worst ""
    foreach next [list [expr {$code - 1}] [expr {$code + 1}]] {
        if {![dict exists $drivens $next]} {
            continue
        }
        set value [pae_at $drivens $next]
        dict set neighbours $next $value
        set loss [expr {$own - $value}]
        if {$worst eq "" || $loss > $worst} {
            set worst $loss
            set at $next
        }
    }
    if {$worst eq ""} {
        error "sizing: code $code has no driven neighbour"
    }
    return [dict create pae_pct $own neighbours $neighbours loss $worst neighbour $at]
}

# Hand margin and free run of every code at a corner, in code order
proc ::sizing::code_table {result frees} {
    set rows {}
    foreach entry [dict get $result codes] {
        set code [dict get $entry code]
        if {![dict exists $frees $code]} {
            error "sizing: no free run at code $code"
        }
        lappend rows [dict create code $code margin [dict get $entry margin] free [dict get $frees $code]]
    }
    return $rows
}

proc ::sizing::report_codes {sizing} {
    variable free_corners
    set lines [list "Start-up margin by hand and free run at every code"]
    dict for {name check} [dict get $sizing transient] {
        if {$name ni $free_corners} {
            continue
        }
        set rows [code_table [dict get $sizing results $name] [dict get $check frees]]
        lappend lines [format "%-8s %s" $name [join [lmap row $rows {
            format "%d: %.2f %s" [dict get $row code] [dict get $row margin] [free_text [dict get $row free]]
        }] "  "]]
    }
    lappend lines "" "Driven runs at each code"
    dict for {name check} [dict get $sizing transient] {
        set drivens [dict get $check drivens]
        if {[dict size $drivens] < 2} {
            continue
        }
        lappend lines [format "%-8s %s" $name [join [lmap code [lsort -integer [dict keys $drivens]] {
            set driven [dict get $drivens $code]
            format "%d: %.2f dBm %.1f %% PAE %.1f %%" $code [dict get $driven pout_dbm] \
                [dict get $driven de_pct] [dict get $driven pae_pct]
        }] "  "]]
        set figures [neighbour_pae $drivens [dict get $check code]]
        lappend lines [format "  PAE %.2f %% at code %d, %s, at most %.2f points lost to one code of detuning" \
            [dict get $figures pae_pct] [dict get $check code] [join [lmap {code value} [dict get $figures neighbours] {
                format "%.2f %% at code %d" $value $code
            }] " and "] [dict get $figures loss]]
    }
    return $lines
}

# Every code must run free where calibration runs free, and one code of
# detuning may cost at most neighbour_loss_max where the stage is driven
proc ::sizing::judge_codes {sizing} {
    variable free_corners
    variable neighbour_loss_max
    set problems {}
    dict for {name check} [dict get $sizing transient] {
        if {$name in $free_corners} {
            foreach row [code_table [dict get $sizing results $name] [dict get $check frees]] {
                if {![dict get $row free runs_free]} {
                    lappend problems [format "free run at %s code %d does not oscillate (hand margin %.2f), so calibration sees no frequency there" \
                        $name [dict get $row code] [dict get $row margin]]
                }
            }
            continue
        }
        if {[dict size [dict get $check drivens]] < 2} {
            continue
        }
        set figures [neighbour_pae [dict get $check drivens] [dict get $check code]]
        if {[dict get $figures loss] > $neighbour_loss_max} {
            lappend problems [format "PAE at %s falls %.2f points from code %d to code %d, over the %.0f point that one code of detuning may cost" \
                $name [dict get $figures loss] [dict get $check code] [dict get $figures neighbour] $neighbour_loss_max]
        }
    }
    return $problems
}
