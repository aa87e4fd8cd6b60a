# Build one cell in Magic

set root [file normalize [file join [file dirname [info script]] ..]]
set cell $env(LIEFLIP_CELL)

# Magic exits with status 0 after an uncaught error in batch mode, so every step
# runs under catch and a failure exits with status 1.
if {[catch {
    source [file join $root lib lieflip.tcl]

    # draw the cell with its .mag files in build/mag
    file mkdir [file join $root build mag] [file join $root build gds]
    cd [file join $root build mag]
    drc off
    puts "build: drawing $cell"
    source [file join $root cells $cell.tcl]

    # write the views
    load $cell -silent
    select top cell
    writeall force
    gds write [file join $root build gds $cell.gds]
    if {![file exists [file join $root build gds $cell.gds]]} {
        error "Magic wrote no GDS"
    }
} message]} {
    puts stderr "build: $cell failed: $message\n$::errorInfo"
    exit 1
}
puts "build: wrote build/gds/$cell.gds"
exit 0
