# ----------------------------------------------------------------------------
# sizecell.test  Cell sizing rules, bad input and repeatability
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set device {n 1.3 beta 3e-4 vt 0.35 theta 0.3 lambda 0.05 sigma 0.02}
set kit [montage::kit::get ihp-sg13g2]
set period 5e-9
set td 312.5e-12

# t0 that puts the tt line delay at VCTRL = VDD on the given multiple of T
proc fit_with_tau_min {multiple} {
    global device kit period
    set law {csum 5e-15 t0 0 slope 0 veff 0.6}
    set probe [synthetic_fit $device $law]
    set line [montage::sizecell::line $probe $kit tt [montage::cellfile::full_sizes 0.6 0.5]]
    set t0 [expr {($multiple * $period - [montage::sizecell::line_delay $line 1.2 16]) / 32.0}]
    return [synthetic_fit $device [dict replace $law t0 $t0]]
}

test sizecell-1.1 {tau_min just past 0.85 T is a violation} -body {
    set fit [fit_with_tau_min [expr {0.85 * 1.001}]]
    set candidate [montage::sizecell::evaluate $fit $kit $td 16 {wsn 0.6 ls 0.5}]
    dict exists $candidate violations {tau_min at tt}
} -result 1

test sizecell-1.2 {tau_min just inside 0.85 T is not} -body {
    set fit [fit_with_tau_min [expr {0.85 * 0.999}]]
    set candidate [montage::sizecell::evaluate $fit $kit $td 16 {wsn 0.6 ls 0.5}]
    dict exists $candidate violations {tau_min at tt}
} -result 0

test sizecell-1.3 {tau_max just short of 1.15 T is a violation} -body {
    # Scale csum so the line at the lowest VCTRL spans 1.149 T at tt
    set probe [synthetic_fit $device {csum 1e-15 t0 0 slope 0 veff 0.6}]
    set line [montage::sizecell::line $probe $kit tt [montage::cellfile::full_sizes 0.6 0.5]]
    set csum [expr {1e-15 * 1.149 * $period / [montage::sizecell::line_delay $line 0.40 16]}]
    set fit [synthetic_fit $device [list csum $csum t0 0 slope 0 veff 0.6]]
    set candidate [montage::sizecell::evaluate $fit $kit $td 16 {wsn 0.6 ls 0.5}]
    dict exists $candidate violations {tau_max at tt}
} -result 1

# sigma_VT of the replica pair at 0.6/0.5 and 1.2/0.5 um: 3.9/sqrt(0.3) and
# 2.2/sqrt(0.6) mV, hypot 7.666 mV, so the floor is 0.40 + 3 x 7.666 mV
test sizecell-1.3b {the floor is raised by 3 sigma of the replica} -body {
    set fit [fit_with_tau_min 0.7]
    set figures [montage::sizecell::predict $fit $kit tt [montage::cellfile::full_sizes 0.6 0.5] $td 16]
    near [dict get $figures vfloor] 0.42300 1e-4
} -result 1

test sizecell-1.4 {lock VCTRL puts the line on one period} -body {
    set fit [fit_with_tau_min 0.7]
    set sizes [montage::cellfile::full_sizes 0.6 0.5]
    set figures [montage::sizecell::predict $fit $kit tt $sizes $td 16]
    set line [montage::sizecell::line $fit $kit tt $sizes]
    near [montage::sizecell::line_delay $line [dict get $figures vlock] 16] $period 1e-6
} -result 1

# DNL share: with A_beta at zero the cell delay sigma scales with A_VT, so
# A_VT is set to put it 0.2% either side of 0.075 LSB = 23.4375 ps
proc fit_with_sigma {multiple} {
    global device kit td
    set fit [fit_with_tau_min 0.7]
    dict set fit mismatch {nmos {avt_mv_um 1.0 abeta_pct_um 0} pmos {avt_mv_um 1.0 abeta_pct_um 0}}
    set sigma [dict get [montage::sizecell::predict $fit $kit tt [montage::cellfile::full_sizes 0.6 0.5] $td 16] sigma_cell]
    set avt [expr {$multiple * 0.075 * $td / $sigma}]
    dict set fit mismatch [list nmos [list avt_mv_um $avt abeta_pct_um 0] pmos [list avt_mv_um $avt abeta_pct_um 0]]
    return $fit
}

