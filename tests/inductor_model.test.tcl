# Inductor model: L formulas, resistance at the corners, end capacitance and the model's impedance

source [file join $root scripts spice.tcl]

set inductor_model_max {turns 6 width 8.0 spacing 2.0 inner_diameter 250.0 shield 1}
set inductor_model_feed {turns 5 width 8.0 spacing 2.0 inner_diameter 155.0 shield 1}
set inductor_model_runs build/tests/inductor_model

# the hand figures below are for the signed-off cell
ok inductor_model_max_params {
    set path [file join $root prims inductor_max.params]
    assert {[file isfile $path]} "no prims/inductor_max.params"
    lassign [arlic::read_params_file $path] primitive params
    assert {$primitive eq "inductor"} "primitive $primitive"
    assert {[lsort [dict keys $params]] eq [lsort [dict keys $inductor_model_max]]} "keys of $params"
    dict for {key value} $inductor_model_max {
        assert {[dict get $params $key] == $value} "$key = [dict get $params $key], not $value"
    }
}

# Holds a figure to a hand figure within 0.1 % unless told, which still
# catches d taken across corners (8.2 %) in place of across flats
proc inductor_model_compare {what value hand {tolerance 0.001}} {
    set error [expr {$value / $hand - 1}]
    if {!(abs($error) <= $tolerance)} {
        error [format "%s = %.6g is %+.2f %% from the hand figure %.6g" \
            $what $value [expr {100 * $error}] $hand]
    }
}

# Hand figure: d_in 250, d_out 366, mean 308 um, fill 116 / 616 = 0.18831, 2.25 x 4pi 1e-7 x 36 x 308e-6 / (1 + 3.55 x 0.18831) = 18.790 nH
set inductor_model_wheeler_nh 18.790

# Hand figure: 4pi 1e-7 x 36 x 308e-6 x 1.07 / 2 x (ln(2.29 / 0.18831) + 0.19 x 0.18831^2) = 18.673 nH
set inductor_model_sheet_nh 18.673

ok inductor_model_wheeler {
    inductor_model_compare L [expr {[arlic::inductor::inductance_h $inductor_model_max] * 1e9}] \
        $inductor_model_wheeler_nh
}

ok inductor_model_current_sheet {
    inductor_model_compare L [expr {[arlic::inductor::inductance_sheet_h $inductor_model_max] * 1e9}] \
        $inductor_model_sheet_nh
}

ok inductor_model_formulas_agree {
    set wheeler [arlic::inductor::inductance_h $inductor_model_max]
    set sheet [arlic::inductor::inductance_sheet_h $inductor_model_max]
    puts [format "  inductor_max L %.3f nH (modified Wheeler), %.3f nH (current sheet)" \
        [expr {$wheeler * 1e9}] [expr {$sheet * 1e9}]]
    assert {abs($sheet / $wheeler - 1) < 0.10} "formulas differ by more than 10 %"
}

# the comparison catches a factor of 2, swapped diameters and d across corners
set inductor_model_mu [expr {4e-7 * acos(-1) * 36 * 308e-6}]
foreach {case value pattern} [list \
    double [expr {2 * $inductor_model_wheeler_nh}] "L = * is +100.00 % from*" \
    swapped [expr {2.25 * $inductor_model_mu / (1 - 3.55 * 116.0 / 616.0) * 1e9}] "L = 94.57* is +403.* % from*" \
    corners [expr {$inductor_model_wheeler_nh / cos(acos(-1) / 8)}] "L = * is +8.24 % from*"] {
    fails inductor_model_catches_$case $pattern \
        [list inductor_model_compare L $value $inductor_model_wheeler_nh]
}

# Hand figure: 16 tan(22.5) x (129 + 139 + 149 + 159 + 169 + 179) um = 6123.73 um, 0.011 ohm x 6123.73 / 8 = 8.4201 ohm
ok inductor_model_dc_resistance {
    inductor_model_compare length [arlic::inductor::wire_length_um $inductor_model_max] 6123.73
    set value [arlic::inductor::dc_ohm $inductor_model_max]
    puts [format "  inductor_max spiral DC %.4f ohm at 27 C" $value]
    inductor_model_compare R $value 8.4201
}

# Hand figure: (6123.73 x 8 um2 x 3.716 + 8 tan(22.5) x (250 + 366) um x 32.318) aF / 2 = (182.05 + 65.97) / 2 = 124.01 fF
# Hand figure, shield 0: (48989.9 um2 x 3.233 + 2041.2 um x 31.175) aF / 2 = (158.38 + 63.64) / 2 = 111.01 fF
ok inductor_model_end_capacitance {
    set value [expr {[arlic::inductor::end_capacitance_f $inductor_model_max] * 1e15}]
    puts [format "  inductor_max end capacitance %.2f fF each" $value]
    inductor_model_compare C $value 124.01
    set value [expr {[arlic::inductor::end_capacitance_f [dict replace $inductor_model_max shield 0]] * 1e15}]
    inductor_model_compare C $value 111.01
}

# The stated Q, from its one place in the library
proc inductor_model_stated_q {root} {
    return [arlic::inductor::model_param arlic_inductor_q]
}

# no higher than 20, nor than the feed's metal at -40 C and the low end of RSTM2
ok inductor_model_stated_q_bound {
    set stated [inductor_model_stated_q $root]
    set metal [arlic::inductor::metal_q $inductor_model_feed 2.4e9 -1 -40.0]
    puts [format "  stated Q %.2f, metal-limited Q of the feed at -40 C and rmetal -1 %.2f" \
        $stated $metal]
    assert {$stated <= 20.0} "stated Q $stated is above 20"
    assert {$stated <= $metal} "stated Q $stated is above the feed's metal Q $metal"
}

# The underpass and lead's share is computed from the drawn geometry, so
# the lead that the model assumes must be the generator's
ok inductor_model_lead {
    set model [expr {[arlic::inductor::model_param arlic_inductor_lead] * 1e6}]
    set drawn [arlic::inductor::lead_um]
    assert {abs($model - $drawn) < 1e-9} "the model's lead is $model um, the generator draws $drawn um"
}

