# The parallel ngspice runner: order of results, workers, and failures

source [file join $root scripts spice.tcl]

proc spice_deck {value} {
    return "Runner test deck\nR1 a 0 1k\nV1 a 0 dc $value\n.control\nop\nlet x = v(a)\necho \"x = \$&x\"\n.endc\n.end\n"
}

# later jobs finish first when their decks are quicker, so the order is checked
ok spice_results_in_job_order {
    set jobs {}
    foreach value {3 1 2 5} {
        spice::prepare build/tests/spice/run$value deck.sp [spice_deck $value] {}
        lappend jobs [list build/tests/spice/run$value deck.sp x]
    }
    set ::env(ARLIC_WORKERS) 2
    try {
        set results [spice::simulate_many $jobs]
    } finally {
        unset ::env(ARLIC_WORKERS)
    }
    set values [lmap figures $results {expr {round([dict get $figures x])}}]
    assert {$values eq {3 1 2 5}} "values $values"
}

ok spice_broken_job_fails {
    spice::prepare build/tests/spice/good deck.sp [spice_deck 1] {}
    spice::prepare build/tests/spice/broken deck.sp "Runner test deck\nR1 a 0\n.control\nop\n.endc\n.end\n" {}
    set status [catch {spice::simulate_many [list [list build/tests/spice/good deck.sp x] \
        [list build/tests/spice/broken deck.sp x]]} message]
    assert {$status == 1} "a broken run passed"
    assert {[string match "*build/tests/spice/broken*" $message]} "message: $message"
}

foreach {case value} {zero 0 garbled two} {
    fails spice_workers_$case "ARLIC_WORKERS = '$value' is not a positive integer" [list apply {{value} {
        set ::env(ARLIC_WORKERS) $value
        try {
            spice::workers
        } finally {
            unset ::env(ARLIC_WORKERS)
        }
    }} $value]
}
