# ----------------------------------------------------------------------------
# checkcell.tcl  Predicted cell delay against a fresh simulation
# ----------------------------------------------------------------------------
namespace eval ::montage::checkcell {}

# The extracted netlist keeps the schematic's port order, which differs from
# the fixture's, so it is wrapped in a subcircuit with the fixture's order.
proc ::montage::checkcell::extracted_subckt {path} {
    if {![file readable $path]} {
        ::montage::fail -extracted "cannot read extracted netlist '$path'"
    }
    return [wrap [::montage::read_text $path] $path]
}

# Renames the extracted subcircuit and wraps it in one named cell with the
# given port order, which is the order the fixtures use.
proc ::montage::checkcell::wrap {text {source "the extracted netlist"} {cell gdc} {ports ""}} {
    if {$ports eq ""} { set ports $::montage::cellfile::ports }
    if {![regexp -line {^\.subckt\s+(\S+)\s+(.*)$} $text -> name extracted_ports]} {
        ::montage::fail -extracted "'$source' holds no .subckt line"
    }
    set extracted_ports [string map {+ ""} $extracted_ports]
    foreach port $ports {
        if {[string toupper $port] ni [string toupper $extracted_ports]} {
            ::montage::fail -extracted "'$source' has no port $port"
        }
    }
    regsub -all -line {^\.end\s*$} $text "" text
    set renamed extracted_$name
    regsub -line "^\\.subckt\\s+$name\\s" $text ".subckt $renamed " text
    regsub -all -line "^\\.ends\\s+$name\\s*$" $text ".ends $renamed" text
    set wrapper [list ".subckt $cell [join $ports { }]" \
        "xextracted $extracted_ports $renamed" ".ends $cell"]
    return "$text\n[join $wrapper \n]"
}

# Predicted against simulated cell delay at one corner, at the predicted
# lock VCTRL or at the VCTRL values given. With two values it also compares
# the line's delay gain, 16 times the slope between them.
proc ::montage::check_cell {args} {
    set options [parse_options "check cell" {
        -cell cells/gdc.tcl -corner tt -vctrl lock -extracted "" -tap "" -fit "" -stages 16
        -run build/run/check_cell
    } $args]
    set cell [cellfile::read [dict get $options -cell]]
    set kit [kit::get [dict get $cell kit]]
    set corner [dict get $options -corner]
    if {![dict exists $kit corners $corner]} {
        fail -corner "'$corner' is not a corner of [dict get $kit name]"
    }
    set fit_path [dict get $options -fit]
    if {$fit_path eq ""} {
        set fit_path [file join $::montage::root char [dict get $kit name] fit.tcl]
    }
    set fit [fit::read_fit $fit_path]
    set stages [dict get $options -stages]
    set vdd [dict get $kit corners $corner vdd]

    set values {}
    foreach value [dict get $options -vctrl] {
        switch -- $value {
            lock {
                if {![dict exists $cell predict $corner vlock]} {
                    fail -cell "[dict get $options -cell] has no predicted lock VCTRL at $corner"
                }
                lappend values [dict get $cell predict $corner vlock]
            }
            vdd     { lappend values $vdd }
            low     { lappend values [dict get $fit vctrl_low] }
            default {
                set volts [parse_positive -vctrl $value]
                if {$volts > $vdd} { fail -vctrl "$value is above the corner's supply $vdd V" }
                lappend values $volts
            }
        }
    }

    if {[llength $values] >= 2 && [lindex $values 0] == [lindex $values 1]} {
        fail -vctrl "the first two values are equal, so they give no slope"
    }

    set source schematic
    set extracted ""
    if {[dict get $options -extracted] ne ""} {
        if {![file readable [dict get $options -extracted]]} {
            fail -extracted "cannot read extracted netlist '[dict get $options -extracted]'"
        }
        set extracted [read_text [dict get $options -extracted]]
        set source "extracted [dict get $options -extracted]"
    }
    set tap_extracted ""
    if {[dict get $options -tap] ne ""} {
        if {$extracted eq ""} {
            fail -tap "an extracted tap buffer needs an extracted cell (-extracted) too"
        }
        if {![file readable [dict get $options -tap]]} {
            fail -tap "cannot read extracted netlist '[dict get $options -tap]'"
        }
        set tap_extracted [read_text [dict get $options -tap]]
        append source " with [dict get $options -tap] and the tap wire"
    }

    # Prediction from the fit, and the sweep fixture at each VCTRL
    set line [sizecell::line $fit $kit $corner [dict get $cell sizes]]
    set jobs {}
    set predicted {}
    foreach volts $values {
        set delay [expr {[sizecell::line_delay $line $volts 1]}]
        lappend predicted $delay
        set half [expr {max(1e-9, 4 * $delay)}]
        dict set jobs [format "v%.4f" $volts] [sweep::delay_deck $kit $corner [dict get $cell sizes] \
            $volts $half [expr {100e-12 + 4 * $half}] 1 $extracted $tap_extracted]
    }
    set results [spice::run_batch [file join [dict get $options -run] $corner] $jobs -jobs [spice::default_jobs]]

    set lines [list "corner $corner, $source"]
    lappend lines [format "%8s %14s %14s %10s %10s %8s" "VCTRL V" "predicted ps" "simulated ps" "rise ps" "fall ps" ratio]
    set simulated {}
    foreach volts $values model $predicted {
        set result [dict get $results [format "v%.4f" $volts]]
        if {[dict get $result status] ne "ok"} {
            fail "check cell" "the fixture run at VCTRL $volts V failed: [dict get $result reason]"
        }
        set measured [spice::require [dict get $result output] {t_rise t_fall}]
        set delay [expr {0.5 * ([dict get $measured t_rise] + [dict get $measured t_fall])}]
        lappend simulated $delay
        lappend lines [format "%8.4f %14.1f %14.1f %10.1f %10.1f %8.4f" $volts [expr {$model * 1e12}] \
            [expr {$delay * 1e12}] [expr {[dict get $measured t_rise] * 1e12}] \
            [expr {[dict get $measured t_fall] * 1e12}] [expr {$delay / $model}]]
    }
    if {[llength $values] >= 2} {
        lassign $values v0 v1
        set model_gain [expr {$stages * ([lindex $predicted 1] - [lindex $predicted 0]) / ($v1 - $v0)}]
        set sim_gain [expr {$stages * ([lindex $simulated 1] - [lindex $simulated 0]) / ($v1 - $v0)}]
        lappend lines [format "K_DL between %.4f and %.4f V: predicted %.2f ns/V, simulated %.2f ns/V, ratio %.4f" \
            $v0 $v1 [expr {abs($model_gain) * 1e9}] [expr {abs($sim_gain) * 1e9}] [expr {$sim_gain / $model_gain}]]
    }
    return [join $lines \n]
}
