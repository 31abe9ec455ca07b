# ILPA sizing: the preamplifier, as devices

namespace eval ::sizing {
    variable preamp_keys {
        finger_width length first_n first_p driver_n driver_p output_switch clamp bias_p
        input_capacitor_f gate_capacitor_f first_mid_f driver_mid_f servo_capacitor_f bias_capacitor_f
        gate_feed_ohm servo input interstage output
    }
    variable preamp_servo_keys {ohm ratio}
    variable preamp_bias_keys {finger_width length feed_ohm}

    # the EN_INJ inverter and the bias switches, one finger each
    variable preamp_logic {n 2.0 p 4.0 length 0.45}

    # preamplifier devices whose terminals swing, for the peak check: name,
    # then drain, gate and source as nodes of the preamp subcircuit
    variable preamp_swinging {
        first_n {s1 gn1 vss} first_p {s1 gp1 vddh}
        driver_n {out gn vss} driver_p {out gp vddh} clamp {out en_b vss}
    }
}

proc ::sizing::check_preamp {preamp} {
    variable preamp_keys
    variable preamp_servo_keys
    variable preamp_bias_keys
    exact_keys preamp $preamp $preamp_keys
    exact_keys "preamp servo" [dict get $preamp servo] $preamp_servo_keys
    exact_keys "preamp bias_p" [dict get $preamp bias_p] $preamp_bias_keys
    check_device "preamp clamp" [dict get $preamp clamp]
    foreach name {first_n first_p driver_n driver_p output_switch} {
        check_device "preamp $name" [dict create fingers [dict get $preamp $name] \
            finger_width [dict get $preamp finger_width] length [dict get $preamp length]]
    }
    set bias [dict get $preamp bias_p]
    check_device "preamp bias_p" [dict create fingers 1 \
        finger_width [dict get $bias finger_width] length [dict get $bias length]]
    positive "preamp bias_p feed_ohm" [dict get $bias feed_ohm]
    foreach name {input_capacitor_f gate_capacitor_f first_mid_f driver_mid_f servo_capacitor_f
            bias_capacitor_f gate_feed_ohm} {
        positive "preamp $name" [dict get $preamp $name]
    }
    positive "preamp servo ohm" [dict get $preamp servo ohm]
    set ratio [dict get $preamp servo ratio]
    if {![string is double -strict $ratio] || !($ratio > 0.0 && $ratio < 1.0)} {
        error "sizing: preamp servo ratio = '$ratio' is not between 0 and 1"
    }
    foreach name {input interstage output} {
        if {[catch {arlic::check inductor [dict get $preamp $name]} message]} {
            error "sizing: preamp $name spiral: $message"
        }
    }
}

# The preamplifier's devices, each finger its own instance
proc ::sizing::preamp_devices {params} {
    variable preamp_logic
    set preamp [dict get $params preamp]
    set finger [dict create finger_width [dict get $preamp finger_width] length [dict get $preamp length]]
    set text ""
    foreach {name type} {first_n n first_p p driver_n n driver_p p output_switch n} {
        append text [switch_netlist pre_$name [dict merge $finger [list fingers [dict get $preamp $name]]] $type]
    }
    append text [switch_netlist pre_clamp_n [dict get $preamp clamp] n]
    set bias [dict get $preamp bias_p]
    append text [switch_netlist pre_bias_p [dict create fingers 1 \
        finger_width [dict get $bias finger_width] length [dict get $bias length]] p]
    foreach type {n p} {
        append text [switch_netlist pre_logic_$type [dict create fingers 1 \
            finger_width [dict get $preamp_logic $type] length [dict get $preamp_logic length]] $type]
    }
    return $text
}