# Hand figure, the ilpa feed at -40 C and rmetal -1: RSTM1 = 15 x (1 - 3700e-6 x 67) = 11.2815 mohm/sq, delta 1.5432 um,
# t_eff = 1.5432 x (1 - exp(-2 / 1.5432)) = 1.1209 um, RF sheet 20.129 mohm/sq. Underpass 3 x 17 + 7.5 + 15 = 73.5 um, 4.9 squares,
# 0.098632 ohm, and lead 7.5 + 15 = 22.5 um of TopMetal2 at 14.083 mohm/sq, 0.021125 ohm, together 0.11976 ohm. Turns
# 16 tan(22.5) x (3 x 125 / 2 + 17 x 3) = 1580.64 um, 105.376 squares, 1.48401 ohm. Allowance 1 + 0.11976 / 1.48401 + 0.05 + 0.05 = 1.18070.
# L 1.93219 nH, X 29.1367 ohm, metal Q 19.634, supported Q 19.634 / 1.18070 = 16.629.
set inductor_model_ilpa_feed {turns 3 width 15.0 spacing 2.0 inner_diameter 110.0 shield 1}
set inductor_model_leads_ohm 0.11976
set inductor_model_allowance 1.18070
set inductor_model_supported_q 16.629

ok inductor_model_allowance_hand {
    set leads [arlic::inductor::leads_ohm $inductor_model_ilpa_feed]
    set allowance [arlic::inductor::allowance $inductor_model_ilpa_feed]
    set supported [arlic::inductor::supported_q $inductor_model_ilpa_feed]
    puts [format "  ilpa feed at -40 C, rmetal -1: underpass and lead %.5f ohm, allowance %.5f, supported Q %.3f" \
        $leads $allowance $supported]
    inductor_model_compare R $leads $inductor_model_leads_ohm 0.005
    inductor_model_compare allowance $allowance $inductor_model_allowance 0.005
    inductor_model_compare Q $supported $inductor_model_supported_q 0.005
    inductor_model_compare Q [arlic::inductor::model_q $inductor_model_ilpa_feed -1 -40.0] $inductor_model_supported_q 0.005
}

# the comparison catches a factor of 2 on the share and the underpass left out
foreach {case value pattern} [list \
    double [expr {1 + 2 * 0.11976 / 1.48401 + 0.10}] "allowance = 1.26* is +6.8* % from*" \
    no_underpass [expr {1 + 0.021125 / 1.48401 + 0.10}] "allowance = 1.114* is -5.6* % from*"] {
    fails inductor_model_catches_allowance_$case $pattern \
        [list inductor_model_compare allowance $value $inductor_model_allowance 0.005]
}

# the allowance can't be had from a spiral without its spacing, from a
# garbled width, or from a library without one of its terms
fails inductor_model_allowance_missing_spacing "key \"spacing\" not known in dictionary" {
    arlic::inductor::allowance [dict remove $inductor_model_ilpa_feed spacing]
}
fails inductor_model_allowance_garbled_width "*expected floating-point number*" {
    arlic::inductor::allowance [dict replace $inductor_model_ilpa_feed width 15.0x]
}
fails inductor_model_allowance_no_crowding "inductor: 0 lines set arlic_inductor_crowding in *" {
    set path [file join $root $inductor_model_runs no_crowding.lib]
    file mkdir [file dirname $path]
    set text [spice::read_text [file join $root models inductor.lib]]
    spice::write_text $path [regsub -line {^\.param arlic_inductor_crowding .*$} $text ""]
    set saved $arlic::inductor::model_path
    set arlic::inductor::model_path $path
    try {
        arlic::inductor::allowance $inductor_model_ilpa_feed
    } finally {
        set arlic::inductor::model_path $saved
    }
}

# The spirals in a block's parameter file, as name and params: every
# top-level value that holds turns or inner_diameter must be a whole
# inductor dict, and so must every such value one level down (a group such
# as the preamplifier, named group_key); the file must hold at least one
proc inductor_model_is_spiral {value} {
    if {[catch {llength $value}] || [llength $value] % 2} {
        return 0
    }
    return [expr {[lsearch -exact $value turns] >= 0 || [lsearch -exact $value inner_diameter] >= 0}]
}
proc inductor_model_spirals {path} {
    if {![file isfile $path]} {
        error "no parameter file $path"
    }
    set data [spice::read_dict_text $path]
    if {[catch {dict size $data}]} {
        error "$path: not a Tcl dict"
    }
    set found {}
    dict for {key value} $data {
        if {[inductor_model_is_spiral $value]} {
            lappend found $key $value
        } elseif {![catch {dict size $value}] && [llength $value] > 2} {
            dict for {inner entry} $value {
                if {[inductor_model_is_spiral $entry]} {
                    lappend found ${key}_$inner $entry
                }
            }
        }
    }
    set spirals [dict create]
    foreach {key value} $found {
        if {[catch {arlic::check inductor $value} message]} {
            error "$path: $key: $message"
        }
        dict set spirals $key $value
    }
    if {[dict size $spirals] == 0} {
        error "$path: no spirals"
    }
    return $spirals
}

# A spiral's model Q at -40 C and rmetal -1 against the Q that its metal
# supports, with room for the six digits of an ngspice log, and the stated
# Q against 20
proc inductor_model_supported {name model supported stated {rounding 0.0}} {
    foreach {what value} [list "model Q" $model "supported Q" $supported "stated Q" $stated] {
        if {![string is double -strict $value]} {
            error "$name: $what '$value' is not a number"
        }
    }
    if {!($stated <= 20.0)} {
        error "stated Q $stated is above 20"
    }
    if {!($model <= $supported * (1 + $rounding))} {
        error [format "%s: model Q %.6g at -40 C and rmetal -1 is above the %.6g that its metal supports" \
            $name $model $supported]
    }
}

