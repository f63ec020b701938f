# Smallest emitter current of each output follower, and how far it falls below its mean (the share
# of the load current that the follower carries), from the device currents that the outbuf
# bench writes (ngspice ASCII raw files follower_*) in its run folder. The follower devices are
# the npn13G2 instances of cell outbuf whose emitter is on OUTP or OUTN, found in the run's
# netlists, so the same script serves the schematic and the extracted cell.
# Usage: tclsh benches/follower_current.tcl ?FOLDER?   (default $SIGNOFF_DIR)

proc fail {message} {
    puts stderr "follower_current: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# SPICE lines with continuations joined, comments dropped
proc spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Names of the outbuf instances in the bench
proc instances {lines} {
    set names {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} {
            continue
        }
        set model ""
        foreach word $words {
            if {[string first = $word] < 0} {
                set model $word
            }
        }
        if {[string equal -nocase $model outbuf]} {
            lappend names [string tolower [lindex $words 0]]
        }
    }
    return $names
}

# Follower devices of subckt outbuf: a dict from device name to OUTP or OUTN
proc followers {lines} {
    set inside 0
    set found 0
    set devices [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] outbuf]} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {[string match x* $first] && [llength $words] >= 6
                && [string equal -nocase [lindex $words 5] npn13g2]} {
            set emitter [string toupper [lindex $words 3]]
            foreach port {OUTP OUTN} {
                if {$emitter eq $port || [string match ${port}__* $emitter]} {
                    dict set devices $first $port
                }
            }
        }
    }
    if {!$found} {
        fail "no subckt outbuf in the run's netlists"
    }
    foreach port {OUTP OUTN} {
        if {$port ni [dict values $devices]} {
            fail "subckt outbuf has no npn13G2 with its emitter on $port"
        }
    }
    return $devices
}

# ASCII raw file: a dict from lower-case vector name to its list of values
proc raw {path} {
    set text [slurp $path]
    if {![regexp -line {^No\. Variables:\s*(\d+)\s*$} $text -> count]
            || ![regexp -line {^No\. Points:\s*(\d+)\s*$} $text -> points]} {
        fail "$path: no variable or point count"
    }
    if {$points == 0} {
        fail "$path: no points"
    }
    set head [string first "\nVariables:" $text]
    set body [string first "\nValues:" $text]
    if {$head < 0 || $body < $head} {
        fail "$path: no Variables or Values section"
    }
    set names {}
    foreach line [lrange [split [string range $text $head $body] \n] 2 end-1] {
        if {[llength $line] < 3 || ![string is integer -strict [lindex $line 0]]} {
            fail "$path: garbled variable line '$line'"
        }
        lappend names [string tolower [lindex $line 1]]
    }
    if {[llength $names] != $count} {
        fail "$path: [llength $names] variables listed, $count expected"
    }
    set values [regexp -all -inline {\S+} [string range $text [expr {$body + 8}] end]]
    if {[llength $values] != $points * ($count + 1)} {
        fail "$path: [llength $values] values, [expr {$points * ($count + 1)}] expected"
    }
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set index 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $values $index] != $point} {
            fail "$path: point $point is numbered '[lindex $values $index]'"
        }
        incr index
        foreach name $names {
            set value [lindex $values $index]
            if {![string is double -strict $value]} {
                fail "$path: '$value' is not a number"
            }
            dict lappend data $name $value
            incr index
        }
    }
    return $data
}

set folder [expr {$argc ? [lindex $argv 0] : ([info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "")}]
if {$folder eq ""} {
    fail "no run folder given and SIGNOFF_DIR is not set"
}

# The bench says how many files it wrote; none means a run without transients
if {![regexp {follower currents written: (\d+) files} [slurp [file join $folder run.log]] -> written]} {
    fail "run.log does not say how many follower current files were written"
}
set files [lsort -dictionary [glob -nocomplain -directory $folder follower_*]]
if {[llength $files] != $written} {
    fail "run.log says $written follower current files, the folder holds [llength $files]"
}
if {$written == 0} {
    puts "follower currents: no transient in this run"
    exit 0
}

set deck [spice_lines [slurp [file join $folder run.sp]]]
set names [instances $deck]
if {![llength $names]} {
    fail "run.sp instantiates no outbuf"
}
set cells $deck
if {[file exists [file join $folder cells.spice]]} {
    set cells [concat $cells [spice_lines [slurp [file join $folder cells.spice]]]]
}
set devices [followers $cells]

# Time-weighted mean of a waveform
proc mean {times values} {
    set area 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    if {!($span > 0.0)} {
        fail "the run's time does not advance"
    }
    return [expr {$area / $span}]
}

set smallest ""
set swing ""
foreach path $files {
    set data [raw $path]
    if {![dict exists $data time]} {
        fail "[file tail $path] has no time"
    }
    set times [dict get $data time]
    foreach name $names {
        foreach port {OUTP OUTN} {
            set total {}
            dict for {device side} $devices {
                if {$side ne $port} {
                    continue
                }
                set vector "i(@q.$name.$device.qnpn13g2\[ie\])"
                if {![dict exists $data $vector]} {
                    fail "[file tail $path] has no $vector"
                }
                set current [dict get $data $vector]
                if {![llength $total]} {
                    set total [lrepeat [llength $current] 0.0]
                }
                set index 0
                foreach value $current {
                    lset total $index [expr {[lindex $total $index] - $value}]
                    incr index
                }
            }
            set least [tcl::mathfunc::min {*}$total]
            set below [expr {[mean $times $total] - $least}]
            puts [format "follower %s %s: smallest emitter current %.4f mA, %.4f mA below its mean, in %s" \
                $name $port [expr {$least * 1e3}] [expr {$below * 1e3}] [file tail $path]]
            if {$smallest eq "" || $least < $smallest} {
                set smallest $least
            }
            if {$swing eq "" || $below > $swing} {
                set swing $below
            }
        }
    }
}
puts [format "min_current_ma = %.5g" [expr {$smallest * 1e3}]]
puts [format "follower_swing_ma = %.5g" [expr {$swing * 1e3}]]
