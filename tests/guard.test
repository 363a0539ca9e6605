# ----------------------------------------------------------------------------
# guard.test  Tap waveforms, counts and cases of the guard bench
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set scratch [makeDirectory guard_scratch]
set period 5e-9

proc write_table {name rows} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    foreach row $rows {
        set line {}
        set time [lindex $row 0]
        foreach value [lrange $row 1 end] { append line "$time $value " }
        puts $channel [string trim $line]
    }
    close $channel
    return $path
}

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
test guard-1.1 {a locked line puts tap k a k-th of the span after TAP0} -body {
    set edges [montage::guard::edges {1 1 1} 0.5 $period 150e-12 16]
    set tap0 [montage::guard::rising $edges TAP0]
    set tap8 [montage::guard::rising $edges TAP8]
    list [llength $tap0] [near [expr {[lindex $tap8 1] - [lindex $tap0 1]}] 2.5e-9 1e-9] \
        [near [expr {[lindex $tap0 0] - 0.5 * $period}] [expr {150e-12 + $period / 16}] 1e-9]
} -result {3 1 1}

test guard-1.2 {a dropped edge takes exactly one TAP16 pulse} -body {
    set full [montage::guard::edges {1 1 1 1} 0.5 $period 150e-12 16]
    set dropped [montage::guard::edges {1 1 1 1} 0.5 $period 150e-12 16 2]
    list [llength [dict get $full TAP16]] [llength [dict get $dropped TAP16]] \
        [llength [dict get $dropped TAP15]] [llength [dict get $dropped CLK_REF]]
} -result {8 6 8 8}

test guard-1.3 {a stopped line has no tap edge from that cycle, the reference runs on} -body {
    set edges [montage::guard::edges {1 1 1 1 1} 0.5 $period 150e-12 16 "" 2]
    list [llength [montage::guard::rising $edges TAP0]] [llength [montage::guard::rising $edges TAP16]] \
        [llength [montage::guard::rising $edges CLK_REF]]
} -result {2 2 5}

test guard-1.4 {the duty sets the falling edge} -body {
    set edges [montage::guard::edges {1} 0.4 $period 0 16]
    lassign [lsort -real -index 0 [dict get $edges CLK_REF]] rise fall
    near [expr {[lindex $fall 0] - [lindex $rise 0]}] 2e-9 1e-9
} -result 1

test guard-1.6 {taps left out of the driven list stay low} -body {
    set edges [montage::guard::edges {1 1} 0.5 $period 150e-12 16 "" "" {0 8 16}]
    list [llength [dict get $edges TAP0]] [llength [dict get $edges TAP5]] [llength [dict get $edges TAP16]]
} -result {4 0 4}

test guard-1.7 {taps from a dead one on stay low} -body {
    set edges [montage::guard::edges {1 1} 0.5 $period 150e-12 16 "" "" "" 8]
    list [llength [dict get $edges TAP7]] [llength [dict get $edges TAP8]] [llength [dict get $edges TAP16]]
} -result {4 0 0}

test guard-3.9 {a line dead from tap 8 is counted from the reset's release} -body {
    set edges [montage::guard::edges [lrepeat 10 1] 0.5 $period 150e-12 16 "" "" "" 8]
    montage::guard::reference $edges {spans {} dead 8} 15e-9 $period
} -result 15e-9

test guard-1.5 {a PWL source starts low and skips repeated levels} -body {
    montage::guard::pwl {{1e-9 1} {2e-9 1} {3e-9 0}} 40e-12 1.2
} -result {0 0 9.8e-10 0 1.02e-09 1.2 2.98e-09 1.2 3.02e-09 0}

# ----------------------------------------------------------------------------
# Crossings and tables
# ----------------------------------------------------------------------------
test guard-2.1 {crossings of half the supply, both senses, interpolated} -body {
    set table {{0 0} {1e-9 1.2} {2e-9 1.2} {3e-9 0}}
    lmap crossing [montage::guard::crossings $table 1 1.2] {
        list [format %.3g [lindex $crossing 0]] [lindex $crossing 1]
    }
} -result {{5e-10 rise} {2.5e-09 fall}}

test guard-2.2 {a flat wave has no crossing} -body {
    montage::guard::crossings {{0 1.2} {1e-9 1.2}} 1 1.2
} -result {}

