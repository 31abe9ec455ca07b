# Class-E load network: choke figures, an ngspice bench and input checks

source [file join $root blocks ilpa classe.tcl]
source [file join $root scripts spice.tcl]

# Raab and Sokal's figures for the choke feed at duty cycle 0.5
set classe_choke {kp 0.5768 kc 0.1836 kx 1.1525 peak 3.562}

# 0.2 % still catches a factor of 2 or a flipped sign
proc classe_check_choke {solution} {
    variable classe_choke
    foreach {key expected} $classe_choke {
        set error [expr {[dict get $solution $key] / $expected - 1}]
        if {abs($error) > 0.002} {
            error [format "%s = %.5f is %+.2f %% from the choke figure %s (limit 0.2 %%)" \
                $key [dict get $solution $key] [expr {100 * $error}] $expected]
        }
    }
}

ok classe_choke_figures {
    set solution [classe::solve 0]
    puts [format "  q = 0: kp %.5f kc %.5f kx %.5f peak %.4f" [dict get $solution kp] \
        [dict get $solution kc] [dict get $solution kx] [dict get $solution peak]]
    classe_check_choke $solution
}

ok classe_choke_feed_is_inf {
    set solution [classe::solve 0]
    assert {[dict get $solution kl] == Inf} "kl = [dict get $solution kl]"
    assert {[dict get $solution feed_ripple_rms] < 1e-9} \
        "ripple [dict get $solution feed_ripple_rms] with a choke"
}

foreach {case key factor pattern} {
    half_shunt kc 0.5 "kc = * is -50.00 % from the choke figure 0.1836*"
    double_power kp 2.0 "kp = * is +100.00 % from the choke figure 0.5768*"
    excess_sign kx -1.0 "kx = * is -200.00 % from the choke figure 1.1525*"
} {
    fails classe_choke_catches_$case $pattern [list apply {{key factor} {
        set solution [classe::solve 0]
        classe_check_choke [dict set solution $key [expr {$factor * [dict get $solution $key]}]]
    } ::t} $key $factor]
}

# Classical figures of the parallel-circuit stage, q = 1.412, where no
# excess reactance is left
set classe_parallel {kc 0.685 kl 0.732 kp 1.365 peak 3.647}

# The figures are given to three or four digits, so 0.5 %
proc classe_check_parallel {solution} {
    variable classe_parallel
    foreach {key expected} $classe_parallel {
        set error [expr {[dict get $solution $key] / $expected - 1}]
        if {!(abs($error) <= 0.005)} {
            error [format "%s = %.5f is %+.2f %% from the parallel-circuit figure %s (limit 0.5 %%)" \
                $key [dict get $solution $key] [expr {100 * $error}] $expected]
        }
    }
}

ok classe_parallel_figures {
    set solution [classe::solve 1.412]
    puts [format "  q = 1.412: kc %.5f kl %.5f kp %.5f peak %.4f kx %.5f" [dict get $solution kc] \
        [dict get $solution kl] [dict get $solution kp] [dict get $solution peak] \
        [dict get $solution kx]]
    classe_check_parallel $solution
    assert {abs([dict get $solution kx]) < 1e-3} "kx = [dict get $solution kx]"
}

foreach {case key factor pattern} {
    double_shunt kc 2.0 "kc = * is +99.* % from the parallel-circuit figure 0.685*"
    half_feed kl 0.5 "kl = * is -49.* % from the parallel-circuit figure 0.732*"
    double_power kp 2.0 "kp = * is +99.* % from the parallel-circuit figure 1.365*"
    double_peak peak 2.0 "peak = * is +99.* % from the parallel-circuit figure 3.647*"
} {
    fails classe_parallel_catches_$case $pattern [list apply {{key factor} {
        set solution [classe::solve 1.412]
        classe_check_parallel [dict set solution $key [expr {$factor * [dict get $solution $key]}]]
    } ::t} $key $factor]
}

