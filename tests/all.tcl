# tcltest restores the environment it found after every file
set root [file dirname [file dirname [file normalize [info script]]]]
set ::env(KIESEL_ROOT) $root
package require tcltest
lappend auto_path [file join $root lib]

tcltest::configure -testdir [file join $root tests] -singleproc 1 -verbose {pass error} \
    -tmpdir [file join $root build tests]
file mkdir [file join $root build tests]
if {[info exists ::env(KIESEL_TESTS)]} {
    tcltest::configure -file $::env(KIESEL_TESTS)
}
# Magic renames Tcl's clock to orig_clock, and runAllTests calls clock
if {[info commands clock] eq "" && [info commands orig_clock] ne ""} {
    interp alias {} clock {} orig_clock
}
tcltest::runAllTests
quit -noprompt
