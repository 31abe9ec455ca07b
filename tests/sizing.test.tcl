# ILPA sizing: the full run at every corner, its stops, and the
# equations and network against hand figures

source [file join $root blocks ilpa sizing.tcl]
set sizing_runs build/tests/sizing

set sizing_omega [expr {2 * acos(-1) * 2.4e9}]

# One point: Cgd 0.5 pF, drain C 0.8 pF with a 5 nH feed folded in,
# so C1 = 0.8 pF - 1 / (omega^2 5 nH) = -0.079524 pF, L_x 2 nH, R 50 ohm, gm 40 mS.
# Hand figure: X = 30.1593, D = 3409.58, top = omega^2 Cgd^2 R
# + omega Cgd gm (omega C1 D - X) = 2.8424e-3 - 10.3289e-3 = -7.4865e-3,
# bottom = (1 - omega C1 X)^2 + (omega C1 R)^2 = 1.07724, G1 = -6.9497 mS
set sizing_c1 [expr {0.8e-12 - 1.0 / ($sizing_omega * $sizing_omega * 5e-9)}]
ok sizing_eq2_derived_hand {
    hand_compare G1 [expr {1e3 * [sizing::eq2_derived $sizing_omega 0.5e-12 $sizing_c1 2e-9 50.0 0.04]}] -6.9497
}

# Hand figure, eq. (2) as printed with the same values: -0.44520
ok sizing_eq2_printed_hand {
    hand_compare "eq. (2)" [sizing::eq2_printed $sizing_omega 0.5e-12 $sizing_c1 2e-9 50.0 0.04] -0.44520
}

# the comparison catches a factor of 2 and a swapped sign of X
foreach {case value pattern} {
    double -13.8994 "G1 = -13.8994 is +100.00 % from*"
    sign 9.9376 "G1 = 9.9376 is -242.99 % from*"
} {
    fails sizing_eq2_catches_$case $pattern [list hand_compare G1 $value -6.9497]
}

# Second simulation: the same equivalent circuit in ngspice, gate admittance
# read as the stage deck reads it
ok sizing_eq2_against_ngspice {
    set deck {Small-signal equivalent of the Class-E oscillator's gate

Vgate gate 0 dc 0 ac 1
Cgs gate 0 1p
Cgd gate drain 0.5p
Gm drain 0 gate 0 0.04
Cshunt drain 0 0.3p
Lfeed drain 0 5n
Lx drain load 2n
Rload load 0 50

.control
ac lin 1 2.4e9 2.4e9
let gate_current = -i(Vgate)
let g1_ms = real(gate_current) * 1e3
echo "g1_ms = $&g1_ms"
.endc

.end
}
    spice::prepare $sizing_runs/equivalent equivalent.sp $deck {}
    set figures [spice::simulate $sizing_runs/equivalent equivalent.sp g1_ms]
    puts [format "  equivalent circuit G1 %.4f mS, eq. (2) derived %.4f mS" \
        [dict get $figures g1_ms] -6.9497]
    hand_compare G1 [dict get $figures g1_ms] -6.9497
}

# Hand figure: 1.6 mA / (2 pi 2.6 pF 1.0 V) = 97.9415 MHz, whatever the tank's Q
ok sizing_eq4_hand {
    foreach q {5.0 20.0} {
        hand_compare range [expr {[sizing::eq4_hz 2.4e9 1.6e-3 2.6e-12 1.0 $q] / 1e6}] 97.9415
    }
}

# Hand figures, the feed's return: 1 nH + 0.1 ohm (j15.080) in parallel
# with 20 pF + 55 mohm (-j3.3157) at 2.4 GHz. Z = (a b) / (a + b) with
# a = 0.1 + j15.080, b = 0.055 - j3.3157: a b = 50.006 + j0.4978,
# a + b = 0.155 + j11.764, so X = (0.4978 x 0.155 - 50.006 x 11.764) / 138.41 = -4.2495 ohm
ok sizing_return_hand {
    hand_compare X [sizing::return_reactance $sizing_omega 20e-12] -4.2495
}

