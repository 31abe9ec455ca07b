# Writes the schematic of each cell from its parameter dict:
#   tclsh scripts/write_schematic.tcl OUT_DIR prims/NAME.params ...

lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require arlic

set out [lindex $argv 0]
file mkdir $out
foreach path [lrange $argv 1 end] {
    set name [file rootname [file tail $path]]
    lassign [arlic::read_params_file $path] primitive params
    set text [arlic::netlist $primitive $name $params]
    set channel [open [file join $out $name.spice] w]
    puts $channel "* $name: written by scripts/write_schematic.tcl from prims/$name.params"
    puts -nonewline $channel $text
    close $channel

    # cells that Magic can't extract carry their own extracted netlist
    if {[info commands ::arlic::${primitive}::extracted] ne ""} {
        arlic::${primitive}::check $params
        set channel [open [file join $out $name.ext.spice] w]
        puts $channel "* $name: written by scripts/write_schematic.tcl from prims/$name.params, as its extracted netlist"
        puts -nonewline $channel [arlic::${primitive}::extracted $name $params]
        close $channel
    }
}
