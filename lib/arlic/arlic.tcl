# ARLIC layout primitives for IHP SG13G2 thick-oxide devices

namespace eval arlic {
    variable grid_nm 5
    variable primitives {switch guard_ptap guard_ntap cmim_array rppd inductor pair mirror}
}

# Parameter checks
#
# A parameter table maps each key to {kind low high}: kind is int, real or
# enum (low then holds the allowed words). Real values must lie on a 0.005
# step, which for lengths in um is the 5 nm manufacturing grid.

proc arlic::range_text {row} {
    lassign $row kind low high
    if {$kind eq "enum"} {
        return "one of [join $low {, }]"
    }
    return "$low to $high"
}

proc arlic::fail {primitive key row message} {
    error "$primitive: $key $message (range [range_text $row])"
}

proc arlic::check_params {primitive table params} {
    if {[catch {dict size $params}]} {
        error "$primitive: parameters are not a Tcl dict"
    }
    foreach key [dict keys $params] {
        if {![dict exists $table $key]} {
            error "$primitive: unknown key '$key' (keys: [join [dict keys $table] {, }])"
        }
    }
    dict for {key row} $table {
        lassign $row kind low high
        if {![dict exists $params $key]} {
            fail $primitive $key $row "is missing"
        }
        set value [dict get $params $key]
        switch -- $kind {
            int {
                if {![regexp {^[0-9]+$} $value]} {
                    fail $primitive $key $row "= '$value' is not an integer"
                }
                set value [scan $value %d]
            }
            real {
                if {![regexp {^[0-9]+(\.[0-9]+)?$} $value]} {
                    fail $primitive $key $row "= '$value' is not a number"
                }
            }
            enum {
                if {$value ni $low} {
                    fail $primitive $key $row "= '$value' is not allowed"
                }
                continue
            }
            default {
                error "$primitive: table row for $key has unknown kind '$kind'"
            }
        }
        if {$value < $low || $value > $high} {
            fail $primitive $key $row "= $value is out of range"
        }
        if {$kind eq "real"} {
            nm $primitive $key $value
        }
    }
}

# The least gate length of each thick-oxide device type, n or p, below the
# table's own range, which holds for both
namespace eval arlic {
    variable min_length {n 0.45 p 0.40}
}

proc arlic::check_length {primitive table params} {
    variable min_length
    set type [dict get $params type]
    set low [dict get $min_length $type]
    set high [lindex [dict get $table length] 2]
    set length [dict get $params length]
    if {$length < $low} {
        error "$primitive: length = $length is out of range (range $low to $high for type $type)"
    }
}

# Junction area (um2) and perimeter (um) of one finger's side on a region of
# a row of fingers, as the netlists count it: an outer region belongs whole
# to its finger and adds its edge along the width, and an inner one is split
# evenly between its two fingers
proc arlic::finger_side {region fingers sd width} {
    set outer [expr {$region == 0 || $region == $fingers}]
    set share [expr {$outer ? 1.0 : 0.5}]
    return [list [expr {$sd * $width * $share}] \
        [expr {(2.0 * $sd + ($outer ? $width : 0.0)) * $share}]]
}

# A length in um to integer nm; it must sit on the manufacturing grid.
proc arlic::nm {primitive key value} {
    variable grid_nm
    set length [expr {round($value * 1000.0)}]
    if {abs($length - $value * 1000.0) > 1e-6 || $length % $grid_nm != 0} {
        error "$primitive: $key = $value is not on the ${grid_nm} nm grid"
    }
    return $length
}

# Metal current ratings
#
# Ratings are those of the SG13G2 Process Specification, section 2.15
# (Maximum Current Densities), which hold for 11 years at 105 C. We derate
# them to 125 C by Black's equation with a current exponent of 2 and an
# activation energy of 0.9 eV, which gives 0.50.

namespace eval arlic::em {
    variable derate_125c 0.50
    # layer: density for wide lines (mA/um), narrow-line limit (mA), widest narrow line (um)
    variable metal {
        metal1 {1.0 0.36 0.36}
        metal2 {2.0 0.60 0.30}
        metal3 {2.0 0.60 0.30}
        metal4 {2.0 0.60 0.30}
        metal5 {2.0 0.60 0.30}
    }
    variable contact_ma 0.3
    variable via_ma 0.4
}

proc arlic::em::density {layer} {
    variable metal
    variable derate_125c
    return [expr {[lindex [dict get $metal $layer] 0] * $derate_125c}]
}

# Rated current of one line of a given width (um) at 125 C
proc arlic::em::line_ma {layer width} {
    variable metal
    variable derate_125c
    lassign [dict get $metal $layer] density narrow_ma narrow_width
    if {$width <= $narrow_width} {
        return [expr {$narrow_ma * $derate_125c}]
    }
    return [expr {$density * $width * $derate_125c}]
}

proc arlic::em::contact_ma {} {
    variable contact_ma
    variable derate_125c
    return [expr {$contact_ma * $derate_125c}]
}

proc arlic::em::via_ma {} {
    variable via_ma
    variable derate_125c
    return [expr {$via_ma * $derate_125c}]
}

# Width (um) of a strap that carries current_ma alone, rounded up to 5 nm
# and never under min_width.
proc arlic::em::strap_width {layer current_ma min_width} {
    set width [expr {$current_ma / [density $layer]}]
    set width_nm [expr {int(ceil($width * 1000.0 / 5.0 - 1e-9)) * 5}]
    set min_nm [expr {round($min_width * 1000.0)}]
    if {$width_nm < $min_nm} {
        set width_nm $min_nm
    }
    return [expr {$width_nm / 1000.0}]
}

# Netlist helpers

proc arlic::spice_um {value} {
    return [format %gu $value]
}

proc arlic::spice_area {value} {
    return [format %gp $value]
}

proc arlic::read_params_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*#} $line]} {
            continue
        }
        lappend lines $line
    }
    set data [join $lines \n]
    if {[catch {dict size $data}]} {
        error "$path: not a Tcl dict"
    }
    if {![dict exists $data primitive]} {
        error "$path: no 'primitive' key"
    }
    set primitive [dict get $data primitive]
    if {$primitive ni $arlic::primitives} {
        error "$path: unknown primitive '$primitive'"
    }
    return [list $primitive [dict remove $data primitive]]
}

# The same dict through each primitive's procs
proc arlic::check {primitive params} {
    return [${primitive}::check $params]
}

proc arlic::netlist {primitive name params} {
    ${primitive}::check $params
    return [${primitive}::netlist $name $params]
}

proc arlic::draw {primitive name params} {
    ${primitive}::check $params
    return [${primitive}::draw $name $params]
}

set arlic_dir [file dirname [file normalize [info script]]]
source [file join $arlic_dir geometry.tcl]
source [file join $arlic_dir guard.tcl]
source [file join $arlic_dir switch.tcl]
source [file join $arlic_dir cmim.tcl]
source [file join $arlic_dir rppd.tcl]
source [file join $arlic_dir inductance.tcl]
source [file join $arlic_dir inductor.tcl]
source [file join $arlic_dir shunt.tcl]
source [file join $arlic_dir row.tcl]
source [file join $arlic_dir pair.tcl]
source [file join $arlic_dir mirror.tcl]
unset arlic_dir

package provide arlic 0.1
