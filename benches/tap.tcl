# ----------------------------------------------------------------------------
# tap.tcl  Signoff command of the locked line's tap bench
# ----------------------------------------------------------------------------
# Usage under signoff: tclsh benches/tap.tcl [max_step | start], where
# max_step (for example 10p) limits ngspice's time step in the search and
# the closed runs for the check of step control; without it the search
# runs at ngspice's default step and the closed runs at 20 ps.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require montage

# tclsh benches/tap.tcl start runs the first 30 cycles from the predicted
# lock VCTRL instead, closed from the start.
if {$argc == 1 && [lindex $argv 0] eq "start"} {
    set code [catch {montage::tap::start_run [file join $root design dll.predict.csv]} result]
} elseif {$argc > 1 || ($argc == 1 && ![regexp {^[0-9.]+[pn]?$} [lindex $argv 0]])} {
    puts stderr "usage: tclsh benches/tap.tcl \[max_step | start\]"
    exit 1
} else {
    set code [catch {montage::tap::run [file join $root design dll.predict.csv] [lindex $argv 0]} result]
}
if {$code} {
    puts stderr $result
    exit 1
}
puts $result
