# ILPA sizing: G1 against an added drain-to-gate capacitor, beside its first-order figure

namespace eval ::sizing {
    variable feedback_capacitors_f {0 0.1e-12 0.2e-12 0.3e-12 0.4e-12}
}

proc ::sizing::feedback_job {folder sizing name capacitance} {
    set params [dict get $sizing params]
    set design [dict get $sizing design]
    set side 0.0
    if {$capacitance > 0} {
        set side [mim_side_um [mim_terms [dict get $sizing values $name passives]] $capacitance feedback]
    }
    dict set design sides feedback $side
    set values [concat [common_values $params [dict get $sizing values $name corner]] [list \
        @NETWORK@ [network_text $params $design]]]
    return [deck_job $folder feedback $values [dict create devices.spice [device_netlists $params]] \
        {g1_ms zd_real zd_imag y12_real_ms y12_imag_ms}]
}

# First order: with the drain at v_d = (j omega C - gm) Zd v_g, the gate
# takes j omega C (v_g - v_d), so G1 = -omega C gm Im(Zd) + omega^2 C^2 Re(Zd),
# Zd the drain's impedance with the gate at AC ground. A MOS device's C is
# not one figure: the gate's charge follows the drain through the reverse
# capacitance Cgd, while the drain's current follows the gate through the
# forward Cdg, so the direct term is omega^2 Cgd Cdg Re(Zd).
proc ::sizing::feedback_terms {omega reverse forward gm zd_real zd_imag} {
    set transconductance [expr {-$omega * $reverse * $gm * $zd_imag}]
    set direct [expr {$omega * $omega * $reverse * $forward * $zd_real}]
    return [dict create gm_ms [expr {$transconductance * 1e3}] direct_ms [expr {$direct * 1e3}] \
        hand_ms [expr {($transconductance + $direct) * 1e3}]]
}

proc ::sizing::feedback_study {folder sizing} {
    variable budget_corners
    variable feedback_capacitors_f
    set omega [dict get $sizing design omega]
    set jobs {}
    set cases {}
    foreach name $budget_corners {
        if {![dict exists $sizing values $name]} {
            continue
        }
        foreach capacitance $feedback_capacitors_f {
            lappend cases [list $name $capacitance]
            lappend jobs [feedback_job $folder/$name/feedback[format %.0f [expr {$capacitance * 1e15}]] \
                $sizing $name $capacitance]
        }
    }
    set rows {}
    foreach case $cases figures [spice::simulate_many $jobs] {
        lassign $case name capacitance
        set devices [dict get $sizing values $name devices]
        set added 0.0
        if {$capacitance > 0} {
            set terms [mim_terms [dict get $sizing values $name passives]]
            set added [mim_f $terms [mim_side_um $terms $capacitance feedback]]
        }
        set forward [expr {[dict get $devices cgd_pf] * 1e-12 + $added}]
        set reverse [expr {-[dict get $figures y12_imag_ms] * 1e-3 / $omega}]
        set gm [expr {[dict get $devices gm_ms] * 1e-3}]
        set zd [list [dict get $figures zd_real] [dict get $figures zd_imag]]
        set terms [feedback_terms $omega $reverse $forward $gm {*}$zd]
        set single [feedback_terms $omega $forward $forward $gm {*}$zd]
        lappend rows [dict merge $figures $terms [dict create name $name added_f $added \
            reverse_f $reverse forward_f $forward forward_only_ms [dict get $single hand_ms] \
            feedback_ms [expr {[dict get $figures g1_ms] - [dict get $devices gate_ms]}]]]
    }
    return $rows
}