# A lossless stage delivers its DC power, and the step count is converged
ok classe_power_balance {
    foreach q {0 0.5 1.0 1.3 1.412 1.53} {
        set solution [classe::solve $q]
        set error [expr {[dict get $solution kp] - [dict get $solution idc]}]
        assert {abs($error) < 1e-9} "q = $q: kp - idc = $error"
    }
}

ok classe_step_count {
    set coarse [classe::solve 1.0]
    set saved $classe::steps
    set classe::steps [expr {2 * $saved}]
    try {
        set fine [classe::solve 1.0]
    } finally {
        set classe::steps $saved
    }
    foreach key {kc kl kx kp peak switch_rms feed_ripple_rms} {
        set error [expr {[dict get $coarse $key] / [dict get $fine $key] - 1}]
        assert {abs($error) < 1e-8} "$key moves by $error with twice the steps"
    }
}

ok classe_for_feed_round_trip {
    foreach q {0.05 0.5 1.0 1.3 1.412 1.5} {
        set kl [dict get [classe::solve $q] kl]
        set found [dict get [classe::for_feed $kl] q]
        assert {abs($found / $q - 1) < 1e-9} "kl = $kl gave q = $found, not $q"
    }
}

# Same kl at half the R: same q, twice the shunt and the power
ok classe_design_scaling {
    set full [classe::design 50.0 10e-9 2.4e9 0.9]
    set half [classe::design 25.0 5e-9 2.4e9 0.9]
    assert {abs([dict get $half q] / [dict get $full q] - 1) < 1e-9} "q $half against $full"
    foreach {key ratio} {shunt_f 2.0 lx_h 0.5 pout_w 2.0 idc_a 2.0 peak_v 1.0 switch_rms_a 2.0} {
        set error [expr {[dict get $half $key] / [dict get $full $key] / $ratio - 1}]
        assert {abs($error) < 1e-9} "$key ratio off by $error"
    }
}

# Drain bench from rest: ideal switch (10 mohm on), L0 C0 tuned at f with a
# loaded Q of 50 plus the excess L, a fixed 6000 periods at a fixed T/500 step
set classe_runs build/tests/classe
set classe_point {r_ohm 50.0 l_feed_h 10e-9 frequency_hz 2.4e9 vdd 0.9}
set classe_loaded_q 50
set classe_periods 6000
set classe_gap 1000
set classe_samples 500
set classe_figures {pout_w idc_a peak_v turn_on_v settle_pout_w settle_peak_v}

proc classe_deck {point design} {
    variable classe_loaded_q
    variable classe_periods
    variable classe_gap
    variable classe_samples
    dict with point {}
    set period [expr {1.0 / $frequency_hz}]
    set omega [expr {2 * acos(-1) * $frequency_hz}]
    set series_l [expr {$classe_loaded_q * $r_ohm / $omega}]
    set step [expr {$period / $classe_samples}]

    # The switch closes at T/2 and opens at T, each midway through a
    # one-step edge. We save the last gap + 2 periods, so the settle window
    # starts at sample 0 and the final window at sample gap x samples. No
    # vector may take a node's name, because v(name) then reads the vector.
    set final [expr {$classe_gap * $classe_samples}]
    return [format {Class-E drain bench, ideal switch, finite feed
Vsupply vdd 0 dc %1$.12g
Lfeed vdd drain %2$.12g
Cshunt drain 0 %3$.12g
Sswitch drain 0 gate 0 ideal
.model ideal sw vt=0.5 vh=0 ron=0.01 roff=1e9
Vgate gate 0 pulse(0 1 %4$.12g %5$.12g %5$.12g %6$.12g %7$.12g)
L0 drain tank %8$.12g
C0 tank excess %9$.12g
Lx excess out %10$.12g
Rload out 0 %11$.12g

.control
tran %5$.12g %12$.12g %13$.12g %5$.12g uic
linearize v(drain) v(out) i(Vsupply)
let final = %14$d
let window = %15$d
let last = final + window - 1
let final_out = v(out)[final,last]
let pout_w = mean(final_out * final_out) / %11$.12g
let final_supply = i(Vsupply)[final,last]
let idc_a = -mean(final_supply)
let final_drain = v(drain)[final,last]
let peak_v = vecmax(final_drain)
let turn_on_v = v(drain)[final + %16$d]
let settle_out = v(out)[0,window - 1]
let settle_pout_w = mean(settle_out * settle_out) / %11$.12g
let settle_drain = v(drain)[0,window - 1]
let settle_peak_v = vecmax(settle_drain)
echo "pout_w = $&pout_w"
echo "idc_a = $&idc_a"
echo "peak_v = $&peak_v"
echo "turn_on_v = $&turn_on_v"
echo "settle_pout_w = $&settle_pout_w"
echo "settle_peak_v = $&settle_peak_v"
.endc

.end
} $vdd $l_feed_h [dict get $design shunt_f] [expr {$period / 2 - $step / 2}] $step \
        [expr {$period / 2 - $step}] $period $series_l \
        [expr {1.0 / ($omega * $omega * $series_l)}] [dict get $design lx_h] $r_ohm \
        [expr {$classe_periods * $period}] \
        [expr {($classe_periods - $classe_gap - 2) * $period}] \
        $final [expr {2 * $classe_samples}] [expr {$classe_samples * 3 / 2 - 1}]]
}

