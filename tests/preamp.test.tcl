# ILPA sizing: the bench of the preamplifier alone

source [file join $root blocks ilpa sizing.tcl]

set preamp_runs build/tests/preamp
set preamp_period [expr {1.0 / 2.4e9}]
set preamp_params {frequency_hz 2.4e9}
set preamp_corner {params {vddh 3.3}}

proc preamp_compare {what value hand {limit 0.001}} {
    set error [expr {$value / $hand - 1}]
    if {!(abs($error) <= $limit)} {
        error [format "%s = %.6g is %+.2f %% from the hand figure %.6g" \
            $what $value [expr {100 * $error}] $hand]
    }
}

# 40 periods at 64 points; the first 8 carry twice the current, which the
# last 32 must leave out
proc preamp_wave {current voltage supply} {
    set wave [dict create time {} injected {} gate {} supply {}]
    for {set index 0} {$index < 40 * 64} {incr index} {
        set theta [expr {2.0 * acos(-1) * $index / 64}]
        set start [expr {$index < 8 * 64 ? 2.0 : 1.0}]
        dict lappend wave time [expr {$index * $::t::preamp_period / 64}]
        dict lappend wave injected [expr {$start * $current * cos($theta)}]
        dict lappend wave gate [expr {$start * $voltage * cos($theta)}]
        dict lappend wave supply $supply
    }
    return $wave
}

# Hand figures: 4 mA and 0.5 V amplitudes, 3.3 V x 2 mA = 6.6 mW, 4 / 6.6 mA per mW
ok preamp_figures_hand {
    set figures [sizing::preamp_figures [preamp_wave 4e-3 0.5 2e-3] $preamp_params $preamp_corner]
    preamp_compare injected [dict get $figures injected_ma] 4.0
    preamp_compare "load voltage" [dict get $figures load_v] 0.5
    preamp_compare "VDDH power" [dict get $figures vddh_mw] 6.6
    preamp_compare "current per mW" [dict get $figures ma_per_mw] [expr {4.0 / 6.6}]
}
fails preamp_figures_catch_double "injected = 8 is +100.00 % *" {
    set figures [sizing::preamp_figures [preamp_wave 8e-3 0.5 2e-3] $preamp_params $preamp_corner]
    preamp_compare injected [dict get $figures injected_ma] 4.0
}
fails preamp_figures_no_current "sizing: the preamplifier injects no fundamental" {
    sizing::preamp_figures [preamp_wave 0.0 0.5 2e-3] $preamp_params $preamp_corner
}
fails preamp_figures_no_power "sizing: the preamplifier draws no power from VDDH" {
    sizing::preamp_figures [preamp_wave 4e-3 0.5 0.0] $preamp_params $preamp_corner
}
fails preamp_figures_short "sizing: the waveform has 640 samples, under the 2048 of 32 periods" {
    set wave [preamp_wave 4e-3 0.5 2e-3]
    dict for {name values} $wave {
        dict set wave $name [lrange $values 0 639]
    }
    sizing::preamp_figures $wave $preamp_params $preamp_corner
}

# The spread: two corners with unequal currents, in both orders, and one
# more corner in between
foreach {case figures high low} {
    rising {tt {injected_ma 3.0} ss_hot {injected_ma 4.5}} ss_hot tt
    falling {ss_hot {injected_ma 4.5} tt {injected_ma 3.0}} ss_hot tt
    three {tt {injected_ma 3.6} ff_cold {injected_ma 3.0} ss_hot {injected_ma 4.5}} ss_hot ff_cold
} {
    ok preamp_spread_$case [list apply {{figures high low} {
        set spread [sizing::injection_spread $figures]
        preamp_compare ratio [dict get $spread ratio] [expr {4.5 / 3.0}]
        assert {[dict get $spread high] eq $high && [dict get $spread low] eq $low} "spread $spread"
    } ::t} $figures $high $low]
}
fails preamp_spread_one_corner "sizing: a spread needs two corners or more" {
    sizing::injection_spread {tt {injected_ma 3.0}}
}
fails preamp_spread_garbled "sizing: injected current at ss_hot = '4.5x' is not a positive number" {
    sizing::injection_spread {tt {injected_ma 3.0} ss_hot {injected_ma 4.5x}}
}
fails preamp_spread_zero "sizing: injected current at tt = '0.0' is not a positive number" {
    sizing::injection_spread {tt {injected_ma 0.0} ss_hot {injected_ma 4.5}}
}

