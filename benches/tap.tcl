# ----------------------------------------------------------------------------
# tap.tcl  Signoff command of the locked line's tap bench
# ----------------------------------------------------------------------------
# Usage under signoff: tclsh benches/tap.tcl [max_step | start], where
# max_step (for example 20p) limits ngspice's time step for the one check of
# default step control; without it the step control is ngspice's default.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require montage

# tclsh benches/tap.tcl start runs the first 30 cycles from the predicted
# lock VCTRL instead, without trims.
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