proc classe_bench {folder point design} {
    variable classe_figures
    spice::prepare $folder bench.sp [classe_deck $point $design] {}
    return [spice::simulate $folder bench.sp $classe_figures]
}

# Near q = 1 the feed and the shunt resonate close to f, and with the series
# branch they beat slowly over hundreds of periods. The run must have settled,
# so the final two periods must agree with two periods 1000 earlier.
#
# At 2f the series branch is 1.5 QL R = 75 R, so it passes about 0.9 % of the
# load current as harmonics (V2/V1 = 0.52 in the Tcl waveform at q = 0.985),
# which the analysis takes as zero. That moves power, supply current and peak
# by about 1 %, and the drain at turn-on by up to about 3.4 % of VDD (that
# current on the shunt over half a period, with I_m / omega C = 3.9 VDD), so
# we allow 3 % and 5 % of VDD.
proc classe_compare {point design figures} {
    set vdd [dict get $point vdd]
    set faults {}
    foreach name {pout_w peak_v} {
        set drift [expr {[dict get $figures settle_$name] / [dict get $figures $name] - 1}]
        if {abs($drift) > 0.002} {
            lappend faults [format "%s moved %+.3f %% over the last 1000 periods (limit 0.2 %%)" \
                $name [expr {100 * $drift}]]
        }
    }
    foreach {name key} {pout_w pout_w idc_a idc_a peak_v peak_v} {
        set error [expr {[dict get $figures $name] / [dict get $design $key] - 1}]
        if {abs($error) > 0.03} {
            lappend faults [format "%s = %.5g is %+.2f %% from the Tcl figure %.5g (limit 3 %%)" \
                $name [dict get $figures $name] [expr {100 * $error}] [dict get $design $key]]
        }
    }
    set turn_on [expr {[dict get $figures turn_on_v] / $vdd}]
    if {abs($turn_on) > 0.05} {
        lappend faults [format "drain at turn-on = %.4f V is %+.2f %% of VDD (limit 5 %%)" \
            [dict get $figures turn_on_v] [expr {100 * $turn_on}]]
    }
    if {[llength $faults]} {
        error "classe bench: [join $faults {, }]"
    }
}

ok classe_bench_10nh {
    set design [classe::design {*}[dict values $classe_point]]
    set figures [classe_bench $classe_runs/feed_10nh $classe_point $design]
    puts [format "  q %.4f, Tcl: Pout %.4f mW, IDC %.4f mA, peak %.4f V" [dict get $design q] \
        [expr {1e3 * [dict get $design pout_w]}] [expr {1e3 * [dict get $design idc_a]}] \
        [dict get $design peak_v]]
    puts [format "  ngspice: Pout %.4f mW, IDC %.4f mA, peak %.4f V, drain at turn-on %.4f V" \
        [expr {1e3 * [dict get $figures pout_w]}] [expr {1e3 * [dict get $figures idc_a]}] \
        [dict get $figures peak_v] [dict get $figures turn_on_v]]
    classe_compare $classe_point $design $figures
}

