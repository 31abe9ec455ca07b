# Sizing of the injection-locked Class-E stage, with its own ngspice runs
#
#   tclsh blocks/ilpa/sizing.tcl ?--params FILE? ?--runs FOLDER? ?--corners tt,ss_hot,...?

namespace eval ::sizing {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $here .. ..]]
    variable params_path blocks/ilpa/ilpa.params
    variable limits_path signoff/ilpa.limits.toml
    variable switch_path prims/switch_ilpa.params
    variable switch_cell switch_ilpa
    variable reference_path blocks/ilpa/bias_reference.spice
    variable runs build/sizing

    # the replica density that the bias reference gives at tt may lie this
    # far from bias_ua_per_um
    variable reference_tolerance 0.05

    # constant-current threshold, 100 nA x W / L
    variable threshold_na_square 100.0

    # rppd strips of the bias and hold resistors
    variable rppd_width_um 0.5

    variable figures {
        bias {bias_v replica_ua reference_ua standby_na}
        devices {bias_v reference_ua threshold_v quiescent_ma on_ohm trim_finger_ohm gate_ms gate_pf gm_ms cgd_pf}
        drain {extracted_pf schematic_pf trim_finger_off_pf}
        passives {feed_dc_ohm series_dc_ohm tank_dc_ohm trap_dc_ohm mim_10_pf mim_30_pf
            feed_nh feed_ohm series_nh series_ohm tank_nh tank_ohm trap_nh trap_ohm}
        stage {g1_ms input_pf points}
        transient {quiescent_ma quiescent_vddh_ma}
        preamp {quiescent_ma standby_na}
        reference {}
    }
}

source [file join $::sizing::root scripts spice.tcl]
lappend auto_path [file join $::sizing::root lib]
package require arlic
namespace eval ::sizing {
    variable parts {classe params network figures waveform peaks preamp preamp_bench transient reference report codes cell gate_budget eq3 feedback
        study_report start digest}
}
foreach part $::sizing::parts {
    source [file join $::sizing::here $part.tcl]
}

# Decks

proc ::sizing::header {corner} {
    set lines [list [format ".lib cornerMOShv.lib mos_%s" [dict get $corner process]]]
    foreach {key library} {cap cornerCAP.lib res cornerRES.lib} {
        set choice typ
        if {[dict exists $corner $key]} {
            set choice [dict get $corner $key]
        }
        lappend lines [format ".lib %s %s_%s" $library $key $choice]
    }
    lappend lines [format ".temp %s" [dict get $corner temp]]
    lappend lines [format ".param vdd = %s" [dict get $corner vdd]]
    dict for {key value} [dict get $corner params] {
        lappend lines [format ".param %s = %s" $key $value]
    }
    lappend lines ".include inductor.lib"
    return [join $lines \n]
}

proc ::sizing::deck_text {name values} {
    variable here
    set text [spice::read_text [file join $here sizing $name.sp]]
    set text [string map $values $text]
    if {[regexp {@[A-Z_0-9]+@} $text left]} {
        error "sizing: $name.sp still holds $left"
    }
    return $text
}

# A run folder with the deck and its generated netlists, as a job for
# spice::simulate_many
proc ::sizing::deck_job {folder name values netlists {names {}}} {
    variable figures
    spice::prepare $folder $name.sp [deck_text $name $values] \
        [list inductor.lib models/inductor.lib]
    dict for {file text} $netlists {
        spice::write_text [file join [spice::path $folder] $file] $text
    }
    if {![llength $names]} {
        set names [dict get $figures $name]
    }
    return [list $folder $name.sp $names]
}

proc ::sizing::run_deck {folder name values netlists} {
    return [lindex [spice::simulate_many [list [deck_job $folder $name $values $netlists]]] 0]
}

proc ::sizing::spiral_text {params} {
    set line [arlic::inductor::instance $params [arlic::inductor::capacitance_text $params]]
    return [lrange [split $line] 5 end]
}

proc ::sizing::switch_netlist {name data type} {
    return [arlic::netlist switch $name [dict merge {strap_current_ma 0.1} $data [list type $type]]]
}

