# Runs one cell's build script in Magic and writes its GDS; exits 1 on any error.
# Called as: magic -dnull -noconsole -rcfile RC cells/make_cell.tcl, with CARQUAD_CELL and CARQUAD_OUT set.
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root carquad]
set cell $env(CARQUAD_CELL)
set status [catch {
    package require carquad
    cellname delete $cell
    load $cell -silent
    source [file join $root cells $cell.tcl]
    select top cell
    gds write $env(CARQUAD_OUT)
} message]
if {$status} {
    puts stderr "make_cell $cell: $message"
    file delete -force $env(CARQUAD_OUT)
    exit 1
}
quit -noprompt
