# ----------------------------------------------------------------------------
# fit.test  Current-model fit and sweep-table reading
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set cases [file join $test_root tests cases]

test fit-1.1 {fit of a committed tt sweep stays inside 5% over the used range} -body {
    set rows [montage::fit::read_table [file join $cases iv_tt_nmos.csv]]
    lassign [montage::fit::fit_device $rows 27 1.2 0.40 0.6] device residual
    list [expr {$residual < 0.05}] [expr {[dict get $device vt] > 0.2 && [dict get $device vt] < 0.5}]
} -result {1 1}

# The table's own point at VGS = VDS = 0.6 V
test fit-1.2 {fitted current at the lock region against the sweep} -body {
    set rows [montage::fit::read_table [file join $cases iv_tt_nmos.csv]]
    lassign [montage::fit::fit_device $rows 27 1.2 0.40 0.6] device residual
    foreach row $rows {
        if {[dict get $row vgs] == 0.6 && [dict get $row vds] == 0.6} { set measured [dict get $row id_a] }
    }
    near [montage::model::current $device 0.6 0.6 27] $measured 0.05
} -result 1

test fit-1.3 {the fit is repeatable} -body {
    set rows [montage::fit::read_table [file join $cases iv_tt_nmos.csv]]
    expr {[montage::fit::fit_device $rows 27 1.2 0.40 0.6] eq [montage::fit::fit_device $rows 27 1.2 0.40 0.6]}
} -result 1

test fit-2.1 {a garbled number stops the read} -body {
    failure {montage::fit::read_table [file join $cases iv_garbled.csv]}
} -match glob -result {MONTAGE {characterise: *iv_garbled.csv line 4: '1.5e-5x' in column id_a is not a number}}

test fit-2.2 {a short row stops the read} -body {
    failure {montage::fit::read_table [file join $cases iv_short_row.csv]}
} -match glob -result {MONTAGE {characterise: *iv_short_row.csv line 4 has 6 fields, header has 7}}

test fit-2.3 {a missing table stops the read} -body {
    failure {montage::fit::read_table [file join $cases none.csv]}
} -match glob -result {MONTAGE {characterise: sweep table * is missing}}

test fit-2.4 {too few points in the used range stops the fit} -body {
    set rows [montage::fit::read_table [file join $cases iv_tt_nmos.csv]]
    failure {montage::fit::fit_device [lrange $rows 0 5] 27 1.2 0.40 0.6}
} -match glob -result {MONTAGE {characterise: only * current points in the used range}}

# ----------------------------------------------------------------------------
# Linear least squares and interpolation
# ----------------------------------------------------------------------------
test fit-3.1 {weighted linear fit recovers a line} -body {
    set basis {{1 1} {2 1} {3 1} {4 1}}
    set targets {3 5 7 9}
    lassign [montage::fit::linear $basis $targets {1 1 1 1}] slope offset
    list [near $slope 2.0 1e-9] [near $offset 1.0 1e-9]
} -result {1 1}

test fit-3.2 {interpolation in log W between grid points} -body {
    set table {{0.3 0.5} {a 1.0} {1.2 0.5} {a 3.0} {0.3 0.8} {a 1.0} {1.2 0.8} {a 3.0}}
    # 0.6 um is half way from 0.3 to 1.2 in log W
    near [dict get [montage::fit::interpolate $table 0.6 0.5 a] a] 2.0 1e-9
} -result 1

test fit-3.3 {a size outside the characterised box is refused} -body {
    set table {{0.3 0.5} {a 1.0} {1.2 0.5} {a 3.0} {0.3 0.8} {a 1.0} {1.2 0.8} {a 3.0}}
    failure {montage::fit::interpolate $table 2.0 0.5 a}
} -match glob -result {MONTAGE {width: 2.0 um is outside the characterised range 0.3 to 1.2 um}}

# ----------------------------------------------------------------------------
# Residual gate
# ----------------------------------------------------------------------------
test fit-4.1 {a residual just past 5% fails the gate, in either place} -body {
    list [montage::fit::over_limit {0.0501 0.01 0.02} 0.05] [montage::fit::over_limit {0.01 0.02 0.0501} 0.05]
} -result {1 1}

test fit-4.2 {residuals just inside 5% pass the gate} -body {
    montage::fit::over_limit {0.0499 0.0499 0.0499} 0.05
} -result 0

test fit-4.3 {an undecided residual fails the gate} -body {
    montage::fit::over_limit {0.01 nan 0.02} 0.05
} -result 1

cleanupTests
