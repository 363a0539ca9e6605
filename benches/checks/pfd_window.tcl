# ----------------------------------------------------------------------------
# pfd_window.tcl  Lock window and pattern duty range of the detector
# ----------------------------------------------------------------------------
# Run from the project root after `signoff extract signoff/dll.toml pfd`:
#   tclsh benches/checks/pfd_window.tcl [corner] [jobs]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require montage

set corner [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]
set jobs [expr {$argc > 1 ? [lindex $argv 1] : 1}]
set netlist [file join $root build extracted pfd.spice]
set errors {}
foreach ps {-250 -225 -200 -175 -150 -125 -100 100 125 150 175 200 225 250 275 300 333} {
    lappend errors [expr {$ps * 1e-12}]
}
set duties {0.34 0.36 0.38 0.40 0.60 0.62 0.64 0.66}

if {[catch {
    set points [montage::guard::window $corner $netlist $errors 0.5 inwin rise 7 $jobs]
    set edges [montage::guard::window_edges $points]
    set verdicts {}
    foreach duty $duties {
        lappend verdicts $duty [lindex [montage::guard::window $corner $netlist {0} $duty goodb fall 7 1] 0 1]
    }
} result]} {
    puts stderr "pfd_window: $result"
    exit 1
}
puts "corner = $corner"
foreach point $points {
    puts [format "error_ps %+5.0f  %s" [expr {[lindex $point 0] * 1e12}] [expr {[lindex $point 1] ? "inside" : "outside"}]]
}
dict for {key value} $edges {
    puts [format "%-14s = %s" ${key}_ps [expr {$value eq "" ? "beyond the sweep" : [format %.0f [expr {$value * 1e12}]]}]]
}
foreach {duty good} $verdicts {
    puts [format "duty %.2f at zero error: %s" $duty [expr {$good ? "good" : "not good"}]]
}
