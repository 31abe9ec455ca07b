# Magic batch script: draws each cell of ARLIC_PARAMS into ARLIC_BUILD

lappend auto_path [file normalize lib]
package require arlic

set build [file normalize $env(ARLIC_BUILD)]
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
