# ----------------------------------------------------------------------------
# checkcp.test  Net charge of the extracted pump
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set cases [file join $test_root tests cases]

# Cycles 4 to 8 after three settling cycles: 10, 20, 30, 40 and 50 aC
# average to 30 aC, whatever the first cycles hold
test checkcp-1.1 {net charge is the mean after the settling cycles} -body {
    set values [montage::spice::measures [montage::read_text [file join $cases cp_charges.txt]]]
    near [montage::cp::net_charge $values] 3.0e-17 1e-9
} -result 1

test checkcp-1.2 {a missing cycle fails} -body {
    set values [montage::spice::measures [montage::read_text [file join $cases cp_charges.txt]]]
    failure {montage::cp::net_charge [dict remove $values q_c6]}
} -result {MONTAGE {cp: measure 'q_c6' is missing or not a number}}

test checkcp-1.3 {a missing extracted pump fails} -body {
    failure {montage check cp -extracted [file join $cases none.spice]}
} -match glob -result {MONTAGE {-extracted: cannot read extracted netlist *}}

test checkcp-1.4 {an extracted netlist without the pump's ports fails} -body {
    failure {montage check cp -extracted [file join $cases extracted_gdc.spice] -run [file join [temporaryDirectory] check_cp]}
} -match glob -result {MONTAGE {-extracted: * has no port UP}}

cleanupTests