# One inverter stage: each gate through its own cap_cmim from input, the
# PMOS gate biased from pbias, the NMOS gate from a divider of the stage's
# own output level through its spiral, which holds that level near mid-rail
proc ::sizing::preamp_stage {params side name input output mid servo gn gp {ground vss}} {
    set preamp [dict get $params preamp]
    set feed [dict get $preamp gate_feed_ohm]
    set total [dict get $preamp servo ohm]
    set ratio [dict get $preamp servo ratio]
    set spiral [dict get {first interstage driver output} $name]
    return [list \
        [mim_text ${name}_n_capacitor $input $gn [dict get $side gate]] \
        [mim_text ${name}_p_capacitor $input $gp [dict get $side gate]] \
        [rppd_text R${name}_p $gp pbias $feed vss] \
        [rppd_text R${name}_n $gn $servo $feed vss] \
        "X${name}_n $output $gn vss vss pre_${name}_n" \
        "X${name}_p $output $gp vddh vddh pre_${name}_p" \
        "X$spiral $output $mid vss inductor2 [spiral_text [dict get $preamp $spiral]]" \
        [mim_text ${name}_mid $mid $ground [dict get $side ${name}_mid]] \
        [rppd_text R${name}_servo_top $mid $servo [expr {$total * (1.0 - $ratio)}] vss] \
        [rppd_text R${name}_servo_bottom $servo vss [expr {$total * $ratio}] vss] \
        [mim_text ${name}_servo $servo vss [dict get $side servo]] \
        "X${name}_servo_off $servo en_b vss vss pre_logic_n"]
}

# .subckt preamp RFIN GATE VDDH EN VSS, with the coupling capacitor to GATE
proc ::sizing::preamp_text {params design} {
    set preamp [dict get $params preamp]
    set terms [dict get $design terms]
    set side [dict create]
    foreach {name value} [list input [dict get $preamp input_capacitor_f] \
            gate [dict get $preamp gate_capacitor_f] first_mid [dict get $preamp first_mid_f] \
            driver_mid [dict get $preamp driver_mid_f] servo [dict get $preamp servo_capacitor_f] \
            bias [dict get $preamp bias_capacitor_f] coupling [dict get $params coupling_capacitor_f]] {
        dict set side $name [mim_side_um $terms $value "preamp $name"]
    }
    set lines [list ".subckt preamp rfin gate vddh en vss" \
        "* EN_INJ inverter" \
        "Xen_p en_b en vddh vddh pre_logic_p" \
        "Xen_n en_b en vss vss pre_logic_n" \
        "* PMOS gate bias, held at VDDH with EN_INJ low" \
        "Xbias_p pbias pbias vddh vddh pre_bias_p" \
        [rppd_text Rbias_feed pbias bias_feed [dict get $preamp bias_p feed_ohm] vss] \
        "Xbias_switch bias_feed en vss vss pre_logic_n" \
        "Xbias_off pbias en vddh vddh pre_logic_p" \
        [mim_text bias_capacitor pbias vddh [dict get $side bias]] \
        "* input L-match" \
        [mim_text input_capacitor rfin in [dict get $side input]] \
        "Xinput in vss vss inductor2 [spiral_text [dict get $preamp input]]" \
        "* first inverter, tuned by the interstage spiral"]
    lappend lines {*}[preamp_stage $params $side first in s1 mid1 servo1 gn1 gp1]
    lappend lines "* driver inverter, tuned by the output spiral"
    lappend lines {*}[preamp_stage $params $side driver s1 out mid servo gn gp mid_ground]
    lappend lines \
        "* With EN_INJ low the output spiral's capacitor floats: grounded, the" \
        "* spiral and the coupling capacitor resonate near 2.4 GHz in series and" \
        "* load the gate tank in every free run" \
        "Xoutput_switch mid_ground en vss vss pre_output_switch" \
        "* a weak clamp: its resistance must sit far above the coupling capacitor's" \
        "* reactance, or the series branch loads the tank in every free run" \
        "Xclamp out en_b vss vss pre_clamp_n" \
        [mim_text coupling out gate [dict get $side coupling]] \
        ".ends preamp"
    return [join $lines \n]
}

# The swinging devices as {name drain gate source} of waveform columns: a
# preamp node n of instance prefix is column prefix.n, and vddh and vss
# are the given columns
proc ::sizing::preamp_peak_devices {prefix vddh vss} {
    variable preamp_swinging
    set devices {}
    dict for {name nodes} $preamp_swinging {
        lappend devices [list $name {*}[lmap node $nodes {
            expr {$node eq "vddh" ? $vddh : ($node eq "vss" ? $vss : "$prefix.$node")}
        }]]
    }
    return $devices
}

# The internal nodes that the peak check reads
proc ::sizing::preamp_peak_nodes {} {
    variable preamp_swinging
    set nodes {}
    dict for {name terminals} $preamp_swinging {
        foreach node $terminals {
            if {$node ni {vddh vss} && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    return $nodes
}
