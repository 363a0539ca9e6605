# ----------------------------------------------------------------------------
# cp.tcl  Current-steering charge pump and its charge bench
# ----------------------------------------------------------------------------
namespace eval ::montage::cp {
    variable ports {UP UPB DN DNB RESETB VCP VCTRL VDD VSS}

    # Sizes in um. The reference diode is narrow so that its gate sits near
    # the lock VCTRL at every corner. The reference PMOS then sees the drain
    # voltage of the UP source, and the diode that of the DN sink.
    variable defaults {
        source_w    1.78    source_l    2.00
        sink_w      0.41    sink_l      2.00
        switch_p_w  1.00    switch_n_w  1.00    switch_l  0.13
        bias_p_w    0.70    bias_n_w    4.00    bias_n_l  1.00
        tail_w      8.00    tail_l      1.00
        input_w     8.00    input_l     1.00
        load_w      8.00    load_l      1.00
        mirror_w    0.25    mirror_l    2.00
        hold_w      4.00    hold_l      4.00
        reset_w     1.00    reset_l     0.13
        guard_w     0.30    guard_l     0.13
    }

    # Bench timing in s. t_reset is the detector's reset path as assumed
    # here (AND gate and flip-flop clear), and both widths are run.
    variable bench {
        period      5e-9
        edge        50e-12
        t_reset     150e-12
        widths      {1 2}
        cycles      8
        settle      3
        pulse_at    1e-9
        step        2e-12
        reltol      1e-4
        limit_fc    0.1
        jobs        4
    }

