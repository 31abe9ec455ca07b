# ILPA sizing: the gate tank's loss, element by element, from AC runs of the block

namespace eval ::sizing {
    variable budget_corners {tt ss_hot ff_hot}
    variable budget_closure_pct 5.0

    # branches at the gate, each behind its own probe
    variable budget_branches {tank switch trim0 trim1 trim2 coupling}

    # elements made lossless one at a time, then all together
    variable budget_elements {tank trim0 trim1 trim2 switch bias coupling}

    # A choke keeps a DC path that is open at 2.4 GHz, and a plate cut
    # from the gate is tied down so that the operating point still solves
    variable choke_h 1.0
    variable open_ohm 1e9
}

proc ::sizing::gate_block {sizing} {
    return [probe_block [schematic_text $sizing]]
}

# Subcircuits, and the block's body at the top level with a probe between
# the gate and each branch
proc ::sizing::probe_block {text} {
    set lines [split $text \n]
    set first [lsearch -regexp $lines {^\.subckt ilpa }]
    set last [lsearch -exact $lines ".ends ilpa"]
    if {$first < 0 || $last < $first} {
        error "gate study: the block's netlist has no ilpa subcircuit"
    }
    set definitions [join [lrange $lines 0 [expr {$first - 1}]] \n]
    set body [lrange $lines [expr {$first + 1}] [expr {$last - 1}]]

    set probes {
        tank {^Xtank gate } {Xtank gate_tank }
        switch {^Xswitch drain gate } {Xswitch drain gate_switch }
        trim0 {^Xtrim0 gate } {Xtrim0 gate_trim0 }
        trim1 {^Xtrim1 gate } {Xtrim1 gate_trim1 }
        trim2 {^Xtrim2 gate } {Xtrim2 gate_trim2 }
        coupling {^Xpreamp RFIN gate } {Xpreamp RFIN gate_coupling }
        feedback {^Xfeedback drain gate } {Xfeedback drain gate_switch }
    }
    foreach {branch pattern replacement} $probes {
        set found [lsearch -all -regexp $body $pattern]
        if {$branch eq "feedback" && ![llength $found]} {
            continue
        }
        if {[llength $found] != 1} {
            error "gate study: [llength $found] lines of the block match the $branch branch"
        }
        set index [lindex $found 0]
        lset body $index [regsub $pattern [lindex $body $index] $replacement]
        if {$branch ne "feedback"} {
            lappend body "Vprobe_$branch gate gate_$branch dc 0"
        }
    }

    # every other element on the gate would go unaccounted
    foreach line $body {
        if {[string match {\**} $line] || [string match Vprobe_* $line]} {
            continue
        }
        if {[lsearch -exact [lrange [split $line] 1 end] gate] >= 0} {
            error "gate study: the block's line '$line' reaches the gate outside the probed branches"
        }
    }
    return [list $definitions $body]
}

# Replaces the one body line that matches pattern by lines
proc ::sizing::replace_line {body pattern lines} {
    set found [lsearch -all -regexp $body $pattern]
    if {[llength $found] != 1} {
        error "gate study: [llength $found] lines of the block match '$pattern'"
    }
    set index [lindex $found 0]
    return [lreplace $body $index $index {*}$lines]
}

# Moves the matching line's first nodes to others, and adds lines
proc ::sizing::rewire {body pattern replacement args} {
    set index [lsearch -regexp $body $pattern]
    return [replace_line $body $pattern \
        [concat [list [regsub $pattern [lindex $body $index] $replacement]] $args]]
}

