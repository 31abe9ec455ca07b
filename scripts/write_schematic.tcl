# Writes the schematic of each cell from its parameter dict:
#   tclsh scripts/write_schematic.tcl OUT_DIR prims/NAME.params ...

lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require arlic

proc write_netlist {path header text} {
    set channel [open $path w]
    puts $channel $header
    puts -nonewline $channel $text
    close $channel
}

set out [lindex $argv 0]
file mkdir $out
foreach path [lrange $argv 1 end] {
    set name [file rootname [file tail $path]]
    lassign [arlic::read_params_file $path] primitive params
    set header "* $name: written by scripts/write_schematic.tcl from prims/$name.params"
    write_netlist [file join $out $name.spice] $header [arlic::netlist $primitive $name $params]

    # cells that Magic can't extract carry their own extracted netlist
    if {[info commands ::arlic::${primitive}::extracted] ne ""} {
        write_netlist [file join $out $name.ext.spice] "$header, as its extracted netlist" \
            [arlic::${primitive}::extracted $name $params]
    }
}
