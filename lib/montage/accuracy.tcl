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
    set nets {}
    foreach port $ports {
        switch -glob -- $port {
            CLK_REF { lappend nets clk }
            VCTRL   { lappend nets vctrl }
            VDD     { lappend nets vdd }
            VSS     { lappend nets 0 }
            TAP*    { lappend nets [string tolower $port] }
            default { ::montage::fail accuracy "vcdl port '$port' is not known to the bench" }
        }
    }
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
    if {![file readable $path]} {
        ::montage::fail accuracy "no line prediction at '$path'; run montage size cell"
    }
    set header {}
    foreach line [split [::montage::read_text $path] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set fields [split $line ,]
        if {$header eq ""} { set header $fields; continue }
        if {[llength $fields] != [llength $header]} {
            ::montage::fail accuracy "'$path' has a row of [llength $fields] fields against [llength $header] columns"
        }
        if {[lindex $fields 0] ne $corner} { continue }
        set row {}
        foreach key $header value $fields { dict set row $key $value }
        foreach key {vctrl_lock_v tap_delay_ps} {
            if {![dict exists $row $key] || ![string is double -strict [dict get $row $key]]} {
                ::montage::fail accuracy "'$path' has no number $key at $corner"
            }
        }
        return $row
    }
    ::montage::fail accuracy "'$path' has no row for corner $corner"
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
    set text [deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $ports \
        [dict get $row vctrl_lock_v] $::env(SIGNOFF_VDD) $corner]
    set results [::montage::spice::run_batch [file join $::env(SIGNOFF_DIR) run] \
        [dict create accuracy $text] -jobs 1]
    set result [dict get $results accuracy]
    if {[dict get $result status] ne "ok"} {
        ::montage::fail accuracy "the simulation failed: [dict get $result reason]"
    }
    set names {}
    foreach sense {r f} {
        lappend names clk_$sense
        for {set k 0} {$k <= 16} {incr k} { lappend names tap${k}_$sense }
    }
    set times [::montage::spice::require [dict get $result output] $names]
    set figures [figures $times [expr {[dict get $row tap_delay_ps] * 1e-12}]]
    set lines {}
    dict for {name value} $figures {
        lappend lines [format "%s = %.6g" $name $value]
    }
    lappend lines [format "vctrl_v = %.5f" [dict get $row vctrl_lock_v]]
    return [join $lines \n]
}
