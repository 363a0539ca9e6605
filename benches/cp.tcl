# ----------------------------------------------------------------------------
# cp.tcl  Charge-pump net charge bench at every corner
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require montage

if {[catch {montage::cp::run {*}$argv} run]} {
    puts stderr "cp: $run"
    puts "cp: FAIL, the bench did not run"
    exit 1
}
lassign [montage::cp::report $run] text passed
puts $text
exit [expr {$passed ? 0 : 1}]