test sizecell-1.5 {cell delay sigma just past the DNL share is a violation} -body {
    set candidate [montage::sizecell::evaluate [fit_with_sigma 1.002] $kit $td 16 {wsn 0.6 ls 0.5}]
    dict exists $candidate violations {cell delay sigma at tt}
} -result 1

test sizecell-1.6 {cell delay sigma just inside the DNL share is not} -body {
    set candidate [montage::sizecell::evaluate [fit_with_sigma 0.998] $kit $td 16 {wsn 0.6 ls 0.5}]
    dict exists $candidate violations {cell delay sigma at tt}
} -result 0

# Jitter share: jitter scales with the square root of gamma
proc fit_with_jitter {multiple} {
    global device kit td
    set fit [fit_with_tau_min 0.7]
    set jitter [dict get [montage::sizecell::predict $fit $kit tt [montage::cellfile::full_sizes 0.6 0.5] $td 16] jitter]
    set gamma [expr {pow($multiple * 3.5e-12 / $jitter, 2)}]
    dict set fit corners tt gamma [list nmos $gamma pmos $gamma]
    return $fit
}

test sizecell-1.7 {switching-node jitter just past its share is a violation} -body {
    set candidate [montage::sizecell::evaluate [fit_with_jitter 1.002] $kit $td 16 {wsn 0.6 ls 0.5}]
    dict exists $candidate violations {switching-node jitter at tt}
} -result 1

test sizecell-1.8 {switching-node jitter just inside its share is not} -body {
    set candidate [montage::sizecell::evaluate [fit_with_jitter 0.998] $kit $td 16 {wsn 0.6 ls 0.5}]
    dict exists $candidate violations {switching-node jitter at tt}
} -result 0

# ----------------------------------------------------------------------------
# Command and bad input
# ----------------------------------------------------------------------------
set scratch [makeDirectory sizecell_scratch]
set fit_file [file join $scratch fit.tcl]
montage::write_files [list $fit_file [montage::fit::format_fit [fit_with_tau_min 0.6] "synthetic fit for tests"]]

test sizecell-2.1 {unknown kit names -kit and writes nothing} -body {
    set out [file join $scratch nokit.tcl]
    list [failure {montage size cell -kit nokit -fit $fit_file -out $out -predict $out.csv}] \
        [file exists $out] [file exists $out.csv]
} -match glob -result {{MONTAGE {-kit: kit 'nokit' is not known*}} 0 0}

test sizecell-2.2 {negative -td} -body {
    failure {montage size cell -td -5p -fit $fit_file -out [file join $scratch x.tcl] -predict [file join $scratch x.tcl.csv]}
} -result {MONTAGE {-td: '-5p' must be positive}}

test sizecell-2.3 {garbled -td} -body {
    failure {montage size cell -td 3x2p -fit $fit_file -out [file join $scratch x.tcl] -predict [file join $scratch x.tcl.csv]}
} -result {MONTAGE {-td: '3x2p' is not a number}}

test sizecell-2.4 {a target no size reaches names -td and the constraint, writes nothing} -body {
    set out [file join $scratch short.tcl]
    list [failure {montage size cell -td 20p -fit $fit_file -out $out -predict $out.csv}] \
        [file exists $out] [file exists $out.csv]
} -match glob -result {{MONTAGE {-td: no size within * meets tau_min at * best *}} 0 0}

