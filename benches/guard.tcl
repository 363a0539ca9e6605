# ----------------------------------------------------------------------------
# guard.tcl  Signoff command of the detector's guard cases
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require montage

if {$argc != 1} {
    puts stderr "usage: tclsh benches/guard.tcl CASE"
    exit 1
}
if {[catch {montage::guard::run [lindex $argv 0]} result]} {
    puts stderr "guard: $result"
    exit 1
}
puts $result
