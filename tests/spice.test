# ----------------------------------------------------------------------------
# spice.test  Batch runner and measure parser cases
# ----------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
namespace eval ::montage {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable libdir [file join $root lib montage]
}
foreach part {util kit cellfile spice} {
    source [file join $::montage::libdir $part.tcl]
}

proc case_text {name} {
    return [::montage::read_text [file join $::here cases $name]]
}

# ----------------------------------------------------------------------------
# Measure parser
# ----------------------------------------------------------------------------
test spice-measures-1 {a measure line with targ and trig gives its value} -body {
    set values [::montage::spice::measures [case_text measures_good.txt]]
    list [dict get $values t_rise] [dict get $values vcp] [dict get $values ibias] [dict size $values]
} -result {4.191229e-10 0.5530186 8.59337e-6 3}

test spice-measures-2 {a garbled figure fails} -body {
    ::montage::spice::measures [case_text measures_garbled.txt]
} -returnCodes error -match glob -result {measures: cannot read measure line 't_rise*}

test spice-measures-3 {a measure without a figure fails} -body {
    ::montage::spice::measures [case_text measures_missing.txt]
} -returnCodes error -match glob -result {measures: cannot read measure line 't_fall*}

test spice-measures-4 {a measure asked for but not printed fails} -body {
    ::montage::spice::require [case_text measures_good.txt] {t_rise t_fall}
} -returnCodes error -result {measures: measure 't_fall' is missing}

test spice-measures-5 {a measure printed twice fails} -body {
    ::montage::spice::measures "vcp = 0.5\nvcp = 0.6\n"
} -returnCodes error -result {measures: measure 'vcp' appears twice}

# ----------------------------------------------------------------------------
# Batch runner
# ----------------------------------------------------------------------------
set rundir [makeDirectory spice_runs]

test spice-batch-1 {a good deck passes and its measure is read from stdout} -body {
    set results [::montage::spice::run_batch $rundir \
        [dict create rc [case_text spice_rc.sp]] -jobs 1]
    set result [dict get $results rc]
    set delay [dict get [::montage::spice::require [dict get $result output] t_delay] t_delay]
    list [dict get $result status] [dict get $result exit] \
        [expr {abs($delay - 0.693e-10) < 0.05e-10}] \
        [file exists [file join $rundir rc deck.sp]] [file exists [file join $rundir rc .spiceinit]]
} -result {ok 0 1 1 1}

test spice-batch-2 {a deck with an error and a missed edge are failures, beside a good one} -body {
    set results [::montage::spice::run_batch $rundir [dict create \
        bad [case_text spice_unknown_model.sp] \
        late [case_text spice_missing_edge.sp] \
        rc [case_text spice_rc.sp]] -jobs 2]
    lmap name {bad late rc} { dict get $results $name status }
} -result {fail fail ok}

test spice-batch-3 {the failure reason quotes ngspice} -body {
    set results [::montage::spice::run_batch $rundir \
        [dict create bad [case_text spice_unknown_model.sp]] -jobs 1]
    dict get $results bad reason
} -match glob -result {*rror*}

test spice-batch-4 {a job name that is not a folder name is refused} -body {
    ::montage::spice::run_batch $rundir [dict create ../up [case_text spice_rc.sp]] -jobs 1
} -returnCodes error -match glob -result {run_batch: job name '../up'*}

test spice-batch-5 {the job count must be a positive whole number} -body {
    ::montage::spice::run_batch $rundir [dict create rc [case_text spice_rc.sp]] -jobs 0
} -returnCodes error -match glob -result {-jobs: *}

removeDirectory spice_runs
# ----------------------------------------------------------------------------
# Recovered operating points
# ----------------------------------------------------------------------------
test spice-recovered-1 {a singular matrix that gmin stepping then solved is dropped} -body {
    ::montage::spice::recovered "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x.n2\n\nNote: Dynamic gmin stepping completed"
} -result "Note: Starting dynamic gmin stepping\n\nNote: Dynamic gmin stepping completed"

test spice-recovered-2 {a singular matrix with no stepping completed after it stays} -body {
    regexp {singular matrix} [::montage::spice::recovered "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x.n2\nWarning: Dynamic gmin stepping failed"]
} -result 1

test spice-recovered-3 {a singular matrix after a completed stepping stays} -body {
    regexp {singular matrix} [::montage::spice::recovered "Note: Source stepping completed\nWarning: singular matrix:  check node x.n2"]
} -result 1

test spice-recovered-4 {other failures are kept} -body {
    ::montage::spice::recovered "Error: timestep too small\nNote: Dynamic gmin stepping completed"
} -result "Error: timestep too small\nNote: Dynamic gmin stepping completed"

cleanupTests
