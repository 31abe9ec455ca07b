# ILPA sizing: the preamplifier, as devices

namespace eval ::sizing {
    variable preamp_keys {
        finger_width length gain_n gain_p driver_n driver_p clamp source_p
        reference input_capacitor_f bias_capacitor_f rail_capacitor_f input interstage
    }
    variable preamp_reference_keys {width length ratio resistor_ohm start_ohm}

    # the EN_INJ inverter, one finger each
    variable preamp_logic {n 2.0 p 4.0 length 0.45}
}

proc ::sizing::check_preamp {preamp} {
    variable preamp_keys
    variable preamp_reference_keys
    exact_keys preamp $preamp $preamp_keys
    exact_keys "preamp reference" [dict get $preamp reference] $preamp_reference_keys
    check_device "preamp clamp" [dict get $preamp clamp]
    foreach name {gain_n gain_p driver_n driver_p source_p} {
        check_device "preamp $name" [dict create fingers [dict get $preamp $name] \
            finger_width [dict get $preamp finger_width] length [dict get $preamp length]]
    }
    foreach name {input_capacitor_f bias_capacitor_f rail_capacitor_f} {
        positive "preamp $name" [dict get $preamp $name]
    }
    set reference [dict get $preamp reference]
    check_device "preamp reference" [dict create fingers [dict get $reference ratio] \
        finger_width [dict get $reference width] length [dict get $reference length]]
    foreach name {resistor_ohm start_ohm} {
        positive "preamp reference $name" [dict get $reference $name]
    }
    foreach name {input interstage} {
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
    foreach {name type key} {pre_gain_n n gain_n pre_gain_p p gain_p pre_driver_n n driver_n
            pre_driver_p p driver_p pre_source_p p source_p} {
        append text [switch_netlist $name [dict merge $finger [list fingers [dict get $preamp $key]]] $type]
    }
    append text [switch_netlist pre_clamp_n [dict get $preamp clamp] n]
    append text [switch_netlist pre_mirror_p [dict merge $finger {fingers 1}] p]
    set reference [dict get $params preamp reference]
    set pair [dict create finger_width [dict get $reference width] length [dict get $reference length]]
    append text [switch_netlist pre_ref_n [dict merge $pair {fingers 1}] n]
    append text [switch_netlist pre_ref_nk [dict merge $pair [list fingers [dict get $reference ratio]]] n]
    foreach type {n p} {
        append text [switch_netlist pre_logic_$type [dict create fingers 1 \
            finger_width [dict get $preamp_logic $type] length [dict get $preamp_logic length]] $type]
    }
    return $text
}

# .subckt preamp RFIN GATE VDDH EN VSS, with the coupling capacitor to GATE
proc ::sizing::preamp_text {params design} {
    set preamp [dict get $params preamp]
    set reference [dict get $preamp reference]
    set terms [dict get $design terms]
    set side [dict create]
    foreach {name value} [list input [dict get $preamp input_capacitor_f] \
            bias [dict get $preamp bias_capacitor_f] rail [dict get $preamp rail_capacitor_f] \
            coupling [dict get $params coupling_capacitor_f]] {
        dict set side $name [mim_side_um $terms $value "preamp $name"]
    }
    set lines [list ".subckt preamp rfin gate vddh en vss" \
        "* EN_INJ inverter" \
        "Xen_p en_b en vddh vddh pre_logic_p" \
        "Xen_n en_b en vss vss pre_logic_n" \
        "* beta-multiplier reference, off with EN_INJ low" \
        "Xref_p nb pb vddh vddh pre_mirror_p" \
        "Xref_pd pb pb vddh vddh pre_mirror_p" \
        "Xref_n nb nb vss vss pre_ref_n" \
        "Xref_nk pb nb ns vss pre_ref_nk" \
        [rppd_text Rref ns vss [dict get $reference resistor_ohm] vss] \
        "Xoff_p pb en vddh vddh pre_logic_p" \
        "Xoff_n nb en_b vss vss pre_logic_n" \
        "* start-up: EN_INJ raises x through the rppd, x draws on pb until nb rises" \
        [rppd_text Rstart en x [dict get $reference start_ohm] vss] \
        "Xstart_sense x nb vss vss pre_logic_n" \
        "Xstart_kick pb x vss vss pre_logic_n" \
        "* the rail, fed by the mirror and held by its capacitor" \
        "Xsource vp pb vddh vddh pre_source_p" \
        [mim_text rail_capacitor vp vss [dict get $side rail]] \
        "* input L-match into the gain inverter" \
        [mim_text input_capacitor rfin in [dict get $side input]] \
        "Xinput in vb vss inductor2 [spiral_text [dict get $preamp input]]" \
        [mim_text bias_capacitor vb vss [dict get $side bias]] \
        "Xgain_p stage in vp vp pre_gain_p" \
        "Xgain_n stage in vss vss pre_gain_n" \
        "* the interstage spiral tunes the driver's gate" \
        "Xinterstage stage vb vss inductor2 [spiral_text [dict get $preamp interstage]]" \
        "Xdriver_p out stage vp vp pre_driver_p" \
        "Xdriver_n out stage vss vss pre_driver_n" \
        "* a weak clamp: its resistance must sit far above the coupling capacitor's" \
        "* reactance, or the series branch loads the tank in every free run" \
        "Xclamp out en_b vss vss pre_clamp_n" \
        [mim_text coupling out gate [dict get $side coupling]] \
        ".ends preamp"]
    return [join $lines \n]
}
