# ----------------------------------------------------------------------------
# checkcell.test  Wrapping of extracted netlists and bad input
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set cases [file join $test_root tests cases]

test checkcell-1.1 {extracted cell is wrapped in the fixture's port order} -body {
    set text [montage::checkcell::extracted_subckt [file join $cases extracted_gdc.spice]]
    list [regexp -line {^\.subckt extracted_gdc IN EN VCN VCP VDD VSS OUT$} $text] \
         [regexp -line {^\.subckt gdc IN OUT EN VCN VCP VDD VSS$} $text] \
         [regexp -line {^xextracted IN EN VCN VCP VDD VSS OUT extracted_gdc$} $text] \
         [regexp -line {^\.end$} $text]
} -result {1 1 1 0}

test checkcell-1.2 {extracted netlist without a port fails} -body {
    failure {montage::checkcell::extracted_subckt [file join $cases extracted_no_en.spice]}
} -match glob -result {MONTAGE {-extracted: * has no port EN}}

test checkcell-1.3 {missing extracted netlist fails} -body {
    failure {montage::checkcell::extracted_subckt [file join $cases none.spice]}
} -match glob -result {MONTAGE {-extracted: cannot read extracted netlist *}}

test checkcell-1.4 {a file with no subcircuit fails} -body {
    failure {montage::checkcell::extracted_subckt [file join $cases garbled_cell.tcl]}
} -match glob -result {MONTAGE {-extracted: * holds no .subckt line}}

test checkcell-1.5 {unknown corner} -body {
    failure {montage check cell -corner nocorner -cell [file join $test_root cells gdc.tcl]}
} -match glob -result {MONTAGE {-corner: 'nocorner' is not a corner of ihp-sg13g2}}

test checkcell-1.6 {VCTRL above the corner supply} -body {
    failure {montage check cell -corner ss_hot -vctrl 1.2 -cell [file join $test_root cells gdc.tcl]}
} -result {MONTAGE {-vctrl: 1.2 is above the corner's supply 1.08 V}}

test checkcell-1.7 {two equal VCTRL values give no slope} -body {
    failure {montage check cell -vctrl {0.6 0.6} -cell [file join $test_root cells gdc.tcl]}
} -result {MONTAGE {-vctrl: the first two values are equal, so they give no slope}}

test checkcell-1.8 {garbled VCTRL} -body {
    failure {montage check cell -vctrl 0.6q -cell [file join $test_root cells gdc.tcl]}
} -result {MONTAGE {-vctrl: '0.6q' has an unknown unit 'q'}}

cleanupTests