# Hand figures, the L-section into 50 ohm for a 37 ohm drain load:
# B = sqrt(50 / 37 - 1) / 50 = 11.8550 mS, section X = B 2500 / (1 + 0.35135)
# = 21.9317 ohm. A 3 nH trap at 4.8 GHz is 366.47 fF, 4/3 of it at f is
# B 7.3683 mS, so the shunt is (11.8550 - 7.3683) mS / omega - 100 fF = 197.53 fF.
# With 2 ohm of excess and a 2.2 nH series spiral (33.1752 ohm), C0 is
# 1 / (omega (33.1752 - 23.9317)) = 7.1742 pF.
ok sizing_filter_hand {
    set filter [sizing::filter $sizing_omega 50.0 37.0 2.0 2.2e-9 3e-9 100e-15]
    hand_compare B [expr {[dict get $filter susceptance_s] * 1e3}] 11.8550
    hand_compare section [dict get $filter section_ohm] 21.9317
    hand_compare trap [expr {[dict get $filter trap_f] * 1e15}] 366.47
    hand_compare shunt [expr {[dict get $filter load_shunt_f] * 1e15}] 197.53
    hand_compare C0 [expr {[dict get $filter block_f] * 1e12}] 7.1742
}

# The L-section's input resistance and reactance from its own parts, by
# complex arithmetic: jX + R / (1 + j B R) at the values above, with C0
# and the spiral as one series reactance
ok sizing_filter_input {
    set filter [sizing::filter $sizing_omega 50.0 37.0 0.0 2.2e-9 3e-9 0.0]
    set b [expr {[dict get $filter susceptance_s] * 50.0}]
    set x [expr {$sizing_omega * 2.2e-9 - 1.0 / ($sizing_omega * [dict get $filter block_f])}]
    set real [expr {50.0 / (1 + $b * $b)}]
    set imaginary [expr {$x - 50.0 * $b / (1 + $b * $b)}]
    hand_compare R $real 37.0
    assert {abs($imaginary) < 1e-9} "input reactance $imaginary ohm"
}

fails sizing_filter_load_shunt_negative "sizing: load shunt capacitor negative*" {
    sizing::filter $sizing_omega 50.0 48.0 0.0 2.2e-9 3e-9 0.0
}
fails sizing_filter_series_short "sizing: series spiral of 0.500 nH has no reactance left for C0*" {
    sizing::filter $sizing_omega 50.0 37.0 0.0 0.5e-9 3e-9 0.0
}
fails sizing_filter_drain_over_load "sizing: the filter's drain_ohm 50.0 is not under*" {
    sizing::filter $sizing_omega 50.0 50.0 0.0 2.2e-9 3e-9 0.0
}

# Hand figures: code 5 has bits 0 and 2 on, 100 + 400 + 0.1 x 200 = 520 fF;
# loss omega^2 ((100 fF)^2 x 100.055 ohm + (400 fF)^2 x 25.055 ohm) = 1.13910 mS
ok sizing_trim_hand {
    lassign [sizing::trim_at 5 100e-15 0.1 100.0 $sizing_omega] capacitance loss
    hand_compare C [expr {$capacitance * 1e15}] 520.0
    hand_compare G [expr {$loss * 1e3}] 1.13910
}

# Hand figure: 1 / (omega^2 2 nH) = 2.19881 pF in series with 30 pF wants 2.37272 pF
ok sizing_tank_hand {
    hand_compare C [expr {[sizing::tank_needed $sizing_omega 2e-9 30e-12] * 1e12}] 2.37272
}

# Hand figure: (1.3548 - 3 x 0.1516) pF / 600 = 1.5 fF/um2, (0.1516 - 0.15) pF / 40 = 0.04 fF/um
ok sizing_mim_hand {
    lassign [sizing::mim_terms {mim_10_pf 0.1516 mim_30_pf 1.3548}] area edge
    hand_compare area [expr {$area * 1e15}] 1.5
    hand_compare edge [expr {$edge * 1e15}] 0.04
    hand_compare side [sizing::mim_side_um [list $area $edge] [sizing::mim_f [list $area $edge] 12.0] test] 12.0
}

fails sizing_mim_under_minimum "sizing: tiny capacitor of * under MIM.a*" {
    sizing::mim_side_um {1.5e-15 0.04e-15} 1e-15 tiny
}

# Hand figures: the extracted drain as it is, 0.5896 pF, and a trim finger's
# 6.2 fF x 0.5896 / 0.4592 = 7.9606 fF
ok sizing_drain_hand {
    set drain {extracted_pf 0.5896 schematic_pf 0.4592 trim_finger_off_pf 0.0062}
    hand_compare C [expr {[sizing::drain_f $drain] * 1e12}] 0.5896
    hand_compare trim [expr {[sizing::trim_finger_off_f $drain] * 1e15}] 7.9606
}

