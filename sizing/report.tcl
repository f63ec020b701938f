# Reading the limits, the configuration and a sign-off report, and the factor-of-2 comparison

package require json
package require csv

namespace eval sizing {
    variable factor 2.0
}

proc sizing::fail {message} {
    return -code error -errorcode {SIZING} $message
}

# Corners of a limits file
proc sizing::read_corners {path} {
    if {[catch {open $path} channel]} {
        fail "can't read the corners: $channel"
    }
    set text [read $channel]
    close $channel

    set corners {}
    set current {}
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[string index $line 0] eq "\["} {
            if {[dict size $current]} {
                lappend corners $current
            }
            set current [expr {$line eq "\[\[corner\]\]" ? {res typ cap typ hbt typ} : {}}]
            continue
        }
        if {![dict size $current]} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            fail "$path: can't read the line '$line'"
        }
        dict set current $key [string trim $value {"}]
    }
    if {[dict size $current]} {
        lappend corners $current
    }

    foreach corner $corners {
        if {![dict exists $corner name] || ![dict exists $corner temp]
                || ![string is double -strict [dict get $corner temp]]} {
            fail "$path: a corner lacks its name or temperature"
        }
        foreach part {res cap hbt} {
            if {[dict get $corner $part] ni {typ bcs wcs}} {
                fail "$path: corner [dict get $corner name] has $part = [dict get $corner $part]"
            }
        }
        if {[dict exists $corner vdd] && ![string is double -strict [dict get $corner vdd]]} {
            fail "$path: corner [dict get $corner name] has vdd = [dict get $corner vdd]"
        }
    }
    if {![llength $corners]} {
        fail "$path holds no \[\[corner\]\]"
    }
    return $corners
}

# Spec row of a figure, given as BENCH.NAME or as NAME alone
proc sizing::row_for_figure {config quantity fallback} {
    if {[catch {open $config} channel]} {
        return $fallback
    }
    set text [read $channel]
    close $channel
    foreach block [lrange [split [string map [list "\[\[spec\]\]" \x01] $text] \x01] 1 end] {
        set block [lindex [split [string map [list "\n\[" \x01] $block] \x01] 0]
        if {![regexp -line {^\s*figure\s*=\s*"(([^".]+)\.([^"]+))"} $block -> whole - found]} continue
        if {[string first . $quantity] >= 0 ? $whole ne $quantity : $found ne $quantity} continue
        if {![regexp -line {^\s*samples\s*=} $block]
                && [regexp -line {^\s*name\s*=\s*"([^"]+)"} $block -> name]} {
            return $name
        }
    }
    return $fallback
}

# Figure and corner of a row in a sign-off report
proc sizing::read_report {path row} {
    if {![file isfile $path]} {
        fail "no sign-off report at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {json::many-json2dict $text} values] || [llength $values] != 1} {
        fail "$path is not a JSON report"
    }
    set report [lindex $values 0]
    if {[catch {dict exists $report figures} has] || !$has
            || [catch {dict size [dict get $report figures]}]} {
        fail "$path has no figures"
    }

    set figures [dict get $report figures]
    set schematic 0
    if {[dict exists $figures spec.$row]} {
        set value [dict get $figures spec.$row]
    } elseif {[dict exists $figures spec.$row.schematic]} {
        set value [dict get $figures spec.$row.schematic]
        set schematic 1
    } else {
        return -code error -errorcode {SIZING MISSING} "$path has no figure spec.$row"
    }
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        fail "$path: spec.$row is '$value', not a number"
    }

    # Corner from the row's text; a row held on the schematic has its own item
    set texts {}
    catch {
        foreach note [dict get $report checks spec notes] {
            if {[regexp "^stretch row [regsub -all {\W} $row {\\&}], \[^:\]*: (.*)$" $note -> result]} {
                lappend texts $result
            }
        }
        foreach item [dict get $report checks spec items] {
            if {[dict get $item name] in [list $row $row/schematic]} {
                lappend texts [dict get $item text]
            }
        }
    }
    foreach result $texts {
        if {[regexp {^\S+(?: [^(]*)? \([^)]*\) at ([^;]+?)(?:; (\d+) values from (\S+) to (\S+?)(?:,.*)?)?$} \
                $result -> where count low high]} {
            if {($low ne "" && ![string is double -strict $low]) || ($high ne "" && ![string is double -strict $high])} {
                fail "$path: the range of spec.$row is '$low' to '$high'"
            }
            return [dict create value $value corner $where schematic $schematic \
                        count [expr {$count eq "" ? 1 : $count}] \
                        low [expr {$low eq "" ? $value : $low}] high [expr {$high eq "" ? $value : $high}]]
        }
    }
    fail "$path gives spec.$row but not the corner it was taken at"
}

# Corner values beside the report: every value of the row at each corner, in the order printed
proc sizing::read_values {path row} {
    set values {}
    if {![file isfile $path]} {
        return $values
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path is not a sign-off table of values"
    }
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] name where value
        if {$name ne $row || [llength $where] != 1} continue
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            fail "$path: $row at $where is '$value'"
        }
        dict lappend values $where $value
    }
    return $values
}

# Figure and table of a row together: every corner's values, the figure's among them
proc sizing::corner_values {found values} {
    set where [dict get $found corner]
    if {![dict exists $values $where] || [dict get $found value] ni [dict get $values $where]} {
        dict lappend values $where [dict get $found value]
    }
    return $values
}

