# ----------------------------------------------------------------------------
# accuracy.test  Open-loop tap-delay figures and bench input
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

# Crossing times of a line with the given spacings (ps) on each sense,
# TAP0 at 600 ps after the clock edge
proc crossings {rising falling} {
    set times [dict create clk_r 10e-9 clk_f 12.5e-9]
    foreach sense {r f} spacings [list $rising $falling] start {10e-9 12.5e-9} {
        set t [expr {$start + 600e-12}]
        dict set times tap0_$sense $t
        set k 0
        foreach spacing $spacings {
            incr k
            set t [expr {$t + $spacing * 1e-12}]
            dict set times tap${k}_$sense $t
        }
    }
    return $times
}

set even [lrepeat 16 312.5]

test accuracy-1.1 {an exact line has no error and no DNL} -body {
    set figures [montage::accuracy::figures [crossings $even $even] 312.5e-12]
    list [expr {[dict get $figures delay_error_pct] < 1e-6}] [expr {[dict get $figures dnl_open_lsb] < 1e-9}] \
        [near [dict get $figures clk_to_tap0_ps] 600 1e-9] [near [dict get $figures tap0_to_tap16_ns] 5.0 1e-9]
} -result {1 1 1 1}

# 16 x 343.75 ps = 5.5 ns: 10% slow
test accuracy-1.2 {a line 10% slow gives 10% error} -body {
    set slow [lrepeat 16 343.75]
    near [dict get [montage::accuracy::figures [crossings $slow $slow] 312.5e-12] delay_error_pct] 10.0 1e-6
} -result 1

# The error is taken from the mean of both senses: 300 and 325 ps average
# to the target
test accuracy-1.3 {the delay is the mean of rising and falling} -body {
    set figures [montage::accuracy::figures [crossings [lrepeat 16 300.0] [lrepeat 16 325.0]] 312.5e-12]
    list [near [dict get $figures tap_delay_ps] 312.5 1e-9] [expr {[dict get $figures delay_error_pct] < 1e-6}]
} -result {1 1}

# One spacing 0.3 LSB long on one sense, and 0.1 LSB short on the other;
# the worst is taken over both, whichever sense holds it
test accuracy-2.1 {worst DNL on the rising sense} -body {
    set rising [lreplace $even 4 4 [expr {312.5 * 1.3}]]
    set rising [lreplace $rising 5 5 [expr {312.5 * 0.7}]]
    set falling [lreplace $even 2 2 [expr {312.5 * 1.1}]]
    set falling [lreplace $falling 3 3 [expr {312.5 * 0.9}]]
    near [dict get [montage::accuracy::figures [crossings $rising $falling] 312.5e-12] dnl_open_lsb] 0.3 1e-6
} -result 1

test accuracy-2.2 {worst DNL on the falling sense} -body {
    set rising [lreplace $even 2 2 [expr {312.5 * 1.1}]]
    set rising [lreplace $rising 3 3 [expr {312.5 * 0.9}]]
    set falling [lreplace $even 4 4 [expr {312.5 * 1.3}]]
    set falling [lreplace $falling 5 5 [expr {312.5 * 0.7}]]
    near [dict get [montage::accuracy::figures [crossings $rising $falling] 312.5e-12] dnl_open_lsb] 0.3 1e-6
} -result 1

test accuracy-3.1 {a missing crossing fails} -body {
    failure {montage::accuracy::figures [dict remove [crossings $even $even] tap7_f] 312.5e-12}
} -result {MONTAGE {accuracy: crossing 'tap7_f' is missing}}

test accuracy-3.2 {TAP16 before TAP0 fails as a wrong pairing} -body {
    set times [crossings $even $even]
    dict set times tap16_r [expr {[dict get $times tap0_r] - 1e-12}]
    failure {montage::accuracy::figures $times 312.5e-12}
} -match glob -result {MONTAGE {accuracy: TAP16 crosses before TAP0 on the r edge*}}