test guard-2.3 {a missing table fails} -body {
    failure {montage::guard::read_table [file join $scratch none.out] 2}
} -match glob -result {MONTAGE {guard: no waveform table *none.out}}

test guard-2.4 {a table with too few columns fails} -body {
    set path [write_table short.out {{0 1} {1e-9 1}}]
    failure {montage::guard::read_table $path 2}
} -match glob -result {MONTAGE {guard: line of * has 2 fields, not 4:*}}

test guard-2.5 {a garbled value fails} -body {
    set path [write_table garbled.out {{0 1 1} {1e-9 nan? 1}}]
    failure {montage::guard::read_table $path 2}
} -match glob -result {MONTAGE {guard: line of * is not numeric:*}}

test guard-2.6 {a table of one line holds no run} -body {
    set path [write_table one.out {{0 1 1}}]
    failure {montage::guard::read_table $path 2}
} -match glob -result {MONTAGE {guard: waveform table * holds no run}}

# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------
test guard-3.1 {edges are counted in the half-open span (from, to]} -body {
    set times {1 2 3 4 5}
    list [montage::guard::count_between $times 1 4] [montage::guard::count_between $times 0.5 5] \
        [montage::guard::count_between $times 5 9] [montage::guard::count_between $times 4 1]
} -result {3 5 0 0}

test guard-3.2 {the first edge after a time} -body {
    list [montage::guard::first_after {1 2 3} 1] [montage::guard::first_after {1 2 3} 0] [montage::guard::first_after {1 2 3} 3]
} -result {2 1 {}}

# A synthetic run: RESETB high from the release of the external reset at
# 15 ns, then low once at a restart. The reference edges fall at
# (n + 0.5) T.
proc synthetic_figures {restart flag} {
    global period
    set spans [lrepeat 40 1]
    set edges [montage::guard::edges $spans 0.5 $period 150e-12 16]
    set rows [list {0 0 0} {14.9e-9 0 0} {15.1e-9 1.2 0}]
    if {$restart ne ""} {
        lappend rows [list [expr {$restart - 10e-12}] 1.2 0] [list [expr {$restart + 10e-12}] 0 0]
    }
    if {$flag ne ""} {
        lappend rows [list [expr {$flag - 10e-12}] 0 0] [list [expr {$flag + 10e-12}] 0 1.2]
    }
    lappend rows [list 210e-9 [expr {$restart eq "" ? 1.2 : 0}] [expr {$flag eq "" ? 0 : 1.2}]]
    set rows [lsort -real -index 0 $rows]
    set last {}
    set table {}
    foreach row $rows {
        if {$last ne "" && [lindex $row 0] == [lindex $last 0]} { continue }
        lappend table $row
        set last $row
    }
    montage::guard::figures $table {spans {} expect restart} $edges 1.2
}

# Arming at the first tap-8 edge after 15 ns (15.46 ns), first comparison
# at the next TAP0 edge (17.96 ns); the reference edges after it fall at
# 22.5, 27.5 ... ns, the eighth at 57.5 ns and the 32nd at 177.5 ns
test guard-3.3 {a restart on the eighth reference edge after the first comparison counts 8} -body {
    dict get [synthetic_figures [expr {11.5 * $period + 1e-9}] ""] restart_cycles
} -result 8

test guard-3.4 {a restart one edge later counts 9} -body {
    dict get [synthetic_figures [expr {12.5 * $period + 1e-9}] ""] restart_cycles
} -result 9

test guard-3.5 {no restart prints no restart count} -body {
    set figures [synthetic_figures "" ""]
    list [dict get $figures restarts] [dict exists $figures restart_cycles] [dict get $figures flag]
} -result {0 0 0}

test guard-3.6 {LOCKED counts the reference edges from the first comparison} -body {
    set figures [synthetic_figures "" [expr {35.5 * $period + 1e-9}]]
    list [dict get $figures flag] [dict get $figures lock_cycles]
} -result {1 32}

test guard-3.7 {a reset pulse during the external reset is no restart} -body {
    dict get [synthetic_figures "" ""] restarts
} -result 0