proc sizing::within {simulated predicted} {
    variable factor
    set ratio [expr {double($simulated) / $predicted}]
    return [expr {$ratio <= $factor && $ratio >= 1.0 / $factor}]
}

# The same for a figure in dB: a factor of 2 in amplitude is 6.02 dB either way
proc sizing::within_db {simulated predicted} {
    variable factor
    return [expr {abs($simulated - $predicted) <= 20.0 * log10($factor)}]
}

# How far a value is from its prediction, as a factor (dB figures in amplitude); a sign
# opposite to the prediction's is as far as can be
proc sizing::distance {simulated predicted {scale ratio}} {
    if {$scale eq "db"} {
        return [expr {pow(10.0, abs($simulated - $predicted) / 20.0)}]
    }
    set ratio [expr {double($simulated) / $predicted}]
    if {!($ratio > 0.0)} {
        return Inf
    }
    return [expr {max($ratio, 1.0 / $ratio)}]
}

# The value of a corner that decides it: the largest for a figure held to a maximum, otherwise
# the one farthest from the prediction, whatever the order they were printed in
proc sizing::worst {values predicted {scale ratio} {pick farthest}} {
    set chosen [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$pick eq "largest"} {
            if {$value > $chosen} {
                set chosen $value
            }
        } elseif {[distance $value $predicted $scale] > [distance $chosen $predicted $scale]} {
            set chosen $value
        }
    }
    return $chosen
}

proc sizing::held {simulated predicted {scale ratio}} {
    if {$scale eq "db"} {
        return [within_db $simulated $predicted]
    }
    return [within $simulated $predicted]
}

# Predicted against simulated at every corner. predict is a command prefix that takes a corner
# and returns the prediction; where the table of values lacks corners, the report's two ends are
# compared with the predictions' ends instead.
proc sizing::compare_corners {corners found values predict {scale ratio} {pick farthest}} {
    set names [lmap corner $corners {dict get $corner name}]
    if {[dict get $found corner] ni $names} {
        fail "the report's figure was taken at [dict get $found corner], which is no corner of the limits"
    }
    set values [corner_values $found $values]

    set pairs {}
    set predictions {}
    set held 1
    foreach corner $corners {
        set predicted [{*}$predict $corner]
        lappend predictions $predicted
        set name [dict get $corner name]
        set simulated ""
        if {[dict exists $values $name]} {
            set simulated [worst [dict get $values $name] $predicted $scale $pick]
            if {![held $simulated $predicted $scale]} {
                set held 0
            }
        }
        lappend pairs [list $name $predicted $simulated]
    }

    # Ends of the range without every corner's value
    if {[dict size $values] < [llength $corners] && [dict get $found count] >= [llength $corners]} {
        set sorted [lsort -real $predictions]
        lappend pairs [list lowest [lindex $sorted 0] [dict get $found low]] \
            [list highest [lindex $sorted end] [dict get $found high]]
        if {![held [dict get $found low] [lindex $sorted 0] $scale]
                || ![held [dict get $found high] [lindex $sorted end] $scale]} {
            set held 0
        }
    }
    return [list $pairs $held]
}

# Predicted against simulated for one figure of a block. The block's namespace gives its figures
# (row, key in its predictions, label, unit, scale and pick of each) and predict, by corner.
proc sizing::compare_figure {block corners figure found values} {
    set how [dict get [set ${block}::figures] $figure]
    return [compare_corners $corners $found $values [list ::sizing::predicted $block [dict get $how key]] \
                [dict get $how scale] [dict get $how pick]]
}

proc sizing::predicted {block key corner} {
    set prediction [${block}::predict $corner]
    if {![dict exists $prediction $key] || [dict get $prediction $key] eq ""} {
        fail "[set ${block}::title]: no prediction of $key at [dict get $corner name]"
    }
    return [dict get $prediction $key]
}

proc sizing::print_figure_pairs {block corners figure pairs found row} {
    variable factor
    set how [dict get [set ${block}::figures] $figure]
    set scale [dict get $how scale]
    set where [expr {[dict get $found schematic] ? "schematic, not extracted" : "extracted"}]
    puts "[set ${block}::title] [dict get $how label] ([dict get $how unit]) predicted against simulated, row $row ($where)"
    set measure [expr {$scale eq "db" ? "dB off" : "ratio"}]
    puts [format "  %-13s %5s %4s %4s %5s %10s %10s %7s" corner vdd hbt res temp predicted simulated $measure]
    set known {}
    foreach corner $corners {
        dict set known [dict get $corner name] $corner
    }
    foreach pair $pairs {
        lassign $pair name predicted simulated
        set corner [expr {[dict exists $known $name] ? [dict get $known $name] : {vdd "" hbt "" res "" temp ""}}]
        set line [format "  %-13s %5s %4s %4s %5s %10.3f" $name [dict get $corner vdd] [dict get $corner hbt] \
                      [dict get $corner res] [dict get $corner temp] $predicted]
        if {$simulated eq ""} {
            puts [format "%s %10s %7s" $line - -]
            continue
        }
        set off [expr {$scale eq "db" ? $simulated - $predicted : $simulated / $predicted}]
        set mark [expr {[held $simulated $predicted $scale] ? "" : "  outside the factor of [format %g $factor]"}]
        if {$scale ne "db" && $simulated * $predicted <= 0.0} {
            set mark "  opposite sign, outside the factor of [format %g $factor]"
        }
        puts [format "%s %10.3f %7.3f%s" $line $simulated $off $mark]
    }
}
