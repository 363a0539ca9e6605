# ----------------------------------------------------------------------------
# sizedll.test  Loop stepping, gain band, guard, detector and bad input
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
# The drawn locked line (layout/dll.tcl, signoff run of 20 December 2026):
# line 79.74 x 9.16 um, strip 67.23 um, detector 49.14 um high; the outline
# is 2.32 + 79.74 + 1.74 + 67.23 = 151.03 um by 9.16 + 0.80 + 49.14 + 0.60
# + 6 x 0.41 + 0.40 = 62.56 um, which signoff measured as 9448.4 um2.
test sizedll-3.1 {floorplan model against the drawn locked line} -body {
    set plan [montage::sizedll::floorplan 79.74 9.16 67.23 49.14]
    list [near [dict get $plan width] 151.03 1e-9] [near [dict get $plan height] 62.56 1e-9] \
        [near [dict get $plan area] 9448.4 1e-5]
} -result {1 1 1}

# 236 cells of 432.96 um in all on a 68.64 um core at 60% need 10.5 rows,
# so 11 rows of 3.78 um and two margins of 3.78 um: 49.14 um, as drawn
test sizedll-3.2 {detector outline from the drawn cell widths} -body {
    set cell [montage::cellfile::read [file join $test_root cells gdc.tcl]]
    set sizes [dict get $cell sizes]
    set given [list wsn [dict get $sizes wsn] wsp [dict get $sizes wsp] ls [dict get $sizes ls]]
    set outline [montage::pfd::outline 4.17 $given]
    list [near [montage::pfd::cell_width $given] 432.96 1e-9] [near [dict get $outline width] 75.36 1e-9] \
        [dict get $outline rows] [near [dict get $outline height] 49.14 1e-9]
} -result {1 1 11 1}

test sizedll-3.3 {a taller detector adds its height over the whole width} -body {
    set low [montage::sizedll::floorplan 100.0 10.0 50.0 40.0]
    set high [montage::sizedll::floorplan 100.0 10.0 50.0 43.78]
    near [expr {[dict get $high area] - [dict get $low area]}] [expr {3.78 * 154.06}] 1e-9
} -result 1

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

test sizedll-4.6 {a cell of an unknown kit writes nothing} -body {
    set out [file join $scratch nokit.tcl]
    list [lindex [failure {montage size dll -cell [file join $cases cell_nokit.tcl] -out $out -predict $out.csv}] 0] \
        [file exists $out] [file exists $out.csv]
} -result {MONTAGE 0 0}

test sizedll-4.7 {a garbled cell file writes nothing} -body {
    set out [file join $scratch garbled.tcl]
    list [lindex [failure {montage size dll -cell [file join $cases garbled_cell.tcl] -out $out -predict $out.csv}] 0] \
        [file exists $out] [file exists $out.csv]
} -result {MONTAGE 0 0}