# the bench sees a halved shunt
fails classe_bench_catches_half_shunt "classe bench: *drain at turn-on = *" {
    set design [classe::design {*}[dict values $classe_point]]
    dict set design shunt_f [expr {[dict get $design shunt_f] / 2}]
    classe_compare $classe_point $design \
        [classe_bench $classe_runs/half_shunt $classe_point $design]
}

# ngspice logs that give no figures
ok classe_log_good {
    set figures [spice::parse_figures [file join $root tests cases classe_log_good.txt] \
        $classe_figures]
    assert {[dict get $figures peak_v] == 3.25925} "parsed $figures"
}
log_cases classe $classe_figures {
    garbled "unparsed figure in * 'peak_v = 3.259.25'"
    missing "figure turn_on_v missing from *"
    error "ngspice error in *Error on line 5 or its substitute:"
    absent "no log *"
}
fails classe_ngspice_exit "ngspice failed in *" {
    spice::prepare $classe_runs/broken bench.sp \
        [read_file [file join $root tests cases classe_broken.sp]] {}
    spice::simulate $classe_runs/broken bench.sp $classe_figures
}

# garbled and missing input
foreach {case pattern script} {
    solve_negative "classe::solve: q = -0.1 is outside 0.0 to 1.53" {classe::solve -0.1}
    solve_above "classe::solve: q = 1.6 is outside 0.0 to 1.53" {classe::solve 1.6}
    solve_text "classe::solve: q = 'one' is not a number" {classe::solve one}
    solve_nan "classe::solve: q = 'NaN' is not a number" {classe::solve NaN}
    feed_below_range "classe::for_feed: kl = 0.5 is outside the range the solutions cover (0.6317 and above, q from 0 to 1.530)" {classe::for_feed 0.5}
    feed_zero "classe::for_feed: kl = 0 is not positive" {classe::for_feed 0}
    feed_inf "classe::for_feed: kl = 'Inf' is not a number" {classe::for_feed Inf}
    design_negative_r "classe::design: r_ohm = -50 is not positive" {classe::design -50 10e-9 2.4e9 0.9}
    design_text_r "classe::design: r_ohm = '50ohm' is not a number" {classe::design 50ohm 10e-9 2.4e9 0.9}
    design_empty_r "classe::design: r_ohm = '' is not a number" {classe::design {} 10e-9 2.4e9 0.9}
    design_zero_l "classe::design: l_feed_h = 0 is not positive" {classe::design 50 0 2.4e9 0.9}
    design_text_l "classe::design: l_feed_h = '10n' is not a number" {classe::design 50 10n 2.4e9 0.9}
    design_negative_f "classe::design: frequency_hz = -2.4e9 is not positive" {classe::design 50 10e-9 -2.4e9 0.9}
    design_text_f "classe::design: frequency_hz = '2.4GHz' is not a number" {classe::design 50 10e-9 2.4GHz 0.9}
    design_text_vdd "classe::design: vdd = 'VDDPA' is not a number" {classe::design 50 10e-9 2.4e9 VDDPA}
    design_missing "wrong # args: should be \"classe::design r_ohm l_feed_h frequency_hz vdd\"" {classe::design 50 10e-9 2.4e9}
    design_small_feed "classe::design: l_feed_h = 2e-9 H is too small for R = 50 ohm at 2.4e9 Hz (omega L / R = 0.6032, the solutions cover 0.6317 and above)" {classe::design 50 2e-9 2.4e9 0.9}
    design_capacitive "classe::design: l_feed_h = 2.25e-9 H at R = 50 ohm and 2.4e9 Hz needs a capacitive excess reactance (X = -5.382 ohm, q = 1.4508), so there is no excess L and C0 must be made smaller instead" {classe::design 50 2.25e-9 2.4e9 0.9}
} {
    fails classe_input_$case $pattern $script
}
