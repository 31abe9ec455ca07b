# Trim search: the choosing step, the per-code measurements and a stand-in oscillator

source [file join $root scripts spice.tcl]

set trim_lib [file join $root benches lib]
set trim_cases {trim_standin.spice tests/cases/trim_standin.spice trim_waves.spice tests/cases/trim_waves.spice}

# Runs a deck in its own folder and returns the figures. A checkvalid warning
# voids a signoff run, so it fails here too.
proc trim_run {name body names} {
    variable trim_lib
    variable trim_cases
    set folder build/tests/trim_search/$name
    set deck "Trim search test $name\n[string map [list @LIB@ $trim_lib] $body]\n.end\n"
    spice::prepare $folder deck.sp $deck $trim_cases
    set figures [spice::simulate $folder deck.sp $names]
    set log [spice::read_text [spice::path $folder/run.log]]
    if {[regexp -line {^Warning.*$} $log warning]} {
        error "$folder/run.log: $warning"
    }
    return $figures
}

# A run that must fail without printing a code
proc trim_refused {name body} {
    if {![catch {trim_run $name $body {}} message]} {
        error "no error"
    }
    if {[regexp -line {^trim_code\s*=.*$} [spice::read_text [spice::path build/tests/trim_search/$name/run.log]] line]} {
        error "printed '$line' beside: $message"
    }
    error $message
}

proc trim_expect {figures expected} {
    dict for {name value} $expected {
        assert {[dict get $figures $name] == $value} "$name = [dict get $figures $name], not $value"
    }
}

# Choosing step on vectors given as {name values} pairs. compose reads a
# bare minus as a subtraction, so negative values go in parentheses.
proc trim_choose_deck {vectors} {
    set lines {}
    foreach {name values} $vectors {
        lappend lines "compose trim_$name values $values"
    }
    return [format {V1 a 0 dc 0
R1 a 0 1k
.control
op
.include @LIB@/trim_settings.ctl
%s
.include @LIB@/trim_choose.ctl
.endc} [join $lines \n]]
}

proc trim_choose {name vectors expected} {
    ok trim_choose_$name {
        trim_expect [trim_run choose_$name [trim_choose_deck $vectors] {trim_code trim_free}] $expected
    }
}

proc trim_choose_refused {name vectors} {
    fails trim_choose_$name "*trim search: no code to choose*" {
        trim_refused choose_$name [trim_choose_deck $vectors]
    }
}

# free rule: nearer of two, in both orders, and a dead code skipped
set trim_two_free {0 0 1 0 0 1 0 0}
trim_choose nearer_first [list runs_free $trim_two_free free_hz {0 0 2.38e9 0 0 2.43e9 0 0}] {trim_code 2 trim_free 1}
trim_choose nearer_second [list runs_free $trim_two_free free_hz {0 0 2.43e9 0 0 2.38e9 0 0}] {trim_code 5 trim_free 1}
trim_choose skips_dead {runs_free {0 1 0 0 0 0 0 0} free_hz {0 2.45e9 0 0 2.4e9 0 0 0}} {trim_code 1 trim_free 1}
trim_choose free_before_driven {runs_free {0 0 0 0 0 0 1 0} free_hz {0 0 0 0 0 0 2.2e9 0}
    driven_v {0.1 0.5 0.1 0.1 0.1 0.1 0.1 0.1}} {trim_code 6 trim_free 1}

# driven rule where no code runs free, larger of two in both orders
set trim_none_free {runs_free {0 0 0 0 0 0 0 0} free_hz {(-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1)}}
trim_choose driven_first [concat $trim_none_free {driven_v {0.1 0.1 0.1 0.4 0.1 0.1 0.3 0.1}}] {trim_code 3 trim_free 0}
trim_choose driven_second [concat $trim_none_free {driven_v {0.1 0.1 0.1 0.3 0.1 0.1 0.4 0.1}}] {trim_code 6 trim_free 0}

# missing or garbled vectors
trim_choose_refused missing_free_hz {runs_free {0 0 1 0 0 0 0 0}}
trim_choose_refused missing_runs_free {free_hz {0 0 2.4e9 0 0 0 0 0}}
trim_choose_refused missing_driven_v $trim_none_free
trim_choose_refused short_runs_free {runs_free {0 0 1 0 0 0 0} free_hz {0 0 2.4e9 0 0 0 0 0}}
trim_choose_refused garbled_runs_free {runs_free {0 0 2 0 0 0 0 0} free_hz {0 0 2.4e9 0 0 0 0 0}}
trim_choose_refused free_without_hz {runs_free {0 0 1 0 0 0 0 0} free_hz {0 0 (-1) 0 0 0 0 0}}
trim_choose_refused failed_driven_run [concat $trim_none_free {driven_v {0.1 0.1 (-1) 0.1 0.1 0.1 0.1 0.1}}]

# Measurement of one run on a made-up waveform, then more control lines
proc trim_measure_deck {wave kind periods more} {
    return [format {.include trim_waves.spice
Xdut rfout %s
Rload rfout 0 50
.control
.include @LIB@/trim_settings.ctl
let trim_stop = %s * trim_period
tran $&trim_step $&trim_stop 0 $&trim_step
.include @LIB@/trim_%s.ctl
%s
.endc} $wave $periods $kind $more]
}

set trim_free_echo {echo "run_free = $&trim_run_free"
echo "run_hz = $&trim_run_hz"}

