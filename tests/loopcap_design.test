# ----------------------------------------------------------------------------
# loopcap_design.test  Loop capacitance handed from size dll to the layout
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set cases [file join $test_root tests cases]

test loopcap-design-1.1 {the committed loop design gives its capacitance} -body {
    set value [montage::loopcap::design_capacitance [file join $test_root design dll.tcl]]
    set text [montage::read_text [file join $test_root design dll.tcl]]
    regexp -line {^capacitance\s+(\S+)} $text -> written
    expr {$value == $written}
} -result 1

test loopcap-design-1.2 {no loop design falls back to the default} -body {
    montage::loopcap::design_capacitance [file join $cases none.tcl]
} -result 1.75e-12

test loopcap-design-1.3 {a garbled capacitance line fails} -body {
    failure {montage::loopcap::design_capacitance [file join $cases dll_no_capacitance.tcl]}
} -match glob -result {MONTAGE {loopcap: * has no numeric capacitance line}}

test drawn-1.1 {a cell with no generator fails before drawing} -body {
    failure {montage::drawn::extract [montage::kit::get ihp-sg13g2] nocell {} [file join [temporaryDirectory] drawn_nocell]}
} -result {MONTAGE {characterise: no generator for cell 'nocell'}}

cleanupTests