ok inductor_model_supported_at_limit { inductor_model_supported feed 16.629 16.629 20.0 }
fails inductor_model_supported_past_model "feed: model Q 16.631 * is above the 16.629 that its metal supports" {
    inductor_model_supported feed 16.631 16.629 17.0
}
fails inductor_model_supported_past_stated "stated Q 20.01 is above 20" {
    inductor_model_supported feed 16.0 16.629 20.01
}
fails inductor_model_supported_garbled "feed: model Q '16.6q' is not a number" {
    inductor_model_supported feed 16.6q 16.629 17.0
}

# a missing file, one that is no dict, one without spirals, a garbled
# spiral, one without its spacing and a garbled spiral inside a group
set inductor_model_params_cases [list \
    missing {} "no parameter file *" \
    not_a_dict "feed \{turns 3\n" "*: not a Tcl dict" \
    no_spirals "frequency_hz 2.4e9\nswitch {fingers 73 finger_width 10.0 length 0.45}\n" "*: no spirals" \
    garbled_spiral "feed {turns three width 15.0 spacing 2.0 inner_diameter 110.0 shield 1}\n" "*: feed: inductor: turns*" \
    missing_key "tank {turns 3 width 15.0 inner_diameter 100.0 shield 1}\n" "*: tank: inductor: spacing is missing*" \
    garbled_group_spiral "preamp {source_p 140 input {turns six width 5.0 spacing 2.0 inner_diameter 130.0 shield 1}}\n" \
        "*: preamp_input: inductor: turns*"]
foreach {case text pattern} $inductor_model_params_cases {
    set path [file join $root $inductor_model_runs params $case.params]
    file mkdir [file dirname $path]
    file delete $path
    if {$case ne "missing"} {
        spice::write_text $path $text
    }
    fails inductor_model_params_$case $pattern [list inductor_model_spirals $path]
}

# The library must leave rmetal to the deck, and temperature to the
# elements' own tc1 and tc2
ok inductor_model_subckt_lines {
    set text [spice::read_text [file join $root models inductor.lib]]
    assert {[regexp -line {^\.subckt inductor2 LA LB SUB w=2u s=2u d=20u nr_r=1 turns=2 cs=10f tm1_shunt=0$} $text]} \
        "no .subckt line for inductor2 with w, s, d, nr_r, turns, cs and tm1_shunt"
    assert {![regexp -nocase {\sm\s*=} $text]} "multiplier in the model"
    assert {![regexp -nocase -line {^\s*\.param\s+rmetal\M} $text]} "the library sets rmetal"
    assert {![regexp -nocase -line {^[^*].*\mtemper\M} $text]} "temper in the model"
    foreach element {R1 L2 R2} {
        assert {[regexp -line "^$element .* tc1=.* tc2=" $text]} "no tc1 and tc2 on $element"
    }
}

# A SPICE number with its scale suffix
proc inductor_model_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 {} 1.0}
    if {![regexp -nocase {^([0-9.]+(?:e[+-]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f|)$} $text -> value suffix]} {
        error "unparsed SPICE number '$text'"
    }
    return [expr {$value * [dict get $scales [string tolower $suffix]]}]
}

# The cells' netlists must pass turns, cs and the shunt, because the
# model's defaults would otherwise stand in without a word from ngspice, and
# no l, which the kit's LVS deck would compare with the drawn spiral's.
foreach cell {inductor_min inductor_max inductor_shunt_min inductor_shunt_max} {
    ok inductor_model_instance_$cell [list apply {{root cell} {
        lassign [arlic::read_params_file [file join $root prims $cell.params]] primitive params
        set text [arlic::netlist inductor $cell $params]
        set lines [regexp -all -inline -line {^X\S+ .* inductor2(?: .*)?$} $text]
        assert {[llength $lines] == 1} "not one model instance in: $text"
        set line [lindex $lines 0]
        assert {![regexp { l=} $line]} "l= in '$line'"
        assert {[regexp { turns=(\S+)} $line -> turns]} "no turns= in '$line'"
        assert {$turns == [dict get $params turns]} "turns=$turns in '$line'"
        assert {[regexp { cs=(\S+)} $line -> value]} "no cs= in '$line'"
        set expected [arlic::inductor::end_capacitance_f $params]
        set value [inductor_model_number $value]
        assert {abs($value / $expected - 1) < 0.001} "cs=$value in '$line', not $expected"
        set shunt [expr {[regexp { tm1_shunt=(\S+)} $line -> value] ? $value : 0}]
        assert {$shunt == [arlic::inductor::shunted $params]} "tm1_shunt=$shunt in '$line'"
    } ::t} $root $cell]
}

# Temperature and rmetal as signoff writes them, rmetal before the model
# and again at the end, where the last one counts. An empty corner leaves
# both out.
proc inductor_model_corner_lines {corner includes} {
    if {$corner eq ""} {
        return [list $includes ""]
    }
    lassign $corner temperature rmetal last
    if {$last eq ""} {
        set last $rmetal
    }
    return [list ".param rmetal = $rmetal\n$includes.temp $temperature\n" ".param rmetal = $last\n"]
}

# DC resistance with 1 mA through the model, then the impedance at 2.4 GHz
# with SUB grounded and LB grounded through a 0 V source, whose current is
# that of the series branch alone
proc inductor_model_deck {instance includes corner} {
    lassign [inductor_model_corner_lines $corner $includes] head tail
    return [format {AC impedance of the ARLIC inductor model

%2$s
%1$s
Vsense lb 0 dc 0
Idrive 0 la dc 1m ac 1

.control
op
let r_dc_ohm = v(la) / 1e-3
echo "r_dc_ohm = $&r_dc_ohm"

ac lin 1 2.4e9 2.4e9
let omega = 2 * pi * frequency
let z = v(la)
let series = v(la) / i(vsense)
let l_nh = imag(series) / omega * 1e9
let r_ohm = real(series)
let q = imag(series) / real(series)
let q_raw = imag(z) / real(z)
echo "l_nh = $&l_nh"
echo "r_ohm = $&r_ohm"
echo "q = $&q"
echo "q_raw = $&q_raw"
.endc

%3$s.end
} $instance $head $tail]
}

