# Runs every tests/*.test.tcl and ends with "N passed, N failed"

source [file join [file dirname [info script]] lib.tcl]
::t::load_listed

set files [lsort [glob -nocomplain -directory [file join $::t::root tests] *.test.tcl]]
if {[llength $files] == 0} {
    puts "no test files found"
    exit 1
}
foreach path $files {
    puts "== [file tail $path]"
    if {[catch {namespace eval ::t [list source $path]} message]} {
        ::t::report [file rootname [file tail $path]] 0 "test file crashed: $message"
    }
}
if {$::t::tally::missed} {
    puts "$::t::tally::missed listed misses"
}
puts "$::t::tally::passed passed, $::t::tally::failed failed"
exit [expr {$::t::tally::failed > 0}]