# The bench's own deck with a known source in place of the preamplifier.
# Hand figures: 1 / (2 pi 2.4 GHz 0.45 pF) = 147.36 ohm, so 1 V into 200 ohm
# gives 1 / hypot(200, 147.36) = 4.0255 mA and 0.80510 V at the load, and
# the 1.65 kohm draws 3.3^2 / 1650 = 6.6 mW. Peaks: the driver's NMOS sees
# 2.5 V on its drain while its gate is at -0.2 V, |Vgd| 2.7 V; the PMOS
# gate reaches 3.5 V with the output at 0.5 V, |Vgd| 3.0 V, the largest.
if {[catch {sizing::run -runs $preamp_runs/tt -corners tt -transient 0} preamp_sizing]} {
    ok preamp_bench_hand [list error $preamp_sizing]
} else {
    proc preamp_known_run {sizing folder fixture} {
        set job [sizing::preamp_job $folder $sizing tt 200.0]
        file copy -force [file join $::t::root tests cases $fixture] \
            [file join [spice::path $folder] preamp.spice]
        set quiescent [lindex [spice::simulate_many [list $job]] 0]
        set wave [sizing::read_wave [file join [spice::path $folder] wave.txt] \
            [concat $::sizing::bench_columns [sizing::peak_columns]]]
        set figures [sizing::preamp_figures $wave [dict get $sizing params] [dict get $sizing values tt corner]]
        return [dict merge $figures [dict create preamp_peaks [sizing::preamp_peaks $wave]]]
    }
    ok preamp_bench_hand {
        set figures [preamp_known_run $preamp_sizing $preamp_runs/known preamp_known.spice]
        set omega [expr {2 * acos(-1) * 2.4e9}]
        set hand [expr {1.0 / hypot(200.0, 1.0 / ($omega * 0.45e-12))}]
        preamp_compare injected [dict get $figures injected_ma] [expr {1e3 * $hand}] 0.005
        preamp_compare "load voltage" [dict get $figures load_v] [expr {200.0 * $hand}] 0.005
        preamp_compare "VDDH power" [dict get $figures vddh_mw] 6.6 0.005
        set peaks [dict get $figures preamp_peaks]
        preamp_compare "driver_n |Vgd|" [dict get $peaks driver_n vgd_v] 2.7 0.005
        preamp_compare "driver_n |Vds|" [dict get $peaks driver_n vds_v] 2.5 0.005
        preamp_compare "driver_p |Vgs|" [dict get $peaks driver_p vgs_v] 1.4 0.005
        preamp_compare "first_p |Vds|" [dict get $peaks first_p vds_v] 1.8 0.005
        lassign [sizing::largest_peak $peaks] device kind value
        assert {$device eq "driver_p" && $kind eq "vgd_v"} "largest peak $device $kind"
        preamp_compare "largest peak" $value 3.0 0.005
    }
    fails preamp_bench_broken "ngspice failed in *broken: *" {
        preamp_known_run $preamp_sizing $preamp_runs/broken preamp_broken.spice
    }
    ok preamp_bench_missing_wave {
        set folder $preamp_runs/missing
        set job [sizing::preamp_job $folder $preamp_sizing tt 200.0]
        set path [file join [spice::path $folder] wave.txt]
        file delete $path
        if {![catch {sizing::read_wave $path $::sizing::bench_columns} message]} {
            error "a missing waveform was read"
        }
        assert {[string match "sizing: no waveform *wave.txt" $message]} $message
    }
}
fails preamp_wave_garbled "sizing: line 2 of *preamp_wave_garbled.txt holds '2.0e-3x', not a number" {
    sizing::read_wave [file join $::t::root tests cases preamp_wave_garbled.txt] $::sizing::bench_columns
}

# The preamplifier's parameters: the committed entry, a missing key, a servo
# ratio either side of its range, and a garbled spiral and finger count
set preamp_good [dict get [sizing::read_params blocks/ilpa/ilpa.params] preamp]
ok preamp_params_good { sizing::check_preamp $::t::preamp_good }
fails preamp_params_missing "sizing: preamp has no key 'output_switch'" {
    sizing::check_preamp [dict remove $::t::preamp_good output_switch]
}
ok preamp_params_servo_inside {
    sizing::check_preamp [dict replace $::t::preamp_good servo {ohm 400e3 ratio 0.999}]
    sizing::check_preamp [dict replace $::t::preamp_good servo {ohm 400e3 ratio 0.001}]
}
foreach {case ratio} {zero 0.0 one 1.0 garbled 0.5x} {
    fails preamp_params_servo_$case "sizing: preamp servo ratio = '$ratio' is not between 0 and 1" \
        [list sizing::check_preamp [dict replace $preamp_good servo [list ohm 400e3 ratio $ratio]]]
}
fails preamp_params_spiral "sizing: preamp output spiral: inductor: turns*" {
    sizing::check_preamp [dict replace $::t::preamp_good output {turns five width 8.0 spacing 2.0 inner_diameter 174.0 shield 1}]
}
fails preamp_params_fingers "sizing: preamp driver_n fingers = '9.5' is not a positive integer" {
    sizing::check_preamp [dict replace $::t::preamp_good driver_n 9.5]
}

# The spread's judgement: 1.25 holds and 1.2504 is past it, in the bench and
# in the transient check, with the larger corner first and then last
proc preamp_spread_sizing {bench transient} {
    set checks [dict create]
    dict for {name current} $transient {
        dict set checks $name [dict create driven [dict create injected_ma $current]]
    }
    set figures [dict create]
    dict for {name current} $bench {
        dict set figures $name [dict create injected_ma $current]
    }
    return [dict create bench $figures transient $checks]
}
ok preamp_spread_at_limit {
    set sizing [preamp_spread_sizing {tt 4.0 ss_hot 5.0} {ss_hot 5.0 tt 4.0}]
    assert {[llength [sizing::injection_problems $sizing]] == 0} "a spread of 1.25 was refused"
}
foreach {case bench transient where} {
    bench_high_first {ss_hot 5.0016 tt 4.0} {tt 4.0 ss_hot 5.0} bench
    bench_high_last {tt 4.0 ss_hot 5.0016} {tt 4.0 ss_hot 5.0} bench
    transient_high_first {tt 4.0 ss_hot 5.0} {ff_cold 5.0016 ss_hot 4.0} "transient check"
    transient_high_last {tt 4.0 ss_hot 5.0} {ss_hot 4.0 ff_cold 5.0016} "transient check"
} {
    fails preamp_spread_past_$case "injected current in the $where spreads by 1.250 over the corners*past 1.25" \
        [list apply {{bench transient} {
            error [join [sizing::injection_problems [preamp_spread_sizing $bench $transient]] \n]
        } ::t} $bench $transient]
}
fails preamp_spread_judge_garbled "sizing: injected current at tt = 'four' is not a positive number" {
    sizing::injection_problems [preamp_spread_sizing {tt four ss_hot 5.0} {tt 4.0 ss_hot 5.0}]
}