# 1 mA at 2.4 GHz into LA in a transient run. Power over the square of the
# current in the series branch gives its R. The averages run from 40 to
# 60 ns, 48 whole periods, once the start-up has died away.
proc inductor_model_transient_deck {instance includes corner} {
    lassign [inductor_model_corner_lines $corner $includes] head tail
    return [format {Transient series resistance of the ARLIC inductor model

%2$s
%1$s
Vsense lb 0 dc 0
Idrive 0 la dc 0 sin(0 1m 2.4e9)

.control
tran 1p 60n 40n 1p
let power = v(la) * i(vsense)
let square = i(vsense) * i(vsense)
linearize power square
let r_tran_ohm = mean(power) / mean(square)
echo "r_tran_ohm = $&r_tran_ohm"
.endc

%3$s.end
} $instance $head $tail]
}

# cell, when given, is a netlist that holds the instance's subcircuit
proc inductor_model_files {model cell} {
    set files [list inductor.lib $model]
    set includes ".include inductor.lib\n"
    if {$cell ne ""} {
        lappend files cell.spice $cell
        append includes ".include cell.spice\n"
    }
    return [list $files $includes]
}

proc inductor_model_measure {folder model instance corner {cell ""}} {
    lassign [inductor_model_files $model $cell] files includes
    spice::prepare $folder impedance.sp [inductor_model_deck $instance $includes $corner] $files
    return [spice::simulate $folder impedance.sp {r_dc_ohm l_nh r_ohm q q_raw}]
}

proc inductor_model_transient {folder model instance corner} {
    lassign [inductor_model_files $model ""] files includes
    spice::prepare $folder transient.sp [inductor_model_transient_deck $instance $includes $corner] $files
    return [spice::simulate $folder transient.sp {r_tran_ohm}]
}

# L within 2 % of the Wheeler figure and Q within 2 % of model_q, R at
# 2.4 GHz and at DC within 1 % of model_series_ohm and model_dc_ohm
proc inductor_model_judge {name figures params rmetal temperature} {
    set inductance [arlic::inductor::inductance_h $params]
    set resistance [arlic::inductor::model_series_ohm $params $rmetal $temperature]
    set q [arlic::inductor::model_q $params $rmetal $temperature]
    set network [arlic::inductor::model_network $params $rmetal $temperature]
    set direct [dict get $network direct]
    puts [format "  %s at %g C, rmetal %g: L %.4f nH, R %.4f ohm, Q %.3f, DC %.4f ohm (the spiral's own %.4f ohm), L_p %.4f nH, R_p %.2f ohm by the procs" \
        $name $temperature $rmetal [expr {$inductance * 1e9}] $resistance $q $direct \
        [arlic::inductor::dc_ohm $params $rmetal $temperature] [expr {[dict get $network parallel] * 1e9}] \
        [dict get $network shunt]]
    puts [format "  %s model: L %.4f nH, R %.4f ohm, Q %.3f, Q with the end capacitance %.3f, DC %.4f ohm" \
        $name [dict get $figures l_nh] [dict get $figures r_ohm] [dict get $figures q] \
        [dict get $figures q_raw] [dict get $figures r_dc_ohm]]
    assert {abs([dict get $figures l_nh] / ($inductance * 1e9) - 1) < 0.02} "L off by more than 2 %"
    assert {abs([dict get $figures q] / $q - 1) < 0.02} "Q off by more than 2 %"
    assert {abs([dict get $figures r_ohm] / $resistance - 1) < 0.01} \
        "R at 2.4 GHz [dict get $figures r_ohm] ohm, not $resistance"
    assert {abs([dict get $figures r_dc_ohm] / $direct - 1) < 0.01} \
        "DC resistance [dict get $figures r_dc_ohm] ohm, not $direct"
}

# The feed through an inductor2 instance at each temperature and place in
# the sheet-resistance range, which covers the five ilpa corners
set inductor_model_instance [lindex [split [arlic::netlist inductor feed $inductor_model_feed] \n] 1]
set inductor_model_instance [string map {"XL1 LA LB VSS" "X1 la lb 0"} $inductor_model_instance]
set inductor_model_feed_figures [dict create]
foreach {temperature heat} {-40 cold 27 room 125 hot} {
    foreach {rmetal place} {-1 low 0 typical 1 high} {
        ok inductor_model_feed_${heat}_$place {
            set folder $inductor_model_runs/feed_${heat}_$place
            set figures [inductor_model_measure $folder/ac models/inductor.lib \
                $inductor_model_instance [list $temperature $rmetal]]
            dict set inductor_model_feed_figures $temperature,$rmetal $figures
            inductor_model_judge feed $figures $inductor_model_feed $rmetal $temperature
            set transient [inductor_model_transient $folder/tran models/inductor.lib \
                $inductor_model_instance [list $temperature $rmetal]]
            set resistance [arlic::inductor::model_series_ohm $inductor_model_feed $rmetal $temperature]
            puts [format "  feed transient: R %.4f ohm" [dict get $transient r_tran_ohm]]
            assert {abs([dict get $transient r_tran_ohm] / $resistance - 1) < 0.01} \
                "transient R [dict get $transient r_tran_ohm] ohm, not $resistance"
        }
    }
}

