# ILPA lock bench: the step verdict, the range on made-up steps, and the
# whole bench on the trim search's stand-in oscillator

source [file join $root tests bench_wave.tcl]

set lock_period [expr {1.0 / 2.4e9}]

# An out and gate column of 48 periods of f at 64 points a period
proc lock_wave {name frequency out {gate {0.5 * sin($theta)}}} {
    set out_lambda [list {theta time} [list expr $out] ::t]
    set gate_lambda [list {theta time} [list expr $gate] ::t]
    set lines {}
    for {set index 0} {$index < 48 * 64} {incr index} {
        set theta [expr {2.0 * acos(-1) * $index / 64}]
        set time [expr {$index / (64.0 * $frequency)}]
        lappend lines "$time [apply $out_lambda $theta $time] $time [apply $gate_lambda $theta $time]"
    }
    set folder [file join $::t::root build tests lock]
    file mkdir $folder
    set path [file join $folder $name.txt]
    spice::write_text $path "[join $lines \n]\n"
    return $path
}

# Hand figure: an output 1 MHz above the input moves 360 x 1e6 x 12 / 2.4e9
# = 1.8 degrees over the three 4-period steps between the centres of the
# quarters of 16 measured periods
foreach {case offset hand} {zero 0.0 0.0 offset 1e6 1.8} {
    ok lock_drift_$case [list apply {{case offset hand} {
        set path [lock_wave drift_$case 2.4e9 "sin(2 * acos(-1) * (2.4e9 + $offset) * \$time)"]
        set drift [dict get [bench::step_figures $path 2.4e9] drift_deg]
        assert {abs($drift - $hand) < 0.02} "drift $drift degrees, the hand figure $hand"
    } ::t} $case $offset $hand]
}

# against the fundamental at 2.4 GHz: 0.9 and 1.1 dB below, 2 dB below, and
# a 2 MHz offset that drifts 3.6 degrees
foreach {case level locked} {inside -0.9 1 past -1.1 0 two_db -2.0 0} {
    ok lock_level_$case [list apply {{case level locked} {
        set path [lock_wave level_$case 2.4e9 "pow(10.0, $level / 20.0) * sin(\$theta)"]
        set verdict [bench::step_locked [bench::step_figures $path 2.4e9] 1.0]
        assert {$verdict == $locked} "locked $verdict at $level dB"
    } ::t} $case $level $locked]
}
ok lock_unlocked_beat {
    set path [lock_wave beat 2.4e9 {sin(2 * acos(-1) * 2.402e9 * $time)}]
    assert {![bench::step_locked [bench::step_figures $path 2.4e9] 1.0]} "a 2 MHz beat counted as locked"
}

fails lock_missing_wave "sizing: no waveform *" {
    bench::step_figures [file join $root build tests lock no_such_wave.txt] 2.4e9
}
fails lock_garbled_wave "sizing: line 1 of * has 6 fields, not 4" {
    bench::step_figures [file join $root tests cases bench_wave_garbled.txt] 2.4e9
}

# Made-up steps: locked from low to high, and outside 3 dB down with the
# phase moving 10 degrees over the window
proc lock_made_up {low high frequency} {
    if {$frequency >= $low && $frequency <= $high} {
        return [dict create drift_deg 0.1 quarter_db 0.0 whole_v 1.0 gate_v 0.8]
    }
    return [dict create drift_deg 10.0 quarter_db 0.0 whole_v 0.7 gate_v 0.6]
}
foreach {case low high} {high_wider 2.351e9 2.478e9 low_wider 2.322e9 2.449e9} {
    ok lock_range_$case [list apply {{low high} {
        set figures [bench::lock_figures [list ::t::lock_made_up $low $high] 1 2.41e9]
        dict with figures {
            assert {$low_mhz * 1e6 >= $low && $low_mhz * 1e6 - $low <= 10e6} "low edge $low_mhz MHz against $low"
            assert {$high_mhz * 1e6 <= $high && $high - $high_mhz * 1e6 <= 10e6} "high edge $high_mhz MHz against $high"
            assert {abs($range_mhz - ($high_mhz - $low_mhz)) < 1e-9} "range $range_mhz"
        }
    } ::t} $low $high]
}
ok lock_follow_band {
    set figures [bench::lock_figures [list ::t::lock_made_up 2.3e9 2.5e9] 0 0]
    assert {[dict exists $figures follow_low_mhz] && ![dict exists $figures range_mhz]} "figures $figures"
}
fails lock_not_at_own_frequency "bench: the stage does not lock at its own free-running 2200.0 MHz, no lock figures" {
    bench::lock_figures [list ::t::lock_made_up 2.3e9 2.5e9] 1 2.2e9
}
fails lock_not_at_carrier "bench: the stage does not follow the input at 2.4 GHz, no lock figures" {
    bench::lock_figures [list ::t::lock_made_up 2.5e9 2.6e9] 0 0
}

# Hand figures for eq. (4) on the stand-in's tank: 0.317 mA into 500 ohm
# (Q 33.16 at 4.398 pF) with 0.5 V of swing is a ratio of 0.317 and
# 2.4 GHz x 0.317 / 33.16 = 22.9 MHz
ok lock_injection_hand {
    set figures [bench::injection_figures {injected_ma 0.317 tank_pf 4.398 tank_q 33.16} 2.4e9 0.5]
    bench_compare injection_ratio [dict get $figures injection_ratio] 0.317 0.01
    bench_compare eq4_mhz [dict get $figures eq4_mhz] 22.94 0.01
}
fails lock_injection_garbled "bench: the sizing's tank figures lack a positive tank_q" {
    bench::injection_figures {injected_ma 0.317 tank_pf 4.398 tank_q x} 2.4e9 0.5
}

# The whole bench on the stand-in, once running free at code 3 and once with
# a series resistance in its tank that stops the oscillation (review
# finding R9), where the stage still follows the input
proc lock_standin {name gm series} {
    set folder [file join $::t::root build tests lock $name]
    file delete -force $folder
    file mkdir $folder
    set standin [spice::read_text [file join $::t::root tests cases trim_standin.spice]]
    if {$series > 0} {
        set standin [string map [list "Ltank gate VSS 1n" "Ltank gate tank_series 1n\nRtank_series tank_series VSS $series"] $standin]
    }
    spice::write_text [file join $folder cells.spice] $standin
    spice::write_text [file join $folder header.spice] ".param vdd=0.9 vddh=3.3 standin_gm=$gm standin_c=3.895p\n"

    # The stand-in's tank has a Q of 33 and little gain to spare, so from
    # rest it grows and pulls in over some 100 periods, where the stage
    # takes under 16. Its steps settle for 240 periods.
    set settle $::bench::step_settle_periods
    set ::bench::step_settle_periods 240
    try {
        return [bench::lock_run $folder tt [file join $folder header.spice] [file join $folder cells.spice] \
            [file join $::t::root tests cases lock_start.ic] [file join $::t::root tests cases lock_tank.txt]]
    } finally {
        set ::bench::step_settle_periods $settle
    }
}

ok lock_standin_free {
    set figures [lock_standin free 3m 0]
    dict with figures {
        assert {$low_mhz < 2400 && $high_mhz > 2400} "range $low_mhz to $high_mhz MHz"
        assert {$range_mhz >= 12 && $range_mhz <= 26} "range $range_mhz MHz against Adler's 22.9"
    }
}
ok lock_standin_lossy {
    set figures [lock_standin lossy 3m 10]
    assert {![dict exists $figures range_mhz] && ![dict exists $figures high_mhz]} "lock figures $figures"
}
