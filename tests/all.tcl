# Runs every tests/*.test.tcl and ends with "N passed, N failed"

source [file join [file dirname [info script]] lib.tcl]
::t::load_listed

set files [lsort [glob -nocomplain -directory [file join $::t::root tests] *.test.tcl]]
if {[llength $files] == 0} {
    puts "no test files found"
    exit 1
}
# A test file runs in ::t, where a name that it sets and that is also
# global lands in the global, so the file's name and start stay in ::t::tally
foreach path $files {
    set ::t::tally::file [file tail $path]
    set ::t::tally::started [clock milliseconds]
    puts "== $::t::tally::file"
    if {[catch {namespace eval ::t [list source $path]} message]} {
        ::t::report [file rootname $::t::tally::file] 0 "test file crashed: $message"
    }
    puts [format "== time %s: %.0f s" $::t::tally::file \
        [expr {([clock milliseconds] - $::t::tally::started) / 1000.0}]]
}
if {$::t::tally::missed} {
    puts "$::t::tally::missed listed misses"
}
puts "$::t::tally::passed passed, $::t::tally::failed failed"
exit [expr {$::t::tally::failed > 0}]
