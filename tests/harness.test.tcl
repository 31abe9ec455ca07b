# The test runner's own counts

# Test files run in ::t, so a test's variable named like a count must not
# reach the counts
ok harness_own_variables_leave_the_count {
    set before [list $::t::tally::passed $::t::tally::failed $::t::tally::missed $::t::tally::listed]
    set passed -1
    set failed -1
    set missed -1
    set listed {}
    set after [list $::t::tally::passed $::t::tally::failed $::t::tally::missed $::t::tally::listed]
    assert {$before eq $after} "counts $before became $after"
}
