# ILPA gate tank study: the loss budget, eq. (3) over frequency, the G1
# crossing and the feedback figure, against hand figures

source [file join $root blocks ilpa sizing.tcl]
set study_runs build/tests/gate_study

proc study_case {budget} {
    return [dict merge $budget {name tt code 5 enable 0}]
}

# A made-up tank: L_t takes 2 mS and a trim bit 1 mS, G1 is -1.5 mS. The
# gate reads 1.5 mS, -0.5 with L_t lossless, 0.5 with the bit lossless and
# -1.5 with both; so the whole is 3 mS, the shares 2 and 1, the rest 0 and
# the margin 0.5. The runs come in any order.
foreach {case runs} {
    tank_first {tank -0.5 trim0 0.5 all -1.5}
    trim_first {trim0 0.5 tank -0.5 all -1.5}
    all_first {all -1.5 trim0 0.5 tank -0.5}
} {
    ok study_budget_two_losses_$case [list apply {{runs} {
        set budget [sizing::loss_budget 1.5 $runs -1.5]
        hand_compare whole [dict get $budget whole_ms] 3.0
        hand_compare "L_t share" [dict get $budget shares tank] 2.0
        hand_compare "trim share" [dict get $budget shares trim0] 1.0
        hand_compare margin [dict get $budget margin] 0.5
        assert {abs([dict get $budget rest_ms]) < 1e-12} "rest [dict get $budget rest_ms]"
        assert {abs([dict get $budget closure_pct]) < 1e-9} "closure [dict get $budget closure_pct]"
        assert {[sizing::budget_problems [list [study_case $budget]]] eq ""} "a closed budget was reported"
    } ::t} $runs]
}

# The bit's share 1.16 mS leaves the sum 5.33 % over the whole, 1.14 mS
# 4.67 %; 0.84 mS is 5.33 % under it
foreach {case bit reported} {
    over_past 0.34 1
    over_inside 0.36 0
    under_past 0.66 1
    under_inside 0.64 0
} {
    ok study_budget_closure_$case [list apply {{bit reported} {
        set budget [sizing::loss_budget 1.5 [list tank -0.5 trim0 $bit all -1.5] -1.5]
        set problems [sizing::budget_problems [list [study_case $budget]]]
        assert {[llength $problems] == $reported} "problems: $problems"
        if {$reported} {
            assert {[string match "gate tank loss budget at tt code 5, preamplifier off: *past 5 %" \
                [lindex $problems 0]]} [lindex $problems 0]
        }
    } ::t} $bit $reported]
}

fails study_budget_garbled "loss budget: 'abc' is not a number" {
    sizing::loss_budget 1.5 {tank abc all -1.5} -1.5
}
fails study_budget_no_all "loss budget: no run with every element lossless" {
    sizing::loss_budget 1.5 {tank -0.5} -1.5
}
fails study_budget_no_loss "loss budget: the tank conductance * is not positive" {
    sizing::loss_budget -1.5 {tank -1.5 all -1.5} -1.5
}

# A made-up G1 curve crosses zero half way from 2.5 to 2.6 GHz; another
# never does, and one falls through zero
ok study_crossing_rising {
    hand_compare crossing [sizing::first_crossing {2.4e9 2.5e9 2.6e9 2.7e9} {-3 -1 1 3}] 2.55e9
}
ok study_crossing_falling {
    hand_compare crossing [sizing::first_crossing {2.4e9 2.5e9 2.6e9} {2 1 -3}] 2.525e9
}
ok study_crossing_none {
    assert {[sizing::first_crossing {2.4e9 2.5e9 2.6e9 2.7e9} {-3 -2 -1 -0.5}] eq "none"} "a crossing was found"
}
fails study_crossing_uneven "sizing: a crossing needs two or more points*" {
    sizing::first_crossing {2.4e9 2.5e9} {-1 0 1}
}

# Eq. (3)'s condition at the closed form's root, Cgd 0.5 pF, C1 0.7 pF,
# L_X 2 nH, R 50 ohm, gm 40 mS: 3.71284 GHz; at twice that it reads 3
ok study_eq3_condition_root {
    set omega [expr {2 * acos(-1) * 3.71284e9}]
    set value [sizing::eq3_condition $omega 0.5e-12 0.7e-12 2e-9 50.0 0.04]
    assert {abs($value) < 1e-5} "condition $value at the root"
    hand_compare "condition at twice the root" \
        [sizing::eq3_condition [expr {2 * $omega}] 0.5e-12 0.7e-12 2e-9 50.0 0.04] 3.0
}
fails study_eq3_needs_gm "sizing: eq. (3) needs a positive gm*" {
    sizing::eq3_condition 1e10 0.5e-12 0.7e-12 2e-9 50.0 0.0
}

