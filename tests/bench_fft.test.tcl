# ILPA fft bench: figures of made-up locked waveforms

source [file join $root tests bench_wave.tcl]

# Hand figures: 1.0^2 / (2 x 50) = 10 mW = 10 dBm, second harmonic 0.01 V at
# -40 dBc, load power (1 + 1e-4) x 10 mW so de_error 0.01 %, DE 10 mW /
# (0.9 V x 20 mA) = 55.5556 %, supplies 18 + 9.9 + 0.033 mW = 27.933 mW,
# PAE (10 - 0.251189) / 27.933 = 34.9005 %, preamplifier 3.0 - 0.5 = 2.5 mA
ok bench_fft_hand {
    set path [bench_wave fft_hand {out {sin($theta + 0.3) + 0.01 * sin(2 * $theta)}}]
    set figures [bench::fft_figures $path 0.5]
    foreach {key hand} {pout_dbm 10.0 h2_dbc -40.0 de_pct 55.5556 pae_pct 34.9005
            i_preamp_ma 2.5 de_error_pct 0.01 feed_ma 20.0 dc_mw 27.933} {
        bench_compare $key [dict get $figures $key] $hand
    }
}

ok bench_fft_pout_mean_square {
    set path [bench_wave fft_pure {out {0.8 * sin($theta - 1.1) + 1e-6 * sin(2 * $theta)}}]
    set figures [bench::fft_figures $path 0.5]
    set out [dict get [bench::read_locked $path] out]
    set mean_square [expr {[sizing::mean [lmap v $out {expr {$v * $v}}]] / 50.0}]
    bench_compare "Pout against mean(v^2) / R" [expr {1e-3 * pow(10.0, [dict get $figures pout_dbm] / 10.0)}] \
        $mean_square 1e-6
}

# Class-E-like output with three harmonics, against numpy's FFT of the same file
ok bench_fft_numpy {
    set path [bench_wave fft_numpy {out {0.9 * sin($theta) + 0.06 * sin(2 * $theta + 1.0) + 0.03 * cos(3 * $theta)}}]
    set figures [bench::fft_figures $path 0.5]
    lassign [run python3 [file join $root tests cases bench_fft_numpy.py] $path] status output
    assert {$status == 0} "numpy FFT failed: $output"
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            assert {abs([dict get $figures $name] - $value) < 1e-6} "$name = [dict get $figures $name], numpy $value"
            dict set seen $name 1
        }
    }
    assert {[dict size $seen] == 2} "numpy printed '$output'"
}

# A stage off the carrier by 10 MHz drifts 12 degrees a quarter
fails bench_fft_unlocked "bench: the output does not follow the input in phase*" {
    bench::fft_figures [bench_wave fft_unlocked {out {sin($theta * 2.41 / 2.4)}}] 0.5
}

# Drift just inside and just past 3 degrees: quarter centres 8 periods apart
foreach {case total} {inside 2.9 past 3.1} {
    set body [format {sin($theta + %.10g * $theta / (2 * acos(-1)))} [expr {$total / 24.0 * acos(-1) / 180.0}]]
    set script [list bench::fft_figures [bench_wave fft_drift_$case [list out $body]] 0.5]
    if {$case eq "inside"} {
        ok bench_fft_drift_$case $script
    } else {
        fails bench_fft_drift_$case "bench: the output does not follow the input in phase*" $script
    }
}

# Last quarter of the window (from period 40) 1.16 and 1.18 times the rest:
# 0.95 and 1.04 dB over the whole window's fundamental
foreach {case gain} {inside 1.16 past 1.18} {
    set script [list bench::fft_figures [bench_wave fft_step_$case \
        [list out "(\$period >= 40 ? $gain : 1.0) * sin(\$theta)"]] 0.5]
    if {$case eq "inside"} {
        ok bench_fft_quarter_$case $script
    } else {
        fails bench_fft_quarter_$case "bench: the output does not follow the input, a quarter*" $script
    }
}

# feed and VDDPA 0.99 % and 1.04 % apart
ok bench_fft_feed_inside {
    bench::fft_figures [bench_wave fft_feed_inside {pa_i -0.0202}] 0.5
}
fails bench_fft_feed_past "bench: the feed carries 20 mA and VDDPA 20.21 mA*" {
    bench::fft_figures [bench_wave fft_feed_past {pa_i -0.02021}] 0.5
}
fails bench_fft_no_feed "bench: no DC current through the feed" {
    bench::fft_figures [bench_wave fft_no_feed {feed 0.0}] 0.5
}
fails bench_fft_no_output "bench: no fundamental at RFOUT" {
    bench::fft_figures [bench_wave fft_no_output {out 0.0}] 0.5
}

# missing or garbled inputs
fails bench_fft_missing_wave "sizing: no waveform *" {
    bench::fft_figures [file join $root build tests benches no_such_wave.txt] 0.5
}
fails bench_fft_garbled_wave "sizing: line 1 of * has 6 fields, not 42" {
    bench::fft_figures [file join $root tests cases bench_wave_garbled.txt] 0.5
}
fails bench_fft_short_wave "sizing: the waveform has 1536 samples*" {
    bench::fft_figures [bench_wave fft_short {} 32] 0.5
}
fails bench_fft_garbled_vddh "bench: VDDH with EN_INJ low is 'x' mA*" {
    bench::fft_figures [bench_wave fft_vddh {}] x
}

# the sizing's .ic values for the benches
ok bench_start_lines {
    set lines [bench::start_lines [file join $root tests cases bench_start_good.ic] ss_hot]
    assert {$lines eq ".ic v(vddpa)=0.897 v(vddh)=2.9997"} "ss_hot start '$lines'"
}
fails bench_start_missing_corner "bench: * holds no single set of .ic values for corner 'ff_cold'" {
    bench::start_lines [file join $root tests cases bench_start_good.ic] ff_cold
}
fails bench_start_twice "bench: * holds no single set of .ic values for corner 'tt'" {
    bench::start_lines [file join $root tests cases bench_start_twice.ic] tt
}
fails bench_start_missing_file "bench: no start file *" {
    bench::start_lines [file join $root tests cases no_such_start.ic] tt
}
fails bench_run_outside_signoff "bench: SIGNOFF_DIR is not set*" {
    set saved [array get ::env SIGNOFF_*]
    foreach {name value} $saved {
        unset ::env($name)
    }
    try {
        bench::run fft
    } finally {
        array set ::env $saved
    }
}

# Hand figures: supplies 0.9 V less 0.1 ohm x 20 mA, 3.3 V less 0.1 ohm x 3 mA
ok bench_start_text {
    set sizing [dict create values [dict create tt [dict create corner {vdd 0.9 params {vddh 3.3}}]] \
        transient [dict create tt [dict create driven {pa_ma 20.0 vddh_mw 9.9 gate_mean_v 1.05}]]]
    set text [sizing::start_text $sizing]
    assert {[string match "*\n* corner tt\n.ic v(vddpa)=0.898 v(vddh)=3.2997 v(xdut.bias)=1.05 v(xdut.gate)=1.05\n" $text]} \
        "start text '$text'"
}
fails bench_start_text_missing "sizing: device value gate_mean_v missing from transient check at tt" {
    set sizing [dict create values [dict create tt [dict create corner {vdd 0.9 params {vddh 3.3}}]] \
        transient [dict create tt [dict create driven {pa_ma 20.0 vddh_mw 9.9}]]]
    sizing::start_text $sizing
}
