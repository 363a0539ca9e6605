# ----------------------------------------------------------------------------
# tap.test  Figures, trim and deck of the locked line's tap bench
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set cases [file join $test_root tests cases]

# Edges of one TAP0 edge through the line: TAP0 at t, then the sixteen
# spacings given
proc line_edges {sense t spacings} {
    set times [list $t]
    foreach s $spacings {
        set t [expr {$t + $s}]
        lappend times $t
    }
    return [list $sense $times]
}

proc even {lsb {k 0} {scale 1.0}} {
    set list [lrepeat 16 $lsb]
    if {$k > 0} { lset list [expr {$k - 1}] [expr {$lsb * $scale}] }
    return $list
}

# A waveform table as the bench writes it: 17 taps, each a 20 ps ramp at
# its edges, VCTRL, RESETB, CLK_REF and the supply current, on a 10 ps grid
# from 0 to the end. taps gives the sixteen spacings; the TAP0 edges come
# 0.3 ns after each reference edge, rising and falling half a period apart.
proc tap_table {cycles spacings idd {vdd 1.2}} {
    set period 5e-9
    set delay 1e-9
    set step 10e-12
    set end [expr {$delay + $cycles * $period}]
    set rows {}
    set count [expr {int(round($end / $step))}]
    for {set n 0} {$n <= $count} {incr n} {
        set t [expr {$n * $step}]
        set row [list $t]
        set offset 0.0
        for {set k 0} {$k <= 16} {incr k} {
            if {$k > 0} { set offset [expr {$offset + [lindex $spacings [expr {$k - 1}]]}] }
            # phase within the period of this tap's edges
            set local [expr {$t - $delay - 0.3e-9 - $offset}]
            set phase [expr {$local - floor($local / $period) * $period}]
            if {$local < 0} {
                set level 0.0
            } elseif {$phase < 10e-12} {
                set level [expr {$vdd * (0.5 + $phase / 20e-12)}]
            } elseif {$phase < $period / 2.0 - 10e-12} {
                set level $vdd
            } elseif {$phase < $period / 2.0 + 10e-12} {
                set level [expr {$vdd * (0.5 - ($phase - $period / 2.0) / 20e-12)}]
            } elseif {$phase < $period - 10e-12} {
                set level 0.0
            } else {
                set level [expr {$vdd * (0.5 + ($phase - $period) / 20e-12)}]
            }
            lappend row $level
        }
        lappend row 0.6 [expr {$t < 0.4e-9 ? 0.0 : $vdd}] 0.0 $idd
        lappend rows $row
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Spacing figures
# ----------------------------------------------------------------------------
test tap-1.1 {even spacings give the line's delay and no DNL} -body {
    set edges [list [line_edges rise 1e-9 [even 312.5e-12]] [line_edges fall 3.5e-9 [even 312.5e-12]]]
    set f [montage::tap::spacing_figures $edges 5e-9]
    list [near [dict get $f locked] 5e-9 1e-9] [expr {[dict get $f dnl] < 1e-9}]
} -result {1 1}

# Tap 9 a tenth long on rising edges, tap 3 a fifth short on falling ones:
# LSB is the mean delay over both senses / 16.
test tap-1.2 {the worst DNL is taken over both senses, the larger on falling edges} -body {
    set rise [even 312.5e-12 9 1.1]
    set fall [even 312.5e-12 3 0.8]
    set edges [list [line_edges rise 1e-9 $rise] [line_edges fall 3.5e-9 $fall]]
    set f [montage::tap::spacing_figures $edges 5e-9]
    set lsb [expr {(32.0 - 0.1) * 312.5e-12 / 32}]
    list [near [dict get $f dnl] [expr {1.0 - 0.8 * 312.5e-12 / $lsb}] 1e-6] [dict get $f dnl_at]
} -result {1 {fall 3}}

test tap-1.3 {the worst DNL is taken over both senses, the larger on rising edges} -body {
    set rise [even 312.5e-12 3 0.8]
    set fall [even 312.5e-12 9 1.1]
    set edges [list [line_edges rise 1e-9 $rise] [line_edges fall 3.5e-9 $fall]]
    dict get [montage::tap::spacing_figures $edges 5e-9] dnl_at
} -result {rise 3}

test tap-1.4 {a long tap beats a short one of smaller size, in either order} -body {
    set a [list [line_edges rise 1e-9 [even 312.5e-12 5 1.3]] [line_edges fall 3.5e-9 [even 312.5e-12 7 0.85]]]
    set b [list [line_edges rise 1e-9 [even 312.5e-12 7 0.85]] [line_edges fall 3.5e-9 [even 312.5e-12 5 1.3]]]
    list [dict get [montage::tap::spacing_figures $a 5e-9] dnl_at] [dict get [montage::tap::spacing_figures $b 5e-9] dnl_at]
} -result {{rise 5} {fall 5}}

test tap-1.5 {a window with no falling edge fails} -body {
    set edges [list [line_edges rise 1e-9 [even 312.5e-12]] [line_edges rise 6e-9 [even 312.5e-12]]]
    failure {montage::tap::spacing_figures $edges 5e-9}
} -result {MONTAGE {tap: the measured window holds no fall edge of TAP0}}

test tap-1.6 {a window of one edge fails} -body {
    failure {montage::tap::spacing_figures [list [line_edges rise 1e-9 [even 312.5e-12]]] 5e-9}
} -result {MONTAGE {tap: the measured window holds 1 TAP0 edges, too few}}

# TAP16 of each edge lands 40 ps before the next TAP0 edge of its sense
test tap-1.7 {phase error is TAP16 less the next TAP0 of the same sense} -body {
    set spacings [even [expr {4.96e-9 / 16}]]
    set edges [list [line_edges rise 1e-9 $spacings] [line_edges fall 3.5e-9 $spacings] \
        [line_edges rise 6e-9 $spacings] [line_edges fall 8.5e-9 $spacings]]
    near [montage::tap::phase_error $edges] -40e-12 1e-6
} -result 1

test tap-1.8 {a late TAP16 gives a positive phase error} -body {
    set spacings [even [expr {5.03e-9 / 16}]]
    set edges [list [line_edges rise 1e-9 $spacings] [line_edges rise 6e-9 $spacings]]
    near [montage::tap::phase_error $edges] 30e-12 1e-6
} -result 1

# Rising edges span 5.00 ns, falling edges 4.80 ns: each sense apart
test tap-1.9 {the phase error of each sense, rising and falling spans unequal} -body {
    set rise [even [expr {5.00e-9 / 16}]]
    set fall [even [expr {4.80e-9 / 16}]]
    set edges [list [line_edges rise 1e-9 $rise] [line_edges fall 3.5e-9 $fall] \
        [line_edges rise 6e-9 $rise] [line_edges fall 8.5e-9 $fall]]
    list [expr {abs([montage::tap::phase_error $edges rise]) < 1e-15}] \
        [near [montage::tap::phase_error $edges fall] -200e-12 1e-6] \
        [near [montage::tap::phase_error $edges] -100e-12 1e-6]
} -result {1 1 1}

test tap-1.10 {the same spans the other way round swap the two errors} -body {
    set rise [even [expr {4.80e-9 / 16}]]
    set fall [even [expr {5.00e-9 / 16}]]
    set edges [list [line_edges rise 1e-9 $rise] [line_edges fall 3.5e-9 $fall] \
        [line_edges rise 6e-9 $rise] [line_edges fall 8.5e-9 $fall]]
    list [near [montage::tap::phase_error $edges rise] -200e-12 1e-6] \
        [expr {abs([montage::tap::phase_error $edges fall]) < 1e-15}]
} -result {1 1}

test tap-1.11 {a window without the sense asked for fails} -body {
    set edges [list [line_edges rise 1e-9 [even 312.5e-12]] [line_edges rise 6e-9 [even 312.5e-12]]]
    failure {montage::tap::phase_error $edges fall}
} -result {MONTAGE {tap: no fall TAP16 edge is followed by a TAP0 edge of its sense}}

# ----------------------------------------------------------------------------
# Table figures
# ----------------------------------------------------------------------------
test tap-2.1 {figures of a written table: delay, worst spacing and current} -body {
    set spacings [even 312.5e-12 9 1.16]
    set table [tap_table 22 $spacings -250e-6]
    set f [montage::tap::figures $table 1.2 22]
    set delay [expr {15 * 312.5e-12 + 1.16 * 312.5e-12}]
    list [near [dict get $f locked_ns] [expr {$delay * 1e9}] 1e-4] \
        [near [dict get $f dnl_lsb] [expr {1.16 * 312.5e-12 / ($delay / 16) - 1}] 1e-3] \
        [dict get $f idd_ua] [dict get $f restarts] [lindex [dict get $f dnl_at] 0 1]
} -result {1 1 250.00 0 9}

# VCTRL swings 2 mV in every cycle of the window, then 4 mV in one
test tap-2.5 {the ripple is the mean swing of VCTRL within each cycle} -body {
    set rows {}
    for {set n 0} {$n <= 40} {incr n} {
        set t [expr {$n * 0.25e-9}]
        set phase [expr {$n % 4}]
        lappend rows [list $t [expr {0.6 + ($phase == 2 ? 0.002 : 0.0)}]]
    }
    set even [montage::tap::ripple $rows 1 0.0 2]
    lset rows 22 1 0.604
    set odd [montage::tap::ripple $rows 1 0.0 2]
    list [near $even 2e-3 1e-9] [near $odd 3e-3 1e-9]
} -result {1 1}

test tap-2.6 {a cycle with no sample fails} -body {
    failure {montage::tap::ripple {{0 0.6} {1e-9 0.6}} 1 0.0 2}
} -match glob -result {MONTAGE {tap: no sample of the run lies in the cycle from 5e-09 s}}

test tap-2.2 {a run too short for the measured cycles fails} -body {
    failure {montage::tap::figures [tap_table 3 [even 312.5e-12] 0] 1.2 21}
} -result {MONTAGE {tap: a run of 21 cycles cannot hold 20 measured cycles}}

test tap-2.3 {an averaging window past the run fails} -body {
    failure {montage::tap::average {{0 1 1} {1e-9 1 1}} 1 0 2e-9}
} -match glob -result {MONTAGE {tap: the run from 0 to 1e-09 s does not cover the window *}}

test tap-2.4 {the time average of a ramp is its middle} -body {
    near [montage::tap::average {{0 0.0} {1e-9 1.0} {2e-9 2.0}} 1 0.5e-9 1.5e-9] 1.0 1e-9
} -result 1

test tap-2.5 {a stopped tap fails} -body {
    set table [tap_table 22 [even 312.5e-12] 0]
    set table [lmap row $table {lreplace $row 12 12 0.0}]
    failure {montage::tap::figures $table 1.2 22}
} -match glob -result {MONTAGE {tap: TAP11 has no rise edge after TAP10's at *}}

# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------
test tap-3.1 {a geometric approach settles at its limit} -body {
    near [montage::tap::settled {0.70 0.65 0.625 0.6125}] 0.6 1e-9
} -result 1

test tap-3.2 {a flat or growing sequence keeps its last member} -body {
    list [montage::tap::settled {0.6 0.6 0.6}] [montage::tap::settled {0.60 0.61 0.63}] \
        [montage::tap::settled {0.60 0.62 0.61}]
} -result {0.6 0.63 0.61}

test tap-3.3 {fewer than three cycle means fail} -body {
    failure {montage::tap::settled {0.6 0.61}}
} -result {MONTAGE {tap: the trim needs three cycle means, got 2}}

# Steps of -1.50 and -1.49 mV: Aitken's rule would add 149 steps
test tap-3.5 {a trim adds at most ten last steps} -body {
    list [near [montage::tap::settled {0.5829 0.5814 0.5799 0.57841}] [expr {0.57841 - 0.0149}] 1e-9] \
        [near [montage::tap::settled {0.70 0.65 0.625 0.6125} 0.5] [expr {0.6125 - 0.00625}] 1e-9]
} -result {1 1}

test tap-3.6 {a geometric sequence inside the reach is extrapolated in full} -body {
    near [montage::tap::settled {0.70 0.65 0.625 0.6125} 1.0] 0.6 1e-9
} -result 1

test tap-3.4 {the committed prediction gives the start at tt and ss_hot} -body {
    set path [file join $test_root design dll.predict.csv]
    list [montage::tap::lock_vctrl $path tt] [montage::tap::lock_vctrl $path ss_hot]
} -result {0.56262 0.71001}

test tap-3.5 {a missing corner or a garbled prediction fails} -body {
    list [failure {montage::tap::lock_vctrl [file join $test_root design dll.predict.csv] nokit_corner}] \
        [failure {montage::tap::lock_vctrl [file join $cases logic_two_tt.csv] tt}]
} -match glob -result {{MONTAGE {tap: '*' has no row for corner nokit_corner}} {MONTAGE {tap: '*' has no lock VCTRL at tt}}}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
set ports {CLK_REF RESET VDD VSS TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 LOCKED}

test tap-4.1 {the deck follows the port order, starts from VCTRL and releases the reset} -body {
    set text [montage::tap::deck t {} $ports 1.2 0.58579 30]
    list [regexp -line {^xdut clk reset vdd 0 tap0 tap1 .* tap16 locked dll$} $text] \
        [regexp -line {^\.ic v\(xdut\.vctrl\)=0\.58579$} $text] \
        [regexp -line {^vreset reset 0 pwl\(0 1\.2 2e-11 0\)$} $text] \
        [regexp -line {^tran 50p 151n$} $text] [regexp -line {^\.option klu noopiter$} $text] [regexp -line {^ctap16 tap16 0 2e-15$} $text]
} -result {1 1 1 1 1 1}

test tap-4.2 {a step limit is passed to tran} -body {
    regexp -line {^tran 50p 151n 0 20p$} [montage::tap::deck t {} $ports 1.2 0.6 30 20p]
} -result 1

test tap-4.3 {an unknown port fails} -body {
    failure {montage::tap::deck t {} [concat $ports EXTRA] 1.2 0.6 30}
} -result {MONTAGE {tap: dll port 'EXTRA' is not known to the bench}}

test tap-4.4 {a missing tap port fails} -body {
    failure {montage::tap::deck t {} [lsearch -all -inline -not $ports TAP9] 1.2 0.6 30}
} -result {MONTAGE {tap: the dll has no port TAP9}}

test tap-4.5 {outside signoff the bench refuses to run} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set result [failure {montage::tap::run}]
    array set ::env $saved
    set result
} -result {MONTAGE {tap: SIGNOFF_CORNER is not set; the bench runs under signoff}}

# ----------------------------------------------------------------------------
# Start run
# ----------------------------------------------------------------------------
# Three rising edges with spans of 5.02 and 4.97 ns and falling edges
# between them: one error a cycle, in the order of the edges
test tap-5.1 {a rising error per cycle, late then early} -body {
    set edges [list [line_edges rise 1e-9 [even [expr {5.02e-9 / 16}]]] [line_edges fall 3.5e-9 [even 300e-12]] \
        [line_edges rise 6e-9 [even [expr {4.97e-9 / 16}]]] [line_edges fall 8.5e-9 [even 300e-12]] \
        [line_edges rise 11e-9 [even 312.5e-12]]]
    lmap e [montage::tap::edge_errors $edges rise] {format %.1f [expr {$e * 1e12}]}
} -result {20.0 -30.0}

test tap-5.2 {the same spans the other way round give the errors in that order} -body {
    set edges [list [line_edges rise 1e-9 [even [expr {4.97e-9 / 16}]]] \
        [line_edges rise 6e-9 [even [expr {5.02e-9 / 16}]]] [line_edges rise 11e-9 [even 312.5e-12]]]
    lmap e [montage::tap::edge_errors $edges rise] {format %.1f [expr {$e * 1e12}]}
} -result {-30.0 20.0}

test tap-5.3 {one rising edge gives no error and fails} -body {
    set edges [list [line_edges rise 1e-9 [even 312.5e-12]] [line_edges fall 3.5e-9 [even 312.5e-12]]]
    failure {montage::tap::edge_errors $edges rise}
} -result {MONTAGE {tap: no rise TAP16 edge is followed by a TAP0 edge of its sense}}

test tap-5.4 {outside signoff the start run refuses to run} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set result [failure {montage::tap::start_run}]
    array set ::env $saved
    set result
} -result {MONTAGE {tap: SIGNOFF_CORNER is not set; the bench runs under signoff}}

test tap-5.5 {a start run of two cycles fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} { set ::env($name) x }
    set result [failure {montage::tap::start_run design/dll.predict.csv 2}]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    array set ::env $saved
    set result
} -result {MONTAGE {tap: a start run needs at least 3 cycles, not '2'}}

test tap-5.6 {a garbled supply fails before any run} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} { set ::env($name) x }
    set ::env(SIGNOFF_VDD) 1.2V
    set result [failure {montage::tap::start_run}]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    array set ::env $saved
    set result
} -result {MONTAGE {tap: SIGNOFF_VDD '1.2V' is not a positive number}}

cleanupTests