# The first-order feedback figure: omega 2 pi 2.4 GHz, Cgd 0.3 pF, Cdg
# 0.9 pF, gm 0.1 S, Zd 25 + j10 ohm: -omega 0.3p 0.1 10 = -4.52389 mS and
# omega^2 0.3p 0.9p 25 = 1.53492 mS
ok study_feedback_hand {
    set terms [sizing::feedback_terms [expr {2 * acos(-1) * 2.4e9}] 0.3e-12 0.9e-12 0.1 25.0 10.0]
    hand_compare "gm term" [dict get $terms gm_ms] -4.52389
    hand_compare "direct term" [dict get $terms direct_ms] 1.53492
    hand_compare "G1" [dict get $terms hand_ms] -2.98897
}

# The sizing's deck for the network beyond C1, on a made-up network: 2 nH
# from the drain in parallel with 4.672 pF and 39 ohm, and a 65 fF drain end
# that the deck takes off. At 2.4 GHz 1 / j30.1593 + 1 / (39 - j14.1940)
# = 0.0226419 - j0.0249168 S, so Z = 19.9752 + j21.9821 ohm, L_X 1.45774 nH.
ok study_beyond_hand {
    set network "Lfeed drain 0 2n\nCblock drain load 4.672p\nRload load 0 39\nCend drain 0 65f"
    set values [concat [sizing::sweep_values] [list @HEADER@ "* no kit models" \
        @NETWORK@ $network @FEED_END_F@ 65e-15]]
    lassign [sizing::deck_job $study_runs/beyond beyond $values [dict create devices.spice ""] points] \
        folder deck names
    set figures [spice::simulate $folder $deck $names]
    set sweep [sizing::read_sweep $folder beyond.txt {z_real z_imag} [expr {int([dict get $figures points])}]]
    hand_compare frequency [lindex [dict get $sweep time] 0] 2.4e9
    lassign [sizing::series_equivalent 2.4e9 [lindex [dict get $sweep z_real] 0] \
        [lindex [dict get $sweep z_imag] 0]] r lx
    hand_compare R $r 19.9752
    hand_compare L_X $lx 1.45774e-9
}

# A sweep that lost points, and one that is not numbers
ok study_sweep_short {
    set folder [spice::path $study_runs/short]
    file mkdir $folder
    spice::write_text [file join $folder sweep.txt] "2.4e9 1.0\n2.45e9 2.0\n"
    assert {[catch {sizing::read_sweep $study_runs/short sweep.txt value 3} message]} "no error"
    assert {[string match "sizing: sweep.txt in * holds 2 points, not 3" $message]} $message
    spice::write_text [file join $folder sweep.txt] "2.4e9 1.0\n2.45e9 nan\n"
    assert {[catch {sizing::read_sweep $study_runs/short sweep.txt value 2} message]} "no error"
    assert {[string match "*holds 'nan', not a number" $message]} $message
}

# The block's netlist with a probe on each branch at the gate, and two that
# must stop: an element on the gate outside the branches, and a lost branch
set study_block {.subckt ilpa_switch D G S B
.ends ilpa_switch
.subckt ilpa VDDPA VSS
* gate tank
Xtank gate bias VSS inductor2 w=15u
Xswitch drain gate VSS VSS ilpa_switch
Xtrim0 gate plate0 cap_cmim w=1u l=1u
Xtrim1 gate plate1 cap_cmim w=1u l=1u
Xtrim2 gate plate2 cap_cmim w=1u l=1u
Xpreamp RFIN gate VDDH EN_INJ VSS preamp
.ends ilpa
}
ok study_probe_block {
    lassign [sizing::probe_block $::t::study_block] definitions body
    assert {[string match "*.ends ilpa_switch" [string trim $definitions]]} $definitions
    foreach branch {tank switch trim0 trim1 trim2 coupling} {
        assert {[lsearch -exact $body "Vprobe_$branch gate gate_$branch dc 0"] >= 0} "no probe on $branch"
    }
    assert {[lsearch -exact $body "Xtank gate_tank bias VSS inductor2 w=15u"] >= 0} "L_t not behind its probe"
}
fails study_probe_extra "gate study: the block's line 'Xfixed gate VSS cap_cmim w=2u l=2u' reaches the gate*" {
    sizing::probe_block [string map {".ends ilpa\n" "Xfixed gate VSS cap_cmim w=2u l=2u\n.ends ilpa\n"} \
        $::t::study_block]
}
fails study_probe_lost "gate study: 0 lines of the block match the trim1 branch" {
    sizing::probe_block [string map {"Xtrim1 gate plate1 cap_cmim w=1u l=1u\n" ""} $::t::study_block]
}
