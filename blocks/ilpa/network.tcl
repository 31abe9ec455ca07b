# ILPA sizing: parallel-circuit Class-E load network and gate tank at tt

namespace eval ::sizing {
    # bond wire of every supply in the benches
    variable wire_h 1e-9
    variable wire_ohm 0.1

    # the kit's cap_cmim model holds 55 mohm in series with each device
    variable mim_series_ohm 0.055
    variable mim_min_side_um 1.14
}

proc ::sizing::pi {} {
    return [expr {acos(-1)}]
}

# Area and edge terms of cap_cmim (F/um2, F/um) from the 10 and 30 um squares
proc ::sizing::mim_terms {passives} {
    need $passives {mim_10_pf mim_30_pf} passives
    set small [expr {[dict get $passives mim_10_pf] * 1e-12}]
    set large [expr {[dict get $passives mim_30_pf] * 1e-12}]
    set area [expr {($large - 3.0 * $small) / 600.0}]
    set edge [expr {($small - 100.0 * $area) / 40.0}]
    if {!($area > 0)} {
        error "sizing: MIM area term not positive ($small and $large F)"
    }
    return [list $area $edge]
}

proc ::sizing::mim_side_um {terms capacitance where} {
    variable mim_min_side_um
    lassign $terms area edge
    if {!($capacitance > 0)} {
        error "sizing: $where capacitor of [format %.4g $capacitance] F is not positive"
    }
    set side [expr {(-4.0 * $edge + sqrt(16.0 * $edge * $edge + 4.0 * $area * $capacitance)) / (2.0 * $area)}]
    if {$side < $mim_min_side_um} {
        error [format "sizing: %s capacitor of %.4g fF needs a %.3f um square, under MIM.a (%.2f um)" \
            $where [expr {$capacitance * 1e15}] $side $mim_min_side_um]
    }
    return $side
}

proc ::sizing::mim_f {terms side} {
    lassign $terms area edge
    return [expr {$area * $side * $side + 4.0 * $edge * $side}]
}

proc ::sizing::series_c {first second} {
    return [expr {$first * $second / ($first + $second)}]
}

# Drain capacitance of the stage's switch (F), from its extraction
proc ::sizing::drain_f {drain} {
    need $drain {extracted_pf} drain
    return [expr {[dict get $drain extracted_pf] * 1e-12}]
}

# Off capacitance of one trim finger (F): the schematic figure scaled by
# the extracted-to-schematic ratio of the stage's switch, whose fingers
# are the same device
proc ::sizing::trim_finger_off_f {drain} {
    need $drain {extracted_pf schematic_pf trim_finger_off_pf} drain
    set ratio [expr {[dict get $drain extracted_pf] / [dict get $drain schematic_pf]}]
    return [expr {[dict get $drain trim_finger_off_pf] * $ratio * 1e-12}]
}

proc ::sizing::trim_off_f {params drain} {
    return [expr {[dict get $params trim lsb_fingers] * [trim_finger_off_f $drain]}]
}

# R7: the added shunt must not be negative
proc ::sizing::added_shunt {total drain} {
    set added [expr {$total - $drain}]
    if {$added < 0} {
        error [format "sizing: added shunt capacitor negative (%.1f fF): the Class-E network wants %.1f fF and the drain already has %.1f fF" \
            [expr {$added * 1e15}] [expr {$total * 1e15}] [expr {$drain * 1e15}]]
    }
    return $added
}

# Reactance (ohm) of the feed's return to ground: the bond wire in
# parallel with the VDDPA decoupling
proc ::sizing::return_reactance {omega decoupling_f} {
    variable wire_h
    variable wire_ohm
    variable mim_series_ohm
    set wire_real $wire_ohm
    set wire_imaginary [expr {$omega * $wire_h}]
    set bank_real $mim_series_ohm
    set bank_imaginary [expr {-1.0 / ($omega * $decoupling_f)}]
    set sum_real [expr {$wire_real + $bank_real}]
    set sum_imaginary [expr {$wire_imaginary + $bank_imaginary}]
    set product_real [expr {$wire_real * $bank_real - $wire_imaginary * $bank_imaginary}]
    set product_imaginary [expr {$wire_real * $bank_imaginary + $wire_imaginary * $bank_real}]
    set magnitude [expr {$sum_real * $sum_real + $sum_imaginary * $sum_imaginary}]
    return [expr {($product_imaginary * $sum_real - $product_real * $sum_imaginary) / $magnitude}]
}