# Stops: a negative added shunt (R7), a margin just under 2 (R4)
fails sizing_shunt_just_negative "sizing: added shunt capacitor negative (-0.0 fF)*" {
    sizing::added_shunt 500e-15 500.001e-15
}
ok sizing_shunt_zero {
    assert {[sizing::added_shunt 500e-15 500e-15] == 0.0} "zero added shunt refused"
}
fails sizing_margin_just_under "sizing: start-up margin 1.999 at ss_hot is under 2.0" {
    sizing::margin_check ss_hot 1.999
}
ok sizing_margin_at_two {
    sizing::margin_check ss_hot 2.0
}

# The nearest code and the largest step, with the values in both orders
set sizing_codes_down [list {code 0 f_hz 2.52e9} {code 1 f_hz 2.47e9} {code 2 f_hz 2.41e9} {code 3 f_hz 2.38e9}]
set sizing_codes_up [lreverse $sizing_codes_down]
ok sizing_nearest_code {
    assert {[sizing::nearest_code $sizing_codes_down 2.4e9] == 2} "down: [sizing::nearest_code $sizing_codes_down 2.4e9]"
    assert {[sizing::nearest_code $sizing_codes_up 2.4e9] == 2} "up: [sizing::nearest_code $sizing_codes_up 2.4e9]"
}
ok sizing_largest_step {
    hand_compare step [expr {[sizing::largest_step $sizing_codes_down] / 1e6}] 60.0
    hand_compare step [expr {[sizing::largest_step $sizing_codes_up] / 1e6}] 60.0
}

# judge takes the least locking range, whichever corner comes first
proc sizing_synthetic {first second} {
    set specs {pout_dbm {min 5} de_pct {min 30} pae_pct {min 25} lock_range_mhz {min 100}}
    set codes [lmap code {0 1 2 3 4 5 6 7} {dict create code $code margin 2.0 f_hz 2.4e9}]
    set results [dict create]
    foreach {name lock} [concat $first $second] {
        dict set results $name [dict create lock_mhz $lock step_mhz 45.0 high_mhz 100.0 \
            low_mhz 100.0 margin 3.0 codes $codes]
    }
    return [dict create results $results specs $specs]
}
foreach {case first second} {
    low_first {ff_cold 88.0} {ss_hot 120.0}
    low_second {ss_hot 120.0} {ff_cold 88.0}
} {
    ok sizing_judge_least_lock_$case [list apply {{first second} {
        set problems [sizing::judge [sizing_synthetic $first $second]]
        set steps [lsearch -all -inline -glob $problems "trim step 45.0 MHz at * is over half the worst locking range (88.0 MHz)"]
        assert {[llength $steps] == 2} "problems: $problems"
        assert {[llength [lsearch -all -glob $problems "eq. (4) range 88.0 MHz at ff_cold*"]] == 1} "problems: $problems"
    } ::t} $first $second]
}

# the margin aimed for at every code, just under and at 1.5
ok sizing_judge_code_margin {
    set sizing [sizing_synthetic {tt 120.0} {ss_hot 120.0}]
    foreach {name margin} {tt 1.499 ss_hot 0.2} {
        set codes [dict get $sizing results $name codes]
        lset codes 5 [dict replace [lindex $codes 5] margin $margin]
        dict set sizing results $name codes $codes
    }
    set problems [sizing::judge $sizing]
    set found [lsearch -all -inline -glob $problems "start-up margin * at code *"]
    assert {$found eq [list "start-up margin 1.50 at code 5 at tt is under the 1.5 aimed for"]} "problems: $problems"
    set codes [dict get $sizing results tt codes]
    lset codes 5 [dict replace [lindex $codes 5] margin 1.5]
    dict set sizing results tt codes $codes
    assert {![llength [lsearch -all -glob [sizing::judge $sizing] "start-up margin * at code *"]]} "1.5 refused"
}