# ----------------------------------------------------------------------------
# Span at the ends of the range
# ----------------------------------------------------------------------------
test accuracy-5.1 {span of one edge} -body {
    near [montage::accuracy::span_ns {tap0_r 2e-9 tap16_r 12e-9}] 10.0 1e-9
} -result 1

test accuracy-5.2 {TAP16 before TAP0 fails} -body {
    failure {montage::accuracy::span_ns {tap0_r 12e-9 tap16_r 2e-9}}
} -result {MONTAGE {accuracy: TAP16 crosses before TAP0, so the edges are paired wrongly}}

test accuracy-5.3 {a missing crossing fails} -body {
    failure {montage::accuracy::span_ns {tap0_r 2e-9}}
} -result {MONTAGE {accuracy: crossing 'tap16_r' is missing}}

# 1 ns lead plus a 27 ns window is 1400 steps of 20 ps; the stop goes half
# a step further
test accuracy-5.4 {the span deck stops half a step off the grid} -body {
    set text [montage::accuracy::span_deck h.spice n.spice {CLK_REF VCTRL VDD VSS TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16} 0.4 1.2 tt 27e-9]
    list [regexp -line {^\.tran 20p 28\.01n 0 20p$} $text] [regexp -line {^vctrl vctrl 0 0\.40000$} $text]
} -result {1 1}

# ----------------------------------------------------------------------------
# Predictions and deck
# ----------------------------------------------------------------------------
set cases [file join $test_root tests cases]

test accuracy-4.1 {prediction of a corner} -body {
    dict get [montage::accuracy::prediction [file join $cases vcdl_predict.csv] tt] vctrl_lock_v
} -result 0.60172

test accuracy-4.2 {a short row fails} -body {
    failure {montage::accuracy::prediction [file join $cases vcdl_predict.csv] ss_hot}
} -match glob -result {MONTAGE {accuracy: * has a row of 3 fields against 6 columns}}

test accuracy-4.3 {a missing corner fails} -body {
    failure {montage::accuracy::prediction [file join $cases vcdl_predict_tt.csv] ff_hot}
} -match glob -result {MONTAGE {accuracy: * has no row for corner ff_hot}}

test accuracy-4.4 {a missing prediction file fails} -body {
    failure {montage::accuracy::prediction [file join $cases none.csv] tt}
} -match glob -result {MONTAGE {accuracy: no line prediction at *}}

test accuracy-4.5 {the deck follows the netlist's port order} -body {
    set text [montage::accuracy::deck h.spice n.spice {CLK_REF VCTRL VDD VSS TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16} 0.6 1.2 tt]
    regexp -line {^xline clk vctrl vdd 0 tap0 tap1 .* tap16 vcdl$} $text
} -result 1

test accuracy-4.5b {the line's VCP port is left on a net of its own} -body {
    set text [montage::accuracy::deck h.spice n.spice {CLK_REF VCTRL VCP VDD VSS TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16} 0.6 1.2 tt]
    list [regexp -line {^xline clk vctrl vcp vdd 0 tap0 tap1 .* tap16 vcdl$} $text] [regexp -line {^v\S* vcp } $text]
} -result {1 0}

test accuracy-4.6 {an unknown port fails} -body {
    failure {montage::accuracy::deck h.spice n.spice {CLK_REF VCTRL EXTRA} 0.6 1.2 tt}
} -result {MONTAGE {accuracy: vcdl port 'EXTRA' is not known to the bench}}

test accuracy-4.7 {outside signoff the bench refuses to run} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach {name value} $saved { unset ::env($name) }
    set result [failure {montage::accuracy::run [file join $cases vcdl_predict.csv]}]
    array set ::env $saved
    set result
} -match glob -result {MONTAGE {accuracy: SIGNOFF_* is not set; the bench runs under signoff}}

cleanupTests
