# ----------------------------------------------------------------------------
# characterise.test  Option checks and fixture decks of characterise
# ----------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*

namespace eval ::montage {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable libdir [file join $root lib montage]
}
foreach part {util kit cellfile spice characterise} {
    source [file join $::montage::libdir $part.tcl]
}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------
set out [file join [temporaryDirectory] characterise_out]
file delete -force $out

test characterise-kit-1 {an unknown kit names -kit and writes nothing} -body {
    list [catch {::montage::characterise -kit nokit -out $out} message] $message \
        [file exists $out]
} -match glob -result {1 {-kit: kit 'nokit' is not known*} 0}

test characterise-kit-2 {a missing kit names -kit} -body {
    ::montage::characterise -out $out
} -returnCodes error -match glob -result {-kit: *}

test characterise-only-1 {an unknown sweep is refused before any run} -body {
    list [catch {::montage::characterise -kit ihp-sg13g2 -out $out -only ac} message] $message \
        [file exists $out]
} -match glob -result {1 {-only: 'ac' is not a sweep*} 0}

# ----------------------------------------------------------------------------
# Sweep grids and fixture
# ----------------------------------------------------------------------------
test characterise-grid-1 {an off-grid VDD ends the VGS grid} -body {
    set grid [::montage::sweep::vgs_grid 1.08]
    list [llength $grid] [lrange $grid 0 1] [lrange $grid end-1 end]
} -result {33 {0.300 0.325} {1.075 1.080}}

test characterise-grid-2 {VCTRL points stop at the corner VDD and include it} -body {
    set kit [::montage::kit::get ihp-sg13g2]
    set values {}
    foreach point [::montage::sweep::delay_points $kit] {
        lassign $point corner wsn ls vctrl
        if {$corner eq "ss_hot" && $wsn == 0.3 && $ls == 0.3} { lappend values $vctrl }
    }
    list [llength [::montage::sweep::delay_points $kit]] [lrange $values end-1 end]
} -result {567 {1.000 1.080}}

test characterise-deck-1 {every cell of the fixture drives a loaded tap buffer} -body {
    set kit [::montage::kit::get ihp-sg13g2]
    set deck [::montage::sweep::delay_deck $kit tt [::montage::cellfile::full_sizes 0.6 0.5] \
        0.5 2e-9 8.1e-9]
    list [regexp -all -line {^xcell[123] } $deck] [regexp -all -line {^xtap[123] n[123] } $deck] \
        [regexp -all -line {^cload[123] t[123] 0 2f$} $deck] \
        [regexp -line {^\.meas tran t_rise .* rise=2 targ .* rise=2$} $deck] \
        [regexp -line {^\.tran 50p 8.1n 0 5p$} $deck]
} -result {3 3 3 1 1}

cleanupTests