    # Follower check: DC sweep of VCTRL with the replica following it
    variable follower {
        from        0.30
        step        0.005
        below_vdd   0.10
        tolerance   0.010
    }
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
proc ::montage::cp::sizes {params} {
    variable defaults
    if {[catch {dict size $params}]} {
        ::montage::fail cp "sizes must be a dict of name and um, not '$params'"
    }
    set sizes $defaults
    dict for {key value} $params {
        if {![dict exists $defaults $key]} {
            ::montage::fail cp "unknown size '$key'; known: [join [dict keys $defaults] {, }]"
        }
        if {![string is double -strict $value] || $value <= 0} {
            ::montage::fail cp "size '$key' must be a positive number, not '$value'"
        }
        dict set sizes $key $value
    }
    return $sizes
}

# The UP source and the DN sink run all the time. Each switch pair steers
# its current into VCTRL or into the dump node, which the follower holds at
# VCTRL. The reference branch has a copy of each on-switch in series, so
# its mirrors see the drops of the output branch.
proc ::montage::cp::devices {{params {}}} {
    set size [sizes $params]
    foreach {name w l} {
        source    source_w    source_l
        sink      sink_w      sink_l
        switch_p  switch_p_w  switch_l
        switch_n  switch_n_w  switch_l
        bias_p    bias_p_w    source_l
        bias_n    bias_n_w    bias_n_l
        tail      tail_w      tail_l
        input     input_w     input_l
        load      load_w      load_l
        mirror    mirror_w    mirror_l
        hold      hold_w      hold_l
        reset     reset_w     reset_l
        guard     guard_w     guard_l
    } {
        set $name [list w [dict get $size $w] l [dict get $size $l]]
    }
    set dummy_p [list w [format %.3f [expr {[dict get $size switch_p_w] / 2.0}]] l [dict get $size switch_l]]
    set dummy_n [list w [format %.3f [expr {[dict get $size switch_n_w] / 2.0}]] l [dict get $size switch_l]]

    return [list \
        MPSRC  [list model pmos d src   g VCP    s VDD   b VDD {*}$source] \
        MPUP   [list model pmos d VCTRL g UPB    s src   b VDD {*}$switch_p] \
        MPUPD  [list model pmos d dump  g UP     s src   b VDD {*}$switch_p] \
        MPUPX  [list model pmos d VCTRL g UP     s VCTRL b VDD {*}$dummy_p] \
        MNSNK  [list model nmos d snk   g ref    s VSS   b VSS {*}$sink] \
        MNDN   [list model nmos d VCTRL g DN     s snk   b VSS {*}$switch_n] \
        MNDND  [list model nmos d dump  g DNB    s snk   b VSS {*}$switch_n] \
        MNDNX  [list model nmos d VCTRL g DNB    s VCTRL b VSS {*}$dummy_n] \
        MPREF  [list model pmos d refp  g VCP    s VDD   b VDD {*}$source] \
        MPREFS [list model pmos d ref   g VSS    s refp  b VDD {*}$switch_p] \
        MNREFS [list model nmos d ref   g VDD    s refn  b VSS {*}$switch_n] \
        MNREF  [list model nmos d refn  g ref    s VSS   b VSS {*}$sink] \
        MPBIAS [list model pmos d bias  g VCP    s VDD   b VDD {*}$bias_p] \
        MNBIAS [list model nmos d bias  g bias   s VSS   b VSS {*}$bias_n] \
        MNTAIL [list model nmos d tail  g bias   s VSS   b VSS {*}$tail] \
        MNINP  [list model nmos d pa    g VCTRL  s tail  b VSS {*}$input] \
        MNINM  [list model nmos d pb    g dump   s tail  b VSS {*}$input] \
        MPLA   [list model pmos d pa    g pa     s VDD   b VDD {*}$load] \
        MPLB   [list model pmos d pb    g pb     s VDD   b VDD {*}$load] \
        MPOA   [list model pmos d dump  g pa     s VDD   b VDD {*}$load] \
        MPOB   [list model pmos d nm    g pb     s VDD   b VDD {*}$load] \
        MNM    [list model nmos d nm    g nm     s VSS   b VSS {*}$mirror] \
        MNO    [list model nmos d dump  g nm     s VSS   b VSS {*}$mirror] \
        MNHOLD [list model nmos d VSS   g dump   s VSS   b VSS {*}$hold] \
        MPRST1 [list model pmos d rst   g RESETB s VDD   b VDD {*}$reset] \
        MPRST2 [list model pmos d VCTRL g RESETB s rst   b VDD {*}$reset] \
        MNGRD  [list model nmos d rst   g RESETB s dump  b VSS {*}$guard]]
}

proc ::montage::cp::ports {} {
    variable ports
    return $ports
}

proc ::montage::cp::subckt {kit {params {}}} {
    return [::montage::cellfile::subckt cp [ports] [devices $params] $kit]
}

# ----------------------------------------------------------------------------
# Bench decks
# ----------------------------------------------------------------------------
# Piecewise-linear logic wave, low outside the given (rise, fall) pairs of
# 50% crossings, with linear edges. The complement swaps the levels.
proc ::montage::cp::wave {pulses edge vdd {complement 0}} {
    set low  [expr {$complement ? $vdd : 0.0}]
    set high [expr {$complement ? 0.0 : $vdd}]
    set half [expr {$edge / 2.0}]
    set points [list 0 $low]
    foreach pulse $pulses {
        lassign $pulse rise fall
        lappend points [expr {$rise - $half}] $low [expr {$rise + $half}] $high \
            [expr {$fall - $half}] $high [expr {$fall + $half}] $low
    }
    return [join [lmap value $points {format %.6g $value}] { }]
}

# Cycle k, from 1, as its start and end in s
proc ::montage::cp::cycle_window {k} {
    variable bench
    set start [expr {($k - 1) * [dict get $bench period]}]
    return [list $start [expr {$start + [dict get $bench period]}]]
}

# Pump, bias replica and the line's bias decoupling, with VCTRL held by a
# source and a separate supply for the pump
proc ::montage::cp::fixture {kit corner vctrl cell_sizes params {extracted ""}} {
    set cell ::montage::cellfile
    set vdd [dict get $kit corners $corner vdd]
    set pump [expr {$extracted eq "" ? [subckt $kit $params] :
        [::montage::checkcell::wrap $extracted "the extracted pump" cp [ports]]}]
    return [list \
        {*}[::montage::sweep::model_lines $kit $corner] \
        $pump \
        [${cell}::subckt bias {VCTRL VCP VDD VSS} [${cell}::bias_devices $cell_sizes] $kit] \
        [${cell}::subckt decap {VCTRL VCP VDD VSS} [${cell}::decap_devices] $kit] \
        "" \
        "vdd vdd 0 $vdd" \
        "vddcp vddcp 0 $vdd" \
        [format "vctrl vctrl 0 %.5f" $vctrl] \
        "xbias vctrl vcp vdd 0 bias" \
        "xdecap vctrl vcp vdd 0 decap" \
        "vresetb resetb 0 $vdd"]
}

proc ::montage::cp::deck {kit corner vctrl width cell_sizes {params {}} {extracted ""}} {
    variable bench
    set vdd [dict get $kit corners $corner vdd]
    set edge [dict get $bench edge]
    set cycles [dict get $bench cycles]
    set step [expr {[dict get $bench step] * 1e12}]

    set paired {}
    for {set k 1} {$k <= $cycles} {incr k} {
        set rise [expr {[lindex [cycle_window $k] 0] + [dict get $bench pulse_at]}]
        lappend paired [list $rise [expr {$rise + $width}]]
    }
    set stop [lindex [cycle_window $cycles] 1]

    set lines [list \
        [format "* cp net charge per cycle, corner %s, vctrl %.5f V, pulse %.0f ps" \
            $corner $vctrl [expr {$width * 1e12}]] \
        {*}[fixture $kit $corner $vctrl $cell_sizes $params $extracted] \
        "vup up 0 pwl([wave $paired $edge $vdd])" \
        "vupb upb 0 pwl([wave $paired $edge $vdd 1])" \
        "vdn dn 0 pwl([wave $paired $edge $vdd])" \
        "vdnb dnb 0 pwl([wave $paired $edge $vdd 1])" \
        "xcp up upb dn dnb resetb vcp vctrl vddcp 0 cp" \
        "" \
        ".options method=gear reltol=[dict get $bench reltol] abstol=1e-14 chgtol=1e-19" \
        ".control"]

    # The extracted pump has other device names, so its run measures the
    # charge alone and none of the device probes.
    if {$extracted eq ""} {
        lappend lines "op" \
            "let up_headroom = v(vddcp) - v(xcp.src) - @n.xcp.xmpsrc.nsg13_lv_pmos\[vdss\]" \
            "let dn_headroom = v(xcp.snk) - @n.xcp.xmnsnk.nsg13_lv_nmos\[vdss\]" \
            "print up_headroom dn_headroom" \
            "save all @n.xcp.xmpsrc.nsg13_lv_pmos\[ids\] @n.xcp.xmnsnk.nsg13_lv_nmos\[ids\]"
    }
    lappend lines [format "tran %.4gp %.6gn 0 %.4gp" $step [expr {$stop * 1e9}] $step]

    # Charge into VCTRL per cycle. The source and sink currents flow in
    # every state, so they are read from the devices over the last cycle.
    for {set k 1} {$k <= $cycles} {incr k} {
        lassign [cycle_window $k] from to
        lappend lines [format "meas tran q_c%d integ i(vctrl) from=%.6gn to=%.6gn" \
            $k [expr {$from * 1e9}] [expr {$to * 1e9}]]
    }
    lassign [cycle_window $cycles] from to
    set last [format "from=%.6gn to=%.6gn" [expr {$from * 1e9}] [expr {$to * 1e9}]]
    set quiet [format "from=%.6gn to=%.6gn" [expr {($to - 2e-9) * 1e9}] [expr {$to * 1e9}]]
    if {$extracted eq ""} {
        lappend lines \
            "meas tran iup avg @n.xcp.xmpsrc.nsg13_lv_pmos\[ids\] $last" \
            "meas tran idn avg @n.xcp.xmnsnk.nsg13_lv_nmos\[ids\] $last" \
            "meas tran vdump avg v(xcp.dump) $quiet"
    }
    lappend lines "meas tran idd avg i(vddcp) $last" .endc .end
    return [join $lines \n]\n
}

# DC sweep of VCTRL with both switch pairs steering into the dump node
proc ::montage::cp::follower_deck {kit corner cell_sizes {params {}}} {
    variable follower
    set vdd [dict get $kit corners $corner vdd]
    set from [dict get $follower from]
    set to [expr {$vdd - [dict get $follower below_vdd]}]
    return [join [list \
        "* cp follower range, corner $corner" \
        {*}[fixture $kit $corner $from $cell_sizes $params] \
        "xcp 0 vddcp 0 vddcp resetb vcp vctrl vddcp 0 cp" \
        "" \
        ".control" \
        "set wr_singlescale" \
        [format "dc vctrl %.3f %.3f %.4f" $from $to [dict get $follower step]] \
        "wrdata follower.txt v(xcp.dump)" \
        .endc .end] \n]\n
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# The net charge per cycle is the mean over the cycles after the settling
# ones. Their spread shows how far the run is from its periodic state.
proc ::montage::cp::figures {values {cycles ""} {settle ""}} {
    variable bench
    if {$cycles eq ""} { set cycles [dict get $bench cycles] }
    if {$settle eq ""} { set settle [dict get $bench settle] }
    if {$cycles <= $settle} {
        ::montage::fail cp "$cycles cycles leave none after $settle settling cycles"
    }
    set names {iup idn}
    for {set k [expr {$settle + 1}]} {$k <= $cycles} {incr k} { lappend names q_c$k }
    foreach name $names {
        if {![dict exists $values $name]} {
            ::montage::fail cp "measure '$name' is missing"
        }
        if {![string is double -strict [dict get $values $name]]} {
            ::montage::fail cp "measure '$name' is not a number: '[dict get $values $name]'"
        }
    }

    set charges [lmap name [lrange $names 2 end] {dict get $values $name}]
    set sum 0.0
    foreach charge $charges { set sum [expr {$sum + $charge}] }
    set spread [expr {[tcl::mathfunc::max {*}$charges] - [tcl::mathfunc::min {*}$charges]}]
    set iup [dict get $values iup]
    set idn [dict get $values idn]
    if {!($iup > 0) || !($idn > 0)} {
        ::montage::fail cp "the UP and DN currents must be positive (iup $iup A, idn $idn A)"
    }
    return [dict create \
        qnet_fc       [expr {$sum / [llength $charges] * 1e15}] \
        spread_fc     [expr {$spread * 1e15}] \
        iup_ua        [expr {$iup * 1e6}] \
        idn_ua        [expr {$idn * 1e6}] \
        mismatch_pct  [expr {($iup - $idn) / (($iup + $idn) / 2.0) * 100.0}]]
}

proc ::montage::cp::verdict {figures {limit ""}} {
    variable bench
    if {$limit eq ""} { set limit [dict get $bench limit_fc] }
    return [expr {abs([dict get $figures qnet_fc]) <= $limit ? "pass" : "fail"}]
}

# Rows of VCTRL and dump voltage from a wrdata file
proc ::montage::cp::read_follower {path} {
    if {![file readable $path]} {
        ::montage::fail cp "ngspice wrote no follower sweep at $path"
    }
    set rows {}
    foreach line [split [string trim [::montage::read_text $path]] \n] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 2 || ![string is double -strict [lindex $values 0]] ||
                ![string is double -strict [lindex $values 1]]} {
            ::montage::fail cp "$path: row '$line' is not two numbers"
        }
        lappend rows $values
    }
    if {[llength $rows] < 2} {
        ::montage::fail cp "$path holds [llength $rows] rows"
    }
    return $rows
}