# The trim finger, the bias replica and the trim bits, named with prefix.
# Trim bit b is lsb_fingers x 2^b fingers, each its own instance.
proc ::sizing::trim_devices {params prefix} {
    set trim [dict create fingers 1 finger_width [dict get $params trim finger_width] \
        length [dict get $params trim length]]
    set replica [dict create fingers 1 finger_width [dict get $params bias replica_width] \
        length [dict get $params switch length]]
    set text "[switch_netlist ${prefix}trimfinger $trim n][switch_netlist ${prefix}replica $replica n]"
    for {set bit 0} {$bit < 3} {incr bit} {
        append text ".subckt ${prefix}trim$bit D G S B\n"
        for {set finger 0} {$finger < ([dict get $params trim lsb_fingers] << $bit)} {incr finger} {
            append text "X$finger D G S B ${prefix}trimfinger\n"
        }
        append text ".ends ${prefix}trim$bit\n"
    }
    return $text
}

# The switch bias reference, a subcircuit of our own drawn in SPICE
proc ::sizing::reference_text {} {
    variable root
    variable reference_path
    return [spice::read_text [file join $root $reference_path]]
}

proc ::sizing::device_netlists {params} {
    set switch [dict get $params switch]
    set finger [dict replace $switch fingers 1]
    set text "[switch_netlist switch $switch n][switch_netlist finger $finger n]"
    append text [trim_devices $params ""] [preamp_devices $params] [reference_text]
    return $text
}

# Length (um) of a straight rppd strip of the given resistance, as the
# kit's model counts heads and body
proc ::sizing::rppd_length_um {resistance} {
    variable rppd_width_um
    set zero [arlic::rppd::resistance_ohm [dict create segments 1 width $rppd_width_um length 0.0]]
    set one [arlic::rppd::resistance_ohm [dict create segments 1 width $rppd_width_um length 1.0]]
    set length [expr {($resistance - $zero) / ($one - $zero)}]
    if {!($length > 0.5)} {
        error [format "sizing: an rppd of %.1f ohm is shorter than 0.5 um" $resistance]
    }
    return $length
}

proc ::sizing::rppd_text {name plus minus resistance {body 0}} {
    variable rppd_width_um
    return [format "X%s %s %s %s rppd w=%su l=%.3fu b=0" $name $plus $minus $body $rppd_width_um \
        [rppd_length_um $resistance]]
}

proc ::sizing::mim_text {name plus minus side} {
    return [format "X%s %s %s cap_cmim w=%.4fu l=%.4fu" $name $plus $minus $side $side]
}

# Supplies through their bond wires, the bias mirror and the load network
proc ::sizing::network_text {params design} {
    set sides [dict get $design sides]
    set lines [list "* supplies through their bond wires"]
    foreach {name node} {pa vddpa h vddh} supply {vdd vddh} {
        lappend lines "V$name ${name}_supply 0 dc \{$supply\}" \
            "L${name}_wire ${name}_supply ${name}_wire $::sizing::wire_h" \
            "R${name}_wire ${name}_wire $node $::sizing::wire_ohm"
    }
    lappend lines [mim_text decoupling vddpa 0 [dict get $sides decoupling]] \
        [mim_text decoupling_high vddh 0 [dict get $sides vddh_decoupling]] ""
    lappend lines "* bias reference and replica" \
        "Xbias_reference vddh 0 bias_reference 0 ilpa_bias_ref" \
        "Xreplica bias_reference bias_reference 0 0 replica" \
        [rppd_text Rbias bias_reference bias [dict get $params bias feed_ohm]] ""
    lappend lines "* load network" \
        "Vfeed vddpa feed_top dc 0" \
        "Xfeed feed_top drain 0 inductor2 [spiral_text [dict get $params feed]]" \
        [mim_text shunt drain 0 [dict get $sides shunt]] \
        [mim_text block drain filter [dict get $sides block]] \
        "Xseries filter out 0 inductor2 [spiral_text [dict get $params series]]" \
        [mim_text load_shunt out 0 [dict get $sides load_shunt]] \
        "Rload out 0 [dict get $params load_ohm]"
    if {[dict get $params filter] eq "trap"} {
        lappend lines "Xtrap out trap 0 inductor2 [spiral_text [dict get $params trap]]" \
            [mim_text trap_capacitor trap 0 [dict get $sides trap]]
    }
    if {[dict get $sides feedback] > 0} {
        lappend lines "* drain-to-gate capacitor beside Cgd" [mim_text feedback drain gate [dict get $sides feedback]]
    }
    return [join $lines \n]
}

