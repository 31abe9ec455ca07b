# Magic batch script: draws each cell of ARLIC_PARAMS into ARLIC_BUILD

lappend auto_path [file normalize lib]
package require arlic

set build [file normalize $env(ARLIC_BUILD)]
set python python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}
set extra_script [file normalize scripts/gds_extra.py]

# layers that Magic does not write go in by KLayout
proc write_extra {base} {
    global python extra_script
    file delete $base.extra
    if {![llength $arlic::gds_extra]} {
        return
    }
    set channel [open $base.extra w]
    foreach item $arlic::gds_extra {
        puts $channel [join $item " "]
    }
    close $channel
    exec $python $extra_script $base.gds $base.extra
}
file mkdir $build/mag $build/gds
set status 0
foreach path $env(ARLIC_PARAMS) {
    set name [file rootname [file tail $path]]
    if {[catch {
        lassign [arlic::read_params_file $path] primitive params
        arlic::draw $primitive $name $params
        set here [pwd]
        cd $build/mag
        save $name
        cd $here
        gds write $build/gds/$name.gds
        write_extra $build/gds/$name
    } message]} {
        puts stderr "build_layout: $name: $message"
        set status 1
        break
    }
    puts "build_layout: $name drawn"
}
if {$status} {
    exit 1
}
quit -noprompt
