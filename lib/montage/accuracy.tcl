# ----------------------------------------------------------------------------
# accuracy.tcl  Open-loop tap-delay bench of the line
# ----------------------------------------------------------------------------
namespace eval ::montage::accuracy {
    variable taps     16
    variable period   5e-9
    variable tap_load 2f
    # Third edge of each sense, so the line has settled from its DC start
    variable edge     3
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# ports is the port list of the vcdl subcircuit in the netlist, which sets
# the order of the instance's nets.
proc ::montage::accuracy::deck {header netlist ports vctrl vdd corner} {
    variable taps
    variable period
    variable tap_load
    variable edge
    set mid [expr {$vdd / 2.0}]
    set nets [instance_nets $ports]
    set high [expr {$period / 2.0 - 50e-12}]
    set stop [expr {($edge + 2) * $period}]
    set lines [list "* vcdl open-loop tap delay, corner $corner" \
        ".include $header" ".include $netlist" "" \
        "vdd vdd 0 $vdd" \
        [format "vctrl vctrl 0 %.5f" $vctrl] \
        [format "vclk clk 0 pulse(0 %s 0 50p 50p %.4gn %.4gn)" $vdd [expr {$high * 1e9}] [expr {$period * 1e9}]] \
        "xline [join $nets { }] vcdl"]
    for {set k 0} {$k <= $taps} {incr k} {
        lappend lines "cload$k tap$k 0 $tap_load"
    }
    lappend lines "" [format ".tran 50p %.4gn 0 5p" [expr {$stop * 1e9}]]
    foreach sense {rise fall} {
        set short [string index $sense 0]
        lappend lines ".meas tran clk_$short when v(clk)=$mid $sense=$edge"
        for {set k 0} {$k <= $taps} {incr k} {
            lappend lines ".meas tran tap${k}_$short when v(tap$k)=$mid $sense=$edge"
        }
    }
    lappend lines .end
    return [join $lines \n]\n
}

# One rising edge through the line, for the slow end of the range, where a
# 5 ns clock would lose pulses in the starved cells. The window is long
# enough for the predicted span and then half as much again.
proc ::montage::accuracy::span_deck {header netlist ports vctrl vdd corner window} {
    variable taps
    variable tap_load
    set mid [expr {$vdd / 2.0}]
    set nets [instance_nets $ports]

    # The stop time sits half a step off the 20 ps grid: stops on the grid
    # (28 ns) and some others ended with "timestep too small" on the last
    # point, while every half-step stop tried ran through.
    set step 20e-12
    set stop [expr {(floor((1e-9 + $window) / $step) + 0.5) * $step}]
    set lines [list "* vcdl open-loop span at the VCTRL floor, corner $corner" \
        ".include $header" ".include $netlist" "" \
        "vdd vdd 0 $vdd" \
        [format "vctrl vctrl 0 %.5f" $vctrl] \
        [format "vclk clk 0 pwl(0 0 1n 0 1.05n %s)" $vdd] \
        "xline [join $nets { }] vcdl"]
    for {set k 0} {$k <= $taps} {incr k} {
        lappend lines "cload$k tap$k 0 $tap_load"
    }
    lappend lines "" [format ".tran 20p %.5gn 0 20p" [expr {$stop * 1e9}]] \
        ".meas tran tap0_r when v(tap0)=$mid rise=1" \
        ".meas tran tap${taps}_r when v(tap$taps)=$mid rise=1" .end
    return [join $lines \n]\n
}

proc ::montage::accuracy::instance_nets {ports} {
    set nets {}
    foreach port $ports {
        switch -glob -- $port {
            CLK_REF { lappend nets clk }
            VCTRL   { lappend nets vctrl }
            VCP     { lappend nets vcp }
            VDD     { lappend nets vdd }
            VSS     { lappend nets 0 }
            TAP*    { lappend nets [string tolower $port] }
            default { ::montage::fail accuracy "vcdl port '$port' is not known to the bench" }
        }
    }
    return $nets
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# From the crossing times of each tap (dict tapK_r, tapK_f, clk_r, clk_f in
# seconds): the mean tap delay over both senses and its error against the
# target, the spacings at the start of the line, and the worst open-loop
# DNL of the sixteen spacings from TAP0 over both senses.
proc ::montage::accuracy::figures {times target} {
    variable taps
    set spans {}
    set dnl 0.0
    foreach sense {r f} {
        foreach key [list clk_$sense tap0_$sense tap${taps}_$sense] {
            if {![dict exists $times $key]} {
                ::montage::fail accuracy "crossing '$key' is missing"
            }
        }
        set span [expr {[dict get $times tap${taps}_$sense] - [dict get $times tap0_$sense]}]
        if {$span <= 0} {
            ::montage::fail accuracy "TAP$taps crosses before TAP0 on the $sense edge, so the edges are paired wrongly"
        }
        set lsb [expr {$span / $taps}]
        for {set k 1} {$k <= $taps} {incr k} {
            foreach key [list tap[expr {$k - 1}]_$sense tap${k}_$sense] {
                if {![dict exists $times $key]} {
                    ::montage::fail accuracy "crossing '$key' is missing"
                }
            }
            set spacing [expr {[dict get $times tap${k}_$sense] - [dict get $times tap[expr {$k - 1}]_$sense]}]
            set dnl [expr {max($dnl, abs($spacing / $lsb - 1.0))}]
        }
        lappend spans $span
        dict set start clk_to_tap0 $sense [expr {[dict get $times tap0_$sense] - [dict get $times clk_$sense]}]
        dict set start tap0_to_tap1 $sense [expr {[dict get $times tap1_$sense] - [dict get $times tap0_$sense]}]
    }
    set mean_span [expr {([lindex $spans 0] + [lindex $spans 1]) / 2.0}]
    set tap_delay [expr {$mean_span / $taps}]
    return [dict create \
        delay_error_pct [expr {abs($tap_delay / $target - 1.0) * 100.0}] \
        tap_delay_ps [expr {$tap_delay * 1e12}] \
        tap0_to_tap16_ns [expr {$mean_span * 1e9}] \
        clk_to_tap0_ps [expr {([dict get $start clk_to_tap0 r] + [dict get $start clk_to_tap0 f]) / 2.0 * 1e12}] \
        tap0_to_tap1_ps [expr {([dict get $start tap0_to_tap1 r] + [dict get $start tap0_to_tap1 f]) / 2.0 * 1e12}] \
        dnl_open_lsb $dnl]
}

# ----------------------------------------------------------------------------
# Predictions
# ----------------------------------------------------------------------------
proc ::montage::accuracy::prediction {path corner} {
    set row [::montage::prediction_row accuracy $path $corner "no line prediction at '$path'; run montage size cell"]
    foreach key {vctrl_lock_v tap_delay_ps} {
        if {![dict exists $row $key] || ![string is double -strict [dict get $row $key]]} {
            ::montage::fail accuracy "'$path' has no number $key at $corner"
        }
    }
    return $row
}

# ----------------------------------------------------------------------------
# Signoff command
# ----------------------------------------------------------------------------
# Runs once per corner under signoff, which sets the SIGNOFF_ variables.
proc ::montage::accuracy::run {{predictions design/vcdl.predict.csv}} {
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            ::montage::fail accuracy "$name is not set; the bench runs under signoff"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    set row [prediction $predictions $corner]
    set netlist [::montage::read_text $::env(SIGNOFF_NETLIST)]
    if {![regexp -line {^\.subckt\s+vcdl\s+(.*)$} $netlist -> ports]} {
        ::montage::fail accuracy "the netlist holds no vcdl subcircuit"
    }
    # At the lock VCTRL, at VDD (the short end of the range rule) and at the
    # pump's floor (the long end)
    set vdd $::env(SIGNOFF_VDD)
    foreach key {vctrl_floor_v tau_floor_ns} {
        if {![dict exists $row $key] || ![string is double -strict [dict get $row $key]]} {
            ::montage::fail accuracy "'$predictions' has no number $key at $corner"
        }
    }
    set window [expr {1.5 * [dict get $row tau_floor_ns] * 1e-9 * 18.0 / 16.0 + 2e-9}]
    set jobs [dict create \
        lock [deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $ports [dict get $row vctrl_lock_v] $vdd $corner] \
        vdd  [deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $ports $vdd $vdd $corner] \
        floor [span_deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $ports \
            [dict get $row vctrl_floor_v] $vdd $corner $window]]
    set results [::montage::spice::run_batch [file join $::env(SIGNOFF_DIR) run] $jobs -jobs 1]
    dict for {name result} $results {
        if {[dict get $result status] ne "ok"} {
            ::montage::fail accuracy "the $name simulation failed: [dict get $result reason]"
        }
    }

    set names {}
    foreach sense {r f} {
        lappend names clk_$sense
        for {set k 0} {$k <= 16} {incr k} { lappend names tap${k}_$sense }
    }
    set target [expr {[dict get $row tap_delay_ps] * 1e-12}]
    set figures [figures [::montage::spice::require [dict get $results lock output] $names] $target]
    set at_vdd [figures [::montage::spice::require [dict get $results vdd output] $names] $target]
    set floor [::montage::spice::require [dict get $results floor output] {tap0_r tap16_r}]
    dict set figures tau_min_ns [dict get $at_vdd tap0_to_tap16_ns]
    dict set figures tau_floor_ns [span_ns $floor]
    set lines {}
    dict for {name value} $figures {
        lappend lines [format "%s = %.6g" $name $value]
    }
    lappend lines [format "vctrl_v = %.5f" [dict get $row vctrl_lock_v]]
    return [join $lines \n]
}

# Span of one edge from TAP0 to TAP16, in ns
proc ::montage::accuracy::span_ns {times} {
    foreach key {tap0_r tap16_r} {
        if {![dict exists $times $key]} {
            ::montage::fail accuracy "crossing '$key' is missing"
        }
    }
    set span [expr {[dict get $times tap16_r] - [dict get $times tap0_r]}]
    if {$span <= 0} {
        ::montage::fail accuracy "TAP16 crosses before TAP0, so the edges are paired wrongly"
    }
    return [expr {$span * 1e9}]
}
