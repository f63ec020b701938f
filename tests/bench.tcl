# Shared by the bench tests: the bench deck with cells replaced by stand-ins, run as signoff runs it

namespace eval bench {
    variable kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] bench-test-[pid]]
}

proc bench::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc bench::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Deck text with the named subcircuits taken out and the stand-in text added before .end.
# The kit's models are dropped; header goes first (parameters and the model libraries needed).
proc bench::deck {path cells header standins} {
    if {![file exists $path]} {
        error "no bench deck $path"
    }
    set text [slurp $path]
    regsub -all -line {^\s*\.lib .*$} $text "" text
    foreach cell $cells {
        if {![regsub "\n\\.subckt $cell .*?\n\\.ends\n" $text "\n" text]} {
            error "the bench deck holds no $cell subcircuit"
        }
    }
    if {![regsub {\n\.end\s*$} $text "\n$header\n$standins\n.end\n" text]} {
        error "the bench deck has no .end"
    }
    return $text
}

# Runs a deck in its own folder with signoff's start-up settings (numdgt above all, because alter
# reads $&value as printed); returns ngspice's output, which is also left in run.log
proc bench::run {name text} {
    variable scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    spit [file join $folder run.sp] $text
    spit [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    set ::env(SPICE_USERINIT_DIR) $folder
    set here [pwd]
    cd $folder
    catch {exec ngspice -b run.sp 2>@1} output
    cd $here
    spit [file join $folder run.log] $output
    return $output
}

proc bench::folder {name} {
    variable scratch
    return [file join $scratch $name]
}

# Lines that signoff's scan of a log would take as errors, which void a run
proc bench::errors {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M(?!\s*=)|^\s*error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit|^Warning from checkvalid|^Warning: (upper|lower) limit|^Warning : IC on non-existent node} $line]} {
            lappend found $line
        }
    }
    return $found
}

# Figures printed as "name = number"
proc bench::figures {output names} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> key value] && $key in $names} {
            dict set figures $key $value
        }
    }
    return $figures
}

# A figure of a run that must have run cleanly
proc bench::figure {output key} {
    set errors [errors $output]
    if {[llength $errors]} {
        error "the run failed: [lindex $errors 0]"
    }
    set figures [figures $output [list $key]]
    if {![dict exists $figures $key]} {
        error "the run printed no $key"
    }
    return [dict get $figures $key]
}

# Figures that signoff would take from a run: none if the run failed, else every finite number
proc bench::accepted {output names} {
    if {[llength [errors $output]]} {
        return {}
    }
    set found {}
    dict for {key value} [figures $output $names] {
        if {[string is double -strict $value] && ![string match -nocase *nan* $value] && abs($value) < 1e30} {
            lappend found $key
        }
    }
    return $found
}

proc bench::near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc bench::cleanup {} {
    variable scratch
    file delete -force $scratch
}