test guard-3.8 {a dropped TAP16 edge is counted from the next TAP0 edge} -body {
    set plan [dict create spans [lrepeat 20 0.5] drop 8]
    set edges [montage::guard::edges [dict get $plan spans] 0.6 $period 150e-12 16 8]
    set start [montage::guard::reference $edges $plan 15e-9 $period]
    # TAP16 of cycle 8 would come at 8.5 T + 150 ps + 17/16 of 2.5 ns; the
    # TAP0 edge after it is that of cycle 9
    near $start [expr {9.5 * $period + 150e-12 + 2.5e-9 / 16}] 1e-9
} -result 1

test guard-3.10 {a stopped line is counted from its first missing TAP16 edge} -body {
    set spans [lrepeat 12 1]
    set edges [montage::guard::edges $spans 0.5 $period 150e-12 16 "" 9]
    # The last TAP16 edge belongs to cycle 8: 8.5 T + 150 ps + 17/16 T
    set start [montage::guard::reference $edges {spans {} stop 9} 15e-9 $period]
    near $start [expr {9.5 * $period + 150e-12 + 17 * $period / 16}] 1e-9
} -result 1

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
set context [dict create row {vlock 0.58 tau_min 2.5e-9} vdd 1.2 stages 16]

test guard-4.1 {an unknown case is named} -body {
    failure {montage::guard::plan harmonic9 tt $context}
} -match glob -result {MONTAGE {guard: unknown case 'harmonic9'; known: correct40, *}}

test guard-4.2 {a correct case runs at the lock VCTRL and span from the start} -body {
    set plan [montage::guard::plan correct50 tt $context]
    list [lrange [dict get $plan vctrl] 2 3] [lrange [dict get $plan spans] 2 3] [dict get $plan duty]
} -result {{0.58 0.58} {1 1} 0.50}

test guard-4.3 {a stuck line runs at VDD and minimum span, with its drop after the reset} -body {
    set plan [montage::guard::plan stuck60 tt $context]
    list [lsort -unique [dict get $plan vctrl]] [lsort -unique [dict get $plan spans]] [dict get $plan drop]
} -result {1.2 0.5 8}

test guard-4.7 {an acquisition runs the trajectory to ten cycles past its first good cycle} -body {
    set path {}
    for {set k 1} {$k <= 30} {incr k} {
        lappend path [dict create span [expr {(2.5 + $k * 0.1) * 1e-9}] vctrl [expr {1.2 - $k * 0.02}] good [expr {$k >= 12}]]
    }
    set plan [montage::guard::plan acquire40 tt [dict merge $context [dict create trajectory $path]]]
    list [llength [dict get $plan spans]] [lrange [dict get $plan vctrl] 2 3] [dict get $plan duty]
} -result {24 {1.2 1.18} 0.40}

