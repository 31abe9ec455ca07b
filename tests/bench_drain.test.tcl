# ILPA drain bench: figures of made-up locked waveforms

source [file join $root tests bench_wave.tcl]

# Gate 1.0 + 0.8 sin, crossing its mean upwards a quarter sample after each
# period starts; drain 1.2 - cos with its 2.2 V peak half a period later.
# Hand figures: drain at turn-on 1.2 - cos(pi / 128) = 0.200301 V, so zvs
# 9.10459 %, which the linear interpolation between samples overstates by
# 0.5 %; drain to gate at most 0.2 + sqrt((1 - 0.8 sin(pi / 128))^2 +
# 0.64 cos^2(pi / 128)) = 1.46520 V, which the samples reach within 0.1 %
set bench_gate {1.0 + 0.8 * sin($theta - acos(-1) / 128)}
set bench_drain {1.2 - cos($theta)}
set bench_turned {1.0 - 0.8 * sin($theta - acos(-1) / 128)}

ok bench_drain_hand {
    set locked [bench::read_locked [bench_wave drain_hand [list gate $bench_gate drain $bench_drain]]]
    set figures [bench::switch_figures $locked]
    bench_compare vd_peak_v [dict get $figures vd_peak_v] 2.2 1e-9
    bench_compare zvs_pct [dict get $figures zvs_pct] 9.10459 1e-2
    bench_compare vdg_peak_v [dict get $figures vdg_peak_v] 1.46520 1e-3
}

# The other edge sense: the gate rises half a period later, at the drain's peak
ok bench_drain_falling_gate {
    set locked [bench::read_locked [bench_wave drain_turned [list gate $bench_turned drain $bench_drain]]]
    bench_compare zvs_pct [dict get [bench::switch_figures $locked] zvs_pct] 100.0 1e-3
}

fails bench_drain_still_gate "bench: the gate crosses its mean upwards 0 times, no turn-on" {
    bench::switch_figures [bench::read_locked [bench_wave drain_still [list drain $bench_drain]]]
}
fails bench_drain_flat "bench: the drain never rises above VSS" {
    bench::switch_figures [bench::read_locked [bench_wave drain_flat [list gate $bench_gate drain 0.0]]]
}

# trim switches: drain-source of 1.7 and 2.1 V in both orders, and a
# drain-gate of 2.3 V where a made-up gate sits at -0.6 V
foreach {case columns peak} {
    source_first {plate0 {1.2 + 0.5 * sin($theta)} plate2 {1.2 + 0.9 * sin($theta)} trim2_v 0.0} 2.1
    source_second {plate0 {1.2 + 0.9 * sin($theta)} plate2 {1.2 + 0.5 * sin($theta)} trim2_v 0.0} 2.1
    gate_below {plate1 {1.2 + 0.5 * sin($theta)} trim1_v -0.6} 2.3
} {
    ok bench_drain_trim_$case [list apply {{case columns peak} {
        set locked [bench::read_locked [bench_wave drain_trim_$case $columns]]
        bench_compare trim_v_peak_v [bench::trim_peak_v $locked] $peak 1e-9
    } ::t} $case $columns $peak]
}

# the worse of the chosen code and code 000, in both orders
ok bench_drain_worse_of_two {
    set low [bench_wave drain_low [list gate $bench_gate drain $bench_drain]]
    set high [bench_wave drain_high [list gate $bench_gate drain {1.0 - 1.5 * cos($theta)}]]
    foreach {chosen zero} [list $low $high $high $low] {
        set figures [bench::drain_figures $chosen $zero]
        bench_compare vd_peak_v [dict get $figures vd_peak_v] 2.5 1e-9
    }
    bench_compare "zvs at the chosen code" [dict get [bench::drain_figures $low $high] zvs_pct] 9.10459 1e-2
}

fails bench_drain_unlocked "bench: the output does not follow the input in phase*" {
    set unlocked [bench_wave drain_unlocked [list gate $bench_gate drain $bench_drain out {sin($theta * 2.41 / 2.4)}]]
    bench::drain_figures $unlocked $unlocked
}
fails bench_drain_missing_wave "sizing: no waveform *" {
    set chosen [bench_wave drain_alone [list gate $bench_gate drain $bench_drain]]
    bench::drain_figures $chosen [file join $root build tests benches no_such_wave.txt]
}
fails bench_drain_garbled_wave "sizing: line 1 of * has 6 fields, not 42" {
    set chosen [bench_wave drain_beside [list gate $bench_gate drain $bench_drain]]
    bench::drain_figures $chosen [file join $root tests cases bench_wave_garbled.txt]
}
