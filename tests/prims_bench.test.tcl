# Mirror and pair benches on hand-made netlists

source [file join $root scripts spice.tcl]
source [file join $root prims benches run.tcl]

set bench_runs [file join $root build tests prims_bench]
set bench_header [file join $root tests cases prims_bench_tt.spice]
set mirror_hand [file join $root tests cases mirror_hand.spice]
set pair_hand [file join $root tests cases pair_hand.spice]

# 2 fingers of 5 um at 5 uA/um: 50 uA of reference
set mirror_hand_params {type n ratio 8 unit_fingers 2 finger_width 5.0 length 1.0 density_ua_um 5.0}

# 8 fingers of 2.5 um a half at the bench's 5 uA/um: 100 uA a half
set pair_hand_params {type n fingers 8 finger_width 2.5 length 1.0 dummies 1}

proc mirror_hand_run {case type} {
    variable bench_runs
    variable bench_header
    variable mirror_hand
    variable mirror_hand_params
    return [prims_bench::mirror_run [file join $bench_runs $case] mirror_hand_$type \
        [dict replace $mirror_hand_params type $type] $bench_header $mirror_hand 3.3]
}

proc pair_hand_run {case cell type {netlist {}}} {
    variable bench_runs
    variable bench_header
    variable pair_hand
    variable pair_hand_params
    if {$netlist eq ""} {
        set netlist $pair_hand
    }
    return [prims_bench::pair_run [file join $bench_runs $case] $cell \
        [dict replace $pair_hand_params type $type] $bench_header $netlist 3.3]
}

# Hand figure: 50 uA through 1 kohm gives 50 mV, and 8.08 mS of it gives
# 404 uA against 8 x 50 uA, 1.000 % high. An inverted ratio or a current
# of the wrong sense gives another figure or none.
foreach type {n p} {
    ok mirror_bench_hand_$type [list apply {{type} {
        set figures [mirror_hand_run hand_$type $type]
        puts [format "  hand mirror (%s) %.4f %%, output %.3f uA" $type \
            [dict get $figures ratio_error_signed_pct] [dict get $figures i_out_ua]]
        assert {abs([dict get $figures ratio_error_signed_pct] - 1.0) < 0.001} "error $figures"
        assert {abs([dict get $figures ratio_error_pct] - 1.0) < 0.001} "magnitude $figures"
        assert {abs([dict get $figures i_ref_ua] - 50.0) < 1e-9} "reference $figures"
    } ::t} $type]
}

# just past the row's limit, from the figures alone
ok mirror_figures_past_limit {
    set figures [prims_bench::mirror_figures {i_out_ua 404.04 vgs_v 1.0} $mirror_hand_params]
    assert {[dict get $figures ratio_error_pct] > 1.0} "$figures"
    set figures [prims_bench::mirror_figures {i_out_ua 395.96 vgs_v 1.0} $mirror_hand_params]
    assert {[dict get $figures ratio_error_pct] > 1.0} "low side $figures"
    assert {[dict get $figures ratio_error_signed_pct] < -1.0} "low side sign $figures"
}
fails mirror_figures_wrong_sense "mirror bench: the output carries -400.0 uA*" \
    [list prims_bench::mirror_figures {i_out_ua -400.0 vgs_v 1.0} $mirror_hand_params]
fails mirror_figures_no_current "mirror bench: the output carries 0.0 uA*" \
    [list prims_bench::mirror_figures {i_out_ua 0.0 vgs_v 1.0} $mirror_hand_params]

# Hand figure: 1 ohm in one source at 100 uA a half needs 100 uV more on
# that side's gate, positive for A, negative for B, and negative for A in
# a p pair, where the gate must fall to turn A on harder
foreach {cell type expected} {pair_hand_n_a n 100.0 pair_hand_n_b n -100.0 pair_hand_p_a p -100.0} {
    ok pair_bench_$cell [list apply {{cell type expected} {
        set figures [pair_hand_run $cell $cell $type]
        puts [format "  %s offset %.3f uV, gm %.4f mS" $cell \
            [dict get $figures offset_signed_uv] [dict get $figures gm_ms]]
        assert {abs([dict get $figures offset_signed_uv] - $expected) < 2.0} "offset $figures"
        assert {abs([dict get $figures offset_uv] - abs($expected)) < 2.0} "magnitude $figures"
    } ::t} $cell $type $expected]
}

fails pair_bench_crossed "pair bench: the step across the gates moves the imbalance by * the wrong way for type n" \
    [list pair_hand_run crossed pair_hand_n_crossed n]
fails pair_bench_broken_device "ngspice *" [list pair_hand_run broken pair_hand_broken n]
fails pair_bench_missing_netlist "ngspice failed in *no_such.spice*" \
    [list pair_hand_run missing pair_hand_n_a n [file join $root tests cases no_such.spice]]
fails pair_figures_no_current "pair bench: i_b_ua = 0.0, not a current of the pair's sense" \
    [list prims_bench::pair_figures {i_a_ua 100.0 i_b_ua 0.0 balanced_na 1.0 stepped_na 900.0} n]

# just past the stretch row's limit, from the figures alone: 101 nA of
# imbalance against 1 mS gives 101 uV
ok pair_figures_past_limit {
    set figures [prims_bench::pair_figures {i_a_ua 100.0 i_b_ua 99.9 balanced_na 101.0 stepped_na 1101.0} n]
    assert {abs([dict get $figures offset_uv] - 101.0) < 1e-9} "$figures"
    assert {abs([dict get $figures offset_signed_uv] + 101.0) < 1e-9} "$figures"
}

# garbled and missing bench output
log_cases mirror {i_out_ua vgs_v} {
    garbled "unparsed figure in * 'i_out_ua = nan'"
    missing "figure i_out_ua missing from *"
}
log_cases pair {i_a_ua i_b_ua balanced_na stepped_na} {
    garbled "unparsed figure in * 'balanced_na = 3.4.5'"
    missing "figure balanced_na missing from *"
}

# the command outside signoff, and with a cell of another primitive
ok prims_bench_needs_signoff {
    set saved {}
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    try {
        lassign [run tclsh [file join $root prims benches run.tcl] mirror mirror_max] code output
    } finally {
        dict for {name value} $saved {
            set ::env($name) $value
        }
    }
    assert {$code == 1} "exit $code: $output"
    assert {[string match "*SIGNOFF_DIR is not set*" $output]} "output: $output"
}
fails prims_bench_wrong_cell "prims bench: pair_max is a pair, not a mirror" \
    {prims_bench::run mirror pair_max}
fails prims_bench_unknown "prims bench: unknown bench 'switch'" {prims_bench::run switch switch_max}