# The span of VCTRL around the lock point over which the dump node stays
# within the tolerance of VCTRL, as {low high} in V.
proc ::montage::cp::follow_range {rows lock {tolerance ""}} {
    variable follower
    if {$tolerance eq ""} { set tolerance [dict get $follower tolerance] }
    set nearest -1
    set index 0
    foreach row $rows {
        if {$nearest < 0 || abs([lindex $row 0] - $lock) < abs([lindex $rows $nearest 0] - $lock)} {
            set nearest $index
        }
        incr index
    }
    set within [lmap row $rows {expr {abs([lindex $row 1] - [lindex $row 0]) <= $tolerance}}]
    if {![lindex $within $nearest]} {
        ::montage::fail cp [format "the dump node misses VCTRL by more than %.1f mV at the lock point %.3f V" \
            [expr {$tolerance * 1e3}] $lock]
    }
    set low $nearest
    while {$low > 0 && [lindex $within $low-1]} { incr low -1 }
    set high $nearest
    while {$high < [llength $rows] - 1 && [lindex $within $high+1]} { incr high }
    return [list [lindex $rows $low 0] [lindex $rows $high 0]]
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
proc ::montage::cp::run {args} {
    variable bench
    set root $::montage::root
    set options [::montage::parse_options "cp bench" [dict create \
        -cell [file join $root cells gdc.tcl] \
        -predict [file join $root design vcdl.predict.csv] \
        -out [file join $root build run cp_bench] \
        -corners {} -sizes {} -jobs [dict get $bench jobs]] $args]
    set slots [dict get $options -jobs]
    if {![string is integer -strict $slots] || $slots < 1 || $slots > 4} {
        ::montage::fail -jobs "'$slots' must be a whole number from 1 to 4"
    }
    set sizes [dict get $options -sizes]
    sizes $sizes
    set cell [::montage::cellfile::read [dict get $options -cell]]
    set kit [::montage::kit::get [dict get $cell kit]]
    set corners [dict get $options -corners]
    if {$corners eq ""} { set corners [dict keys [dict get $kit corners]] }

    # The follower must cover the pump's floor to the highest lock point
    set locks {}
    foreach corner [dict keys [dict get $kit corners]] {
        dict set locks $corner [dict get [::montage::accuracy::prediction [dict get $options -predict] $corner] vctrl_lock_v]
    }
    set span [list [dict get $kit vctrl_low] [tcl::mathfunc::max {*}[dict values $locks]]]

    # One run per corner and pulse width, and one follower sweep per corner
    set jobs {}
    set plan {}
    foreach corner $corners {
        if {![dict exists $kit corners $corner]} {
            ::montage::fail -corners "'$corner' is not a corner of [dict get $kit name]"
        }
        set vctrl [dict get $locks $corner]
        foreach multiple [dict get $bench widths] {
            set width [expr {$multiple * [dict get $bench t_reset]}]
            set name [format %s_%dps $corner [expr {round($width * 1e12)}]]
            dict set jobs $name [deck $kit $corner $vctrl $width [dict get $cell sizes] $sizes]
            dict set plan $name [list charge $corner $vctrl $width]
        }
        dict set jobs ${corner}_follower [follower_deck $kit $corner [dict get $cell sizes] $sizes]
        dict set plan ${corner}_follower [list follower $corner $vctrl 0]
    }
    set timed [::montage::sweep::timed {
        dict create results [::montage::spice::run_batch [dict get $options -out] $jobs -jobs $slots]
    }]

    set rows {}
    foreach {name result} [dict get $timed results] {
        lassign [dict get $plan $name] kind corner vctrl width
        set row [dict create name $name kind $kind corner $corner vctrl $vctrl width $width \
            status fail reason ""]
        if {[dict get $result status] ne "ok"} {
            dict set row reason "ngspice: [dict get $result reason]"
        } elseif {[catch {
            if {$kind eq "charge"} {
                set values [::montage::spice::measures [dict get $result output]]
                set figures [figures $values]
                foreach key {up_headroom dn_headroom idd vdump} {
                    if {![dict exists $values $key]} { ::montage::fail cp "measure '$key' is missing" }
                }
                dict set figures idd_ua [expr {-[dict get $values idd] * 1e6}]
                dict set figures dump_offset_mv [expr {([dict get $values vdump] - $vctrl) * 1e3}]
                dict set figures up_headroom_v [dict get $values up_headroom]
                dict set figures dn_headroom_v [dict get $values dn_headroom]
                list $figures [verdict $figures]
            } else {
                set sweep [read_follower [file join [dict get $result folder] follower.txt]]
                lassign [follow_range $sweep $vctrl] low high
                set covered [expr {$low <= [lindex $span 0] + 1e-9 && $high >= [lindex $span 1] - 1e-9}]
                list [dict create follow_low_v $low follow_high_v $high] \
                    [expr {$covered ? "pass" : "fail"}]
            }
        } outcome]} {
            dict set row reason $outcome
        } else {
            dict set row figures [lindex $outcome 0]
            dict set row status [lindex $outcome 1]
        }
        lappend rows $row
    }
    return [dict create rows $rows span $span wall [dict get $timed wall] cpu [dict get $timed cpu] \
        slots $slots]
}

# Report of a bench run, and whether every run passed
proc ::montage::cp::report {run} {
    variable bench
    variable follower
    set limit [dict get $bench limit_fc]
    lassign [dict get $run span] floor top
    set lines [list \
        [format "cp bench: net charge into VCTRL per cycle, limit %.2f fC, mean of cycles %d to %d" \
            $limit [expr {[dict get $bench settle] + 1}] [dict get $bench cycles]] \
        [format "follower: dump node within %.1f mV of VCTRL from %.2f V to %.3f V" \
            [expr {[dict get $follower tolerance] * 1e3}] $floor $top]]
    set failed {}
    foreach row [dict get $run rows] {
        if {[dict get $row kind] eq "charge"} {
            set label [format "%s, pulse %.0f ps, vctrl %.5f V" [dict get $row corner] \
                [expr {[dict get $row width] * 1e12}] [dict get $row vctrl]]
            set keys {qnet_fc spread_fc iup_ua idn_ua mismatch_pct idd_ua dump_offset_mv
                up_headroom_v dn_headroom_v}
        } else {
            set label "[dict get $row corner] follower"
            set keys {follow_low_v follow_high_v}
        }
        lappend lines "" "run $label"
        if {![dict exists $row figures]} {
            lappend lines "    no figures: [dict get $row reason]" "    result = fail"
            lappend failed "[dict get $row name] (no figures)"
            continue
        }
        set figures [dict get $row figures]
        foreach key $keys {
            lappend lines [format "    %-15s = %.5g" $key [dict get $figures $key]]
        }
        lappend lines "    result = [dict get $row status]"
        if {[dict get $row status] eq "pass"} { continue }
        if {[dict get $row kind] eq "charge"} {
            lappend failed [format "%s (%.4f fC)" [dict get $row name] [dict get $figures qnet_fc]]
        } else {
            lappend failed [format "%s (%.3f V to %.3f V)" [dict get $row name] \
                [dict get $figures follow_low_v] [dict get $figures follow_high_v]]
        }
    }

    set runs [llength [dict get $run rows]]
    set cpu [dict get $run cpu]
    lappend lines "" [format "cp bench: %d runs, %d at a time on %s cores, wall %.1f s, cpu %s s" \
        $runs [dict get $run slots] [expr {[catch {exec nproc} count] ? "unknown" : $count}] \
        [dict get $run wall] [expr {$cpu eq "" ? "unknown" : [format %.1f $cpu]}]]
    if {$runs == 0 || [llength $failed]} {
        lappend lines "cp: FAIL [llength $failed] of $runs runs: [join $failed {, }]"
        return [list [join $lines \n] 0]
    }
    lappend lines "cp: PASS $runs of $runs runs"
    return [list [join $lines \n] 1]
}

# ----------------------------------------------------------------------------
# Extracted pump
# ----------------------------------------------------------------------------
# Net charge per cycle of the extracted pump at each corner's lock VCTRL
# and both pulse widths, against the same limit as the bench.
proc ::montage::check_cp {args} {
    variable ::montage::cp::bench
    set root $::montage::root
    set options [parse_options "check cp" [dict create \
        -extracted build/extracted/cp.spice -cell [file join $root cells gdc.tcl] \
        -predict [file join $root design vcdl.predict.csv] -run [file join $root build run check_cp] \
        -jobs [dict get $bench jobs]] $args]
    set path [dict get $options -extracted]
    if {![file readable $path]} {
        fail -extracted "cannot read extracted netlist '$path'"
    }
    set extracted [read_text $path]
    set cell [cellfile::read [dict get $options -cell]]
    set kit [kit::get [dict get $cell kit]]
    set jobs {}
    set plan {}
    foreach corner [dict keys [dict get $kit corners]] {
        set vctrl [dict get [accuracy::prediction [dict get $options -predict] $corner] vctrl_lock_v]
        foreach multiple [dict get $bench widths] {
            set width [expr {$multiple * [dict get $bench t_reset]}]
            set name [format %s_%dps $corner [expr {round($width * 1e12)}]]
            dict set jobs $name [cp::deck $kit $corner $vctrl $width [dict get $cell sizes] {} $extracted]
            dict set plan $name [list $corner $width]
        }
    }
    set results [spice::run_batch [dict get $options -run] $jobs -jobs [dict get $options -jobs]]
    set lines [list "extracted pump $path" [format "%-8s %8s %10s %10s" corner "pulse ps" "Qnet fC" result]]
    set passed 1
    foreach name [dict keys $jobs] {
        lassign [dict get $plan $name] corner width
        set result [dict get $results $name]
        if {[dict get $result status] ne "ok"} {
            fail "check cp" "the run $name failed: [dict get $result reason]"
        }
        set charge [cp::net_charge [spice::measures [dict get $result output]]]
        set verdict [expr {abs($charge) * 1e15 <= [dict get $bench limit_fc] ? "pass" : "fail"}]
        if {$verdict ne "pass"} { set passed 0 }
        lappend lines [format "%-8s %8.0f %10.4f %10s" $corner [expr {$width * 1e12}] [expr {$charge * 1e15}] $verdict]
    }
    # A charge over the limit is a result, printed on the last line; only a
    # run that fails or a missing figure stops the check.
    lappend lines [format "check cp: limit %.2f fC per cycle, %s" [dict get $bench limit_fc] [expr {$passed ? "pass" : "fail"}]]
    return [join $lines \n]
}

# Mean charge per cycle after the settling cycles, in C
proc ::montage::cp::net_charge {values} {
    variable bench
    set charges {}
    for {set k [expr {[dict get $bench settle] + 1}]} {$k <= [dict get $bench cycles]} {incr k} {
        if {![dict exists $values q_c$k] || ![string is double -strict [dict get $values q_c$k]]} {
            ::montage::fail cp "measure 'q_c$k' is missing or not a number"
        }
        lappend charges [dict get $values q_c$k]
    }
    set sum 0.0
    foreach charge $charges { set sum [expr {$sum + $charge}] }
    return [expr {$sum / [llength $charges]}]
}
