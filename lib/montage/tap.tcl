# ----------------------------------------------------------------------------
# tap.tcl  tap bench: the locked line's delay, tap spacing and supply current
# ----------------------------------------------------------------------------
# The loop of the extracted dll is closed from a VCTRL found by a short trim
# search on its own drift, started from the external reset so that the
# detector arms from tap 8 (review LR2), and measured over its last cycles.
namespace eval ::montage::tap {
    # Bench settings; times in s, capacitances in F, counts in cycles.
    #   delay        first reference edge
    #   edge         reference rise and fall time
    #   release      end of the external reset
    #   tap_load     load on every tap, as in the characterisation fixture
    #   trial        cycles of each trim run
    #   trims        trim runs before the measured run
    #   cycles       cycles of the measured run
    #   measured     cycles at its end that the figures average
    #   swing        largest trim step from the starting VCTRL, in V
    #   reach        largest extrapolation of a trim, in last cycle steps,
    #                that of a loop gain of 0.09 a cycle
    #   print_step   ngspice's output step; with no maximum step given,
    #                ngspice also takes it as the largest time step
    variable bench {
        period     5e-9
        delay      1e-9
        edge       40e-12
        release    20e-12
        tap_load   2e-15
        flag_load  5e-15
        trial      8
        trims      2
        cycles     28
        measured   20
        swing      0.10
        reach      10
        print_step 50p
    }
    # Stages of the line, as the detector counts them
    variable taps $::montage::pfd::taps
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# ports is the port list of the dll subcircuit in the netlist. vstart is
# VCTRL at the start, held by .ic through the operating point, in which
# the external reset is high; the reset ends at `release`.
proc ::montage::tap::deck {title include_lines ports vdd vstart cycles {max_step ""}} {
    variable bench
    variable taps
    set period [dict get $bench period]
    set delay [dict get $bench delay]
    set edge [dict get $bench edge]
    set nets {}
    foreach port $ports {
        switch -glob -- $port {
            CLK_REF { lappend nets clk }
            RESET   { lappend nets reset }
            LOCKED  { lappend nets locked }
            VDD     { lappend nets vdd }
            VSS     { lappend nets 0 }
            TAP*    { lappend nets [string tolower $port] }
            default { ::montage::fail tap "dll port '$port' is not known to the bench" }
        }
    }
    foreach needed [concat CLK_REF RESET VDD VSS [lmap k [tap_numbers] {string cat TAP $k}]] {
        if {$needed ni $ports} {
            ::montage::fail tap "the dll has no port $needed"
        }
    }
    set stop [expr {$delay + $cycles * $period}]
    set lines [list "* $title" {*}$include_lines "" "vdd vdd 0 $vdd" \
        [format "vclk clk 0 pulse(0 %s %.6g %.6g %.6g %.6g %.6g)" $vdd $delay $edge $edge \
            [expr {$period / 2.0 - $edge}] $period] \
        [format "vreset reset 0 pwl(0 %s %.6g 0)" $vdd [dict get $bench release]] \
        "xdut [join $nets { }] dll"]
    foreach k [tap_numbers] {
        lappend lines [format "ctap%d tap%d 0 %g" $k $k [dict get $bench tap_load]]
    }
    if {"LOCKED" in $ports} {
        lappend lines [format "clocked locked 0 %g" [dict get $bench flag_load]]
    }
    lappend lines [format ".ic v(xdut.vctrl)=%.5f" $vstart]
    set probes [concat [lmap k [tap_numbers] {string cat "v(tap$k)"}] v(xdut.vctrl) v(xdut.resetb) v(clk) i(vdd)]
    # KLU solves the extracted line's matrix in 0.6 of the default
    # solver's time, with tap edges within 1 ps of it. Its first Newton
    # step of the operating point with VCTRL held finds the matrix singular
    # at the models' noise nodes, so the operating point starts with gmin
    # stepping instead.
    set print [dict get $bench print_step]
    lappend lines "" ".option klu noopiter" ".control" \
        [expr {$max_step eq "" ? [format "tran %s %.6gn" $print [expr {$stop * 1e9}]] \
            : [format "tran %s %.6gn 0 %s" $print [expr {$stop * 1e9}] $max_step]}] \
        "wrdata tap.out [join $probes { }]" ".endc" .end
    return [join $lines \n]\n
}

proc ::montage::tap::tap_numbers {} {
    return [lmap port [::montage::pfd::tap_ports] {string range $port 3 end}]
}

# Columns of the table that deck writes: taps 0 to 16, then VCTRL, RESETB,
# CLK_REF and the supply current
proc ::montage::tap::columns {} {
    variable taps
    return [dict create vctrl [expr {$taps + 2}] resetb [expr {$taps + 3}] clk [expr {$taps + 4}] \
        idd [expr {$taps + 5}] count [expr {$taps + 5}]]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Mean of a column over each reference cycle from cycle `first` on, as a
# list; cycle k runs from delay + k period for one period.
proc ::montage::tap::cycle_means {table column first cycles} {
    variable bench
    set period [dict get $bench period]
    set delay [dict get $bench delay]
    set means {}
    for {set k $first} {$k < $cycles} {incr k} {
        lappend means [average $table $column [expr {$delay + $k * $period}] [expr {$delay + ($k + 1) * $period}]]
    }
    return $means
}

# Time average of a column from t0 to t1, trapezoidal over the table's rows
proc ::montage::tap::average {table column t0 t1} {
    if {$t1 <= $t0} {
        ::montage::fail tap "an empty averaging window from $t0 to $t1"
    }
    set sum 0.0
    set last ""
    foreach row $table {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$last ne ""} {
            lassign $last ta va
            set a [expr {max($ta, $t0)}]
            set b [expr {min($time, $t1)}]
            if {$b > $a} {
                set slope [expr {($value - $va) / ($time - $ta)}]
                set fa [expr {$va + $slope * ($a - $ta)}]
                set fb [expr {$va + $slope * ($b - $ta)}]
                set sum [expr {$sum + 0.5 * ($fa + $fb) * ($b - $a)}]
            }
        }
        set last [list $time $value]
    }
    set first [lindex $table 0 0]
    set end [lindex $table end 0]
    if {$first > $t0 + 1e-15 || $end < $t1 - 1e-15} {
        ::montage::fail tap [format "the run from %.4g to %.4g s does not cover the window from %.4g to %.4g s" $first $end $t0 $t1]
    }
    return [expr {$sum / ($t1 - $t0)}]
}

# The settled value of a sequence that approaches it geometrically, from
# its last three members (Aitken's extrapolation). Where the steps do not
# shrink, or the sequence is flat, the last member is returned. The
# extrapolation adds at most `reach` times the last step: two nearly equal
# steps of a slow loop, each carrying the cycle-to-cycle scatter of VCTRL,
# would otherwise ask for a move of many times the loop's own reach.
proc ::montage::tap::settled {values {reach ""}} {
    variable bench
    if {$reach eq ""} { set reach [dict get $bench reach] }
    if {[llength $values] < 3} {
        ::montage::fail tap "the trim needs three cycle means, got [llength $values]"
    }
    lassign [lrange $values end-2 end] a b c
    set d1 [expr {$b - $a}]
    set d2 [expr {$c - $b}]
    if {abs($d1) < 1e-9 || abs($d2) >= abs($d1) || $d1 * $d2 <= 0} {
        return $c
    }
    return [expr {$c + $d2 * min($d2 / ($d1 - $d2), $reach)}]
}

# Start of the next run: the settled VCTRL less the jump that the external
# reset gives VCTRL in the first cycle, held within swing of the first start
proc ::montage::tap::next_start {table start origin} {
    variable bench
    set col [columns]
    set cycles [expr {int(round(([lindex $table end 0] - [dict get $bench delay]) / [dict get $bench period]))}]
    set means [cycle_means $table [dict get $col vctrl] 1 $cycles]
    set jump [expr {[lindex $means 0] - $start}]
    set next [expr {[settled $means] - $jump}]
    set swing [dict get $bench swing]
    return [expr {min(max($next, $origin - $swing), $origin + $swing)}]
}

# Edges of every tap through the measured window: for each TAP0 edge of
# the window, the first edge of each tap in the same sense after it. The
# result is a list of {sense {t0 t1 ... t16}}.
proc ::montage::tap::tap_edges {table vdd window_start window_end} {
    variable taps
    set crossings {}
    foreach k [tap_numbers] {
        dict set crossings $k [::montage::guard::crossings $table [expr {$k + 1}] $vdd]
    }
    set edges {}
    foreach entry [dict get $crossings 0] {
        lassign $entry when sense
        if {$when < $window_start || $when >= $window_end} { continue }
        set times [list $when]
        set previous $when
        for {set k 1} {$k <= $taps} {incr k} {
            set found ""
            foreach other [dict get $crossings $k] {
                lassign $other t s
                if {$t > $previous && $s eq $sense} { set found $t; break }
            }
            if {$found eq ""} {
                ::montage::fail tap [format "TAP%d has no %s edge after TAP%d's at %.4g s" $k $sense [expr {$k - 1}] $previous]
            }
            lappend times $found
            set previous $found
        }
        lappend edges [list $sense $times]
    }
    return $edges
}

# locked_ns, dnl_lsb and the phase error from the tap edges of the window.
# period is the reference period; the phase error is TAP16 edge k less
# TAP0 edge k+1 of the same sense, mean over the window.
proc ::montage::tap::spacing_figures {edges period} {
    variable taps
    if {[llength $edges] < 2} {
        ::montage::fail tap "the measured window holds [llength $edges] TAP0 edges, too few"
    }
    set delays {}
    foreach sense {rise fall} {
        set sum($sense) [lrepeat $taps 0.0]
        set count($sense) 0
    }
    foreach entry $edges {
        lassign $entry sense times
        lappend delays [expr {[lindex $times end] - [lindex $times 0]}]
        set spacing {}
        for {set k 1} {$k <= $taps} {incr k} {
            lappend spacing [expr {[lindex $times $k] - [lindex $times [expr {$k - 1}]]}]
        }
        set sum($sense) [lmap s $sum($sense) d $spacing {expr {$s + $d}}]
        incr count($sense)
    }
    set locked [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
    set lsb [expr {$locked / $taps}]
    set worst 0.0
    set where ""
    foreach sense {rise fall} {
        if {$count($sense) == 0} {
            ::montage::fail tap "the measured window holds no $sense edge of TAP0"
        }
        set k 0
        foreach s $sum($sense) {
            incr k
            set dnl [expr {$s / $count($sense) / $lsb - 1.0}]
            if {abs($dnl) > abs($worst)} {
                set worst $dnl
                set where "$sense $k"
            }
        }
    }
    return [dict create locked $locked dnl [expr {abs($worst)}] dnl_signed $worst dnl_at $where]
}

# Phase errors: each TAP16 edge less the next TAP0 edge of the same sense,
# in the order of the TAP0 edges, over both senses or over the one given.
# A TAP16 edge with no later TAP0 edge of its sense, the last of a run, has
# no error.
proc ::montage::tap::edge_errors {edges {only ""}} {
    set errors {}
    for {set i 0} {$i + 1 < [llength $edges]} {incr i} {
        lassign [lindex $edges $i] sense times
        if {$only ne "" && $sense ne $only} { continue }
        foreach later [lrange $edges [expr {$i + 1}] end] {
            lassign $later s t
            if {$s eq $sense} {
                lappend errors [expr {[lindex $times end] - [lindex $t 0]}]
                break
            }
        }
    }
    if {![llength $errors]} {
        ::montage::fail tap "no [expr {$only eq "" ? "" : "$only "}]TAP16 edge is followed by a TAP0 edge of its sense"
    }
    return $errors
}

# Mean phase error. The detector compares rising edges only, so the rising
# error is its static phase error and the falling one adds the line's
# difference of rise and fall delay.
proc ::montage::tap::phase_error {edges {only ""}} {
    set errors [edge_errors $edges $only]
    return [expr {[tcl::mathop::+ {*}$errors] / [llength $errors]}]
}

# Ripple of a column: its swing within each cycle of the window, peak to
# peak, as the mean over the window's cycles
proc ::montage::tap::ripple {table column from cycles} {
    variable bench
    set period [dict get $bench period]
    set swings {}
    for {set k 0} {$k < $cycles} {incr k} {
        set t0 [expr {$from + $k * $period}]
        set t1 [expr {$t0 + $period}]
        set low ""
        set high ""
        foreach row $table {
            set time [lindex $row 0]
            if {$time < $t0 || $time > $t1} { continue }
            set value [lindex $row $column]
            if {$low eq "" || $value < $low} { set low $value }
            if {$high eq "" || $value > $high} { set high $value }
        }
        if {$low eq ""} {
            ::montage::fail tap [format "no sample of the run lies in the cycle from %.4g s" $t0]
        }
        lappend swings [expr {$high - $low}]
    }
    return [expr {[tcl::mathop::+ {*}$swings] / [llength $swings]}]
}

# Times at which RESETB falls after the first cycle: restarts of the loop
proc ::montage::tap::restarts {table vdd after} {
    set column [dict get [columns] resetb]
    set times {}
    foreach entry [::montage::guard::crossings $table $column $vdd] {
        lassign $entry when sense
        if {$sense eq "fall" && $when > $after} { lappend times $when }
    }
    return $times
}

# Every figure of a measured run
proc ::montage::tap::figures {table vdd cycles} {
    variable bench
    set period [dict get $bench period]
    set delay [dict get $bench delay]
    set measured [dict get $bench measured]
    if {$cycles < $measured + 2} {
        ::montage::fail tap "a run of $cycles cycles cannot hold $measured measured cycles"
    }
    set start [expr {$delay + ($cycles - $measured - 1) * $period}]
    set end [expr {$delay + ($cycles - 1) * $period}]
    set edges [tap_edges $table $vdd $start $end]
    set spacing [spacing_figures $edges $period]
    set col [columns]
    set idd [expr {-[average $table [dict get $col idd] $start $end]}]
    set vctrl [cycle_means $table [dict get $col vctrl] 0 $cycles]
    return [dict create \
        locked_ns [format %.5f [expr {[dict get $spacing locked] * 1e9}]] \
        dnl_lsb [format %.4f [dict get $spacing dnl]] \
        idd_ua [format %.2f [expr {$idd * 1e6}]] \
        phase_error_ps [format %.1f [expr {[phase_error $edges] * 1e12}]] \
        phase_rise_ps [format %.1f [expr {[phase_error $edges rise] * 1e12}]] \
        phase_fall_ps [format %.1f [expr {[phase_error $edges fall] * 1e12}]] \
        restarts [llength [restarts $table $vdd [expr {$delay + $period}]]] \
        dnl_at [list [dict get $spacing dnl_at]] \
        vctrl_drift_mv [format %.2f [expr {([lindex $vctrl end] - [lindex $vctrl end-$measured]) * 1e3}]] \
        vctrl_ripple_mv [format %.3f [expr {[ripple $table [dict get $col vctrl] $start $measured] * 1e3}]] \
        vctrl_cycles [list [lmap v $vctrl {format %.4f $v}]]]
}

# ----------------------------------------------------------------------------
# Signoff command
# ----------------------------------------------------------------------------
# What a run under signoff takes from its environment: the corner, the
# supply, the dll's ports in the netlist and the include lines
proc ::montage::tap::signoff_setup {} {
    foreach variable {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            ::montage::fail tap "$variable is not set; the bench runs under signoff"
        }
    }
    set vdd $::env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} {
        ::montage::fail tap "SIGNOFF_VDD '$vdd' is not a positive number"
    }
    set netlist [::montage::read_text $::env(SIGNOFF_NETLIST)]
    if {![regexp {(?n)^\.subckt\s+dll\s+((?:[^\n]*\n\+[^\n]*)*[^\n]*)} $netlist -> header]} {
        ::montage::fail tap "the netlist holds no dll subcircuit"
    }
    return [dict create corner $::env(SIGNOFF_CORNER) vdd $vdd \
        ports [regexp -all -inline {[^\s+]+} $header] \
        include [list ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]]
}