# The body with one element made lossless. Branches that are one-ports at
# the gate become an ideal capacitor of their own susceptance, measured in
# the full run, or for the coupling branch an inductor where that is
# inductive; L_t becomes an ideal inductor with the model's end
# capacitances; the switch's input conductance is cancelled by a negative
# one, which senses the gate through a capacitor so that the bias node,
# fed through 2 kohm, keeps its DC level.
proc ::sizing::lossless_body {body element sizing name full} {
    variable choke_h
    variable open_ohm
    set params [dict get $sizing params]
    set values [dict get $sizing values $name]
    set omega [dict get $sizing design omega]
    switch -- $element {
        tank {
            set inductance [expr {[dict get $values passives tank_nh] * 1e-9}]
            set ends [arlic::inductor::end_capacitance_f [dict get $params tank]]
            return [replace_line $body {^Xtank gate_tank bias } [list \
                [format "Ltank_ideal gate_tank bias %.6g" $inductance] \
                [format "Ctank_gate gate_tank VSS %.6g" $ends] \
                [format "Ctank_bias bias VSS %.6g" $ends]]]
        }
        bias {
            set terms [mim_terms [dict get $values passives]]
            set capacitance [mim_f $terms [dict get $sizing tank bias_side_um]]
            set body [replace_line $body {^Xbias_capacitor bias VSS } \
                [list [format "Cbias_capacitor bias VSS %.6g" $capacitance]]]
            set body [rewire $body {^XRbias bias_reference bias } {XRbias bias_reference bias_choke } \
                "Lbias_choke bias_choke bias $choke_h"]
            return [rewire $body {^Xbias_off bias } {Xbias_off bias_off_choke } \
                "Lbias_off_choke bias_off_choke bias $choke_h"]
        }
        switch {
            set input [expr {[dict get $values devices gate_ms] * 1e-3}]
            return [concat $body [list "Cswitch_sense gate switch_sense 1" \
                "Rswitch_sense switch_sense VSS $open_ohm" \
                [format "Gswitch_input gate VSS switch_sense VSS %.6g" [expr {-$input}]]]]
        }
        trim0 - trim1 - trim2 - coupling {
            set susceptance [expr {[dict get $full ${element}_b_ms] * 1e-3}]
            if {$element eq "coupling"} {
                set pattern {^Xpreamp RFIN gate_coupling }
                set cut {Xpreamp RFIN coupling_open }
            } else {
                set pattern "^X$element gate_$element "
                set cut "X$element ${element}_open "
            }

            # the coupling capacitor into the tuned output can look inductive;
            # a 1 F capacitor keeps the gate's DC level off the ideal inductor
            if {$element eq "coupling" && $susceptance < 0} {
                set ideal [list [format "L${element}_ideal gate_$element ${element}_block %.6g" \
                    [expr {-1.0 / ($omega * $susceptance)}]] "C${element}_block ${element}_block VSS 1"]
            } elseif {$susceptance > 0} {
                set ideal [list [format "C${element}_ideal gate_$element VSS %.6g" [expr {$susceptance / $omega}]]]
            } else {
                error "gate study: the $element branch at $name is not capacitive ([format %.4g $susceptance] S)"
            }
            return [rewire $body $pattern $cut "R${element}_open ${element}_open VSS $open_ohm" {*}$ideal]
        }
        default {
            error "gate study: no lossless form of '$element'"
        }
    }
}

proc ::sizing::gate_job {folder sizing name code enable body definitions} {
    variable budget_branches
    variable wire_h
    variable wire_ohm
    set params [dict get $sizing params]
    set corner [dict get $sizing values $name corner]
    set branches {}
    foreach branch $budget_branches {
        lappend branches "let y_$branch = i(Vprobe_$branch) / v(gate)" \
            "let ${branch}_g_ms = real(y_$branch) * 1e3" \
            "let ${branch}_b_ms = imag(y_$branch) * 1e3" \
            "echo \"${branch}_g_ms = \$&${branch}_g_ms\"" \
            "echo \"${branch}_b_ms = \$&${branch}_b_ms\""
    }
    set values [concat [common_values $params $corner] [list \
        @BODY@ [join $body \n] @BRANCHES@ [join $branches \n] \
        @WIRE_H@ $wire_h @WIRE_OHM@ $wire_ohm @LOAD_OHM@ [dict get $params load_ohm] \
        @EN_INJ@ [expr {$enable ? "\{vddh\}" : 0}]]]
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend values @TRIM$bit@ [expr {($code >> $bit) & 1 ? "\{vddh\}" : 0}]
    }
    set names {g_ms b_ms}
    foreach branch $budget_branches {
        lappend names ${branch}_g_ms ${branch}_b_ms
    }
    return [deck_job $folder gate $values [dict create block.spice $definitions] $names]
}

# Cases: the chosen code with the preamplifier on and off, and the code
# with every bit flipped, so that each trim bit is seen on and off
proc ::sizing::budget_cases {sizing} {
    variable budget_corners
    set cases {}
    foreach name $budget_corners {
        if {![dict exists $sizing values $name]} {
            continue
        }
        if {[dict exists $sizing transient $name code]} {
            set code [dict get $sizing transient $name code]
        } else {
            set code [dict get $sizing results $name code]
        }
        lappend cases [list $name $code 1] [list $name $code 0] [list $name [expr {7 - $code}] 0]
    }
    return $cases
}