proc ::sizing::common_values {params corner} {
    return [list @HEADER@ [header $corner] @FREQUENCY@ [format %.6g [dict get $params frequency_hz]]]
}

# Steps

# The bias reference at tt: its replica's voltage and current, held to the
# density that the parameters ask for
proc ::sizing::bias_reference {folder params tt} {
    variable reference_tolerance
    set figures [run_deck $folder bias [common_values $params $tt] [dict create devices.spice [device_netlists $params]]]
    need $figures {bias_v replica_ua reference_ua standby_na} "bias reference at tt"
    set density [expr {[dict get $figures replica_ua] / [dict get $params bias replica_width]}]
    set wanted [dict get $params bias_ua_per_um]
    if {!(abs($density / $wanted - 1.0) <= $reference_tolerance)} {
        error [format "sizing: the bias reference gives %.2f uA per um of replica at tt, not the %.1f of bias_ua_per_um" \
            $density $wanted]
    }
    return [dict create bias_v [dict get $figures bias_v] replica_a [expr {[dict get $figures replica_ua] * 1e-6}] \
        reference_a [expr {[dict get $figures reference_ua] * 1e-6}] standby_na [dict get $figures standby_na]]
}

proc ::sizing::devices_job {folder params corner} {
    variable threshold_na_square
    set switch [dict get $params switch]
    set threshold [expr {$threshold_na_square * 1e-9 * [dict get $switch finger_width] / [dict get $switch length]}]
    set drive [expr {2.0 / [pi] * [dict get $params gate_swing_v]}]
    set values [concat [common_values $params $corner] [list \
        @THRESHOLD_FINGER_A@ [format %.6g $threshold] @ON_DRIVE_V@ [format %.6g $drive]]]
    return [deck_job $folder devices $values [dict create devices.spice [device_netlists $params]]]
}

proc ::sizing::drain_job {folder params corner extracted} {
    set values [concat [common_values $params $corner] [list \
        @TRIM_OFF_V@ [format %.6g [dict get $params trim off_v]]]]
    return [deck_job $folder drain $values [dict create \
        extracted.spice [spice::read_text $extracted] devices.spice [device_netlists $params]]]
}

proc ::sizing::passives_job {folder params corner} {
    set values [common_values $params $corner]
    foreach name {feed series tank trap} {
        set spiral [dict get $params $name]
        lappend values @[string toupper $name]@ [spiral_text $spiral] \
            @[string toupper $name]_CS@ [format %.6g [arlic::inductor::end_capacitance_f $spiral]]
    }
    return [deck_job $folder passives $values {}]
}

proc ::sizing::stage_job {folder params corner design} {
    set values [concat [common_values $params $corner] [sweep_values] [list \
        @NETWORK@ [network_text $params $design]]]
    return [deck_job $folder stage $values [dict create devices.spice [device_netlists $params]]]
}

# Whole flow

