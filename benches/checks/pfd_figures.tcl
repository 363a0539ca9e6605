# ----------------------------------------------------------------------------
# pfd_figures.tcl  Reset pulse and supply current of the detector
# ----------------------------------------------------------------------------
# Run from the project root after `signoff extract signoff/dll.toml pfd`:
#   tclsh benches/checks/pfd_figures.tcl [corner] [netlist]
# The netlist defaults to the extracted detector; "schematic" writes the
# detector of design/dll.tcl without wiring.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require montage

set corner [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]
set netlist [expr {$argc > 1 ? [lindex $argv 1] : [file join $root build extracted pfd.spice]}]
if {[catch {
    if {$netlist eq "schematic"} {
        set body {}
        foreach line [split [montage::read_text [file join $root design dll.tcl]] \n] {
            if {![string match {#*} [string trimleft $line]]} { append body $line \n }
        }
        set netlist [file join $root build run pfd_schematic.spice]
        montage::write_files [list $netlist [montage::pfd::subckt [montage::kit::get ihp-sg13g2] [dict get $body detector]]\n]
    }
    montage::guard::check $corner [file normalize $netlist]
} result]} {
    puts stderr "pfd_figures: $result"
    exit 1
}
puts "corner = $corner"
puts "netlist = $netlist"
puts $result
