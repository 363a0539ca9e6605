# ----------------------------------------------------------------------------
# logic_sweep.test  Logic stage deck of characterise and its fit entry
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set cases [file join $test_root tests cases]
set kit [montage::kit::get ihp-sg13g2]

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
test logic-sweep-1.1 {twelve stages, each node loaded by two inverter inputs} -body {
    set deck [montage::sweep::logic_deck $kit ss_hot]
    set loads {}
    for {set k 1} {$k <= 12} {incr k} {
        lappend loads [regexp -all -line "^x\\S+ n$k \\S+ \\S+ 0 logic_inv$" $deck]
    }
    list [regexp -all -line {^xs[0-9]+ } $deck] [lsort -unique $loads]
} -result {12 2}

test logic-sweep-1.2 {the middle stages alone are on their own supply} -body {
    set deck [montage::sweep::logic_deck $kit tt]
    list [regexp -all -inline -line {^xs[0-9]+(?= \S+ \S+ vmid)} $deck] \
        [regexp -all -line {^\.meas tran t_[rf][4-9] trig v\(n[3-8]\) val=0\.6 (rise|fall)=2 targ v\(n[4-9]\) val=0\.6 (rise|fall)=2$} $deck] \
        [regexp -all -line {^\.meas tran q_(mid|tap) integ i\(v(mid|tap)\) from=4\.1n to=8\.1n$} $deck]
} -result {{xs4 xs5 xs6 xs7 xs8 xs9} 12 2}

test logic-sweep-1.3 {the devices are those of the detector's inverter at the corner supply} -body {
    set deck [montage::sweep::logic_deck $kit ff_cold]
    list [regexp -line {^XMN Y A VSS VSS sg13_lv_nmos w=0.300u l=0.130u } $deck] \
        [regexp -line {^XMP Y A VDD VDD sg13_lv_pmos w=0.600u l=0.130u } $deck] \
        [regexp -line {^vdd vdd 0 1.32$} $deck] [regexp -line {^\.lib cornerMOSlv\.lib mos_ff$} $deck]
} -result {1 1 1 1}

test logic-sweep-1.4 {an unknown sweep name lists logic among the sweeps} -body {
    failure {montage characterise -kit ihp-sg13g2 -only gates -out [file join [temporaryDirectory] logic_none]}
} -result {MONTAGE {-only: 'gates' is not a sweep; expected iv, delay, mismatch, noise or logic}}

# ----------------------------------------------------------------------------
# Fit entry
# ----------------------------------------------------------------------------
test logic-sweep-2.1 {one row per corner becomes the corner's logic entry} -body {
    set rows [montage::fit::read_table [file join $cases logic_two_tt.csv]]
    montage::fit::logic_stage $rows ss_hot
} -result {t_stage 7.1e-11 q_stage 4.9e-15 q_tap 9.9e-15}

test logic-sweep-2.2 {two rows for a corner stop the fit} -body {
    failure {montage::fit::logic_stage [montage::fit::read_table [file join $cases logic_two_tt.csv]] tt}
} -result {MONTAGE {characterise: logic.csv has 2 rows for corner tt, not one}}

test logic-sweep-2.3 {a missing corner stops the fit} -body {
    failure {montage::fit::logic_stage [montage::fit::read_table [file join $cases logic_two_tt.csv]] ff_hot}
} -result {MONTAGE {characterise: logic.csv has 0 rows for corner ff_hot, not one}}

test logic-sweep-2.4 {a stage that draws no charge stops the fit} -body {
    failure {montage::fit::logic_stage [montage::fit::read_table [file join $cases logic_zero_charge.csv]] tt}
} -result {MONTAGE {characterise: logic.csv has no positive q_stage_c at tt}}

test logic-sweep-2.5 {the committed fit carries a logic entry at every corner} -body {
    set fit [montage::fit::read_fit [file join $test_root char ihp-sg13g2 fit.tcl]]
    lmap corner {tt ss_hot ss_cold ff_cold ff_hot} {
        expr {[dict get $fit corners $corner logic t_stage] > 0 && [dict get $fit corners $corner logic q_stage] > 0}
    }
} -result {1 1 1 1 1}

cleanupTests
