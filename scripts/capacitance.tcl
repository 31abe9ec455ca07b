# Capacitance of a two-port cell at 1 MHz, one port driven, the other and the substrate grounded

source [file join [file dirname [info script]] spice.tcl]

namespace eval ::capacitance {
    variable corners {typ bcs wcs}
}

proc ::capacitance::deck {cell corner} {
    variable corners
    if {$corner ni $corners} {
        error "capacitor corner '$corner' is not one of [join $corners {, }]"
    }
    return [format {Capacitance of %1$s at 1 MHz

.include cell.spice
.lib cornerCAP.lib cap_%2$s
.temp 27

Xcell drive 0 %1$s
Vdrive drive 0 dc 0 ac 1

.control
ac lin 1 1e6 1e6
let c_pf = imag(-i(Vdrive)) / (2 * pi * frequency) * 1e12
let g_us = real(-i(Vdrive)) * 1e6
echo "c_pf = $&c_pf"
echo "g_us = $&g_us"
.endc

.end
} $cell $corner]
}

# Figures c_pf and g_us of netlist's cell, in a fresh run folder
proc ::capacitance::measure {folder netlist cell {corner typ}} {
    spice::prepare $folder capacitance.sp [deck $cell $corner] [list cell.spice $netlist]
    return [spice::simulate $folder capacitance.sp {c_pf g_us}]
}