test guard-4.8 {a trajectory that is never good fails} -body {
    set path [lrepeat 5 {span 2.5e-9 vctrl 1.2 good 0}]
    failure {montage::guard::plan acquire40 tt [dict merge $context [dict create trajectory $path]]}
} -result {MONTAGE {guard: the sizer's trajectory at tt never reaches a good cycle}}

test guard-4.4 {the design file must hold the corner} -body {
    set path [file join $test_root design dll.tcl]
    list [string is double -strict [dict get [montage::guard::design_row $path tt] vlock]] \
        [failure {montage::guard::design_row $path ss_warm}]
} -match glob -result {1 {MONTAGE {guard: '*dll.tcl' has no corner ss_warm}}}

test guard-4.5 {a missing design file fails} -body {
    failure {montage::guard::design_row [file join $scratch none.tcl] tt}
} -match glob -result {MONTAGE {-design: cannot read loop design '*none.tcl'; run montage size dll}}

test guard-4.6 {the bench refuses to run outside signoff} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set result [failure {montage::guard::run correct50}]
    array set ::env $saved
    set result
} -match glob -result {MONTAGE {guard: SIGNOFF_* is not set; the bench runs under signoff}}

# ----------------------------------------------------------------------------
# Reset pulse
# ----------------------------------------------------------------------------
# Columns: time, UP, DN. Edges are 20 ps ramps centred on the times named.
proc pulse_table {up dn} {
    set times {}
    foreach pair [concat $up $dn] {
        foreach edge $pair { lappend times [expr {$edge - 10e-12}] [expr {$edge + 10e-12}] }
    }
    lappend times 0 20e-9
    set rows {}
    foreach time [lsort -real -unique $times] {
        set row [list $time]
        foreach pulses [list $up $dn] {
            set level 0.0
            foreach pair $pulses {
                lassign $pair rise fall
                if {$time >= $rise + 10e-12 && $time <= $fall - 10e-12} { set level 1.2 }
            }
            lappend row $level
        }
        lappend rows $row
    }
    return $rows
}

test guard-5.1 {the both-on time is the overlap, with UP first} -body {
    set table [pulse_table {{1e-9 1.4e-9} {6e-9 6.4e-9}} {{1.1e-9 1.4e-9} {6.1e-9 6.4e-9}}]
    format %.0f [expr {[montage::guard::both_on $table 1 2 1.2 0] * 1e12}]
} -result 300

test guard-5.2 {and with DN first} -body {
    set table [pulse_table {{1.2e-9 1.4e-9}} {{1e-9 1.4e-9}}]
    format %.0f [expr {[montage::guard::both_on $table 1 2 1.2 0] * 1e12}]
} -result 200

test guard-5.3 {pulses before the start are left out} -body {
    set table [pulse_table {{1e-9 1.5e-9} {6e-9 6.2e-9}} {{1e-9 1.5e-9} {6e-9 6.2e-9}}]
    format %.0f [expr {[montage::guard::both_on $table 1 2 1.2 5e-9] * 1e12}]
} -result 200

test guard-5.4 {UP and DN never high together fails} -body {
    set table [pulse_table {{1e-9 1.4e-9}} {{2e-9 2.4e-9}}]
    failure {montage::guard::both_on $table 1 2 1.2 0}
} -match glob -result {MONTAGE {guard: UP and DN are never high together after *}}

test guard-5.5 {DN leading UP is found, a long UP pulse with DN after it is not} -body {
    # UP 1.0-1.6 ns with DN 1.5-1.6 ns (UP first); then DN 6.0-6.4 ns with UP 6.2-6.4 ns
    set table [pulse_table {{1e-9 1.6e-9} {6.2e-9 6.4e-9}} {{1.5e-9 1.6e-9} {6e-9 6.4e-9}}]
    list [format %.2g [montage::guard::first_led $table 1 2 1.2 0]] [montage::guard::first_led $table 1 2 1.2 7e-9]
} -result {6e-09 {}}

# Lock window edges
proc ps {dict} {
    dict map {key value} $dict { expr {$value eq "" ? "" : round($value * 1e12)} }
}

test guard-6.1 {the window edges are the last point inside and the first outside on each side} -body {
    ps [montage::guard::window_edges {{-200e-12 0} {-150e-12 1} {-100e-12 1} {100e-12 1} {200e-12 1} {250e-12 0}}]
} -result {early_in 150 early_out 200 late_in 200 late_out 250}

test guard-6.2 {the order of the points does not matter} -body {
    ps [montage::guard::window_edges {{250e-12 0} {100e-12 1} {-100e-12 1} {200e-12 1} {-150e-12 1} {-200e-12 0} {-300e-12 0} {300e-12 0}}]
} -result {early_in 150 early_out 200 late_in 200 late_out 250}

test guard-6.3 {a side inside to the end of the sweep has no point outside} -body {
    ps [montage::guard::window_edges {{-100e-12 0} {100e-12 1} {-50e-12 1}}]
} -result {early_in 50 early_out 100 late_in 100 late_out {}}

test guard-6.4 {a point outside between points inside fails} -body {
    failure {montage::guard::window_edges {{-100e-12 1} {50e-12 0} {100e-12 1}}}
} -match glob -result {MONTAGE {guard: the window is not one interval: 50 ps *}}

test guard-6.5 {a window that misses zero error fails} -body {
    failure {montage::guard::window_edges {{-100e-12 0} {100e-12 1} {200e-12 1}}}
} -result {MONTAGE {guard: the window does not hold zero error}}

test guard-6.6 {no point inside fails} -body {
    failure {montage::guard::window_edges {{-100e-12 0} {100e-12 0}}}
} -result {MONTAGE {guard: no point lies inside the window}}

test guard-6.7 {a garbled point fails} -body {
    failure {montage::guard::window_edges {{-100e-12 1} {1e-10 yes}}}
} -match glob -result {MONTAGE {guard: window point * is not {error 0|1}}}

test guard-6.8 {a sweep point of a period or more is refused} -body {
    failure {montage::guard::window tt nofile {5e-9}}
} -result {MONTAGE {guard: phase error '5e-9' is not a number below one period}}

test guard-6.9 {a sense other than rise or fall is refused} -body {
    failure {montage::guard::window tt nofile {0} 0.5 goodb low}
} -result {MONTAGE {guard: sense 'low' is neither rise nor fall}}

test guard-6.10 {a duty of one is refused} -body {
    failure {montage::guard::window tt nofile {0} 1.0}
} -result {MONTAGE {guard: duty '1.0' is not between 0 and 1}}

# ----------------------------------------------------------------------------
# Deck: the pump as the detector's load
# ----------------------------------------------------------------------------
set kit [montage::kit::get ihp-sg13g2]
set pfd_ports [montage::pfd::ports]

test guard-7.1 {the fixture holds the bias replica, the decoupling and the pump on the held VCTRL} -body {
    lassign [montage::guard::fixture $kit {wsn 0.63 wsp 1.26 ls 0.3}] cells lines
    list [llength $cells] [regexp -line {^\.subckt cp UP UPB DN DNB RESETB VCP VCTRL VDD VSS$} [lindex $cells 2]] $lines
} -result {3 1 {{xbias vctrl vcp vdd 0 bias} {xdecap vctrl vcp vdd 0 decap} {xcp up upb dn dnb resetb vcp vctrl vdd 0 cp}}}

test guard-7.2 {each pump net carries its wiring outside the detector, the largest on UP} -body {
    set text [montage::guard::deck t {} {} $pfd_ports 1.2 {1 1} {0.6 0.6} 0.5]
    list [regexp -line {^cwup up 0 2\.84e-14$} $text] [regexp -line {^cwupb upb 0 2\.26e-14$} $text] \
        [regexp -line {^cwdn dn 0 1\.94e-14$} $text] [regexp -line {^cwdnb dnb 0 1\.53e-14$} $text] \
        [regexp -line {^cwresetb resetb 0 1\.27e-14$} $text] [regexp -all -line {^c\S+ (up|upb|dn|dnb|resetb) 0 } $text]
} -result {1 1 1 1 1 5}

test guard-7.3 {the deck solves with KLU from gmin stepping} -body {
    regexp -line {^\.option klu noopiter$} [montage::guard::deck t {} {} $pfd_ports 1.2 {1 1} {0.6 0.6} 0.5]
} -result 1

# ----------------------------------------------------------------------------
# Transfer of detector and pump
# ----------------------------------------------------------------------------
test guard-8.1 {the zero lies between the points that bracket it, the slope is their charge over error} -body {
    lassign [montage::guard::transfer_zero {{-50e-12 -0.30e-15} {0 -0.10e-15} {50e-12 0.40e-15}}] zero slope
    list [near $zero 10e-12 1e-6] [near $slope 10e-6 1e-6]
} -result {1 1}

test guard-8.2 {the points may come in any order} -body {
    lassign [montage::guard::transfer_zero {{50e-12 0.40e-15} {-50e-12 -0.30e-15} {0 -0.10e-15}}] zero slope
    list [near $zero 10e-12 1e-6] [near $slope 10e-6 1e-6]
} -result {1 1}

test guard-8.3 {a zero just past the last point is not found} -body {
    failure {montage::guard::transfer_zero {{-50e-12 -0.30e-15} {50e-12 -0.01e-15}}}
} -result {MONTAGE {guard: the charge does not cross zero within the errors run}}

test guard-8.4 {a charge that falls with the error fails} -body {
    failure {montage::guard::transfer_zero {{-50e-12 0.30e-15} {50e-12 -0.40e-15}}}
} -result {MONTAGE {guard: the charge falls with the error between -50 and 50 ps}}

test guard-8.5 {a garbled point fails} -body {
    failure {montage::guard::transfer_zero {{-50e-12 0.3e-15} {50e-12 none}}}
} -result {MONTAGE {guard: transfer point '50e-12 none' is not {error charge}}}

test guard-8.6 {one point is not a transfer} -body {
    failure {montage::guard::transfer_zero {{0 0.1e-15}}}
} -result {MONTAGE {guard: a transfer needs two points, got 1}}

test guard-8.7 {a run too short for three measured cycles is refused} -body {
    failure {montage::guard::transfer tt nofile {0} 6}
} -result {MONTAGE {guard: a transfer run needs at least 7 cycles, not '6'}}

cleanupTests