# The spirals that the stage draws, each through the procs and through an
# inductor2 instance in ngspice at -40 C and rmetal -1
ok inductor_model_ilpa_spirals {
    set stated [inductor_model_stated_q $root]
    set spirals [inductor_model_spirals [file join $root blocks ilpa ilpa.params]]
    dict for {name params} $spirals {
        set metal [arlic::inductor::metal_q $params 2.4e9 -1 -40.0]
        set allowance [arlic::inductor::allowance $params]
        set supported [expr {$metal / $allowance}]
        set share [expr {[arlic::inductor::leads_ohm $params] / [arlic::inductor::ac_ohm $params 2.4e9 -1 -40.0]}]
        set model [arlic::inductor::model_q $params -1 -40.0]
        set instance [lindex [split [arlic::netlist inductor $name $params] \n] 1]
        set instance [string map {"XL1 LA LB VSS" "X1 la lb 0"} $instance]
        set figures [inductor_model_measure $inductor_model_runs/ilpa_$name models/inductor.lib \
            $instance {-40 -1}]
        puts [format "  ilpa %s: L %.3f nH, wire %.1f um, metal Q %.3f, underpass and lead %.2f %%, allowance %.4f, supported Q %.3f, model Q %.3f (procs), %.3f (ngspice)" \
            $name [expr {[arlic::inductor::inductance_h $params] * 1e9}] \
            [arlic::inductor::wire_length_um $params] $metal [expr {100 * $share}] \
            $allowance $supported $model [dict get $figures q]]
        # the procs divide in another order than here, which may leave an ulp
        inductor_model_supported $name $model $supported $stated 1e-12
        inductor_model_supported "$name in ngspice" [dict get $figures q] $supported $stated 1e-5
        inductor_model_judge "ilpa $name" $figures $params -1 -40.0
    }
}

# The feed's figures from one run
proc inductor_model_feed_run {figures temperature rmetal} {
    if {![dict exists $figures $temperature,$rmetal]} {
        error "no run of the feed at $temperature C, rmetal $rmetal"
    }
    return [dict get $figures $temperature,$rmetal]
}

# the best corner, where the stated Q sets the feed's R
ok inductor_model_impedance_feed {
    set figures [inductor_model_feed_run $inductor_model_feed_figures -40 -1]
    assert {abs([dict get $figures q] / [inductor_model_stated_q $root] - 1) < 0.02} "feed Q is not the stated Q"
}

# Hand figure, feed at 125 C and rmetal 1: X = 2 pi 2.4 GHz x 7.8010 nH = 117.636 ohm, 117.636 / 17 = 6.9198 ohm at -40 C and rmetal -1,
# where RSTM2 = 7.5 x (1 - 3800e-6 x 67) = 5.5905 mohm/sq, delta 1.3305 um, t_eff = 1.3305 x (1 - exp(-3 / 1.3305)) = 1.1909 um, RF sheet 14.083 mohm/sq,
# and the turns' 5.921 ohm with the 1.13 allowance (6.690 ohm) stays under it. At 125 C and rmetal 1, RSTM2 = 14.5 x (1 + 3800e-6 x 98) = 19.900 mohm/sq,
# delta 2.5101 um, t_eff = 2.5101 x (1 - exp(-3 / 2.5101)) = 1.7504 um, RF sheet 34.106 mohm/sq, so R = 6.9198 x 34.106 / 14.083 = 16.758 ohm
set inductor_model_hot_ohm 16.758

ok inductor_model_hot_hand {
    inductor_model_compare R [arlic::inductor::model_series_ohm $inductor_model_feed 1 125.0] \
        $inductor_model_hot_ohm
    set figures [inductor_model_feed_run $inductor_model_feed_figures 125 1]
    inductor_model_compare R [dict get $figures r_ohm] $inductor_model_hot_ohm
    set skin [expr {[arlic::inductor::ac_sheet_ohm 2.4e9 1 125.0] / [arlic::inductor::ac_sheet_ohm 2.4e9 -1 -40.0]}]
    set direct [expr {[arlic::inductor::sheet_ohm 1 125.0] / [arlic::inductor::sheet_ohm -1 -40.0]}]
    puts [format "  125 C, rmetal 1 against -40 C, rmetal -1: R x %.4f by the skin-depth law, x %.4f by the DC sheet resistance (Q %.2f, %.2f)" \
        $skin $direct [expr {[inductor_model_stated_q $root] / $skin}] [expr {[inductor_model_stated_q $root] / $direct}]]
}

# the comparison catches a factor of 2, the temperature term's sign and rmetal's sense
foreach {case value pattern} [list \
    double [expr {2 * $inductor_model_hot_ohm}] "R = * is +100.00 % from*" \
    temperature_sign [arlic::inductor::model_series_ohm $inductor_model_feed 1 -71.0] "R = 9.53* is -43.* % from*" \
    rmetal_sense [arlic::inductor::model_series_ohm $inductor_model_feed -1 125.0] "R = 10.37* is -38.* % from*"] {
    fails inductor_model_catches_hot_$case $pattern \
        [list inductor_model_compare R $value $inductor_model_hot_ohm]
}

# No corner is better than the stated Q. The best corner sits on it, so the
# ngspice figures are allowed the 1e-5 of rounding in the log's six digits.
# The procs are swept over the range, -40 to 125 C and rmetal -1 to 1.
ok inductor_model_q_bound {
    set stated [inductor_model_stated_q $root]
    dict for {corner figures} $inductor_model_feed_figures {
        lassign [split $corner ,] temperature rmetal
        assert {[dict get $figures q] <= $stated * (1 + 1e-5)} \
            "feed Q [dict get $figures q] at $temperature C, rmetal $rmetal"
    }
    assert {[dict size $inductor_model_feed_figures] == 9} "[dict size $inductor_model_feed_figures] of 9 feed runs"
    set geometries [list feed $inductor_model_feed max $inductor_model_max default [arlic::inductor::defaults]]
    lassign [arlic::read_params_file [file join $root prims inductor_min.params]] primitive params
    lappend geometries min $params
    foreach {name params} $geometries {
        lappend geometries ${name}_shunted [dict replace $params tm1_shunt 1]
    }
    foreach {name params} $geometries {
        set stated [arlic::inductor::stated_q $params]
        for {set temperature -40} {$temperature <= 125} {incr temperature 5} {
            foreach rmetal {-1 -0.5 0 0.5 1} {
                set q [arlic::inductor::model_q $params $rmetal $temperature]
                assert {$q <= $stated * (1 + 1e-12)} "$name Q $q at $temperature C, rmetal $rmetal"
            }
        }
    }
}