proc ::sizing::gate_budget {folder sizing} {
    variable budget_elements
    lassign [gate_block $sizing] definitions body
    set cases [budget_cases $sizing]

    # full runs first, for the branches' susceptances
    set jobs {}
    foreach case $cases {
        lassign $case name code enable
        lappend jobs [gate_job $folder/$name/gate$code[expr {$enable ? "on" : "off"}] $sizing \
            $name $code $enable $body $definitions]
    }
    set fulls [spice::simulate_many $jobs]

    set jobs {}
    foreach case $cases full $fulls {
        lassign $case name code enable
        set tag $code[expr {$enable ? "on" : "off"}]
        set every $body
        foreach element $budget_elements {
            lappend jobs [gate_job $folder/$name/lossless_${element}_$tag $sizing $name $code $enable \
                [lossless_body $body $element $sizing $name $full] $definitions]
            set every [lossless_body $every $element $sizing $name $full]
        }
        lappend jobs [gate_job $folder/$name/lossless_all_$tag $sizing $name $code $enable $every $definitions]
    }
    set runs [spice::simulate_many $jobs]

    set budgets {}
    set index 0
    foreach case $cases full $fulls {
        lassign $case name code enable
        set lossless [dict create]
        foreach element [concat $budget_elements all] {
            dict set lossless $element [lindex $runs $index]
            incr index
        }
        lappend budgets [budget_case $sizing $name $code $enable $full $lossless]
    }
    return $budgets
}

# G1 of the switch alone: its branch less its input conductance with the
# drain at AC ground
proc ::sizing::budget_case {sizing name code enable full lossless} {
    set omega [dict get $sizing design omega]
    set values [dict get $sizing values $name]
    set feedback [expr {[dict get $full switch_g_ms] - [dict get $values devices gate_ms]}]
    set conductances [dict create]
    set detune 0.0
    dict for {element figures} $lossless {
        dict set conductances $element [dict get $figures g_ms]
        set detune [expr {max($detune, abs([dict get $figures b_ms] - [dict get $full b_ms]))}]
    }
    set budget [loss_budget [dict get $full g_ms] $conductances $feedback]
    set tank_f [expr {([dict get $full b_ms] - [dict get $full tank_b_ms]) * 1e-3 / $omega}]
    return [dict merge $budget [dict create name $name code $code enable $enable \
        full $full tank_f $tank_f detune_ms $detune \
        stage_g1_ms [expr {[dict get $values stage g1_ms] - [dict get $values devices gate_ms]}]]]
}

# Shares (mS) of the whole tank conductance, each the fall in the gate's
# conductance with one element lossless; the rest is what is left with
# every element lossless, less G1. closure_pct is how far the shares and
# the rest miss the whole.
proc ::sizing::loss_budget {full_ms lossless g1_ms} {
    foreach value [concat $full_ms $g1_ms [dict values $lossless]] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "loss budget: '$value' is not a number"
        }
    }
    if {![dict exists $lossless all]} {
        error "loss budget: no run with every element lossless"
    }
    set whole [expr {$full_ms - $g1_ms}]
    if {!($whole > 0)} {
        error [format "loss budget: the tank conductance %.4g mS is not positive" $whole]
    }
    set shares [dict create]
    set named 0.0
    dict for {element conductance} $lossless {
        if {$element eq "all"} {
            continue
        }
        set share [expr {$full_ms - $conductance}]
        dict set shares $element $share
        set named [expr {$named + $share}]
    }
    if {![dict size $shares]} {
        error "loss budget: no element made lossless"
    }
    set rest [expr {[dict get $lossless all] - $g1_ms}]
    return [dict create whole_ms $whole g1_ms $g1_ms shares $shares named_ms $named rest_ms $rest \
        closure_pct [expr {100.0 * ($named + $rest - $whole) / $whole}] \
        margin [expr {-$g1_ms / $whole}]]
}

proc ::sizing::budget_problems {budgets} {
    variable budget_closure_pct
    set problems {}
    foreach budget $budgets {
        if {abs([dict get $budget closure_pct]) > $budget_closure_pct} {
            lappend problems [format "gate tank loss budget at %s code %d, preamplifier %s: the shares and the rest miss the whole %.3f mS by %+.1f %%, past %.0f %%" \
                [dict get $budget name] [dict get $budget code] [expr {[dict get $budget enable] ? "on" : "off"}] \
                [dict get $budget whole_ms] [dict get $budget closure_pct] $budget_closure_pct]
        }
    }
    return $problems
}
