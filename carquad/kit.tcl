# Parameter checks and drawing helpers shared by the carquad primitives

namespace eval carquad {
    variable grid 0.005
}

# Parameter checks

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

proc carquad::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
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

# First label whose mean row or mean column is off the grid's centre, or "" for a common centroid
proc carquad::off_centre {grid} {
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set sums [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            dict lappend sums [lindex $grid $row $column] [list $row $column]
        }
    }
    dict for {label places} $sums {
        set row_sum 0.0
        set column_sum 0.0
        foreach place $places {
            lassign $place row column
            set row_sum [expr {$row_sum + $row}]
            set column_sum [expr {$column_sum + $column}]
        }
        set count [llength $places]
        if {abs($row_sum / $count - ($rows - 1) / 2.0) > 1e-9
                || abs($column_sum / $count - ($columns - 1) / 2.0) > 1e-9} {
            return $label
        }
    }
    return ""
}

# Option pairs over the defaults
proc carquad::options {command defaults arguments} {
    if {[llength $arguments] % 2} {
        carquad::fail "$command: options come in pairs (-name value), got '$arguments'"
    }
    set result $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            carquad::fail "$command: unknown option '$name', expected one of [join [dict keys $defaults] {, }]"
        }
        dict set result $name $value
    }
    return $result
}

# Point on the grid
proc carquad::point {name value} {
    if {[catch {llength $value} count] || $count != 2} {
        carquad::fail "$name must be a point {x y}, not '$value'"
    }
    foreach coordinate $value axis {x y} {
        carquad::on_grid "$name $axis" $coordinate
    }
    return $value
}

# Instance and label name
proc carquad::word {name value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        carquad::fail "$name must be a name of letters, digits and _ starting with a letter, not '$value'"
    }
    return $value
}

# Label of a matched element; dummy names the dummies' instances
proc carquad::label_name {name value} {
    carquad::word $name $value
    if {$value eq "dummy"} {
        carquad::fail "$name 'dummy' is kept for the dummies"
    }
    return $value
}

# Dimension on the grid
proc carquad::length {name value minimum rule} {
    carquad::number $name $value
    carquad::at_least $name $value $minimum $rule
    carquad::on_grid $name $value
    return $value
}

# Drawing in Magic
proc carquad::um {value} {
    return [format %.3fum $value]
}

proc carquad::paint_box {layer box} {
    lassign $box x1 y1 x2 y2
    box values [carquad::um $x1] [carquad::um $y1] [carquad::um $x2] [carquad::um $y2]
    paint $layer
}

proc carquad::instance_exists {name} {
    if {[catch {instance list celldef $name} definition]} {
        return 0
    }
    return [expr {$definition ne ""}]
}

# Generated device at its lower-left corner
proc carquad::place {device name x y parameters} {
    box values [carquad::um $x] [carquad::um $y] [carquad::um $x] [carquad::um $y]
    magic::gencell $device $name {*}$parameters
    if {![carquad::instance_exists $name]} {
        error "the generator did not place $name"
    }
}

# Cleanup after a failed drawing
proc carquad::remove {names} {
    foreach name $names {
        if {[carquad::instance_exists $name]} {
            catch {
                select clear
                select cell $name
                delete
            }
        }
    }
    select clear
}
