# ILPA sizing: the gate tank study's part of the report

namespace eval ::sizing {
    # the margin aimed for at tt, and the preamplifier's aim in mA per mW
    variable tt_margin_aim 1.2
    variable preamp_aim_ma_per_mw 1.2
}

proc ::sizing::report_eq3 {sizing} {
    set lines [list "Eq. (2) and (3) with R and L_X the series equivalent of the network beyond C1, by frequency"]
    lappend lines [format "%-8s %7s %7s %7s %9s %7s %7s %8s %8s %8s %7s" corner c1_ff r_ohm lx_nh \
        eq2_print eq2_ms g1_ms eq3_mhz root_mhz g1_zero g1_eq3]
    dict for {name result} [dict get $sizing results] {
        set eq3 [dict get $sizing values $name eq3]
        lappend lines [format "%-8s %7.1f %7.2f %7.3f %9.3g %7.2f %7.2f %8s %8s %8s %7s" $name \
            [expr {[dict get $eq3 c1_f] * 1e15}] [dict get $eq3 r_ohm] [expr {[dict get $eq3 lx_h] * 1e9}] \
            [dict get $eq3 eq2_printed] [dict get $eq3 eq2_ms] [dict get $result g1_ms] \
            [fmt %.0f [dict get $result eq3_mhz]] [fmt %.0f [dict get $result derived_mhz]] \
            [fmt %.0f [dict get $result g1_zero_mhz]] [fmt %.2f [dict get $result g1_eq3_ms]]]
    }
    lappend lines "  eq3_mhz solves eq. (3) in the frequency, root_mhz is where the same circuit's G1 solved in full crosses zero, and g1_zero is the AC run's crossing of the stage's G1 (L_t removed)"
    return $lines
}

proc ::sizing::report_budget {sizing} {
    variable budget_elements
    set omega [dict get $sizing design omega]
    set lines [list "Gate tank loss at 2.4 GHz, each share the fall in the gate's conductance with that element lossless (mS)"]
    lappend lines [format "%-8s %4s %4s %7s %7s %6s %6s %6s %6s %6s %6s %6s %6s %7s %6s %6s %6s" corner code pre \
        whole {*}$budget_elements rest closure g1_fb margin factor tank_q]
    foreach budget [dict get $sizing budget] {
        set shares [dict get $budget shares]
        set factor [expr {-[dict get $budget g1_ms] * 1e-3 / ($omega * [dict get $budget tank_f])}]
        lappend lines [format "%-8s %4d %4s %7.3f %7.3f %6.3f %6.3f %6.3f %6.3f %6.3f %6.3f %6.3f %+5.1f%% %7.3f %6.3f %6.4f %6.2f" \
            [dict get $budget name] [dict get $budget code] [expr {[dict get $budget enable] ? "on" : "off"}] \
            [dict get $budget whole_ms] {*}[lmap element $budget_elements {dict get $shares $element}] \
            [dict get $budget rest_ms] [dict get $budget closure_pct] [dict get $budget g1_ms] \
            [dict get $budget margin] $factor \
            [expr {$omega * [dict get $budget tank_f] / ([dict get $budget whole_ms] * 1e-3)}]]
    }
    lappend lines "  shares of the whole (%)"
    foreach budget [dict get $sizing budget] {
        set shares [dict get $budget shares]
        lappend lines [format "%-8s %4d %4s %7s %s" [dict get $budget name] [dict get $budget code] \
            [expr {[dict get $budget enable] ? "on" : "off"}] "" [join [lmap element $budget_elements {
                format "%6.1f" [expr {100.0 * [dict get $shares $element] / [dict get $budget whole_ms]}]
            }]]]
    }
    lappend lines "  g1_fb is the switch's branch less its input conductance with the drain at AC ground; margin = -g1_fb / whole = factor x tank_q, factor = -g1_fb / omega C_tank"
    set worst 0.0
    foreach budget [dict get $sizing budget] {
        set worst [expr {max($worst, abs([dict get $budget stage_g1_ms] - [dict get $budget g1_ms]))}]
    }
    lappend lines [format "  g1_fb agrees with the stage run's G1 less the input conductance within %.3f mS; the lossless forms move the gate's susceptance by %.3f mS at most" \
        $worst [tcl::mathfunc::max {*}[lmap budget [dict get $sizing budget] {dict get $budget detune_ms}]]]
    return $lines
}