# The committed fit with its logic entries taken out
test sizedll-4.8 {a fit without the logic stage is refused and writes nothing} -body {
    set fit [file join $scratch no_logic_fit.tcl]
    set lines [lsearch -all -inline -not -regexp [split [montage::read_text [file join $test_root char ihp-sg13g2 fit.tcl]] \n] {^\s+logic \{}]
    montage::write_files [list $fit [join $lines \n]]
    set out [file join $scratch no_logic.tcl]
    list [failure {montage size dll -fit $fit -out $out -predict $out.csv}] [file exists $out] [file exists $out.csv]
} -match glob -result {{MONTAGE {-fit: fit file * has no logic stage at tt; run montage characterise}} 0 0}

test sizedll-5.1 {the committed cell sizes a loop with every gain in the band} -body {
    set out [file join $scratch dll.tcl]
    set text [montage size dll -out $out -predict $out.csv]
    set table [split [string trim [montage::read_text $out.csv]] \n]
    set design [montage::sizedll::read_design $out]
    list [file exists $out] [regexp {gain held between 0.05 and 0.30} $text] \
        [regexp -line {^corner +band LOCKED 40% +restarts LOCKED 50% +restarts LOCKED 60% +restarts$} $text] \
        [llength [lrange $table 2 end]] [llength [split [lindex $table 1] ,]] \
        [dict get $design detector wsn] [dict get $design reset_loop_stages]
} -result {1 1 1 5 23 0.700 7}

# ----------------------------------------------------------------------------
# Tap pattern
# ----------------------------------------------------------------------------
test sizedll-6.1 {a correct lock reads 2, 3, 4, 6 low and 10, 14 high at every duty} -body {
    lmap duty {0.40 0.50 0.60} {montage::sizedll::pattern_levels 5e-9 5e-9 $duty}
} -result {{0 0 0 0 1 1} {0 0 0 0 1 1} {0 0 0 0 1 1}}

# Taps 2, 3, 4, 6, 10, 14 at 50% duty: at 2T taps 2, 6, 10, 14 read low,
# high, low, high; at 3T the four read right and tap 4 reads high.
test sizedll-6.2 {harmonic locks read a wrong pattern} -body {
    list [lmap index {0 3 4 5} {lindex [montage::sizedll::pattern_levels 10e-9 5e-9 0.5] $index}] \
        [montage::sizedll::pattern_levels 15e-9 5e-9 0.5]
} -result {{0 1 0 1} {0 1 1 0 1 1}}

test sizedll-6.3 {pattern thresholds are 0.04 T early and T/15 late} -body {
    lassign [montage::sizedll::pattern_limits 5e-9] early late
    list [expr {$early == 200e-12}] [near $late [expr {5e-9 / 15}] 1e-5]
} -result {1 1}

# ----------------------------------------------------------------------------
# Verdicts and counters
# ----------------------------------------------------------------------------
set window {110e-12 200e-12}
proc cycles {state count tau error duty {tap0 1}} {
    global window
    set fired 0
    for {set n 1} {$n <= $count} {incr n} {
        set state [montage::sizedll::advance $state [montage::sizedll::verdict $tau $error 5e-9 $duty $window $tap0]]
        if {[dict get $state fired] && !$fired} { set fired $n }
    }
    return [dict replace $state first_fired $fired]
}

test sizedll-7.1 {a line held at 3T restarts at its 8th cycle} -body {
    set state [cycles [montage::sizedll::guard_state] 12 15e-9 0.0 0.5]
    list [dict get $state first_fired] [dict get $state restarts]
} -result {8 1}

# At 82% of T the pattern reads right at 60% duty; only the late flag, the
# detector seeing TAP16 a whole tau after TAP0, restarts the line.
test sizedll-7.2 {a line stuck at minimum delay restarts on the late flag} -body {
    set verdict [montage::sizedll::verdict 4.1e-9 4.1e-9 5e-9 0.6 $window]
    set state [cycles [montage::sizedll::guard_state] 8 4.1e-9 4.1e-9 0.6]
    list [dict get $verdict correct] [dict get $verdict inside] [dict get $verdict late] [dict get $state first_fired]
} -result {1 0 1 8}

# The detector samples UP on the tap-8 edge, half the line's span after TAP0
test sizedll-7.2b {the late flag sets just past half the span and not just under it} -body {
    list [dict get [montage::sizedll::verdict 4.0e-9 2.001e-9 5e-9 0.5 $window] late] \
        [dict get [montage::sizedll::verdict 4.0e-9 1.999e-9 5e-9 0.5 $window] late]
} -result {1 0}

test sizedll-7.3 {LOCKED rises at the 32nd good cycle and not the 31st} -body {
    set state [cycles [montage::sizedll::guard_state] 31 5.01e-9 10e-12 0.4]
    set before [dict get $state locked]
    set state [cycles $state 1 5.01e-9 10e-12 0.4]
    list $before [dict get $state locked] [dict get $state good]
} -result {0 1 32}

test sizedll-7.4 {the restart counter fires at the 8th bad cycle and not the 7th} -body {
    set state [cycles [montage::sizedll::guard_state] 7 15e-9 0.0 0.5]
    set before [list [dict get $state fired] [dict get $state count]]
    set state [cycles $state 1 15e-9 0.0 0.5]
    list $before [dict get $state fired] [dict get $state restarts] [dict get $state hold]
} -result {{0 7} 1 1 8}

test sizedll-7.5 {a bad cycle after good ones clears the good run only} -body {
    set state [cycles [montage::sizedll::guard_state] 20 5.01e-9 10e-12 0.4]
    set state [cycles $state 1 15e-9 0.0 0.5]
    list [dict get $state good] [dict get $state count] [dict get $state locked]
} -result {0 1 0}

test sizedll-7.6 {a good cycle after bad ones clears the restart counter only} -body {
    set state [cycles [montage::sizedll::guard_state] 6 15e-9 0.0 0.5]
    set state [cycles $state 1 5.01e-9 10e-12 0.4]
    list [dict get $state good] [dict get $state count] [dict get $state restarts]
} -result {1 0 0}

test sizedll-7.7 {a cycle outside the window with a wrong pattern clears both runs} -body {
    set state [cycles [montage::sizedll::guard_state] 5 15e-9 0.0 0.5]
    set state [cycles $state 1 4.0e-9 -1.0e-9 0.4]
    set mixed [list [dict get $state good] [dict get $state count]]
    set state [cycles [montage::sizedll::guard_state] 5 5.01e-9 10e-12 0.4]
    set state [cycles $state 1 4.0e-9 -1.0e-9 0.4]
    list $mixed [dict get $state good] [dict get $state count]
} -result {{0 0} 0 0}

test sizedll-7.8 {cycles without TAP0 count on the watchdog and restart at the 8th} -body {
    set state [cycles [montage::sizedll::guard_state] 7 5e-9 0.0 0.5 0]
    set before [dict get $state missing]
    set state [cycles $state 1 5e-9 0.0 0.5 0]
    list $before [dict get $state first_fired] [dict get $state restarts]
} -result {7 1 1}

test sizedll-7.9 {a TAP0 cycle clears the watchdog} -body {
    set state [cycles [montage::sizedll::guard_state] 5 5e-9 0.0 0.5 0]
    set state [cycles $state 1 5.01e-9 10e-12 0.5]
    list [dict get $state missing] [dict get $state count]
} -result {0 0}

test sizedll-7.10 {duties just outside 40% to 60% are refused, the limits pass} -body {
    list [failure {montage::sizedll::verdict 5e-9 0 5e-9 0.399 $window}] \
        [failure {montage::sizedll::verdict 5e-9 0 5e-9 0.601 $window}] \
        [dict get [montage::sizedll::verdict 5e-9 0 5e-9 0.40 $window] good] \
        [dict get [montage::sizedll::verdict 5e-9 0 5e-9 0.60 $window] good]
} -match glob -result {{MONTAGE {duty: 0.399 is outside*}} {MONTAGE {duty: 0.601 is outside*}} 1 1}

test sizedll-7.11 {a garbled error is refused} -body {
    failure {montage::sizedll::verdict 5e-9 1Oe-12 5e-9 0.5 $window}
} -result {MONTAGE {size dll: verdict: error '1Oe-12' is not a number}}

# ----------------------------------------------------------------------------
# Lock window rule
# ----------------------------------------------------------------------------
test sizedll-8.1 {an early side at or just past 200 ps is refused} -body {
    list [failure {montage::sizedll::check_window ss_hot 200e-12 150e-12 5e-9 20e-12}] \
        [lindex [failure {montage::sizedll::check_window ss_hot 200.1e-12 150e-12 5e-9 20e-12}] 0]
} -result {{MONTAGE {size dll: lock window at ss_hot: early side 200.0 ps is at or past the 40% pattern threshold of 200.0 ps}} MONTAGE}

test sizedll-8.2 {a late side just past T/15 is refused} -body {
    failure {montage::sizedll::check_window ff_cold 150e-12 333.4e-12 5e-9 20e-12}
} -result {MONTAGE {size dll: lock window at ff_cold: late side 333.4 ps is at or past the 60% pattern threshold of 333.3 ps}}

test sizedll-8.3 {sides just inside both thresholds pass} -body {
    montage::sizedll::check_window tt 199.9e-12 333.2e-12 5e-9 20e-12
} -result {}

# 50 ps of phase error and the 30 ps margin need 80 ps on each side
test sizedll-8.4 {a side under the phase error plus margin is refused, either side} -body {
    list [failure {montage::sizedll::check_window tt 79.9e-12 150e-12 5e-9 50e-12}] \
        [failure {montage::sizedll::check_window tt 150e-12 79.9e-12 5e-9 -50e-12}] \
        [montage::sizedll::check_window tt 80.1e-12 80.1e-12 5e-9 50e-12]
} -result {{MONTAGE {size dll: lock window at tt: early side 79.9 ps is under the static phase error 50.0 ps plus 30 ps}} {MONTAGE {size dll: lock window at tt: late side 79.9 ps is under the static phase error 50.0 ps plus 30 ps}} {}}

test sizedll-8.5 {a window side that is not a number fails} -body {
    failure {montage::sizedll::check_window tt {} 150e-12 5e-9 20e-12}
} -result {MONTAGE {size dll: lock window at tt: early '' is not a number}}

# ----------------------------------------------------------------------------
# Detector structure
# ----------------------------------------------------------------------------
# Clock to the inner node 1 (the slave's gate), the node's inverter, the
# NAND and the reset NAND 3, the clear through the reset inverter, the
# master's NAND and the slave's gate 3, and any reset inverters
test sizedll-9.1 {the reset loop counts its stages from the netlist} -body {
    list [montage::sizedll::reset_loop {}] [montage::sizedll::reset_loop {reset_stages 2}]
} -result {7 9}

# Starved stage 150 ps and 40 ps stages, the inverter after a starved
# stage counting twice: early 150 + (2 - 4 + 2) 40 and late 150 + (2 + 2
# - 2) 40; two more setup inverters take 80 ps off early.
test sizedll-9.2 {window sides follow the chain lengths} -body {
    set first [montage::sizedll::window_sides {} 150e-12 40e-12]
    set longer [montage::sizedll::window_sides {setup_stages 6} 150e-12 40e-12]
    lmap value [concat $first $longer] {format %.1f [expr {$value * 1e12}]}
} -result {150.0 230.0 70.0 230.0}

test sizedll-9.3 {two reset inverters add two nets switching every cycle} -body {
    set plain [montage::sizedll::switching_nets {}]
    set longer [montage::sizedll::switching_nets {reset_stages 2}]
    list [expr {[dict get $longer total] - [dict get $plain total]}] [expr {[dict get $longer full] - [dict get $plain full]}]
} -result {2.0 2}

test sizedll-9.4 {pump branches from the device ratios} -body {
    set branches [montage::sizedll::pump_branches]
    list [format %.4f [dict get $branches bias]] [format %.4f [dict get $branches tail]] \
        [format %.4f [dict get $branches total]]
} -result {0.3933 0.7865 3.9663}

# With VCTRL at the reference diode's own gate both branches see the same
# drains, so no systematic difference is left.
test sizedll-9.5 {no systematic pump difference at the reference point} -body {
    set fit [montage::fit::read_fit [file join $test_root char ihp-sg13g2 fit.tcl]]
    set kit [montage::kit::get ihp-sg13g2]
    set first [montage::sizedll::pump_mismatch $fit $kit tt 0.586 0.494]
    set same [montage::sizedll::pump_mismatch $fit $kit tt [dict get $first vref] 0.494]
    list [expr {abs([dict get $same systematic]) < 1e-6}] [expr {[dict get $first sigma] > 0.01 && [dict get $first sigma] < 0.1}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Acquisition
# ----------------------------------------------------------------------------
# A window 3 ns wide on the early side holds the acquisition from reset,
# whose pattern is wrong, so the guard counts it as a harmonic lock.
test sizedll-10.1 {a restart during acquisition fails and names corner, duty and cycle} -body {
    set fit [montage::fit::read_fit [file join $test_root char ihp-sg13g2 fit.tcl]]
    set kit [montage::kit::get ihp-sg13g2]
    set cell [montage::cellfile::read [file join $test_root cells gdc.tcl]]
    set line [montage::sizecell::line $fit $kit tt [dict get $cell sizes]]
    failure {montage::sizedll::step_loop $line 5e-9 16 0.265 0.768e-12 0.40 20 {corner tt window {3e-9 200e-12} duties {0.5 0.4}}}
} -match glob -result {MONTAGE {size dll: restart at tt, 50% duty, cycle 8: 8 cycles in a row bad (tau *}}

test sizedll-10.2 {the stepper at 40% duty acquires without a restart at every corner} -body {
    set result {}
    foreach corner {tt ss_hot ss_cold ff_cold ff_hot} {
        set steps [montage::sizedll::acquisition $corner 0.40 -cycles 160 -after 4]
        set rise [lsearch -exact [lmap step $steps {dict get $step locked}] 1]
        lappend result [expr {$rise > 0 && [llength $steps] == $rise + 5
            && [dict get [lindex $steps end] locked] && [dict get [lindex $steps $rise] cycle] == $rise + 1}]
    }
    set result
} -result {1 1 1 1 1}

test sizedll-10.3 {the trajectory starts at VDD and is within the band at LOCKED} -body {
    set steps [montage::sizedll::acquisition tt 0.5 -cycles 120 -after 0]
    set first [lindex $steps 0]
    set end [lindex $steps end]
    list [expr {[dict get $first vctrl] == 1.2}] [expr {abs([dict get $end error]) < 50e-12}] \
        [near [dict get $end span] [expr {5e-9 + [dict get $end error]}] 1e-9] [dict get $end cycle]
} -result {1 1 1 60}

test sizedll-10.4 {a negative -after is refused} -body {
    failure {montage::sizedll::acquisition tt 0.5 -cycles 10 -after -1}
} -result {MONTAGE {-after: '-1' is not a whole number of at least 0}}

test sizedll-10.5 {a duty outside 40% to 60% is refused} -body {
    failure {montage::sizedll::acquisition tt 0.35 -cycles 10}
} -match glob -result {MONTAGE {duty: 0.35 is outside the reference duty cycle of 0.40 to 0.60}}

test sizedll-10.6 {a garbled loop design is refused} -body {
    failure {montage::sizedll::acquisition tt 0.5 -cycles 10 -design [file join $cases dll_garbled_design.tcl]}
} -match glob -result {MONTAGE {-design: loop design * does not parse as a dict}}

test sizedll-10.7 {a loop design without the window is refused} -body {
    failure {montage::sizedll::acquisition tt 0.5 -cycles 10 -design [file join $cases dll_design_no_window.tcl]}
} -match glob -result {MONTAGE {-design: loop design * has no number 'early' at tt}}

test sizedll-10.8 {an unknown corner is refused} -body {
    failure {montage::sizedll::acquisition tn 0.5 -cycles 10}
} -result {MONTAGE {corner: 'tn' is not a corner of ihp-sg13g2}}

test sizedll-10.9 {a cell of an unknown kit is refused} -body {
    failure {montage::sizedll::acquisition tt 0.5 -cycles 10 -cell [file join $cases cell_nokit.tcl]}
} -match glob -result {MONTAGE {-kit: kit 'nokit' is not known*}}

cleanupTests
