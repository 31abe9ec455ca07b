# ILPA sizing: the bias reference's start-up and settling times

source [file join $root blocks ilpa sizing.tcl]

# A first-order rise to final with time constant tau from the edge at
# 10 ns, sampled every 0.1 ns for 1 us; overshoot adds a decaying bump
proc reference_wave {final tau {overshoot 0.0}} {
    set time {}
    set samples {}
    for {set index 0} {$index <= 10000} {incr index} {
        set t [expr {$index * 1e-10}]
        set after [expr {max(0.0, $t - 10e-9)}]
        lappend time $t
        lappend samples [expr {$final * (1.0 - exp(-$after / $tau)) \
            + $overshoot * $final * ($after / $tau) * exp(1.0 - $after / $tau)}]
    }
    return [list $time $samples]
}

# Hand figures: half at tau ln 2, within 1 % at tau ln 100
ok reference_settle_hand {
    lassign [reference_wave 20e-3 20e-9] time samples
    set times [sizing::settle_times $time $samples 10e-9]
    ::t::assert {abs([dict get $times start_s] - 20e-9 * log(2.0)) <= 0.1e-9} "start [dict get $times start_s]"
    ::t::assert {abs([dict get $times settle_s] - 20e-9 * log(100.0)) <= 0.1e-9} "settle [dict get $times settle_s]"
    ::t::hand_compare final [dict get $times final_a] 20e-3
}

# An overshoot of a fifth leaves the band later than the plain rise does
ok reference_settle_overshoot {
    lassign [reference_wave 20e-3 20e-9] time samples
    set plain [dict get [sizing::settle_times $time $samples 10e-9] settle_s]
    lassign [reference_wave 20e-3 20e-9 0.2] time samples
    set bumped [dict get [sizing::settle_times $time $samples 10e-9] settle_s]
    ::t::assert {$bumped > $plain + 10e-9} "overshoot settles at $bumped, the plain rise at $plain"
}

fails reference_settle_too_slow "sizing: the quiescent current is still moving in the final window" {
    lassign [reference_wave 20e-3 300e-9] time samples
    sizing::settle_times $time $samples 10e-9
}

# a ringing tail that ends outside the band about its window's mean
fails reference_settle_ringing "sizing: the quiescent current is still outside the band in the final window" {
    lassign [reference_wave 20e-3 20e-9] time samples
    set samples [lmap t $time v $samples {expr {$v * (1.0 + 0.02 * sin(2.0 * acos(-1) * $t / 40e-9))}}]
    sizing::settle_times $time $samples 10e-9
}
fails reference_settle_no_current "sizing: the bias reference settles at no current" {
    lassign [reference_wave 0.0 20e-9] time samples
    sizing::settle_times $time $samples 10e-9
}
fails reference_settle_empty "sizing: the start-up waveform holds no samples" {
    sizing::settle_times {} {} 10e-9
}
fails reference_settle_short "sizing: the start-up waveform holds no samples" {
    lassign [reference_wave 20e-3 20e-9] time samples
    sizing::settle_times $time [lrange $samples 1 end] 10e-9
}
fails reference_wave_garbled "sizing: line 2 of *reference_wave_garbled.txt holds '1.9e-2x', not a number" {
    sizing::read_wave [file join $::t::root tests cases reference_wave_garbled.txt] {quiescent}
}
fails reference_wave_missing "sizing: no waveform *" {
    sizing::read_wave [file join $::t::root tests cases no_such_reference_wave.txt] {quiescent}
}

# The budget: 400 ns holds, 400.5 ns is past it, with the slow corner
# listed first and then last
ok reference_budget_at_limit {
    set sizing [dict create reference {tt {settle_s 400e-9} ss_hot {settle_s 100e-9}}]
    ::t::assert {[llength [sizing::judge_reference $sizing]] == 0} "400 ns was refused"
}
foreach {case entries} {
    slow_first {ss_hot {settle_s 400.5e-9} tt {settle_s 100e-9}}
    slow_last {tt {settle_s 100e-9} ss_hot {settle_s 400.5e-9}}
} {
    fails reference_budget_past_$case "bias reference at ss_hot settles 400.5 ns after EN_BIAS, past the 400 ns*" \
        [list apply {{entries} {
            error [join [sizing::judge_reference [dict create reference $entries]] \n]
        }} $entries]
}