# The feed at ss_hot, DC R against its sheet resistance times its squares,
# and RF R against the stated Q's figure scaled by the skin-depth law
ok inductor_model_dc_rf_split {
    set figures [inductor_model_feed_run $inductor_model_feed_figures 125 1]
    set squares [expr {[arlic::inductor::wire_length_um $inductor_model_feed] / [dict get $inductor_model_feed width]}]
    set spiral [expr {[arlic::inductor::sheet_ohm 1 125.0] * $squares}]
    set reactance [expr {2 * acos(-1) * 2.4e9 * [arlic::inductor::inductance_h $inductor_model_feed]}]
    set stated [expr {$reactance / [inductor_model_stated_q $root] \
        * [arlic::inductor::ac_sheet_ohm 2.4e9 1 125.0] / [arlic::inductor::ac_sheet_ohm 2.4e9 -1 -40.0]}]
    foreach {what value} [list DC [dict get $figures r_dc_ohm] RF [dict get $figures r_ohm]] {
        puts [format "  feed at 125 C, rmetal 1: %s R %.4f ohm, 9 mA drops %.1f mV, %.1f %% of 0.9 V" \
            $what $value [expr {9.0 * $value}] [expr {100 * 9e-3 * $value / 0.9}]]
    }
    assert {abs([dict get $figures r_dc_ohm] / $spiral - 1) < 0.01} \
        "DC R [dict get $figures r_dc_ohm] ohm, not $spiral ($squares squares)"
    assert {abs([dict get $figures r_ohm] / $stated - 1) < 0.01} \
        "RF R [dict get $figures r_ohm] ohm, not $stated"
}

# signoff's order: rmetal -1 before the model and 1 at the end must give rmetal 1
ok inductor_model_last_rmetal {
    set figures [inductor_model_measure $inductor_model_runs/last models/inductor.lib \
        $inductor_model_instance {125 -1 1}]
    inductor_model_judge feed $figures $inductor_model_feed 1 125.0
}

# A deck that leaves rmetal out fails. One that includes the model and has
# no inductor still runs, because signoff includes it in every prims run and
# the prims corners set no rmetal.
ok inductor_model_no_rmetal {
    set folder $inductor_model_runs/no_rmetal
    set status [catch {
        inductor_model_measure $folder models/inductor.lib $inductor_model_instance ""
    } message]
    assert {$status} "ngspice ran without rmetal"
    assert {[string match "ngspice failed in *" $message]} "message '$message'"
    set log [spice::read_text [file join $root $folder run.log]]
    assert {[string match {*Undefined parameter \[rmetal\]*} $log]} "rmetal is not named in the log"
}
ok inductor_model_include_only {
    inductor_model_measure $inductor_model_runs/include_only models/inductor.lib \
        "Rload la lb 100" ""
}

# the signed-off cells as signoff simulates them, through their own
# netlists, at ss_hot and at the best corner. inductor_min's narrow turns
# set its R by their metal, and part of that R is in series at DC.
foreach cell {inductor_min inductor_max inductor_shunt_min inductor_shunt_max} {
    ok inductor_model_impedance_$cell [list apply {{root runs cell} {
        set folder [file join $root $runs cells]
        file mkdir $folder
        lassign [arlic::read_params_file [file join $root prims $cell.params]] primitive params
        spice::write_text $folder/$cell.spice [arlic::netlist inductor $cell $params]
        foreach {corner temperature rmetal} {hot 125 1 best -40 -1} {
            set figures [inductor_model_measure $runs/${cell}_$corner models/inductor.lib \
                "Xcell la lb 0 $cell" [list $temperature $rmetal] $runs/cells/$cell.spice]
            inductor_model_judge $cell $figures $params $rmetal $temperature
        }
    } ::t} $root $inductor_model_runs $cell]
}

# logs that give no figures, and a model that ngspice refuses
set inductor_model_names {r_dc_ohm l_nh r_ohm q q_raw}
ok inductor_model_log_good {
    set figures [spice::parse_figures [file join $root tests cases inductor_model_log_good.txt] \
        $inductor_model_names]
    assert {[dict get $figures q] == 17.0 && [dict get $figures l_nh] == 7.801} "parsed $figures"
}
log_cases inductor_model $inductor_model_names {
    garbled "unparsed figure in * 'q = 17.0.1'"
    missing "figure q missing from *"
    error "ngspice error in *"
    absent "no log *"
}
fails inductor_model_ngspice_exit "ngspice failed in *" {
    inductor_model_measure $inductor_model_runs/broken tests/cases/inductor_model_broken.lib \
        "X1 la lb 0 arlic_inductor l=7.801e-09 r=6.92 cs=7.173e-14" ""
}

# TopMetal1 shunt

# the model's break at the underpass must be the generator's
ok inductor_model_shunt_break {
    set model [expr {[arlic::inductor::model_param arlic_tm1_space] * 1e9}]
    set drawn $arlic::inductor::tm1_space_nm
    assert {abs($model - $drawn) < 1e-6} "the model breaks the shunt for $model nm, the generator draws $drawn nm"
}

# The shunted spiral's stated Q is no higher than 20, than the unshunted
# stated Q times the feed's metal Q with the shunt over that without, or
# than the shunted feed's supported Q. The gate tank's figures are printed
# with the shield and substrate term at three times its share as well.
set inductor_model_tank {turns 3 width 15.0 spacing 2.0 inner_diameter 87.0 shield 1}
ok inductor_model_shunt_stated_q {
    set stated [arlic::inductor::model_param arlic_inductor_q_shunt]
    foreach {name params} [list feed $inductor_model_feed tank $inductor_model_tank] {
        set shunted [dict replace $params tm1_shunt 1]
        set bare [arlic::inductor::metal_q $params 2.4e9 -1 -40.0]
        set metal [arlic::inductor::metal_q $shunted 2.4e9 -1 -40.0]
        set allowance [arlic::inductor::allowance $shunted]
        set substrate [expr {2 * [arlic::inductor::model_param arlic_inductor_substrate] \
            * [arlic::inductor::ac_ohm $params 2.4e9 -1 -40.0] / [arlic::inductor::ac_ohm $shunted 2.4e9 -1 -40.0]}]
        set scaled [expr {[inductor_model_stated_q $root] * $metal / $bare}]
        puts [format "  %s at -40 C, rmetal -1: metal Q %.3f without the shunt, %.3f with it (x %.4f), stated Q scaled %.2f, allowance %.4f, supported Q %.3f, %.3f with three times the substrate term" \
            $name $bare $metal [expr {$metal / $bare}] $scaled $allowance [expr {$metal / $allowance}] \
            [expr {$metal / ($allowance + $substrate)}]]
        if {$name eq "feed"} {
            assert {$stated <= 20.0} "stated Q $stated is above 20"
            assert {$stated <= $scaled} "stated Q $stated is above the scaled $scaled"
            assert {$stated <= $metal / $allowance} "stated Q $stated is above the shunted feed's supported Q"
        }
    }
}

