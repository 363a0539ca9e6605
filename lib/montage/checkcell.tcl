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

proc ::montage::checkcell::wrap {text {source "the extracted netlist"}} {
    if {![regexp -line {^\.subckt\s+(\S+)\s+(.*)$} $text -> name ports]} {
        ::montage::fail -extracted "'$source' holds no .subckt line"
    }
    set ports [string map {+ ""} $ports]
    foreach port $::montage::cellfile::ports {
        if {[string toupper $port] ni [string toupper $ports]} {
            ::montage::fail -extracted "'$source' has no port $port"
        }
    }
    regsub -all -line {^\.end\s*$} $text "" text
    set renamed extracted_$name
    regsub -line "^\\.subckt\\s+$name\\s" $text ".subckt $renamed " text
    regsub -all -line "^\\.ends\\s+$name\\s*$" $text ".ends $renamed" text
    set wrapper [list ".subckt gdc [join $::montage::cellfile::ports { }]" \
        "xextracted $ports $renamed" ".ends gdc"]
    return "$text\n[join $wrapper \n]"
}

proc ::montage::check_cell {args} {
    set options [parse_options "check cell" {
        -cell cells/gdc.tcl -corner tt -extracted "" -run build/run/check_cell
    } $args]
    set cell [cellfile::read [dict get $options -cell]]
    set kit [kit::get [dict get $cell kit]]
    set corner [dict get $options -corner]
    if {![dict exists $kit corners $corner]} {
        fail -corner "'$corner' is not a corner of [dict get $kit name]"
    }
    if {![dict exists $cell predict $corner vlock]} {
        fail -cell "[dict get $options -cell] has no predicted lock VCTRL at $corner"
    }
    set vlock [dict get $cell predict $corner vlock]
    if {![dict exists $cell td]} {
        fail -cell "[dict get $options -cell] has no target cell delay"
    }
    set predicted [dict get $cell td]

    # Fixture of the sweeps, at the predicted lock VCTRL
    set half 2e-9
    set source schematic
    set extracted ""
    if {[dict get $options -extracted] ne ""} {
        if {![file readable [dict get $options -extracted]]} {
            fail -extracted "cannot read extracted netlist '[dict get $options -extracted]'"
        }
        set extracted [read_text [dict get $options -extracted]]
        set source "extracted [dict get $options -extracted]"
    }
    set deck [sweep::delay_deck $kit $corner [dict get $cell sizes] $vlock $half \
        [expr {100e-12 + 4 * $half}] 1 $extracted]
    set results [spice::run_batch [dict get $options -run] [dict create fixture $deck] -jobs 1]
    set result [dict get $results fixture]
    if {[dict get $result status] ne "ok"} {
        fail "check cell" "the fixture run failed: [dict get $result reason]"
    }
    set values [spice::require [dict get $result output] {t_rise t_fall}]
    set simulated [expr {0.5 * ([dict get $values t_rise] + [dict get $values t_fall])}]
    return [format "corner %s, VCTRL %.4f V, %s\npredicted %.1f ps, simulated %.1f ps (rise %.1f, fall %.1f), ratio %.4f" \
        $corner $vlock $source [expr {$predicted * 1e12}] [expr {$simulated * 1e12}] \
        [expr {[dict get $values t_rise] * 1e12}] [expr {[dict get $values t_fall] * 1e12}] \
        [expr {$simulated / $predicted}]]
}
