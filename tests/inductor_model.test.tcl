# Inductor model: L formulas, resistance, end capacitance and the model's impedance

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

# Holds a figure to a hand figure within 0.1 %, which still catches d
# taken across corners (8.2 %) in place of across flats
proc inductor_model_compare {what value hand} {
    set error [expr {$value / $hand - 1}]
    if {!(abs($error) <= 0.001)} {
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

ok inductor_model_subckt_lines {
    set text [spice::read_text [file join $root models inductor.lib]]
    assert {[regexp -line {^\.subckt arlic_inductor LA LB SUB l=1n r=1 cs=10f$} $text]} \
        "no .subckt line for arlic_inductor LA LB SUB l=1n r=1 cs=10f"
    assert {[regexp -line {^\.subckt inductor2 LA LB SUB w=2u s=2u d=20u nr_r=1 turns=2 cs=10f$} $text]} \
        "no .subckt line for inductor2 with w, s, d, nr_r, turns and cs"
    assert {![regexp -nocase {\sm\s*=} $text]} "multiplier in the model"
}

# A SPICE number with its scale suffix
proc inductor_model_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 {} 1.0}
    if {![regexp -nocase {^([0-9.]+(?:e[+-]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f|)$} $text -> value suffix]} {
        error "unparsed SPICE number '$text'"
    }
    return [expr {$value * [dict get $scales [string tolower $suffix]]}]
}

# The cells' netlists must pass turns and cs, because the model's defaults
# would otherwise stand in without a word from ngspice, and no l, which the
# kit's LVS deck would compare with the drawn spiral's.
foreach cell {inductor_min inductor_max} {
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
    } ::t} $root $cell]
}

# DC resistance with 1 mA through the model, then the impedance at 2.4 GHz
# with LB and SUB grounded. The bench takes the admittance of the LA end's
# capacitance off, which leaves the series branch.
proc inductor_model_deck {instance capacitance includes} {
    return [format {AC impedance of the ARLIC inductor model

%3$s
%1$s
Idrive 0 la dc 1m ac 1

.control
op
let r_dc_ohm = v(la) / 1e-3
echo "r_dc_ohm = $&r_dc_ohm"

ac lin 1 2.4e9 2.4e9
let omega = 2 * pi * frequency
let z = v(la)
let series = 1 / (1 / z - j(omega * %2$s))
let l_nh = imag(series) / omega * 1e9
let r_ohm = real(series)
let q = imag(series) / real(series)
let q_raw = imag(z) / real(z)
echo "l_nh = $&l_nh"
echo "r_ohm = $&r_ohm"
echo "q = $&q"
echo "q_raw = $&q_raw"
.endc

.end
} $instance [format %.6g $capacitance] $includes]
}

# cell, when given, is a netlist that holds the instance's subcircuit
proc inductor_model_measure {folder model instance capacitance {cell ""}} {
    set files [list inductor.lib $model]
    set includes ".include inductor.lib\n"
    if {$cell ne ""} {
        lappend files cell.spice $cell
        append includes ".include cell.spice\n"
    }
    spice::prepare $folder impedance.sp [inductor_model_deck $instance $capacitance $includes] $files
    return [spice::simulate $folder impedance.sp {r_dc_ohm l_nh r_ohm q q_raw}]
}

# The figures against the Wheeler L, the model's Q and R within 2 %
proc inductor_model_judge {name figures params} {
    set inductance [arlic::inductor::inductance_h $params]
    set resistance [arlic::inductor::model_series_ohm $params]
    set q [arlic::inductor::model_q $params]
    puts [format "  %s: L %.4f nH, R %.4f ohm, Q %.3f, cs %.2f fF by the procs" $name \
        [expr {$inductance * 1e9}] $resistance $q [expr {[arlic::inductor::end_capacitance_f $params] * 1e15}]]
    puts [format "  %s model: L %.4f nH, R %.4f ohm, Q %.3f, Q with the end capacitance %.3f, DC %.4f ohm (the spiral's own %.4f ohm)" \
        $name [dict get $figures l_nh] [dict get $figures r_ohm] [dict get $figures q] \
        [dict get $figures q_raw] [dict get $figures r_dc_ohm] [arlic::inductor::dc_ohm $params]]
    assert {abs([dict get $figures l_nh] / ($inductance * 1e9) - 1) < 0.02} "L off by more than 2 %"
    assert {abs([dict get $figures q] / $q - 1) < 0.02} "Q off by more than 2 %"
    assert {abs([dict get $figures r_dc_ohm] / $resistance - 1) < 0.02} \
        "DC resistance [dict get $figures r_dc_ohm] ohm, not $resistance"
}

# the feed through the model itself, where the stated Q sets R
ok inductor_model_impedance_feed {
    set capacitance [arlic::inductor::end_capacitance_f $inductor_model_feed]
    set instance [lindex [split [arlic::netlist inductor feed $inductor_model_feed] \n] 1]
    set instance [string map {"XL1 LA LB VSS" "X1 la 0 0"} $instance]
    set figures [inductor_model_measure $inductor_model_runs/feed models/inductor.lib \
        $instance $capacitance]
    inductor_model_judge feed $figures $inductor_model_feed
    assert {abs([dict get $figures q] / [inductor_model_stated_q $root] - 1) < 0.02} "feed Q is not the stated Q"
}

# the signed-off cells as signoff simulates them, through their own
# netlists; inductor_min's narrow turns set its R by their metal
foreach cell {inductor_min inductor_max} {
    ok inductor_model_impedance_$cell [list apply {{root runs cell} {
        set folder [file join $root $runs cells]
        file mkdir $folder
        lassign [arlic::read_params_file [file join $root prims $cell.params]] primitive params
        spice::write_text $folder/$cell.spice [arlic::netlist inductor $cell $params]
        set figures [inductor_model_measure $runs/$cell models/inductor.lib \
            "Xcell la 0 0 $cell" [arlic::inductor::end_capacitance_f $params] \
            $runs/cells/$cell.spice]
        inductor_model_judge $cell $figures $params
    } ::t} $root $inductor_model_runs $cell]
}

# logs that give no figures, and a model that ngspice refuses
set inductor_model_names {r_dc_ohm l_nh r_ohm q q_raw}
ok inductor_model_log_good {
    set figures [spice::parse_figures [file join $root tests cases inductor_model_log_good.txt] \
        $inductor_model_names]
    assert {[dict get $figures q] == 17.0 && [dict get $figures l_nh] == 7.801} "parsed $figures"
}
foreach {case pattern} {
    garbled "unparsed figure in * 'q = 17.0.1'"
    missing "figure q missing from *"
    error "ngspice error in *"
    absent "no log *"
} {
    fails inductor_model_log_$case $pattern [list spice::parse_figures \
        [file join $root tests cases inductor_model_log_$case.txt] $inductor_model_names]
}
fails inductor_model_ngspice_exit "ngspice failed in *" {
    inductor_model_measure $inductor_model_runs/broken tests/cases/inductor_model_broken.lib \
        "X1 la 0 0 arlic_inductor l=7.801e-09 r=6.92 cs=7.173e-14" 7.173e-14
}
