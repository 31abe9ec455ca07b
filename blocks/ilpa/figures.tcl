# ILPA sizing: eq. (2) to (4), the start-up margin and the trim at each corner

# Eq. (2) of the injection-locked Class-E paper, section II, as printed
proc ::sizing::eq2_printed {omega cgd c1 lx r gm} {
    set w2 [expr {$omega * $omega}]
    set top [expr {$cgd * $lx * $r * $w2 * ($c1 * $cgd * $r * $w2 + $gm * ($c1 * $lx * $w2 - 1.0))}]
    set bottom [expr {1.0 - (2.0 * $c1 * $lx + $c1 * $c1 * $r * $r) * $w2 + $c1 * $c1 * $lx * $lx * $w2 * $w2}]
    return [expr {$top / $bottom}]
}

# The same equivalent circuit solved here: gate admittance's real part with
# the switch as gm, Cgs and Cgd, C1 from drain to ground and R + j omega L_x
proc ::sizing::eq2_derived {omega cgd c1 lx r gm} {
    set x [expr {$omega * $lx}]
    set square [expr {$r * $r + $x * $x}]
    set top [expr {$omega * $omega * $cgd * $cgd * $r + $omega * $cgd * $gm * ($omega * $c1 * $square - $x)}]
    set real [expr {1.0 - $omega * $c1 * $x}]
    set imaginary [expr {$omega * $c1 * $r}]
    return [expr {$top / ($real * $real + $imaginary * $imaginary)}]
}

proc ::sizing::mhz {frequency} {
    return [expr {$frequency eq "none" ? "none" : $frequency / 1e6}]
}

# Eq. (4), section III, full locking range (Hz). With the injected current
# as V_i g(V_o) V_o / H_o and H_o / Q = 1 / (omega C), it is
# I_inj / (2 pi C V_o).
proc ::sizing::eq4_hz {frequency current tank_f swing tank_q} {
    set omega [expr {2.0 * [pi] * $frequency}]
    set impedance [expr {$tank_q / ($omega * $tank_f)}]
    set ratio [expr {$impedance / (2.0 * $tank_q) * $current / $swing}]
    return [expr {2.0 * $ratio * $frequency}]
}

# The code whose free-running frequency is nearest f, as the host's calibration picks it
proc ::sizing::nearest_code {codes frequency} {
    set best ""
    foreach entry $codes {
        set distance [expr {abs([dict get $entry f_hz] - $frequency)}]
        if {$best eq "" || $distance < $least} {
            set best [dict get $entry code]
            set least $distance
        }
    }
    if {$best eq ""} {
        error "sizing: no trim codes"
    }
    return $best
}

# The largest frequency step between neighbouring codes
proc ::sizing::largest_step {codes} {
    if {[llength $codes] < 2} {
        error "sizing: fewer than two trim codes"
    }
    set step 0.0
    foreach first [lrange $codes 0 end-1] second [lrange $codes 1 end] {
        set step [expr {max($step, abs([dict get $first f_hz] - [dict get $second f_hz]))}]
    }
    return $step
}

# The start-up margin must be at least margin_min at margin_corner (R4)
namespace eval ::sizing {
    variable margin_min 2.0
    variable margin_corner ss_hot
}

proc ::sizing::margin_check {corner margin} {
    variable margin_min
    if {!($margin >= $margin_min)} {
        error [format "sizing: start-up margin %.3f at %s is under %.1f" $margin $corner $margin_min]
    }
    return $margin
}

# C1 of eq. (2) at a corner (F): the switch's drain, the feed's drain end and
# the added shunt
proc ::sizing::drain_shunt_f {design values} {
    set terms [mim_terms [dict get $values passives]]
    return [expr {[drain_f [dict get $values drain]] + [dict get $design feed_end_f] \
        + [mim_f $terms [dict get $design sides shunt]]}]
}

