package ifneeded carquad 0.1 [list apply {{dir} {
    foreach file {kit.tcl res_array.tcl cap_array.tcl} {
        if {[file exists [file join $dir $file]]} {
            uplevel #0 [list source [file join $dir $file]]
        }
    }
    package provide carquad 0.1
}} $dir]
