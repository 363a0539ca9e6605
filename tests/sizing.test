# ----------------------------------------------------------------------------
# sizing.test  The sizing bench's predicted area
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set cases [file join $test_root tests cases]
set bench [file join $test_root benches sizing.tcl]
set scratch [makeDirectory sizing_scratch]

# A copy of the committed loop with its area line replaced, or dropped
# when line is empty
proc design_copy {name line} {
    set text [montage::read_text [file join $::test_root design dll.tcl]]
    set lines [lmap l [split $text \n] {expr {[string match {area *} $l] ? $line : $l}}]
    set path [file join $::scratch $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel [join [lsearch -all -inline -not -exact $lines {}] \n]
    close $channel
    return $path
}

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
    sizing [design_copy area {area               9448.44}]
} -result {0 {predicted_area_um2 = 9448.44}}

test sizing-2.1 {a missing file fails} -body {
    sizing [file join $cases none.tcl]
} -match glob -result {1 {-design: cannot read loop design '*/none.tcl'; run montage size dll}}

test sizing-2.2 {a file without an area line fails} -body {
    sizing [design_copy no_area {}]
} -match glob -result {1 {sizing: * has no area entry}}

test sizing-2.3 {a garbled area fails} -body {
    sizing [design_copy bad_area {area               wide}]
} -match glob -result {1 {sizing: * gives the area 'wide', not a positive number}}

test sizing-2.6 {a garbled loop file fails} -body {
    sizing [file join $cases dll_garbled_design.tcl]
} -match glob -result {1 {-design: loop design * does not parse as a dict}}

test sizing-2.4 {a netlist without the locked line fails} -body {
    sizing -netlist [file join $cases cp_charges.txt]
} -match glob -result {1 {sizing: the netlist */cp_charges.txt holds no dll subcircuit}}

test sizing-2.5 {no netlist fails} -body {
    sizing -netlist [file join $cases none.spice]
} -result {1 {sizing: no extracted netlist in SIGNOFF_NETLIST; the bench runs under signoff}}

removeDirectory sizing_scratch
cleanupTests
