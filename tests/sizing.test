# ----------------------------------------------------------------------------
# sizing.test  The sizing bench's predicted area
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set cases [file join $test_root tests cases]
set bench [file join $test_root benches sizing.tcl]

proc sizing {args} {
    set saved [expr {[info exists ::env(SIGNOFF_NETLIST)] ? $::env(SIGNOFF_NETLIST) : ""}]
    set ::env(SIGNOFF_NETLIST) [file join $::cases dll_netlist.spice]
    if {[lindex $args 0] eq "-netlist"} {
        set ::env(SIGNOFF_NETLIST) [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set status [catch {exec [info nameofexecutable] $::bench {*}$args 2>@1} output]
    if {$saved eq ""} { unset ::env(SIGNOFF_NETLIST) } else { set ::env(SIGNOFF_NETLIST) $saved }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

test sizing-1.1 {the committed loop's area is printed} -body {
    lassign [sizing] status output
    list $status [regexp {^predicted_area_um2 = [0-9]+\.[0-9]{2}$} $output]
} -result {0 1}

test sizing-1.2 {the area line is read as written} -body {
    sizing [file join $cases dll_design_area.tcl]
} -result {0 {predicted_area_um2 = 9448.44}}

test sizing-2.1 {a missing file fails} -body {
    sizing [file join $cases none.tcl]
} -match glob -result {1 {sizing: cannot read the sized loop */none.tcl}}

test sizing-2.2 {a file without an area line fails} -body {
    sizing [file join $cases dll_design_no_window.tcl]
} -match glob -result {1 {sizing: * has no area line}}

test sizing-2.3 {a garbled area fails} -body {
    sizing [file join $cases dll_design_bad_area.tcl]
} -match glob -result {1 {sizing: * gives the area 'wide', not a positive number}}

test sizing-2.4 {a netlist without the locked line fails} -body {
    sizing -netlist [file join $cases cp_charges.txt]
} -match glob -result {1 {sizing: the netlist */cp_charges.txt holds no dll subcircuit}}

test sizing-2.5 {no netlist fails} -body {
    sizing -netlist [file join $cases none.spice]
} -result {1 {sizing: no extracted netlist in SIGNOFF_NETLIST; the bench runs under signoff}}

cleanupTests