# Transient judgement, each limit just past and just within
proc sizing_driven {args} {
    return [dict merge {pout_dbm 7.0 de_pct 40.0 pae_pct 30.0 preamp_mw 4.0 budget_25_mw 5.0
        budget_27_mw 3.0 total_over_fundamental 1.01 pa_ma 25.0 vd_peak_v 2.5} $args]
}
proc sizing_transient_problems {driven {runs_free 1}} {
    set sizing [dict create specs {pout_dbm {min 5} de_pct {min 30} pae_pct {min 25}
        vd_peak_v {max 3.3} lock_range_mhz {min 100}} results {}]
    dict set sizing transient tt [dict create code 3 driven $driven frees {} free [dict create runs_free $runs_free]]
    return [sizing::judge_transient $sizing]
}
ok sizing_judge_transient_within {
    set problems [sizing_transient_problems [sizing_driven pout_dbm 6.0 de_pct 32.0 \
        pae_pct 27.0 total_over_fundamental 1.0199 pa_ma 30.0 vd_peak_v 3.3 budget_27_mw 0.0]]
    assert {![llength $problems]} "problems: $problems"
}
foreach {case key value pattern} {
    pout pout_dbm 5.99 "transient pout_dbm at tt is 5.99, under 5 with 1 dB in hand"
    de de_pct 31.99 "transient de_pct at tt is 31.99, under 30 with 2 points in hand"
    pae pae_pct 26.99 "transient PAE at tt is 26.99 %, under 25 % with 2 points in hand (preamplifier 4.00 mW, budget 3.00 mW)"
    harmonics total_over_fundamental 1.02 "transient total over fundamental at tt is 1.0200, not under 1.02"
    pa pa_ma 30.01 "transient PA current at tt is 30.01 mA, over 30 mA"
    peak vd_peak_v 3.301 "transient drain peak at tt is 3.301 V, over 3.3 V"
} {
    ok sizing_judge_transient_$case [list apply {{key value pattern} {
        set problems [sizing_transient_problems [sizing_driven $key $value]]
        assert {$problems eq [list $pattern]} "problems: $problems"
    } ::t} $key $value $pattern]
}
ok sizing_judge_transient_pae_no_budget {
    set problems [sizing_transient_problems [sizing_driven pae_pct 18.6 preamp_mw 8.12 budget_27_mw none]]
    set hand "transient PAE at tt is 18.60 %, under 25 % with 2 points in hand (preamplifier 8.12 mW, budget none)"
    assert {$problems eq [list $hand]} "problems: $problems"
}
# Free-running coverage with the codes in both orders of frequency, just
# within and just past one step to spare
proc sizing_frees {hertz} {
    set frees [dict create]
    foreach code {0 1 2 3 4 5 6 7} value $hertz {
        dict set frees $code [dict create runs_free 1 frequency_hz $value]
    }
    return $frees
}
foreach {case hertz above below} {
    falling {2.46e9 2.43e9 2.40e9 2.37e9 2.34e9 2.31e9 2.28e9 2.25e9} 60e6 150e6
    rising {2.25e9 2.28e9 2.31e9 2.34e9 2.37e9 2.40e9 2.43e9 2.46e9} 60e6 150e6
} {
    ok sizing_free_coverage_$case [list apply {{hertz above below} {
        lassign [sizing::free_coverage [sizing_frees $hertz]] up down step
        hand_compare above $up $above
        hand_compare below $down $below
        hand_compare step $step 30e6
    } ::t} $hertz $above $below]
}
ok sizing_judge_free_coverage {
    set frees [sizing_frees {2.4301e9 2.40e9 2.37e9 2.34e9 2.31e9 2.28e9 2.25e9 2.22e9}]
    set sizing [dict create specs {pout_dbm {min 5} de_pct {min 30} pae_pct {min 25}
        vd_peak_v {max 3.3} lock_range_mhz {min 100}} results {}]
    dict set sizing transient tt [dict create code 1 driven [sizing_driven] frees $frees \
        free [dict create runs_free 1]]
    set problems [sizing::judge_transient $sizing]
    assert {![llength $problems]} "problems: $problems"
    dict set sizing transient tt frees 0 frequency_hz 2.4299e9
    set problems [sizing::judge_transient $sizing]
    assert {$problems eq [list "free-running trim at tt leaves 29.9 MHz above and 180.0 MHz below 2.4 GHz, under one 30.0 MHz step"]} \
        "problems: $problems"
}
ok sizing_free_coverage_not_all_free {
    set frees [sizing_frees {2.46e9 2.43e9 2.40e9 2.37e9 2.34e9 2.31e9 2.28e9 2.25e9}]
    dict set frees 3 runs_free 0
    assert {[sizing::free_coverage $frees] eq ""} "coverage judged with a code not running"
}
fails sizing_free_coverage_garbled "free runs at codes 0 1 2 3 4 5 6 9, not 0 to 7" {
    sizing::free_coverage [dict create 0 {} 1 {} 2 {} 3 {} 4 {} 5 {} 6 {} 9 {}]
}

