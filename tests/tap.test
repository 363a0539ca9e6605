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
    failure {montage::tap::figures [tap_table 3 [even 312.5e-12] 0] 1.2 13}
} -result {MONTAGE {tap: a run of 13 cycles cannot hold 12 measured cycles}}

test tap-2.3 {an averaging window past the run fails} -body {
    failure {montage::tap::average {{0 1 1} {1e-9 1 1}} 1 0 2e-9}
} -match glob -result {MONTAGE {tap: the run from 0 to 1e-09 s does not cover the window *}}

test tap-2.4 {the time average of a ramp is its middle} -body {
    near [montage::tap::average {{0 0.0} {1e-9 1.0} {2e-9 2.0}} 1 0.5e-9 1.5e-9] 1.0 1e-9
} -result 1

test tap-2.7 {a stopped tap fails} -body {
    set table [tap_table 22 [even 312.5e-12] 0]
    set table [lmap row $table {lreplace $row 12 12 0.0}]
    failure {montage::tap::figures $table 1.2 22}
} -match glob -result {MONTAGE {tap: TAP11 has no rise edge after TAP10's at *}}

# ----------------------------------------------------------------------------
# Open-loop search
# ----------------------------------------------------------------------------
# Points as {vctrl charge span}; the span falls by 150 ps and the charge
# by 1 fC for each 6 mV
set points {{0.556 0.9e-15 5.15e-9} {0.562 -0.1e-15 5.00e-9} {0.568 -1.1e-15 4.85e-9}}
set late_points {{0.556 0.9e-15 5.25e-9} {0.562 -0.1e-15 5.10e-9} {0.568 -1.1e-15 4.95e-9}}

# With the spans 5.10 and 4.95 ns the period lies 2/3 of the way from
# 0.562 to 0.568 V: 0.566 V, where the charge is -0.1 - 2/3 fC
test tap-3.1 {the period lies between the two points that bracket it, in either order} -body {
    set sorted [montage::tap::period_level $late_points 5e-9]
    set reversed [montage::tap::period_level [lreverse $late_points] 5e-9]
    list [expr {$sorted eq $reversed}] [format %.5f [dict get $sorted vctrl]] \
        [format %.4g [dict get $sorted kdl]] [format %.4f [expr {[dict get $sorted charge] * 1e15}]]
} -result {1 0.56600 -2.5e-08 -0.7667}

test tap-3.2 {spans all over or all under the period bracket nothing, and a point on it counts} -body {
    list [montage::tap::period_level {{0.55 0 5.3e-9} {0.56 0 5.1e-9}} 5e-9] \
        [montage::tap::period_level {{0.55 0 4.9e-9} {0.56 0 4.8e-9}} 5e-9] \
        [format %.3f [dict get [montage::tap::period_level $points 5e-9] vctrl]]
} -result {{} {} 0.562}

test tap-3.3 {a span that does not fall with VCTRL fails} -body {
    failure {montage::tap::period_level {{0.55 0 4.9e-9} {0.56 0 5.1e-9}} 5e-9}
} -result {MONTAGE {tap: the line's span does not fall from 0.55000 to 0.56000 V}}

test tap-3.4 {a garbled or short point fails} -body {
    list [failure {montage::tap::period_level {{0.55 0 x} {0.56 0 5.1e-9}} 5e-9}] \
        [failure {montage::tap::period_level {{0.55 5.3e-9} {0.56 0 5.1e-9}} 5e-9}]
} -result {{MONTAGE {tap: search point '0.55 0 x' is not {vctrl charge span}}} {MONTAGE {tap: search point '0.55 5.3e-9' is not {vctrl charge span}}}}

# The two spans nearest the period, 5.10 ns at 0.566 V and 5.20 ns at
# 0.560 V, reach it at 0.572 V; half a 6 mV step on gives 0.575 V. Below
# the points the same holds the other way.
test tap-3.5 {one more level lies half a step past the secant's level, either way} -body {
    list [format %.4f [montage::tap::next_level {{0.554 0 5.3e-9} {0.560 0 5.2e-9} {0.566 0 5.1e-9}} 5e-9 0.56 0.1 0.006]] \
        [format %.4f [montage::tap::next_level {{0.554 0 4.9e-9} {0.560 0 4.8e-9} {0.566 0 4.7e-9}} 5e-9 0.56 0.1 0.006]]
} -result {0.5750 0.5450}

test tap-3.6 {one more level stays within the swing, and a level searched already fails} -body {
    list [format %.4f [montage::tap::next_level {{0.554 0 5.3e-9} {0.560 0 5.29e-9}} 5e-9 0.56 0.05 0.006]] \
        [failure {montage::tap::next_level {{0.554 0 5.3e-9} {0.560 0 5.29e-9} {0.610 0 5.28e-9}} 5e-9 0.56 0.05 0.006}] \
        [failure {montage::tap::next_level {{0.554 0 5.3e-9}} 5e-9 0.56 0.05 0.006}]
} -result {0.6100 {MONTAGE {tap: the line does not span one period within 0.050 V of 0.56000 V}} {MONTAGE {tap: the search needs two points to go on, got 1}}}

test tap-3.17 {the finer of two step limits, in either order; a garbled one fails} -body {
    list [montage::tap::finer_step 20p 50p] [montage::tap::finer_step 0.05n 20p] [montage::tap::finer_step "" 20p] \
        [montage::tap::finer_step 10p ""] [failure {montage::tap::finer_step 20ps 50p}]
} -result {20p 20p 20p 10p {MONTAGE {tap: step limit '20ps' is not a number of ps or ns}}}

# A search table: the tap table of tap_table with the holding source's
# current after it, constant within each level of 5 cycles after the first
proc held_table {currents} {
    set cycles [expr {1 + 5 * [llength $currents]}]
    set rows {}
    foreach row [tap_table $cycles [even 312.5e-12] -250e-6] {
        set k [expr {int(floor(([lindex $row 0] - 1e-9) / 5e-9 - 1) / 5)}]
        set k [expr {max(0, min($k, [llength $currents] - 1))}]
        lappend rows [concat $row [lindex $currents $k]]
    }
    return $rows
}

test tap-3.15 {each level gives its source's charge per cycle and the line's span} -body {
    set points [montage::tap::level_points [held_table {2e-7 -1e-7}] {0.55 0.56} 1.2]
    lmap point $points {
        lassign $point v q span
        list $v [format %.3g [expr {$q * 1e15}]] [format %.4f [expr {$span * 1e9}]]
    }
} -result {{0.55 1 5.0000} {0.56 -0.5 5.0000}}

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
# 22 cycle means of a loop that settles at 0.5633 V, starting 4 mV off and
# closing 7% of the distance a cycle, with a period-four pattern of 0.2 mV
# on top. Over the last 16 cycles (n = 6 to 21) the approach averages
# 0.93^6 (1 - 0.93^16) / 0.07 / 16 = 0.3968 of its start, 1.587 mV, which
# is 38.1 ps at 24 ns/V; it changes there by 4 mV (0.93^21 - 0.93^6), or
# 1.72 mV. The fit reads both 0.3% high, because the mean of 0.93^n over
# a group lies that much above its value at the group's middle.
proc approach {start} {
    set means {}
    for {set n 0} {$n < 22} {incr n} {
        lappend means [expr {0.5633 + $start * 0.93 ** $n + 0.0002 * [lindex {1 -1 1 -1} [expr {$n % 4}]]}]
    }
    return $means
}

test tap-3.7 {the settled VCTRL, rate and residual of a loop settling from either side} -body {
    set out {}
    foreach start {0.004 -0.004} {
        set fit [montage::tap::settling [approach $start] 4 16 0.2 -24e-9]
        lappend out [format %.5f [dict get $fit vctrl]] [format %.3f [dict get $fit gain]] \
            [format %.2f [expr {[dict get $fit residual] * 1e12}]] [format %.3f [expr {[dict get $fit drift] * 1e3}]] \
            [format %.3f [expr {[dict get $fit offset] * 1e3}]]
    }
    set out
} -result {0.56330 0.070 38.22 -1.722 4.013 0.56330 0.070 38.22 1.722 -4.013}

test tap-3.8 {a settled loop with the period-four pattern alone leaves no residual} -body {
    set fit [montage::tap::settling [approach 0.0] 4 16 0.2 -24e-9]
    list [format %.5f [dict get $fit vctrl]] [expr {[dict get $fit residual] < 1e-15}]
} -result {0.56330 1}

test tap-3.16 {a given gain is used as it is} -body {
    set fit [montage::tap::settling [approach 0.004] 4 16 0.2 -24e-9 0.14]
    list [format %.3f [dict get $fit gain]] [expr {[dict get $fit residual] < 38e-12}] \
        [failure {montage::tap::settling [approach 0.004] 4 16 0.2 -24e-9 1.5}]
} -result {0.140 1 {MONTAGE {tap: a given loop gain must lie between 0 and 1, not '1.5'}}}

test tap-3.9 {means too few for three groups, or a window past them, fail} -body {
    list [failure {montage::tap::settling [lrange [approach 0.004] 0 10] 4 8 0.2 -24e-9}] \
        [failure {montage::tap::settling [approach 0.004] 4 23 0.2 -24e-9}]
} -result {{MONTAGE {tap: 11 cycle means do not make three or more whole groups of 4}} {MONTAGE {tap: 23 measured cycles do not lie within 22 cycle means}}}

test tap-3.10 {a gain at the fit's least or a garbled mean fails} -body {
    list [failure {montage::tap::settling [approach 0.004] 4 16 0.01 -24e-9}] \
        [failure {montage::tap::settling [lreplace [approach 0.004] 3 3 x] 4 16 0.2 -24e-9}]
} -result {{MONTAGE {tap: the loop gain 0.01 a cycle is not above 0.01}} {MONTAGE {tap: settling input 'x' is not a number}}}

test tap-3.18 {two runs agree by the size of their difference, in either order; a garbled one fails} -body {
    list [format %.1f [expr {[montage::tap::agreement 5.0554e-9 5.0541e-9] * 1e12}]] \
        [format %.1f [expr {[montage::tap::agreement 5.0541e-9 5.0554e-9] * 1e12}]] \
        [failure {montage::tap::agreement x 5.0e-9}]
} -result {1.3 1.3 {MONTAGE {tap: locked delay 'x' is not a number}}}

test tap-3.11 {a residual just inside the limit settles, one just past it does not} -body {
    list [montage::tap::settled 1.99e-12] [montage::tap::settled 2.01e-12]
} -result {1 0}

test tap-3.12 {the committed prediction gives the start and the delay gain} -body {
    set path [file join $test_root design dll.predict.csv]
    list [montage::tap::lock_vctrl $path tt] [montage::tap::lock_vctrl $path ss_hot] \
        [format %.4g [montage::tap::predicted_gain $path tt]]
} -result {0.56262 0.71001 2.406e-08}

test tap-3.13 {a missing corner or a garbled prediction fails} -body {
    list [failure {montage::tap::lock_vctrl [file join $test_root design dll.predict.csv] nokit_corner}] \
        [failure {montage::tap::lock_vctrl [file join $cases logic_two_tt.csv] tt}] \
        [failure {montage::tap::predicted_gain [file join $cases logic_two_tt.csv] tt}]
} -match glob -result {{MONTAGE {tap: '*' has no row for corner nokit_corner}} {MONTAGE {tap: '*' has no lock VCTRL at tt}} {MONTAGE {tap: '*' has no delay gain at tt}}}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
set ports {VCTRL CLK_REF RESET VDD VSS TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 LOCKED}

test tap-4.1 {the deck follows the port order, starts from VCTRL and releases the reset} -body {
    set text [montage::tap::deck t {} $ports 1.2 {ic 0.58579} 30]
    list [regexp -line {^xdut vctrl clk reset vdd 0 tap0 tap1 .* tap16 locked dll$} $text] \
        [regexp -line {^\.ic v\(vctrl\)=0\.58579$} $text] \
        [regexp -line {^vreset reset 0 pwl\(0 1\.2 2e-11 0\)$} $text] \
        [regexp -line {^tran 50p 151n$} $text] [regexp -line {^\.option klu noopiter$} $text] [regexp -line {^ctap16 tap16 0 2e-15$} $text] \
        [regexp {i\(vhold\)} $text]
} -result {1 1 1 1 1 1 0}

test tap-4.2 {a step limit is passed to tran} -body {
    regexp -line {^tran 50p 151n 0 20p$} [montage::tap::deck t {} $ports 1.2 {ic 0.6} 30 20p]
} -result 1

# Three levels of 5 cycles after the first: steps at 1 ns + 6 and 11
# periods, each a 20 ps ramp
test tap-4.3 {a search holds VCTRL at each level in turn and writes the source's current} -body {
    set text [montage::tap::deck t {} $ports 1.2 {levels {0.55 0.56 0.57}} 16]
    list [regexp -line {^vhold vctrl 0 pwl\(0 0\.55000 3\.1e-08 0\.55000 3\.102e-08 0\.56000 5\.6e-08 0\.56000 5\.602e-08 0\.57000\)$} $text] \
        [regexp {wrdata tap\.out .* i\(vdd\) i\(vhold\)} $text] \
        [failure {montage::tap::deck t {} $ports 1.2 {levels {0.55 0.56 0.57}} 15}]
} -result {1 1 {MONTAGE {tap: a search of 3 levels runs 16 cycles, not 15}}}

test tap-4.4 {a closed run holds VCTRL through a switch that opens} -body {
    set text [montage::tap::deck t {} $ports 1.2 {hold 0.56 1.1e-08} 25]
    list [regexp -line {^vhold held 0 0\.56000$} $text] [regexp -line {^shold vctrl held free 0 hold_switch$} $text] \
        [regexp -line {^vfree free 0 pwl\(0 1 1\.1e-08 1 1\.102e-08 0\)$} $text]
} -result {1 1 1}

test tap-4.5 {an unknown port, a missing tap or VCTRL, or an unknown drive fails} -body {
    list [failure {montage::tap::deck t {} [concat $ports EXTRA] 1.2 {ic 0.6} 30}] \
        [failure {montage::tap::deck t {} [lsearch -all -inline -not $ports TAP9] 1.2 {ic 0.6} 30}] \
        [failure {montage::tap::deck t {} [lrange $ports 1 end] 1.2 {ic 0.6} 30}] \
        [failure {montage::tap::deck t {} $ports 1.2 {ramp 0.6} 30}]
} -result {{MONTAGE {tap: dll port 'EXTRA' is not known to the bench}} {MONTAGE {tap: the dll has no port TAP9}} {MONTAGE {tap: the dll has no port VCTRL}} {MONTAGE {tap: VCTRL drive 'ramp 0.6' is none of ic, levels and hold}}}

test tap-4.6 {outside signoff the bench refuses to run} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set result [failure {montage::tap::run}]
    array set ::env $saved
    set result
} -result {MONTAGE {tap: SIGNOFF_CORNER is not set; the bench runs under signoff}}

test tap-4.7 {VCTRL joins the ports of the dll, after its name, across continued lines} -body {
    set text ".subckt other A B\n.ends other\n.subckt dll CLK_REF RESET\n+ VDD VSS\nm1 vctrl a b c n\n.ends dll\n"
    set exposed [montage::tap::expose_vctrl $text]
    list [regexp -line {^\.subckt dll VCTRL CLK_REF RESET$} $exposed] [regexp -line {^\.subckt other A B$} $exposed]
} -result {1 1}

test tap-4.8 {a dll without VCTRL, with VCTRL a port already, or missing fails} -body {
    list [failure {montage::tap::expose_vctrl ".subckt dll A B\nm1 x a b c n\n.ends dll\n"}] \
        [failure {montage::tap::expose_vctrl ".subckt dll A VCTRL\nm1 vctrl a b c n\n.ends dll\n"}] \
        [failure {montage::tap::expose_vctrl ".subckt pfd A B\n.ends pfd\n"}] \
        [failure {montage::tap::expose_vctrl ".subckt dll A B\nm1 vctrl a b c n\n"}]
} -result {{MONTAGE {tap: the dll has no net VCTRL}} {MONTAGE {tap: VCTRL is already a port of the dll}} {MONTAGE {tap: the netlist holds no dll subcircuit}} {MONTAGE {tap: the dll subcircuit has no .ends}}}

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
