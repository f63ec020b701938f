# Parameter checks shared by the carquad primitives

namespace eval carquad {
    variable grid 0.005
}

proc carquad::fail {message} {
    return -code error -errorcode {CARQUAD PARAMETER} "carquad: $message"
}

proc carquad::number {name value} {
    if {![string is double -strict $value]} {
        carquad::fail "$name must be a number, not '$value'"
    }
    return $value
}

proc carquad::count {name value} {
    if {![string is integer -strict $value]} {
        carquad::fail "$name must be a whole number, not '$value'"
    }
    return $value
}

proc carquad::at_least {name value minimum {rule ""}} {
    carquad::number $name $value
    if {$value < $minimum - 1e-9} {
        set why [expr {$rule eq "" ? "" : " ($rule)"}]
        carquad::fail "$name = $value is below $minimum$why"
    }
    return $value
}

proc carquad::at_most {name value maximum {rule ""}} {
    carquad::number $name $value
    if {$value > $maximum + 1e-9} {
        set why [expr {$rule eq "" ? "" : " ($rule)"}]
        carquad::fail "$name = $value is above $maximum$why"
    }
    return $value
}

proc carquad::on_grid {name value} {
    variable grid
    carquad::number $name $value
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        carquad::fail "$name = $value is off the $grid um grid"
    }
    return $value
}

# True when every name in the sequence has its mean position at the centre
proc carquad::centred {sequence} {
    set centre [expr {([llength $sequence] - 1) / 2.0}]
    foreach name [lsort -unique $sequence] {
        set positions [lsearch -all -exact $sequence $name]
        set sum 0.0
        foreach position $positions {
            set sum [expr {$sum + $position}]
        }
        if {abs($sum / [llength $positions] - $centre) > 1e-9} {
            return 0
        }
    }
    return 1
}
