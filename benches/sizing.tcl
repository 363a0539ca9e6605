# ----------------------------------------------------------------------------
# sizing.tcl  Signoff command: the area that size dll predicts
# ----------------------------------------------------------------------------
# Prints predicted_area_um2 from design/dll.tcl (or the file given), for the
# goal that compares it with the drawn locked line. No corner bears on it.
# It reads the extracted netlist only to make sure that the prediction is
# judged against a drawn dll: a netlist without the dll subcircuit fails.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require montage

set path [expr {$argc > 0 ? [lindex $argv 0] : [file join $root design dll.tcl]}]
if {[catch {
    if {![info exists ::env(SIGNOFF_NETLIST)] || ![file readable $::env(SIGNOFF_NETLIST)]} {
        montage::fail sizing "no extracted netlist in SIGNOFF_NETLIST; the bench runs under signoff"
    }
    if {![regexp -line {^\.subckt\s+dll\s} [montage::read_text $::env(SIGNOFF_NETLIST)]]} {
        montage::fail sizing "the netlist $::env(SIGNOFF_NETLIST) holds no dll subcircuit"
    }
    montage::dll::predicted_area $path
} area]} {
    puts stderr $area
    exit 1
}
puts [format "predicted_area_um2 = %.2f" $area]
