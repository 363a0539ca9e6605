# ----------------------------------------------------------------------------
# cp.test  Charge-pump netlist, bench deck and charge figures
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

# The package does not load the pump yet
if {[info commands ::montage::cp::devices] eq ""} {
    source [file join $test_root lib montage cp.tcl]
}

set cases [file join $test_root tests cases]
set plain_kit {nmos sg13_lv_nmos pmos sg13_lv_pmos}

proc case_values {name} {
    global cases
    return [montage::spice::measures [montage::read_text [file join $cases $name]]]
}

# Terminal connections of every net
proc net_uses {devices} {
    set uses {}
    foreach {device info} $devices {
        foreach terminal {d g s b} {
            dict lappend uses [dict get $info $terminal] $device.$terminal
        }
    }
    return $uses
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
test cp-1.1 {every port is connected to a device} -body {
    set uses [net_uses [montage::cp::devices]]
    lmap port [montage::cp::ports] {expr {[dict exists $uses $port] ? "ok" : $port}}
} -result {ok ok ok ok ok ok ok ok ok}

# An internal net with a single terminal would float
test cp-1.2 {every internal net joins two terminals or more} -body {
    set floating {}
    dict for {net terminals} [net_uses [montage::cp::devices]] {
        if {$net ni [montage::cp::ports] && [llength $terminals] < 2} { lappend floating $net }
    }
    set floating
} -result {}

test cp-1.3 {devices are kit MOS inside the kit's size limits} -body {
    set bad {}
    foreach {device info} [montage::cp::devices] {
        if {[dict get $info model] ni {nmos pmos}
                || [dict get $info w] < 0.15 || [dict get $info w] > 10.0
                || [dict get $info l] < 0.13 || [dict get $info l] > 10.0} {
            lappend bad $device
        }
    }
    set bad
} -result {}

test cp-1.4 {dummies are half the width of their switches} -body {
    set devices [montage::cp::devices {switch_p_w 1.2 switch_n_w 0.8}]
    list [dict get $devices MPUPX w] [dict get $devices MNDNX w] \
        [dict get $devices MPUPX s] [dict get $devices MPUPX d] [dict get $devices MNDNX g]
} -result {0.600 0.400 VCTRL VCTRL DNB}

test cp-1.5 {the UP source and the reference PMOS are equal and on VCP} -body {
    set devices [montage::cp::devices {source_w 2.5}]
    list [dict get $devices MPSRC g] [dict get $devices MPREF g] \
        [expr {[dict get $devices MPSRC w] == [dict get $devices MPREF w]}] [dict get $devices MPSRC w]
} -result {VCP VCP 1 2.5}

test cp-1.6 {the subcircuit has the ports in order} -body {
    set text [montage::cp::subckt $plain_kit]
    list [lindex [split $text \n] 0] [lindex [split $text \n] end] \
        [expr {[llength [split $text \n]] - 2 == [dict size [montage::cp::devices]]}]
} -result {{.subckt cp UP UPB DN DNB RESETB VCP VCTRL VDD VSS} {.ends cp} 1}

test cp-1.7 {an unknown size fails} -body {
    failure {montage::cp::devices {source_width 2.0}}
} -match glob -result {MONTAGE {cp: unknown size 'source_width'; known: *}}

test cp-1.8 {a size that is not positive fails} -body {
    failure {montage::cp::devices {sink_l 0}}
} -result {MONTAGE {cp: size 'sink_l' must be a positive number, not '0'}}

# ----------------------------------------------------------------------------
# Charge figures
# ----------------------------------------------------------------------------
# Cycles 4 to 8 carry 0.02, 0.03, 0.04, 0.05 and 0.06 fC, so the mean is
# 0.04 fC and the spread 0.04 fC. Cycles 1 to 3 settle and are left out.
# 5.0 against 4.9 uA is 0.1 / 4.95 = 2.0202 %.
test cp-2.1 {net charge is the mean of the settled cycles} -body {
    set figures [montage::cp::figures [case_values cp_measures_pass.txt] 8 3]
    list [near [dict get $figures qnet_fc] 0.040 1e-9] [near [dict get $figures spread_fc] 0.040 1e-9] \
        [near [dict get $figures iup_ua] 5.0 1e-9] [near [dict get $figures idn_ua] 4.9 1e-9] \
        [near [dict get $figures mismatch_pct] 2.020202 1e-6] [montage::cp::verdict $figures 0.1]
} -result {1 1 1 1 1 pass}

# 0.0995 + 0.1005 + 0.1010 + 0.1000 + 0.1015 = 0.5025 fC over 5 cycles
test cp-2.2 {0.1005 fC per cycle is past the limit} -body {
    set figures [montage::cp::figures [case_values cp_measures_over.txt] 8 3]
    list [near [dict get $figures qnet_fc] 0.1005 1e-9] [montage::cp::verdict $figures 0.1]
} -result {1 fail}

test cp-2.3 {the limit holds for either sign} -body {
    list [montage::cp::verdict {qnet_fc -0.1005} 0.1] [montage::cp::verdict {qnet_fc -0.0999} 0.1] \
        [montage::cp::verdict {qnet_fc 0.1} 0.1]
} -result {fail pass pass}

test cp-2.4 {a garbled charge fails} -body {
    failure {case_values cp_measures_garbled.txt}
} -match glob -result {MONTAGE {measures: cannot read measure line 'q_c6*}}

test cp-2.5 {a missing cycle fails} -body {
    failure {montage::cp::figures [case_values cp_measures_missing.txt] 8 3}
} -result {MONTAGE {cp: measure 'q_c7' is missing}}

test cp-2.6 {a settling cycle may be missing, a current may not} -body {
    set values [dict remove [case_values cp_measures_pass.txt] q_c2]
    list [near [dict get [montage::cp::figures $values 8 3] qnet_fc] 0.040 1e-9] \
        [failure {montage::cp::figures [dict remove $values idn] 8 3}]
} -result {1 {MONTAGE {cp: measure 'idn' is missing}}}

test cp-2.7 {a current of the wrong sign fails} -body {
    set values [dict replace [case_values cp_measures_pass.txt] iup -5e-6]
    failure {montage::cp::figures $values 8 3}
} -match glob -result {MONTAGE {cp: the UP and DN currents must be positive*}}

test cp-2.8 {no cycles after settling fails} -body {
    failure {montage::cp::figures [case_values cp_measures_pass.txt] 3 3}
} -result {MONTAGE {cp: 3 cycles leave none after 3 settling cycles}}

# ----------------------------------------------------------------------------
# Follower range
# ----------------------------------------------------------------------------
# Error of 1 mV from 0.30 to 0.80 V and 20 mV outside, 0.20 to 0.90 V in 50 mV steps
proc follower_rows {} {
    set rows {}
    for {set k 0} {$k <= 14} {incr k} {
        set v [expr {0.20 + 0.05 * $k}]
        set error [expr {$v < 0.29 || $v > 0.81 ? 0.020 : 0.001}]
        lappend rows [list $v [expr {$v + $error}]]
    }
    return $rows
}

test cp-3.1 {the range is the span around the lock point within tolerance} -body {
    lmap value [montage::cp::follow_range [follower_rows] 0.60 0.010] {format %.2f $value}
} -result {0.30 0.80}

test cp-3.2 {a lock point outside the span fails} -body {
    failure {montage::cp::follow_range [follower_rows] 0.85 0.010}
} -match glob -result {MONTAGE {cp: the dump node misses VCTRL by more than 10.0 mV at the lock point 0.850 V}}

test cp-3.3 {a garbled follower sweep fails} -body {
    set path [makeFile "0.30 0.301\n0.35 0.35x1\n" cp_follower_garbled.txt]
    failure {montage::cp::read_follower $path}
} -match glob -result {MONTAGE {cp: *cp_follower_garbled.txt: row '0.35 0.35x1' is not two numbers}}

test cp-3.4 {a missing follower sweep fails} -body {
    failure {montage::cp::read_follower [file join $cases cp_none.txt]}
} -match glob -result {MONTAGE {cp: ngspice wrote no follower sweep at *}}

# ----------------------------------------------------------------------------
# Deck and report
# ----------------------------------------------------------------------------
# 50 ps edges, 50% crossings at 1.000 and 1.150 ns
test cp-4.1 {a pulse has the width between its 50% crossings} -body {
    list [montage::cp::wave {{1e-9 1.15e-9}} 50e-12 1.2] [montage::cp::wave {{1e-9 1.15e-9}} 50e-12 1.2 1]
} -result {{0 0 9.75e-10 0 1.025e-09 1.2 1.125e-09 1.2 1.175e-09 0} {0 1.2 9.75e-10 1.2 1.025e-09 0 1.125e-09 0 1.175e-09 1.2}}

test cp-4.2 {the charge windows tile the run} -body {
    set kit [montage::kit::get ihp-sg13g2]
    set text [montage::cp::deck $kit tt 0.58579 150e-12 {wsn 0.63 wsp 1.26 ls 0.3}]
    set windows [regexp -all -inline -line {^meas tran q_c\d+ integ i\(vctrl\) from=(\S+)n to=(\S+)n$} $text]
    set bounds [lmap {all from to} $windows {list $from $to}]
    list [llength $bounds] [lindex $bounds 0] [lindex $bounds end] \
        [regexp -line {^xcp up upb dn dnb resetb vcp vctrl vddcp 0 cp$} $text] \
        [regexp -line {^vctrl vctrl 0 0.58579$} $text]
} -result {8 {0 5} {35 40} 1 1}

test cp-4.3 {a run without figures fails the bench} -body {
    set run [dict create span {0.40 0.753} wall 1.0 cpu 2.0 slots 1 rows [list \
        [dict create name tt_150ps kind charge corner tt vctrl 0.58579 width 150e-12 \
            status pass reason "" figures {qnet_fc 0.01 spread_fc 0.001 iup_ua 5 idn_ua 5
                mismatch_pct 0 idd_ua 25 dump_offset_mv 0.5 up_headroom_v 0.2 dn_headroom_v 0.2}] \
        [dict create name tt_300ps kind charge corner tt vctrl 0.58579 width 300e-12 \
            status fail reason "cp: measure 'q_c7' is missing"]]]
    lassign [montage::cp::report $run] text passed
    list $passed [lindex [split $text \n] end]
} -result {0 {cp: FAIL 1 of 2 runs: tt_300ps (no figures)}}

test cp-4.4 {a charge over the limit fails the bench and is named} -body {
    set run [dict create span {0.40 0.753} wall 1.0 cpu 2.0 slots 1 rows [list \
        [dict create name ss_hot_300ps kind charge corner ss_hot vctrl 0.74512 width 300e-12 \
            status fail reason "" figures {qnet_fc 0.1005 spread_fc 0.001 iup_ua 6 idn_ua 6
                mismatch_pct 0 idd_ua 30 dump_offset_mv 1 up_headroom_v -0.1 dn_headroom_v 0.04}]]]
    lassign [montage::cp::report $run] text passed
    list $passed [lindex [split $text \n] end]
} -result {0 {cp: FAIL 1 of 1 runs: ss_hot_300ps (0.1005 fC)}}

test cp-4.5 {the bench takes at most four parallel runs} -body {
    failure {montage::cp::run -jobs 5}
} -result {MONTAGE {-jobs: '5' must be a whole number from 1 to 4}}

cleanupTests
