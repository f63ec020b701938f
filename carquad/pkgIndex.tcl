package ifneeded carquad 0.1 [list apply {{dir} {
    foreach file {kit.tcl route.tcl res_array.tcl cap_array.tcl hbt_pair.tcl mos_mirror.tcl} {
        uplevel #0 [list source [file join $dir $file]]
    }
    package provide carquad 0.1
}} $dir]
