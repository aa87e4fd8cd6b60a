# Test suite runner, run in Magic

set root [file normalize [file join [file dirname [info script]] ..]]
package require tcltest

# restore Tcl's clock, which Magic renames and tcltest needs for its timings
if {[info commands clock] eq "" && [info commands orig_clock] ne ""} {
    interp alias {} clock {} orig_clock
}

# run every test file in this interpreter, so that Magic's commands are at hand
file mkdir [file join $root build tests]
tcltest::configure -testdir [file join $root tests] -tmpdir [file join $root build tests] \
    -singleproc 1 -verbose {start pass error}
if {[info exists env(LIEFLIP_TESTS)]} {
    tcltest::configure -file $env(LIEFLIP_TESTS)
}
if {[llength [glob -nocomplain -directory [file join $root tests] *.test]] == 0} {
    puts stderr "tests: FAIL (no test file found)"
    exit 1
}

# fail on any failed test or on a file that would not load
if {[catch {tcltest::runAllTests} failed]} {
    puts stderr "tests: the runner failed: $failed"
    exit 1
}
if {$failed} {
    puts stderr "tests: FAIL"
    exit 1
}
puts "tests: PASS"
exit 0
