# ILPA sizing: a digest of every file that make sizing reads, recorded in
# the files that it writes

namespace eval ::sizing {
    variable report_path blocks/ilpa/sizing_report.txt

    # The kit's models go in by name and size, because their text is large
    # and only changes with a new kit
    variable kit_models libs.tech/ngspice/models
    variable kit_init libs.tech/ngspice/.spiceinit
}

# Project files that the run reads, including its own code and the
# generators and dict of the extracted switch
proc ::sizing::digest_inputs {} {
    variable root
    variable parts
    variable params_path
    variable limits_path
    variable switch_path
    variable reference_path
    set paths [list blocks/ilpa/sizing.tcl $params_path $limits_path $switch_path $reference_path \
        models/inductor.lib scripts/spice.tcl scripts/build_layout.tcl]
    foreach part $parts {
        lappend paths blocks/ilpa/$part.tcl
    }
    foreach pattern {blocks/ilpa/sizing/*.sp lib/arlic/*.tcl} {
        foreach path [glob -nocomplain -directory $root $pattern] {
            lappend paths [string range $path [string length $root/] end]
        }
    }
    return [lsort -unique $paths]
}

proc ::sizing::kit_listing {} {
    variable kit_models
    variable kit_init
    if {![info exists ::env(PDK_ROOT)]} {
        error "sizing: PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set folder [file join $kit $kit_models]
    set files [lsort [glob -nocomplain -types f -directory $folder *]]
    if {![llength $files]} {
        error "sizing: no model files in $folder"
    }
    lappend files [file join $kit $kit_init]
    set lines {}
    foreach path $files {
        lappend lines "[file tail $path] [file size $path]"
    }
    return $lines
}

# sha256 of each input's text, then of the list with the kit's names and sizes
proc ::sizing::digest {{paths {}}} {
    variable root
    if {![llength $paths]} {
        set paths [digest_inputs]
    }
    set lines {}
    foreach path $paths {
        set full [file join $root $path]
        if {![file isfile $full]} {
            error "sizing: digest input $path is missing"
        }
        lappend lines "[lindex [exec sha256sum $full] 0] $path"
    }
    set text [join [concat $lines [kit_listing]] \n]
    return [lindex [exec sha256sum << $text] 0]
}

proc ::sizing::digest_line {comment digest} {
    return "$comment sizing digest $digest"
}

# The digest that a written file records, from its line "... sizing digest HEX"
proc ::sizing::recorded_digest {path} {
    if {![file isfile $path]} {
        error "sizing: no file $path"
    }
    set found [regexp -all -inline -line {sizing digest ([0-9a-f]{64})$} [spice::read_text $path]]
    if {[llength $found] != 2} {
        error "sizing: $path holds no single sizing digest line"
    }
    return [lindex $found 1]
}

proc ::sizing::check_digest {path digest} {
    variable root
    if {[recorded_digest [file join $root $path]] ne $digest} {
        error "sizing: $path is stale, because its inputs changed since make sizing wrote it (run make sizing)"
    }
}