# Hand figures, the gate tank with the shunt at 27 C and typical sheet resistance. Wire 16 tan(22.5) x (3 x 102 / 2 + 17 x 3)
# = 1351.993 um, of which 2 x (15 + 2 x 1.64) = 36.560 um bare at the underpass and 1315.433 um shunted, 2.4373 and 87.6956 squares.
# At DC the pair has 11 x 18 / 29 = 6.8276 mohm/sq, so R = 87.6956 x 6.8276 + 2.4373 x 11 mohm = 0.62556 ohm (0.99146 ohm without
# the shunt). At 2.4 GHz, -40 C and rmetal -1 TopMetal2 has 14.083 and TopMetal1 20.129 mohm/sq (delta 1.3305 and 1.5432 um), the
# pair 8.2858, the turns 0.76095 ohm. At 27 C and typical they have 22.114 and 28.786 mohm/sq (delta 1.8663 and 1.9492 um), the pair
# 12.506, the turns 1.15065 ohm. L 1.51852 nH, X 22.8988 ohm, metal Q 30.09, allowance 1 + 0.11976 / 0.76095 + 0.05 x 1.26934 /
# 0.76095 + 0.05 = 1.2908, supported Q 23.31 above 20, so R = 22.8988 / 20 x 1.15065 / 0.76095 = 1.73128 ohm (2.38062 ohm without).
set inductor_model_tank_dc_ohm 0.62556
set inductor_model_tank_rf_ohm 1.73128

ok inductor_model_shunt_hand {
    set shunted [dict replace $inductor_model_tank tm1_shunt 1]
    inductor_model_compare R [arlic::inductor::dc_ohm $shunted] $inductor_model_tank_dc_ohm
    inductor_model_compare R [arlic::inductor::model_dc_ohm $shunted] $inductor_model_tank_dc_ohm
    inductor_model_compare R [arlic::inductor::model_series_ohm $shunted] $inductor_model_tank_rf_ohm
}

# the comparison catches a factor of 2 and a shunt that is ignored
foreach {case value hand pattern} [list \
    double_rf [expr {2 * $inductor_model_tank_rf_ohm}] $inductor_model_tank_rf_ohm "R = * is +100.00 % from*" \
    ignored_rf [arlic::inductor::model_series_ohm $inductor_model_tank] $inductor_model_tank_rf_ohm "R = 2.380* is +37.5* % from*" \
    ignored_dc [arlic::inductor::dc_ohm $inductor_model_tank] $inductor_model_tank_dc_ohm "R = 0.9914* is +58.4* % from*"] {
    fails inductor_model_catches_shunt_$case $pattern [list inductor_model_compare R $value $hand]
}

# Hand figure: 1351.993 x 15 um2 x (0.97296 x 7.304 + 0.02704 x 3.716) + 8 tan(22.5) x (87 + 185) um x (0.97296 x 39.678 + 0.02704
# x 32.318), (146.157 + 35.584) / 2 = 90.870 fF, against (75.360 + 29.129) / 2 = 52.245 fF without the shunt
ok inductor_model_shunt_end_capacitance {
    set value [expr {[arlic::inductor::end_capacitance_f [dict replace $inductor_model_tank tm1_shunt 1]] * 1e15}]
    puts [format "  gate tank end capacitance %.2f fF each with the shunt, %.2f fF without" \
        $value [expr {[arlic::inductor::end_capacitance_f $inductor_model_tank] * 1e15}]]
    inductor_model_compare C $value 90.870
}

# The shunted gate tank through an inductor2 instance, at tt against the
# hand figures and at the best corner against the stated Q
set inductor_model_tank_instance [lindex [split [arlic::netlist inductor tank \
    [dict replace $inductor_model_tank tm1_shunt 1]] \n] 1]
set inductor_model_tank_instance [string map {"XL1 LA LB VSS" "X1 la lb 0"} $inductor_model_tank_instance]
foreach {corner temperature rmetal} {tt 27 0 best -40 -1} {
    ok inductor_model_shunt_tank_$corner [list apply {{runs instance params corner temperature rmetal dc rf} {
        set shunted [dict replace $params tm1_shunt 1]
        set figures [inductor_model_measure $runs/tank_shunt_$corner models/inductor.lib $instance \
            [list $temperature $rmetal]]
        inductor_model_judge "shunted tank" $figures $shunted $rmetal $temperature
        if {$corner eq "tt"} {
            inductor_model_compare R [dict get $figures r_ohm] $rf
            inductor_model_compare R [dict get $figures r_dc_ohm] $dc
            puts [format "  unshunted tank at 27 C, typical: R %.4f ohm, Q %.3f, DC %.4f ohm by the procs" \
                [arlic::inductor::model_series_ohm $params] [arlic::inductor::model_q $params] \
                [arlic::inductor::model_dc_ohm $params]]
        } else {
            set stated [arlic::inductor::model_param arlic_inductor_q_shunt]
            assert {abs([dict get $figures q] / $stated - 1) < 0.02} "Q [dict get $figures q], not the stated $stated"
        }
    } ::t} $inductor_model_runs $inductor_model_tank_instance $inductor_model_tank $corner $temperature $rmetal \
        $inductor_model_tank_dc_ohm $inductor_model_tank_rf_ohm]
}