# zero crossings against the FFT peak of the same RFOUT, away from DC
set trim_spectrum {linearize v(rfout)
fft v(rfout)
let magnitude = mag(v(rfout)) * (frequency gt 1e9)
let peak = magnitude ge vecmax(magnitude)
let fft_hz = mean(peak * frequency) / mean(peak)
let bin_hz = frequency[1] - frequency[0]
echo "fft_hz = $&fft_hz"
echo "bin_hz = $&bin_hz"}

ok trim_free_crossings_match_fft {
    set deck [trim_measure_deck wave_grown free 128 "$trim_free_echo\n$trim_spectrum"]
    set figures [trim_run free_grown $deck {run_free run_hz fft_hz bin_hz}]
    dict with figures {
        assert {$run_free == 1} "run_free = $run_free"
        assert {abs($run_hz / 2.31e9 - 1) < 1e-3} "run_hz = $run_hz, made at 2.31e9"
        assert {abs($run_hz - $fft_hz) < 2 * $bin_hz} "run_hz = $run_hz, FFT peak $fft_hz, bin $bin_hz"
    }
}

ok trim_free_decayed {
    trim_expect [trim_run free_decayed [trim_measure_deck wave_decayed free 128 $trim_free_echo] {run_free run_hz}] \
        {run_free 0 run_hz -1}
}

fails trim_free_flat "*trim search: the kick left no swing at the gate*" {
    trim_run free_flat [trim_measure_deck wave_flat free 128 $trim_free_echo] {run_free run_hz}
}

fails trim_free_flat_output "*trim search: RFOUT is flat in a free run*" {
    trim_run free_flat_output [trim_measure_deck wave_cut free 128 $trim_free_echo] {run_free run_hz}
}

fails trim_free_slow_output "*trim search: ? crossings at RFOUT in a free run*" {
    trim_run free_slow_output [trim_measure_deck wave_slow free 128 $trim_free_echo] {run_free run_hz}
}

# the early window ends at period 11 and the late one is 16 periods long
ok trim_free_shortest_run {
    trim_run free_shortest [trim_measure_deck wave_grown free 28 $trim_free_echo] {run_free run_hz}
}
fails trim_free_short_run "*trim search: a free run of 27 periods is too short*" {
    trim_run free_short [trim_measure_deck wave_grown free 27 $trim_free_echo] {run_free run_hz}
}

# coherent fundamental over the last 32 periods, beside DC and a second harmonic
ok trim_driven_fundamental {
    set figures [trim_run driven [trim_measure_deck wave_driven driven 96 {echo "run_v = $&trim_run_v"}] run_v]
    set run_v [dict get $figures run_v]
    # linearize draws straight lines between the search's 32 points a
    # period, which cuts a sine's peak by up to (2 pi / 32)^2 / 8 = 0.48 %
    assert {$run_v <= 0.37 * 1.0005 && $run_v >= 0.37 * (1 - 0.0048)} "run_v = $run_v, made with 0.37"
}

fails trim_driven_flat "*trim search: RFOUT is flat in a driven run*" {
    trim_run driven_flat [trim_measure_deck wave_cut driven 96 {echo "run_v = $&trim_run_v"}] run_v
}

# The whole search on the stand-in oscillator, with the sources a bench defines
proc trim_search_deck {gm capacitance {kick "Ikick 0 xdut.gate dc 0"}} {
    return [format {.param vddh=3.3 standin_gm=%s standin_c=%s
.include trim_standin.spice
Vvddpa vddpa 0 dc 1.5
Vvddh vddh 0 dc {vddh}
Ven_bias en_bias 0 dc 0
Ven_inj en_inj 0 dc 0
Vtrim0 trim0 0 dc 0
Vtrim1 trim1 0 dc 0
Vtrim2 trim2 0 dc 0
Vrf rf_emf 0 dc 0 sin(0 0 2.4g 0 0 0)
Rrf rf_emf rfin 50
Rload rfout 0 50
%s
Xdut vddpa vddh 0 rfin rfout en_bias en_inj trim0 trim1 trim2 ilpa
.control
.include @LIB@/trim_search.ctl
let applied_code = (@vtrim0[dc] + 2 * @vtrim1[dc] + 4 * @vtrim2[dc]) / trim_high_v
let kick = @ikick[pulse]
let kick_after_a = kick[1]
let en_inj_after_v = @ven_inj[dc]
echo "applied_code = $&applied_code"
echo "kick_after_a = $&kick_after_a"
echo "en_inj_after_v = $&en_inj_after_v"
.endc} $gm $capacitance $kick]
}

set trim_search_names {trim_code trim_free applied_code kick_after_a en_inj_after_v}

# runs free at every code, 2.407 GHz at code 3 from the tank's 1 nH and 4.37 pF
ok trim_search_standin_free {
    trim_expect [trim_run search_free [trim_search_deck 3m 3.895p] $trim_search_names] \
        {trim_code 3 trim_free 1 applied_code 3 kick_after_a 0 en_inj_after_v 3.3}
}

# runs free at no code, tank resonance at 2.400 GHz at code 5
ok trim_search_standin_driven {
    trim_expect [trim_run search_driven [trim_search_deck 1m 3.607p] $trim_search_names] \
        {trim_code 5 trim_free 0 applied_code 5 kick_after_a 0 en_inj_after_v 3.3}
}

fails trim_search_without_kick "*no such device or model name ikick*" {
    trim_refused search_without_kick [trim_search_deck 3m 3.895p "* no kick source"]
}