ok sizing_corner_runs {
    set runs [dict create {tt 0 free} {runs_free 0} {tt 1 free} {runs_free 1} \
        {tt 1 driven} {pout_w 1} {ss_hot 1 free} {runs_free 1}]
    assert {[sizing::corner_runs $runs tt free] eq {0 {runs_free 0} 1 {runs_free 1}}} "tt free"
    assert {[sizing::corner_runs $runs tt driven] eq {1 {pout_w 1}}} "tt driven"
    assert {[sizing::corner_runs $runs ff_hot free] eq {}} "ff_hot free"
}

ok sizing_judge_transient_not_free {
    set problems [sizing_transient_problems [sizing_driven] 0]
    assert {$problems eq [list "transient at tt: the stage does not run free at code 3"]} "problems: $problems"
}

# Missing or garbled device values
fails sizing_device_missing "sizing: device value gm_ms missing from devices at tt" {
    sizing::need {cgd_pf 0.5} {gm_ms cgd_pf} "devices at tt"
}
fails sizing_device_not_number "sizing: device value gm_ms = 'nan' in devices at tt is not a number" {
    sizing::need {gm_ms nan cgd_pf 0.5} {gm_ms cgd_pf} "devices at tt"
}
log_cases sizing [dict get $sizing::figures devices] {
    garbled "unparsed figure in * 'gm_ms = 35.68.3'"
    missing "figure cgd_pf missing from *"
    absent "no log *"
}
fails sizing_log_timestep "ngspice run in * stopped: Timestep too small" {
    spice::parse_figures [file join $root tests cases sizing_log_timestep.txt] \
        [dict get $sizing::figures transient]
}
ok sizing_log_good {
    set figures [spice::parse_figures [file join $root tests cases sizing_log_good.txt] \
        [dict get $sizing::figures devices]]
    hand_compare gm [dict get $figures gm_ms] 35.6883
}

# Parameter and limit files that must be refused
foreach {case pattern} {
    unknown_key "sizing: tests/cases/sizing_unknown_key.params has an unknown key 'supply_v'"
    missing_key "sizing: tests/cases/sizing_missing_key.params has no key 'gate_swing_v'"
    negative "sizing: load_ohm = '-50.0' is not a positive number"
    spiral "sizing: tank spiral: inductor: turns = 9*"
    unknown_filter "sizing: filter = 'pi' is not trap or lsection"
    feedback_negative "sizing: feedback_capacitor_f = '-0.2e-12' is not zero or a capacitance"
} {
    fails sizing_params_$case $pattern [list sizing::read_params tests/cases/sizing_$case.params]
}
fails sizing_limits_garbled "sizing: unparsed line * of tests/cases/sizing_limits_garbled.toml*" {
    sizing::read_limits tests/cases/sizing_limits_garbled.toml
}
fails sizing_limits_no_rmetal "sizing: corner ss_hot in tests/cases/sizing_limits_no_rmetal.toml sets no rmetal" {
    sizing::read_limits tests/cases/sizing_limits_no_rmetal.toml
}

fails sizing_params_switch_mismatch "sizing: switch fingers = 80 differs from the drawn switch in prims/switch_ilpa.params" {
    sizing::check_drawn_switch [sizing::read_params tests/cases/sizing_switch_mismatch.params] prims/switch_ilpa.params
}

# The plan's first 7.8 nH feed wants less shunt than the switch's own drain
# has, and a small trap spiral's capacitor overfills the L-section
foreach {case pattern} {
    negative_shunt "sizing: added shunt capacitor negative*"
    load_shunt_negative "sizing: load shunt capacitor negative*"
} {
    fails sizing_stops_$case $pattern [list sizing::run -params tests/cases/sizing_$case.params \
        -runs $sizing_runs/$case -corners tt -transient 0]
}

