# ----------------------------------------------------------------------------
# tap.tcl  Signoff command of the locked line's tap bench
# ----------------------------------------------------------------------------
# Usage under signoff: tclsh benches/tap.tcl [max_step], where max_step (for
# example 20p) limits ngspice's time step for the one check of default step
# control; without it the step control is ngspice's default.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require montage

if {$argc > 1 || ($argc == 1 && ![regexp {^[0-9.]+[pn]?$} [lindex $argv 0]])} {
    puts stderr "usage: tclsh benches/tap.tcl \[max_step\]"
    exit 1
}
if {[catch {montage::tap::run [file join $root design dll.predict.csv] [lindex $argv 0]} result]} {
    puts stderr $result
    exit 1
}
puts $result
