# ----------------------------------------------------------------------------
# accuracy.tcl  Signoff command of the open-loop accuracy bench
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require montage

if {[catch {montage::accuracy::run [file join $root design vcdl.predict.csv]} result]} {
    puts stderr "accuracy: $result"
    exit 1
}
puts $result