# L-section, with a second-harmonic trap across the load unless trap_h is
# none. The trap is tuned to 2 f, so at f it is a capacitor of 4/3 its own;
# the shunt capacitor makes up the rest of the susceptance that brings the
# load down to drain_ohm. The series spiral with C0 gives the L-section's
# reactance and the network's excess reactance.
proc ::sizing::filter {omega load_ohm drain_ohm excess_ohm series_h trap_h ends_f} {
    if {!($drain_ohm < $load_ohm)} {
        error "sizing: the filter's drain_ohm $drain_ohm is not under the load's $load_ohm ohm"
    }
    set susceptance [expr {sqrt($load_ohm / $drain_ohm - 1.0) / $load_ohm}]
    set section [expr {$susceptance * $load_ohm * $load_ohm / (1.0 + pow($susceptance * $load_ohm, 2))}]
    set trap_f 0.0
    if {$trap_h ne "none"} {
        set trap_f [expr {1.0 / (4.0 * $omega * $omega * $trap_h)}]
    }
    set trap_susceptance [expr {4.0 * $omega * $trap_f / 3.0}]
    set shunt [expr {($susceptance - $trap_susceptance) / $omega - $ends_f}]
    if {$shunt < 0} {
        error [format "sizing: load shunt capacitor negative (%.1f fF): the trap and spiral ends already give more than the L-section's %.1f fF" \
            [expr {$shunt * 1e15}] [expr {$susceptance / $omega * 1e15}]]
    }
    set reactance [expr {$section + $excess_ohm}]
    set left [expr {$omega * $series_h - $reactance}]
    if {!($left > 0)} {
        error [format "sizing: series spiral of %.3f nH has no reactance left for C0 (needs over %.2f ohm)" \
            [expr {$series_h * 1e9}] $reactance]
    }
    return [dict create susceptance_s $susceptance section_ohm $section trap_f $trap_f \
        load_shunt_f $shunt series_reactance_ohm $reactance block_f [expr {1.0 / ($omega * $left)}]]
}

proc ::sizing::design {params tt} {
    set frequency [dict get $params frequency_hz]
    set omega [expr {2.0 * [pi] * $frequency}]
    set load [dict get $params load_ohm]
    set drain_ohm [dict get $params drain_ohm]
    set passives [dict get $tt passives]
    need $passives {feed_nh series_nh trap_nh} "passives at tt"
    set terms [mim_terms $passives]

    # feed with its return through the decoupling
    set decoupling [dict get $params decoupling_f]
    set return [return_reactance $omega $decoupling]
    set feed_h [expr {[dict get $passives feed_nh] * 1e-9}]
    set feed_ohm [expr {$omega * $feed_h + $return}]
    set solution [::classe::for_feed [expr {$feed_ohm / $drain_ohm}]]

    # shunt less the switch drain and the feed's drain end
    set shunt [expr {[dict get $solution kc] / ($omega * $drain_ohm)}]
    set drain [drain_f [dict get $tt drain]]
    set feed_end [arlic::inductor::end_capacitance_f [dict get $params feed]]
    set added [added_shunt $shunt [expr {$drain + $feed_end}]]

    set excess [expr {[dict get $solution kx] * $drain_ohm}]
    set ends [arlic::inductor::end_capacitance_f [dict get $params series]]
    set trap_h none
    if {[dict get $params filter] eq "trap"} {
        set ends [expr {$ends + [arlic::inductor::end_capacitance_f [dict get $params trap]]}]
        set trap_h [expr {[dict get $passives trap_nh] * 1e-9}]
    }
    set network [filter $omega $load $drain_ohm $excess [expr {[dict get $passives series_nh] * 1e-9}] \
        $trap_h $ends]

    set sides [dict create \
        shunt [mim_side_um $terms $added shunt] \
        block [mim_side_um $terms [dict get $network block_f] "series (C0)"] \
        load_shunt [mim_side_um $terms [dict get $network load_shunt_f] "load shunt"] \
        trap [expr {$trap_h eq "none" ? 0.0 : [mim_side_um $terms [dict get $network trap_f] trap]}] \
        decoupling [mim_side_um $terms $decoupling decoupling] \
        vddh_decoupling [mim_side_um $terms [dict get $params vddh_decoupling_f] "VDDH decoupling"] \
        feedback [expr {[dict get $params feedback_capacitor_f] > 0 ? \
            [mim_side_um $terms [dict get $params feedback_capacitor_f] feedback] : 0.0}]]
    return [dict merge $network [dict create omega $omega terms $terms solution $solution \
        return_ohm $return feed_ohm $feed_ohm shunt_f $shunt drain_f $drain feed_end_f $feed_end \
        added_f $added excess_ohm $excess sides $sides]]
}