# Temperature through tc1 and tc2

# An element whose value depends on temper becomes a B-source that ngspice
# works out at every time step, so the expanded model must hold plain R and
# L only, with tc1 and tc2 taken about 27 C
proc inductor_model_constant {log} {
    if {![file isfile $log]} {
        error "no log $log"
    }
    set text [spice::read_text $log]
    if {[regexp -line {^\s*[0-9]+ : (b\.\S+)} $text -> element]} {
        error "B-source $element in the expanded listing of $log"
    }
    foreach instance {x1 x2} {
        foreach element {r1 l2 r2} {
            set name [string index $element 0].$instance.$element
            if {![regexp -line "^\\s*\[0-9\]+ : [string map {. \\.} $name] " $text]} {
                error "no $name in the expanded listing of $log"
            }
        }
    }
    if {![regexp {TNOM = 27\.000000\M} $text]} {
        error "nominal temperature is not 27 C in $log"
    }
}

set inductor_model_listing_log [file join $root $inductor_model_runs listing run.log]
ok inductor_model_no_b_source {
    set shunted [string map {"X1 la lb 0" "X1 la 0 0"} $inductor_model_tank_instance]
    set bare [lindex [split [arlic::netlist inductor tank $inductor_model_tank] \n] 1]
    set bare [string map {"XL1 LA LB VSS" "X2 lb 0 0"} $bare]
    set deck [format {Expanded listing of the ARLIC inductor model

.param rmetal = 0
.include inductor.lib
.temp 60
%s
%s
Idrive 0 la dc 1m
Idrive_bare 0 lb dc 1m

.control
listing expand
op
.endc

.end
} $shunted $bare]
    spice::prepare $inductor_model_runs/listing listing.sp $deck {inductor.lib models/inductor.lib}
    spice::simulate $inductor_model_runs/listing listing.sp {}
    inductor_model_constant $inductor_model_listing_log
}

# the check catches the old model's B-source, a log without the listing and
# a nominal temperature of 28 C
foreach {case pattern} {
    b_source "B-source b.x1.br1 in *"
    no_listing "no r.x1.r1 in *"
    tnom "nominal temperature is not 27 C in *"
} {
    fails inductor_model_constant_$case $pattern [list apply {{log runs case} {
        set text [spice::read_text $log]
        switch $case {
            b_source {
                set text [regsub -line {^(\s*[0-9]+ : )r\.x1\.r1 .*$} $text "\\1b.x1.br1 la x1.b i= v(la,x1.b) / 0.6256"]
            }
            no_listing {
                set text [regsub -all -line {^\s*[0-9]+ : .*$} $text ""]
            }
            tnom {
                set text [string map {"TNOM = 27.000000" "TNOM = 28.000000"} $text]
            }
        }
        set path [file join $runs listing_$case.log]
        spice::write_text $path $text
        inductor_model_constant $path
    } ::t} $inductor_model_listing_log [file join $root $inductor_model_runs] $case]
}

# Hand figures, the shunted gate tank at 60 C and typical sheet resistance by the formulas with temper: RSTM2 = 11 x (1 + 3800e-6 x 33)
# = 12.3794 and RSTM1 = 18 x (1 + 3700e-6 x 33) = 20.1978 mohm/sq, at DC the pair 7.6752 mohm/sq, so R = 87.6956 x 7.6752 + 2.4373 x
# 12.3794 mohm = 0.703254 ohm. At 2.4 GHz they have 24.041 and 31.535 mohm/sq (delta 1.9798 and 2.0648 um), the pair 13.641, the turns
# 1.25489 ohm, so R = 1.73128 x 1.25489 / 1.15065 = 1.88812 ohm, with L 1.51852 nH. The quadratic through -40, 27 and 125 C gives R
# +0.22 %, X -0.002 % and DC R +0.00014 % from these, so the limits are 0.3 %, 0.01 % and 0.001 %. Twice tc1 on R1 or R2 moves R
# by +4.3 or +5.8 %, and on L2 moves X by +0.03 %.
set inductor_model_warm_ohm 1.88812
set inductor_model_warm_dc_ohm 0.703254
set inductor_model_warm_nh 1.51852

proc inductor_model_warm {folder model instance} {
    set figures [inductor_model_measure $folder $model $instance {60 0}]
    inductor_model_compare R [dict get $figures r_ohm] $::t::inductor_model_warm_ohm 0.003
    inductor_model_compare L [dict get $figures l_nh] $::t::inductor_model_warm_nh 1e-4
    inductor_model_compare "DC R" [dict get $figures r_dc_ohm] $::t::inductor_model_warm_dc_ohm 1e-5
    return $figures
}

ok inductor_model_warm_tank {
    set figures [inductor_model_warm $inductor_model_runs/warm models/inductor.lib $inductor_model_tank_instance]
    puts [format "  shunted tank at 60 C, typical: R %.5f ohm, L %.5f nH, DC %.6f ohm" \
        [dict get $figures r_ohm] [dict get $figures l_nh] [dict get $figures r_dc_ohm]]
}

# the comparison catches twice the tc1 of any one element
foreach {element pattern} {
    R1 "R = 1.970* is +4.34 % from*"
    R2 "R = 1.997* is +5.80 % from*"
    L2 "L = 1.519 is +0.03 % from*"
} {
    fails inductor_model_catches_tc1_$element $pattern [list apply {{root runs instance element} {
        set text [spice::read_text [file join $root models inductor.lib]]
        set count [regsub -line "^($element .* tc1=.)arlic_tc1" $text {\12 * arlic_tc1} text]
        assert {$count == 1} "no tc1 on $element"
        set model [file join $runs tc1_$element.lib]
        spice::write_text [file join $root $model] $text
        inductor_model_warm $runs/tc1_$element $model $instance
    } ::t} $root $inductor_model_runs $inductor_model_tank_instance $element]
}
