# ----------------------------------------------------------------------------
# cell_spread.tcl  Mismatch spread of the cell delay at tt
# ----------------------------------------------------------------------------
# Run from the project root after make check-cell, which leaves the extracted
# gdc and tbuf in build/extracted/. Prints the spread of each edge's delay
# over the samples against the sizer's sigma_cell.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require montage

set samples 40
set kit [montage::kit::get ihp-sg13g2]
set cell [montage::cellfile::read [file join $root cells gdc.tcl]]
set vlock [dict get $cell predict tt vlock]
set gdc [montage::read_text [file join $root build extracted gdc.spice]]
set tbuf [montage::read_text [file join $root build extracted tbuf.spice]]

# Mismatch models and a fixed seed per sample
set jobs {}
for {set seed 1} {$seed <= $samples} {incr seed} {
    set deck [montage::sweep::delay_deck $kit tt [dict get $cell sizes] $vlock 2e-9 8.1e-9 1 $gdc $tbuf]
    set deck [string map [list ".lib cornerMOSlv.lib mos_tt\n" ".lib cornerMOSlv.lib mos_tt_mismatch\n.option seed=$seed\n"] $deck]
    dict set jobs s$seed $deck
}
set results [montage::spice::run_batch [file join $root build run cell_spread] $jobs]

set rises {}
set falls {}
dict for {name result} $results {
    if {[dict get $result status] ne "ok"} {
        puts stderr "cell_spread: $name failed: [dict get $result reason]"
        exit 1
    }
    set values [montage::spice::require [dict get $result output] {t_rise t_fall}]
    lappend rises [dict get $values t_rise]
    lappend falls [dict get $values t_fall]
}
set sigma_rise [montage::fit::stdev $rises]
set sigma_fall [montage::fit::stdev $falls]
puts [format "samples %d, mean rise %.1f ps, fall %.1f ps" $samples \
    [expr {[montage::fit::mean $rises] * 1e12}] [expr {[montage::fit::mean $falls] * 1e12}]]
puts [format "sigma rise %.2f ps, fall %.2f ps, predicted %.2f ps" \
    [expr {$sigma_rise * 1e12}] [expr {$sigma_fall * 1e12}] [expr {[dict get $cell predict tt sigma_cell] * 1e12}]]