test sizecell-2.5 {supply other than the kit's} -body {
    failure {montage size cell -vdd 3.3 -fit $fit_file -out [file join $scratch x.tcl] -predict [file join $scratch x.tcl.csv]}
} -match glob -result {MONTAGE {-vdd: 3.3 is not the kit's core supply*}}

test sizecell-2.6 {fan-out that was not characterised} -body {
    failure {montage size cell -fanout 2 -fit $fit_file -out [file join $scratch x.tcl] -predict [file join $scratch x.tcl.csv]}
} -match glob -result {MONTAGE {-fanout: '2' is not characterised*}}

test sizecell-2.7 {missing fit file} -body {
    failure {montage size cell -fit [file join $scratch none.tcl] -out [file join $scratch x.tcl] -predict [file join $scratch x.tcl.csv]}
} -match glob -result {MONTAGE {-kit: no fit at *}}

test sizecell-2.8 {same inputs give the same cell file} -body {
    montage size cell -fit $fit_file -out [file join $scratch a.tcl] -predict [file join $scratch a.csv]
    montage size cell -fit $fit_file -out [file join $scratch b.tcl] -predict [file join $scratch b.csv]
    # The first line names the file itself
    string equal [lrange [split [montage::read_text [file join $scratch a.tcl]] \n] 1 end] \
        [lrange [split [montage::read_text [file join $scratch b.tcl]] \n] 1 end]
} -result 1

test sizecell-2.9 {printout holds every field} -body {
    set text [montage size cell -fit $fit_file -out [file join $scratch c.tcl] -predict [file join $scratch c.tcl.csv]]
    lappend text [montage::read_text [file join $scratch c.tcl.csv]]
    set found {}
    foreach field {MP1S MN2S "lock V" "tau_min ns" "tau_max ns" "K_DL ns/V" "jitter ps" "sigma ps" "cell area" ss_cold vctrl_lock_v} {
        lappend found [expr {[string first $field $text] >= 0}]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1 1}

# Loop-gain window: least over greatest, whatever the order
test sizecell-1.9 {gain window just inside 0.2, both orders} -body {
    list [near [montage::sizecell::gain_window {1.0 3.0 5.0}] 0.2 1e-9] \
         [near [montage::sizecell::gain_window {5.0 3.0 1.0}] 0.2 1e-9]
} -result {1 1}

test sizecell-1.10 {gain window just past 0.2 is below the limit, both orders} -body {
    list [expr {[montage::sizecell::gain_window {1.0 5.01}] < 0.2}] \
         [expr {[montage::sizecell::gain_window {5.01 1.0}] < 0.2}]
} -result {1 1}

test sizecell-1.11 {no positive gain fails} -body {
    failure {montage::sizecell::gain_window {0 0}}
} -result {MONTAGE {size cell: no loop gain is positive}}

# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------
# Outlines drawn by layout/gdc.tcl: 3.650 x 7.330 um at 0.5/1.0/0.5 and
# 2.850 x 6.650 um at 0.15/0.30/0.13 (dogbone NMOS, 60 nm taller)
test sizecell-3.1 {cell area against the drawn outline} -body {
    list [near [montage::sizecell::cell_area {wsn 0.5 wsp 1.0 ls 0.5}] [expr {3.650 * 7.330}] 1e-6] \
         [near [montage::sizecell::cell_area {wsn 0.15 wsp 0.30 ls 0.13}] [expr {2.850 * 6.650}] 1e-6]
} -result {1 1}

# signoff gave vcdl.area_um2 = 657.87 for the line drawn at 0.52/1.04/0.30:
# (18 x 3.73 + 2.38 + 0.30 + 2.00) x (6.93 + 2.23) um
test sizecell-3.2 {line area against the drawn line} -body {
    near [montage::sizecell::line_area {wsn 0.52 wsp 1.04 ls 0.30}] 657.87 1e-4
} -result 1

test sizecell-3.3 {a cell too narrow for its tap buffer is a violation} -body {
    set fit [fit_with_tau_min 0.7]
    list [dict exists [dict get [montage::sizecell::evaluate $fit $kit $td 16 {wsn 0.445 ls 0.5}] violations] {tap buffer under the cell}] \
         [dict exists [dict get [montage::sizecell::evaluate $fit $kit $td 16 {wsn 0.450 ls 0.5}] violations] {tap buffer under the cell}]
} -result {1 0}

# ----------------------------------------------------------------------------
# Cell files
# ----------------------------------------------------------------------------
test cellfile-1.1 {a cell file that does not parse} -body {
    failure {montage::cellfile::read [file join $test_root tests cases garbled_cell.tcl]}
} -match glob -result {MONTAGE {-cell: cell file * does not parse as a dict}}

test cellfile-1.2 {a cell file with a device missing its width} -body {
    failure {montage::cellfile::read [file join $test_root tests cases cell_no_width.tcl]}
} -match glob -result {MONTAGE {-cell: cell file *: device MN1 has no 'w'}}

test cellfile-1.3 {a missing cell file} -body {
    failure {montage::cellfile::read [file join $scratch none.tcl]}
} -match glob -result {MONTAGE {-cell: cannot read cell file *}}

test cellfile-1.5 {bench with a garbled cell file fails and writes nothing} -body {
    set out [file join $scratch bench_out]
    list [failure {montage bench gdc -cell [file join $test_root tests cases garbled_cell.tcl] -out $out}] \
        [file exists $out]
} -match glob -result {{MONTAGE {-cell: cell file * does not parse as a dict}} 0}

test cellfile-1.4 {the committed cell file reads back} -body {
    dict get [montage::cellfile::read [file join $test_root cells gdc.tcl]] cell
} -result gdc

cleanupTests