# Trims and measures the extracted dll at one corner or sample under
# signoff. The start is the lock VCTRL that size dll predicts at the
# corner (tt for a mismatch sample); each trim run moves it to where the
# loop's own drift settles.
proc ::montage::tap::run {{predictions design/dll.predict.csv} {max_step ""}} {
    variable bench
    set setup [signoff_setup]
    dict with setup {}
    set origin [lock_vctrl $predictions $corner]

    set cpu [::montage::sweep::child_cpu]
    set vstart $origin
    set starts [list $vstart]
    for {set trim 1} {$trim <= [dict get $bench trims]} {incr trim} {
        set name trim$trim
        set deck [deck "dll tap bench, trim run $trim, corner $corner" $include $ports $vdd $vstart \
            [dict get $bench trial] $max_step]
        set table [simulate $name $deck]
        set vstart [next_start $table $vstart $origin]
        lappend starts $vstart
    }
    set cycles [dict get $bench cycles]
    set deck [deck "dll tap bench, corner $corner" $include $ports $vdd $vstart $cycles $max_step]
    set table [simulate measure $deck]
    set after [::montage::sweep::child_cpu]
    set figures [figures $table $vdd $cycles]

    set lines [list [format "vctrl_start_v = %.5f" [lindex $starts end]] \
        "# vctrl starts of the trim runs and the measured run: [join [lmap v $starts {format %.5f $v}] { }]" \
        [format "cycles = %d" [expr {[dict get $bench trims] * [dict get $bench trial] + $cycles}]]]
    if {$cpu ne "" && $after ne ""} {
        lappend lines [format "cpu_s = %.1f" [expr {$after - $cpu}]]
    }
    foreach key {locked_ns dnl_lsb idd_ua phase_error_ps phase_rise_ps phase_fall_ps restarts vctrl_drift_mv vctrl_ripple_mv} {
        lappend lines "$key = [dict get $figures $key]"
    }
    lappend lines "# worst spacing: [lindex [dict get $figures dnl_at] 0]" \
        "# vctrl per cycle: [join [lindex [dict get $figures vctrl_cycles] 0] { }]"
    return [join $lines \n]
}