# Digest: any change of an input's text changes it, and an input or the
# kit's models that can't be read stop it
ok sizing_digest_inputs_differ {
    set params [sizing::digest [list $sizing::params_path]]
    assert {$params eq [sizing::digest [list $sizing::params_path]]} "digest not repeatable"
    assert {$params ne [sizing::digest [list $sizing::limits_path]]} "two inputs, one digest"
    assert {$params ne [sizing::digest [list $sizing::params_path $sizing::limits_path]]} "added input unseen"
    foreach path {blocks/ilpa/ilpa.params models/inductor.lib blocks/ilpa/sizing/transient.sp
        blocks/ilpa/transient.tcl lib/arlic/switch.tcl signoff/ilpa.limits.toml} {
        assert {$path in [sizing::digest_inputs]} "$path is not an input"
    }
}
fails sizing_digest_missing_input "sizing: digest input tests/cases/no_such.params is missing" {
    sizing::digest {tests/cases/no_such.params}
}
ok sizing_digest_without_kit {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $root build tests nokit]
    try {
        set failed [catch {sizing::digest [list $sizing::params_path]} message]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
    assert {$failed && [string match "sizing: no model files in *nokit*" $message]} "$failed: $message"
}
foreach {case pattern} {
    none "sizing: * holds no single sizing digest line"
    twice "sizing: * holds no single sizing digest line"
    short "sizing: * holds no single sizing digest line"
} {
    fails sizing_recorded_digest_$case $pattern \
        [list sizing::recorded_digest [file join $root tests cases sizing_digest_$case.txt]]
}
fails sizing_recorded_digest_absent "sizing: no file *" \
    [list sizing::recorded_digest [file join $root tests cases no_such_report.txt]]
ok sizing_recorded_digest_good {
    set digest [sizing::recorded_digest [file join $root tests cases sizing_digest_good.txt]]
    assert {$digest eq [string repeat 0123456789abcdef 4]} "read $digest"
}

# The design at every corner, from the committed report of make sizing,
# whose whole transient check is characterisation and runs outside make
# test. The report, start.ic and tank.txt must carry the digest of the
# inputs as they are now.
set sizing_written [list $sizing::report_path $sizing::start_path $sizing::tank_path]
if {[catch {sizing::digest} sizing_digest]} {
    ok sizing_digest_current [list error $sizing_digest]
} else {
    foreach path $sizing_written {
        ok sizing_digest_current_[file rootname [file tail $path]] \
            [list sizing::check_digest $path $sizing_digest]
    }
    fails sizing_digest_stale "sizing: tests/cases/sizing_digest_good.txt is stale*" \
        [list sizing::check_digest tests/cases/sizing_digest_good.txt $sizing_digest]
}

ok sizing_report_every_corner {
    lassign [sizing::read_limits $sizing::limits_path] corners
    set start [read_file [file join $root $sizing::start_path]]
    foreach corner $corners {
        set name [dict get $corner name]
        assert {[string first "* corner $name\n" $start] >= 0} "start.ic has no corner $name"
    }
}

set sizing_problems {}
foreach line [split [read_file [file join $root $sizing::report_path]] \n] {
    if {[regexp {^MISS (.*)$} $line -> problem]} {
        lappend sizing_problems $problem
        puts "  $problem"
    }
}
set sizing_patterns {}
foreach {case pattern} {
    startup_margin "sizing: start-up margin*"
    code_margins "start-up margin * at code *"
    lock_range "eq. (4) range*"
    trim_coverage "*trim at *"
    budget_ss_hot "transient*at ss_hot*"
    transient_pout "transient pout_dbm*"
    transient_de "transient de_pct*"
    transient_pae "transient PAE*"
    harmonics "transient total over fundamental*"
    pa_current "transient PA current*"
    drain_peak "transient drain peak*"
    runs_free "*does not run free*"
    free_codes "free run at * code *"
    neighbour_pae "PAE at * falls *"
    loss_budget "gate tank loss budget*"
    preamp_peaks "preamplifier at *"
    regulator_current "PA * current * over the regulator's *"
    bias_settle "bias reference at * settles *"
    injection_spread "injected current in the * spreads by *"
} {
    ok sizing_design_$case [list apply {{problems pattern} {
        set found [lsearch -all -inline -glob $problems $pattern]
        assert {[llength $found] == 0} [join $found "; "]
    } ::t} $sizing_problems $pattern]
    lappend sizing_patterns $pattern
}

# a problem that no case above names would pass unseen
ok sizing_design_every_problem_named [list apply {{problems patterns} {
    set unnamed [lmap problem $problems {
        if {[llength [lmap pattern $patterns {
            if {![string match $pattern $problem]} continue
            set pattern
        }]]} continue
        set problem
    }]
    assert {![llength $unnamed]} [join $unnamed "; "]
} ::t} $sizing_problems $sizing_patterns]
