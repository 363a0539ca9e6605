# ----------------------------------------------------------------------------
# sizedll.test  Loop stepping, gain band, floorplan and bad input
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set cases [file join $test_root tests cases]

# ----------------------------------------------------------------------------
# Stop rule
# ----------------------------------------------------------------------------
# Errors that fall from 1 ns and stay inside 50 ps from cycle 400 on: at
# 5 ns a cycle the lock time is 400 x 5 ns = 2.0 us
test sizedll-1.1 {a loop settling at cycle 400 locks at 2.0 us} -body {
    set errors {}
    for {set k 0} {$k < 600} {incr k} {
        lappend errors [expr {$k < 400 ? -1e-9 * (400 - $k) / 400.0 - 60e-12 : 20e-12 * (($k % 2) ? 1 : -1)}]
    }
    near [montage::sizedll::lock_time $errors 5e-9 50e-12 40] 2.0e-6 1e-9
} -result 1

test sizedll-1.2 {leaving the band and coming back counts from the return} -body {
    set errors [concat [lrepeat 100 10e-12] [list 80e-12] [lrepeat 100 -10e-12]]
    near [montage::sizedll::lock_time $errors 5e-9 50e-12 40] [expr {101 * 5e-9}] 1e-9
} -result 1

test sizedll-1.3 {a run that ends outside the band fails} -body {
    failure {montage::sizedll::lock_time [concat [lrepeat 100 10e-12] [list 80e-12]] 5e-9 50e-12 40}
} -match glob -result {MONTAGE {size dll: the loop does not settle within 101 cycles}}

test sizedll-1.4 {too short a settled tail fails} -body {
    failure {montage::sizedll::lock_time [concat [lrepeat 100 80e-12] [lrepeat 39 10e-12]] 5e-9 50e-12 40}
} -match glob -result {MONTAGE {size dll: the loop does not settle*}}

# ----------------------------------------------------------------------------
# Gain band
# ----------------------------------------------------------------------------
test sizedll-2.1 {gain just under 0.05 is refused} -body {
    failure {montage::sizedll::check_gain 0.0499 ss_hot 0.8e-12 5e-6}
} -match glob -result {MONTAGE {size dll: loop gain 0.0499 at ss_hot is outside 0.05 to 0.30*}}

test sizedll-2.2 {gain just over 0.3 is refused} -body {
    failure {montage::sizedll::check_gain 0.3001 ff_cold 0.8e-12 5e-6}
} -match glob -result {MONTAGE {size dll: loop gain 0.3001 at ff_cold is outside*}}

test sizedll-2.3 {gains just inside the band pass} -body {
    list [montage::sizedll::check_gain 0.0501 ss_hot 0.8e-12 5e-6] [montage::sizedll::check_gain 0.2999 ff_cold 0.8e-12 5e-6]
} -result {{} {}}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The strip of the row's height leaves no empty area: line 125 x 20 um and
# 1167 um2 of capacitor as a 58.35 um strip give 183.35 x 20 = 3667 um2,
# the sum of the parts. The same capacitor as a 34.16 um square beside the
# row would need (125 + 34.16) x 34.16 = 5437 um2, 48% more.
test sizedll-3.1 {strip floorplan against a square capacitor beside a thin row} -body {
    set strip [montage::sizedll::floorplan 125.0 20.0 [expr {1167.0 / 20.0}] 0]
    set square [expr {(125.0 + sqrt(1167.0)) * sqrt(1167.0)}]
    list [near [dict get $strip area] [expr {125.0 * 20.0 + 1167.0}] 1e-9] [near $square 5437.2 1e-4]
} -result {1 1}

test sizedll-3.2 {blocks under the row add their height over the whole width} -body {
    dict get [montage::sizedll::floorplan 100.0 10.0 50.0 1000.0] area
} -result 3000.0

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
set scratch [makeDirectory sizedll_scratch]

test sizedll-4.1 {a reference no size reaches names -fref and writes nothing} -body {
    set out [file join $scratch slow.tcl]
    list [failure {montage size dll -fref 100e6 -out $out -predict $out.csv}] [file exists $out] [file exists $out.csv]
} -match glob -result {{MONTAGE {-fref: 16 cells of cells/gdc.tcl at 100e6 Hz span *}} 0 0}

test sizedll-4.2 {a stage count no size reaches names -stages} -body {
    failure {montage size dll -stages 8 -out [file join $scratch x.tcl] -predict [file join $scratch x.csv]}
} -match glob -result {MONTAGE {-stages: 8 cells of cells/gdc.tcl at 200e6 Hz span *}}

test sizedll-4.3 {a cell file that does not parse} -body {
    failure {montage size dll -cell [file join $cases garbled_cell.tcl] -out [file join $scratch x.tcl] -predict [file join $scratch x.csv]}
} -match glob -result {MONTAGE {-cell: cell file * does not parse as a dict}}

test sizedll-4.4 {a cell of an unknown kit} -body {
    failure {montage size dll -cell [file join $cases cell_nokit.tcl] -out [file join $scratch x.tcl] -predict [file join $scratch x.csv]}
} -match glob -result {MONTAGE {-kit: kit 'nokit' is not known*}}

test sizedll-4.5 {garbled reference frequency} -body {
    failure {montage size dll -fref 2x00 -out [file join $scratch x.tcl] -predict [file join $scratch x.csv]}
} -match glob -result {MONTAGE {-fref: '2x00' *}}

test sizedll-5.1 {the committed cell sizes a loop with every gain in the band} -body {
    set out [file join $scratch dll.tcl]
    set text [montage size dll -out $out -predict $out.csv]
    list [file exists $out] [regexp {gain held between 0.05 and 0.30} $text] \
        [llength [lrange [split [string trim [montage::read_text $out.csv]] \n] 2 end]]
} -result {1 1 5}

cleanupTests