proc ::sizing::report_feedback {sizing} {
    set lines [list "G1 against a drain-to-gate cap_cmim, the AC run beside the first-order figure (mS)"]
    lappend lines [format "%-8s %7s %7s %7s %7s %7s %7s %8s %7s %7s %7s" corner added_ff cgd_ff cdg_ff \
        g1_fb hand gm_term direct one_c zd_re zd_im]
    foreach row [dict get $sizing feedback] {
        lappend lines [format "%-8s %7.1f %7.1f %7.1f %7.3f %7.3f %7.3f %8.3f %7.3f %7.2f %7.2f" [dict get $row name] \
            [expr {[dict get $row added_f] * 1e15}] [expr {[dict get $row reverse_f] * 1e15}] \
            [expr {[dict get $row forward_f] * 1e15}] [dict get $row feedback_ms] [dict get $row hand_ms] \
            [dict get $row gm_ms] [dict get $row direct_ms] [dict get $row forward_only_ms] \
            [dict get $row zd_real] [dict get $row zd_imag]]
    }
    lappend lines "  hand = -omega Cgd gm Im(Zd) + omega^2 Cgd Cdg Re(Zd), Cgd the reverse and Cdg the forward capacitance; one_c takes Cdg for both"
    return $lines
}

# The injection that the gate needs and what the preamplifier must reach
proc ::sizing::report_required {sizing} {
    variable preamp_aim_ma_per_mw
    variable tt_margin_aim
    set lines [list "Gate drive at the chosen code: the injection needed and the preamplifier's budget"]
    lappend lines [format "%-8s %4s %7s %7s %7s %7s %7s %7s %8s %8s %8s %8s" corner code inj_re swing gate_mw \
        ac_mw pre_mw b25_mw b27_mw need25 need27 most27]
    set budgets [dict create]
    foreach budget [dict get $sizing budget] {
        if {[dict get $budget enable]} {
            dict set budgets [dict get $budget name] $budget
        }
    }
    foreach name {ss_hot ff_hot} {
        if {![dict exists $sizing transient $name]} {
            continue
        }
        set driven [dict get $sizing transient $name driven]
        set current [expr {[dict get $driven injected_real_ma] * 1e-3}]
        set swing [dict get $driven gate_swing_v]
        set ac none
        if {[dict exists $budgets $name]} {
            set budget [dict get $budgets $name]
            set ac [expr {0.5 * ([dict get $budget whole_ms] + [dict get $budget g1_ms]) * 1e-3 * $swing * $swing * 1e3}]
        }
        set needed {}
        foreach pae {25 27} {
            set budget_mw [dict get $driven budget_${pae}_mw]
            lappend needed [expr {$budget_mw eq "none" ? "none" : $current * 1e3 / $budget_mw}]
        }
        set b27 [dict get $driven budget_27_mw]
        lappend lines [format "%-8s %4d %7.2f %7.3f %7.3f %7s %7.2f %7s %7s %8s %8s %8s" $name \
            [dict get $sizing transient $name code] [expr {$current * 1e3}] $swing \
            [expr {0.5 * $current * $swing * 1e3}] [fmt %.3f $ac] [dict get $driven preamp_mw] \
            [fmt %.2f [dict get $driven budget_25_mw]] [fmt %.2f $b27] \
            [fmt %.2f [lindex $needed 0]] [fmt %.2f [lindex $needed 1]] \
            [fmt %.2f [expr {$b27 eq "none" ? "none" : $preamp_aim_ma_per_mw * $b27}]]]
    }
    lappend lines [format "  inj_re is the injected current in phase with the gate; gate_mw = inj_re x swing / 2, ac_mw the same from the AC loss budget; need25 and need27 are the mA per mW that fit the budgets, most27 the mA that %.1f mA per mW fits in the 27 %% budget" \
        $preamp_aim_ma_per_mw]

    # both factors of the margin at tt, free
    foreach budget [dict get $sizing budget] {
        if {[dict get $budget name] ne "tt" || [dict get $budget enable]} {
            continue
        }
        set omega [dict get $sizing design omega]
        set passives [dict get $sizing values tt passives]
        set tank_q [expr {$omega * [dict get $budget tank_f] / ([dict get $budget whole_ms] * 1e-3)}]
        set factor [expr {[dict get $budget margin] / $tank_q}]
        set inductor_q [expr {$omega * [dict get $passives tank_nh] * 1e-9 / [dict get $passives tank_ohm]}]
        lappend lines [format "  tt code %d, preamplifier off: -G1 / omega C_tank %.4f, Q_tank %.2f, margin %.2f; L_t alone has Q %.2f, so with every other loss gone the margin is at most %.2f, and %.1f needs -G1 / omega C_tank of %.4f at that Q (%.2f times today's)" \
            [dict get $budget code] $factor $tank_q [dict get $budget margin] $inductor_q \
            [expr {$factor * $inductor_q}] $tt_margin_aim [expr {$tt_margin_aim / $inductor_q}] \
            [expr {$tt_margin_aim / $inductor_q / $factor}]]
        break
    }
    return $lines
}

proc ::sizing::report_study {sizing} {
    return [concat [report_budget $sizing] {{}} [report_feedback $sizing] {{}} [report_required $sizing]]
}