# One run of `start` cycles from the lock VCTRL that size dll predicts,
# without trims, under signoff: the first cycles after the external reset,
# which show whether a start near lock slips or restarts (review LR2).
# Prints VCTRL and RESETB per cycle, the rising phase error per cycle and
# the restarts.
proc ::montage::tap::start_run {{predictions design/dll.predict.csv} {cycles 30}} {
    variable bench
    if {![string is integer -strict $cycles] || $cycles < 3} {
        ::montage::fail tap "a start run needs at least 3 cycles, not '$cycles'"
    }
    set setup [signoff_setup]
    dict with setup {}
    set vstart [lock_vctrl $predictions $corner]
    set cpu [::montage::sweep::child_cpu]
    set deck [deck "dll start near lock, corner $corner" $include $ports $vdd $vstart $cycles]
    set table [simulate start $deck]
    set after [::montage::sweep::child_cpu]

    set col [columns]
    set delay [dict get $bench delay]
    set period [dict get $bench period]
    set vctrl [cycle_means $table [dict get $col vctrl] 0 $cycles]
    set resetb [cycle_means $table [dict get $col resetb] 0 $cycles]
    set edges [tap_edges $table $vdd $delay [expr {$delay + ($cycles - 1) * $period}]]
    set errors [edge_errors $edges rise]
    set lines [list [format "vctrl_start_v = %.5f" $vstart] [format "cycles = %d" $cycles]]
    if {$cpu ne "" && $after ne ""} {
        lappend lines [format "cpu_s = %.1f" [expr {$after - $cpu}]]
    }
    lappend lines "restarts = [llength [restarts $table $vdd [expr {$delay + $period}]]]" \
        [format "phase_rise_last_ps = %.1f" [expr {[lindex $errors end] * 1e12}]] \
        "# vctrl per cycle: [join [lmap v $vctrl {format %.4f $v}] { }]" \
        "# resetb per cycle: [join [lmap v $resetb {format %.3f $v}] { }]" \
        "# rising phase error per cycle, ps: [join [lmap e $errors {format %.1f [expr {$e * 1e12}]}] { }]"
    return [join $lines \n]
}

# Lock VCTRL that size dll predicts at a corner, from its prediction table
proc ::montage::tap::lock_vctrl {path corner} {
    set row [::montage::prediction_row tap $path $corner "no loop prediction at '$path'; run montage size dll"]
    set value [expr {[dict exists $row vctrl_lock_v] ? [dict get $row vctrl_lock_v] : ""}]
    if {![string is double -strict $value] || $value <= 0} {
        ::montage::fail tap "'$path' has no lock VCTRL at $corner"
    }
    return $value
}

proc ::montage::tap::simulate {name deck} {
    set results [::montage::spice::run_batch [file join $::env(SIGNOFF_DIR) tap] [dict create $name $deck] -jobs 1]
    set result [dict get $results $name]
    if {[dict get $result status] ne "ok"} {
        ::montage::fail tap "the $name simulation failed: [dict get $result reason]"
    }
    return [::montage::guard::read_table [file join [dict get $result folder] tap.out] [dict get [columns] count]]
}