# Tank capacitance that resonates L_t, with the bias capacitor in series, at f
proc ::sizing::tank_needed {omega inductance bias_f} {
    set series [expr {1.0 / ($omega * $omega * $inductance)}]
    if {!($bias_f > $series)} {
        error "sizing: bias capacitor no larger than the tank's series capacitance"
    }
    return [expr {$series * $bias_f / ($bias_f - $series)}]
}

# Trim bank capacitance and loss at a code
proc ::sizing::trim_at {code unit_f off_share on_ohm omega} {
    variable mim_series_ohm
    set capacitance 0.0
    set loss 0.0
    for {set bit 0} {$bit < 3} {incr bit} {
        set weight [expr {1 << $bit}]
        set bit_f [expr {$unit_f * $weight}]
        if {($code >> $bit) & 1} {
            set capacitance [expr {$capacitance + $bit_f}]
            set loss [expr {$loss + $omega * $omega * $bit_f * $bit_f * ($on_ohm / $weight + $mim_series_ohm)}]
        } else {
            set capacitance [expr {$capacitance + $bit_f * $off_share}]
        }
    }
    return [list $capacitance $loss]
}

# Gate tank at tt. The trim unit comes from the step, and a fixed
# capacitor is drawn only where the tank needs one to centre the codes on f.
proc ::sizing::gate_tank {params design tt} {
    variable mim_min_side_um
    set omega [dict get $design omega]
    set terms [dict get $design terms]
    set bias_f [dict get $params bias_capacitor_f]
    set inductance [expr {[dict get $tt passives tank_nh] * 1e-9}]
    set needed [tank_needed $omega $inductance $bias_f]

    # an off bit keeps unit x off / (unit + off), so the step is unit^2 / (unit + off)
    set off_switch [trim_off_f $params [dict get $tt drain]]
    set frequency [dict get $params frequency_hz]
    set series [expr {1.0 / ($omega * $omega * $inductance)}]
    set pull [expr {pow($bias_f / ($needed + $bias_f), 2)}]
    set step_f [expr {2.0 * $series * [dict get $params trim step_mhz] * 1e6 / $frequency / $pull}]
    set unit [expr {($step_f + sqrt($step_f * $step_f + 4.0 * $step_f * $off_switch)) / 2.0}]
    set off_share [expr {$off_switch / ($unit + $off_switch)}]
    lassign [trim_at 3 $unit $off_share 0.0 $omega] code3
    lassign [trim_at 4 $unit $off_share 0.0 $omega] code4
    set middle [expr {($code3 + $code4) / 2.0}]

    set input [expr {[dict get $tt stage input_pf] * 1e-12}]
    set ends [arlic::inductor::end_capacitance_f [dict get $params tank]]
    set coupling [dict get $params coupling_capacitor_f]
    set fixed [expr {$needed - $input - $ends - $coupling - $middle}]
    set fixed_side 0.0
    if {$fixed > [mim_f $terms $mim_min_side_um]} {
        set fixed_side [mim_side_um $terms $fixed fixed]
    } else {
        set fixed 0.0
    }
    return [dict create needed_f $needed unit_f $unit unit_side_um [mim_side_um $terms $unit "trim unit"] \
        fixed_f $fixed fixed_side_um $fixed_side short_f [expr {$input + $ends + $coupling + $middle - $needed}] \
        bias_side_um [mim_side_um $terms $bias_f bias] \
        coupling_side_um [mim_side_um $terms $coupling coupling] ends_f $ends]
}