# Tank capacitance, frequency and loss at each code, with this corner's MIM values
proc ::sizing::codes_at {params tank values omega} {
    variable mim_series_ohm
    set terms [mim_terms [dict get $values passives]]
    set devices [dict get $values devices]
    set passives [dict get $values passives]
    set stage [dict get $values stage]
    need $devices {trim_finger_ohm} devices
    need $passives {tank_nh tank_ohm} passives
    need $stage {input_pf} stage
    foreach key {unit bias coupling} {
        set mim($key) [mim_f $terms [dict get $tank ${key}_side_um]]
    }
    set fixed 0.0
    if {[dict get $tank fixed_side_um] > 0} {
        set fixed [mim_f $terms [dict get $tank fixed_side_um]]
    }
    set off_switch [trim_off_f $params [dict get $values drain]]
    set off_share [expr {$off_switch / ($mim(unit) + $off_switch)}]
    set lsb_ohm [expr {[dict get $devices trim_finger_ohm] / [dict get $params trim lsb_fingers]}]
    set base [expr {[dict get $stage input_pf] * 1e-12 + [dict get $tank ends_f] + $mim(coupling) + $fixed}]
    set inductance [expr {[dict get $passives tank_nh] * 1e-9}]

    # L_t with the bias capacitor, and the series R of every MIM on the gate
    set tank_r [expr {[dict get $passives tank_ohm] + $mim_series_ohm}]
    set reactance [expr {$omega * $inductance - 1.0 / ($omega * $mim(bias))}]
    set tank_g [expr {$tank_r / ($tank_r * $tank_r + $reactance * $reactance)}]
    set mim_g [expr {$omega * $omega * ($mim(coupling) ** 2 + $fixed ** 2) * $mim_series_ohm}]

    set codes {}
    for {set code 0} {$code < 8} {incr code} {
        lassign [trim_at $code $mim(unit) $off_share $lsb_ohm $omega] trim_f trim_g
        set capacitance [expr {$base + $trim_f}]
        set resonance [expr {1.0 / (2.0 * [pi] * sqrt($inductance * [series_c $capacitance $mim(bias)]))}]
        lappend codes [dict create code $code f_hz $resonance tank_f $capacitance \
            loss_s [expr {$tank_g + $mim_g + $trim_g}]]
    }
    return [list $codes $tank_g]
}

proc ::sizing::corner_figures {params design tank name values} {
    set omega [dict get $design omega]
    set frequency [dict get $params frequency_hz]
    set devices [dict get $values devices]
    set stage [dict get $values stage]
    need $devices {gm_ms cgd_pf gate_ms bias_v threshold_v quiescent_ma} "devices at $name"
    need $stage {g1_ms input_pf} "stage at $name"
    set swing [dict get $params gate_swing_v]
    set eq3 [dict get $values eq3]

    # gate tank and the margin at every code
    lassign [codes_at $params $tank $values $omega] codes tank_g
    set g1 [expr {[dict get $stage g1_ms] * 1e-3}]
    set codes [lmap entry $codes {
        dict set entry margin [expr {-$g1 / [dict get $entry loss_s]}]
    }]
    set chosen [nearest_code $codes $frequency]
    set step [largest_step $codes]
    set high [expr {[dict get [lindex $codes 0] f_hz] - $frequency}]
    set low [expr {$frequency - [dict get [lindex $codes 7] f_hz]}]
    set entry [lindex $codes $chosen]

    # eq. (4) at the injection that the parameters assume
    set injection [expr {[dict get $params injection_ma] * 1e-3}]
    set loss [dict get $entry loss_s]
    set tank_q [expr {$omega * [dict get $entry tank_f] / $loss}]
    set lock [eq4_hz $frequency $injection [dict get $entry tank_f] $swing $tank_q]

    set argument [expr {([dict get $devices threshold_v] - [dict get $devices bias_v]) / $swing}]
    set on_fraction [expr {acos(max(-1.0, min(1.0, $argument))) / [pi]}]
    return [dict create name $name margin [dict get $entry margin] loss_ms [expr {$loss * 1e3}] \
        tank_ms [expr {$tank_g * 1e3}] g1_ms [dict get $stage g1_ms] g1_eq3_ms [dict get $eq3 g1_eq3_ms] \
        eq2_printed [dict get $eq3 eq2_printed] eq2_ms [dict get $eq3 eq2_ms] \
        eq3_mhz [mhz [dict get $eq3 eq3_hz]] derived_mhz [mhz [dict get $eq3 derived_hz]] \
        g1_zero_mhz [mhz [dict get $eq3 g1_zero_hz]] \
        lock_mhz [expr {$lock / 1e6}] tank_q $tank_q \
        code $chosen step_mhz [expr {$step / 1e6}] high_mhz [expr {$high / 1e6}] \
        low_mhz [expr {$low / 1e6}] codes $codes on_fraction $on_fraction \
        bias_v [dict get $devices bias_v] threshold_v [dict get $devices threshold_v] \
        quiescent_ma [dict get $devices quiescent_ma] tank_pf [expr {[dict get $entry tank_f] * 1e12}]]
}