proc ::sizing::run {args} {
    variable params_path
    variable limits_path
    variable switch_path
    variable switch_cell
    variable runs
    set options [dict merge [dict create -params $params_path -limits $limits_path -runs $runs \
        -corners {} -extracted "" -transient 1] $args]
    set params [read_params [dict get $options -params]]
    check_drawn_switch $params $switch_path
    lassign [read_limits [dict get $options -limits]] corners specs
    set wanted [dict get $options -corners]
    if {[llength $wanted]} {
        set corners [lmap corner $corners {
            if {[dict get $corner name] ni [concat tt $wanted]} {
                continue
            }
            set corner
        }]
    }
    set names [lmap corner $corners {dict get $corner name}]
    if {"tt" ni $names} {
        error "sizing: the specification has no tt corner"
    }
    set extracted [dict get $options -extracted]
    if {$extracted eq ""} {
        set extracted [spice::extracted $switch_cell]
    }
    set folder [dict get $options -runs]
    set values [dict create]
    foreach corner $corners {
        dict set values [dict get $corner name] corner $corner
    }

    # device values at every corner
    set bias [bias_reference $folder/tt/bias $params [dict get $values tt corner]]
    set jobs {}
    foreach name $names {
        set corner [dict get $values $name corner]
        lappend jobs [devices_job $folder/$name/devices $params $corner] \
            [drain_job $folder/$name/drain $params $corner $extracted] \
            [passives_job $folder/$name/passives $params $corner]
    }
    foreach name $names {devices drain passives} [spice::simulate_many $jobs] {
        dict set values $name devices $devices
        dict set values $name drain $drain
        dict set values $name passives $passives
    }

    # load network at tt, then the stage's G1 and the network beyond C1 over
    # frequency at every corner, for eq. (2) and (3)
    set design [design $params [dict get $values tt]]
    set jobs {}
    foreach name $names {
        set corner [dict get $values $name corner]
        lappend jobs [stage_job $folder/$name/stage $params $corner $design] \
            [beyond_job $folder/$name/beyond $params $corner $design]
    }
    foreach name $names {stage beyond} [spice::simulate_many $jobs] {
        dict set values $name stage $stage
        set points [expr {int([dict get $stage points])}]
        set g1 [read_sweep $folder/$name/stage g1.txt g1_real $points]
        set network [read_sweep $folder/$name/beyond beyond.txt {z_real z_imag} $points]
        dict set values $name eq3 [corner_eq3 $params $design [dict get $values $name] $network $g1]
    }

    set tank [gate_tank $params $design [dict get $values tt]]
    set results [dict create]
    foreach name $names {
        dict set results $name [corner_figures $params $design $tank $name [dict get $values $name]]
    }
    set sizing [dict create params $params design $design tank $tank bias $bias values $values \
        results $results specs $specs]
    if {[dict get $options -transient]} {
        dict set sizing reference [reference_start $folder $sizing]
        dict set sizing bench [preamp_bench $folder $sizing]
        dict set sizing transient [transient_check $folder $sizing]
        dict set sizing budget [gate_budget $folder $sizing]
        dict set sizing feedback [feedback_study $folder $sizing]
    }
    return $sizing
}

proc ::sizing::main {argv} {
    set options {}
    foreach {flag value} $argv {
        switch -- $flag {
            --params { dict set options -params $value }
            --runs { dict set options -runs $value }
            --corners { dict set options -corners [split $value ,] }
            default { error "sizing: unknown option '$flag'" }
        }
    }
    set sizing [run {*}$options]
    set text [report $sizing]
    foreach problem [set problems [judge $sizing]] {
        append text "\nMISS $problem"
    }
    puts $text

    # Only the committed design's run is recorded, because make test holds
    # these files to the digest of the committed inputs
    if {[dict exists $options -params] || [dict exists $options -corners]} {
        set folder [expr {[dict exists $options -runs] ? [dict get $options -runs] : $::sizing::runs}]
        spice::write_text [file join [spice::path $folder] report.txt] "$text\n"
        return [expr {[llength $problems] == 0}]
    }
    set digest [digest]
    spice::write_text [spice::path $::sizing::report_path] [join [list \
        "# ILPA sizing report, written by make sizing (blocks/ilpa/sizing.tcl); never edit this file" \
        $text [digest_line # $digest]] \n]\n
    spice::write_text [spice::path $::sizing::start_path] \
        "[start_text $sizing][digest_line * $digest]\n"
    spice::write_text [spice::path $::sizing::tank_path] \
        "[tank_text $sizing][digest_line # $digest]\n"
    return [expr {[llength $problems] == 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::sizing::main $argv} passed]} {
        puts stderr $passed
        exit 2
    }
    exit [expr {$passed ? 0 : 1}]
}
