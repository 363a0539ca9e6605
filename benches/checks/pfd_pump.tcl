# ----------------------------------------------------------------------------
# pfd_pump.tcl  Pump charge per cycle against the detector's phase error
# ----------------------------------------------------------------------------
# Run from the project root after `signoff extract signoff/dll.toml pfd`:
#   tclsh benches/checks/pfd_pump.tcl [corner] [jobs]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require montage

set corner [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]
set jobs [expr {$argc > 1 ? [lindex $argv 1] : 1}]
set netlist [file join $root build extracted pfd.spice]
set errors {}
foreach ps {-100 -50 -25 0 25 50 100} {
    lappend errors [expr {$ps * 1e-12}]
}

if {[catch {
    set points [montage::guard::transfer $corner $netlist $errors 8 $jobs]
    lassign [montage::guard::transfer_zero $points] zero slope
} result]} {
    puts stderr "pfd_pump: $result"
    exit 1
}
puts "corner = $corner"
foreach point $points {
    puts [format "error_ps %+5.0f  charge_fc %+.3f" [expr {[lindex $point 0] * 1e12}] [expr {[lindex $point 1] * 1e15}]]
}
puts [format "zero_ps = %.1f" [expr {$zero * 1e12}]]
puts [format "slope_ua = %.2f" [expr {$slope * 1e6}]]
