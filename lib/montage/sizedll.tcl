# ----------------------------------------------------------------------------
# sizedll.tcl  montage size dll: pump, loop capacitor, lock
# ----------------------------------------------------------------------------
namespace eval ::montage::sizedll {
    # The pump current is a copy of the replica current, scaled to pump_tt
    # at the tt lock point. The loop capacitor puts the geometric mean of
    # the corners' loop gains at the centre of the allowed band.
    variable rules {
        gain_min       0.05
        gain_max       0.3
        pump_tt        5e-6
        lock_band      50e-12
        lock_target    1e-6
        lock_cycles    2000
        settle_cycles  40
    }
}

# ----------------------------------------------------------------------------
# Lock
# ----------------------------------------------------------------------------
# Time from reset after which every error stays within the band to the end
# of the run; the run must end with settle cycles in the band, or the loop
# is taken as not locked.
proc ::montage::sizedll::lock_time {errors period band settle} {
    set count [llength $errors]
    set first $count
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $errors $k]) > $band} { break }
        set first $k
    }
    if {$count - $first < $settle} {
        ::montage::fail "size dll" "the loop does not settle within $count cycles"
    }
    return [expr {$first * $period}]
}

# Cycle by cycle from VCTRL = VDD: the detector's pulse is the line's error,
# at most one period, and moves VCTRL by the pump current times the pulse
# over the loop capacitor. Returns the errors of every cycle.
proc ::montage::sizedll::step_loop {line period stages ratio capacitance vfloor cycles} {
    set vdd [dict get $line vdd]
    set temp [dict get $line temp]
    set vctrl $vdd
    set errors {}
    for {set n 0} {$n < $cycles} {incr n} {
        set error [expr {[::montage::sizecell::line_delay $line $vctrl $stages] - $period}]
        lappend errors $error
        set pulse [expr {min(abs($error), $period)}]
        set pump [expr {$ratio * [replica_current $line $vctrl]}]
        set step [expr {($error > 0 ? 1.0 : -1.0) * $pump * $pulse / $capacitance}]
        set vctrl [expr {min(max($vctrl + $step, $vfloor), $vdd)}]
    }
    return $errors
}

proc ::montage::sizedll::check_gain {gain corner capacitance pump} {
    variable rules
    if {$gain < [dict get $rules gain_min] || $gain > [dict get $rules gain_max]} {
        ::montage::fail "size dll" [format "loop gain %.4f at %s is outside %.2f to %.2f, with %.3f pF and %.2f uA" \
            $gain $corner [dict get $rules gain_min] [dict get $rules gain_max] [expr {$capacitance * 1e12}] [expr {$pump * 1e6}]]
    }
}

proc ::montage::sizedll::replica_current {line vctrl} {
    set vdd [dict get $line vdd]
    set temp [dict get $line temp]
    set vcp [::montage::model::bias_vcp [dict get $line nmos] [dict get $line pmos] $vctrl $vdd $temp]
    return [::montage::model::current [dict get $line nmos] $vctrl $vcp $temp]
}

# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------
# Bounding box of the floorplan: the open-loop line, the loop capacitor as a
# strip of the row's height beside it, and the detector and pump under the
# middle of the row, whose outline is taken from the plan until they are
# drawn.
proc ::montage::sizedll::floorplan {line_width line_height strip_width blocks_area} {
    set width [expr {$line_width + $strip_width}]
    set blocks_height [expr {$blocks_area / $line_width}]
    return [dict create width $width height [expr {$line_height + $blocks_height}] \
        area [expr {$width * ($line_height + $blocks_height)}]]
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
proc ::montage::size_dll {args} {
    set options [parse_options "size dll" {
        -stages 16 -fref 200e6 -cell cells/gdc.tcl -fit "" -blocks 1500
        -out design/dll.tcl -predict design/dll.predict.csv
    } $args]
    set stages [dict get $options -stages]
    if {![string is integer -strict $stages] || $stages < 1} {
        fail -stages "'$stages' is not a positive whole number"
    }
    set fref [parse_positive -fref [dict get $options -fref]]
    set cell [cellfile::read [dict get $options -cell]]
    set kit [kit::get [dict get $cell kit]]
    set fit_path [dict get $options -fit]
    if {$fit_path eq ""} {
        set fit_path [file join $::montage::root char [dict get $kit name] fit.tcl]
    }
    set fit [fit::read_fit $fit_path]
    set rules $::montage::sizedll::rules
    set cell_rules $::montage::sizecell::rules
    set period [expr {1.0 / $fref}]
    set td [expr {$period / $stages}]
    set sizes [dict get $cell sizes]

    # Range rule of the given line at this period, every corner
    set corners {}
    dict for {corner info} [dict get $kit corners] {
        set figures [sizecell::predict $fit $kit $corner $sizes $td $stages]
        set low [expr {[dict get $cell_rules tau_min_of_period] * $period}]
        set high [expr {[dict get $cell_rules tau_max_of_period] * $period}]
        if {[dict get $figures tau_min] > $low || [dict get $figures tau_max] < $high || ![dict get $figures locks]} {
            set argument [expr {[dict get $options -stages] != 16 ? "-stages" : "-fref"}]
            fail $argument [format "%d cells of %s at %s Hz span %.3f to %.3f ns at %s, which does not hold %.3f to %.3f ns" \
                $stages [dict get $options -cell] [dict get $options -fref] \
                [expr {[dict get $figures tau_min] * 1e9}] [expr {[dict get $figures tau_max] * 1e9}] \
                $corner [expr {$low * 1e9}] [expr {$high * 1e9}]]
        }
        set line [sizecell::line $fit $kit $corner $sizes]
        dict set figures replica [sizedll::replica_current $line [dict get $figures vlock]]
        dict set figures mim [dict get $kit mim_scale [dict get $info cap]]
        dict set figures line $line
        dict set corners $corner $figures
    }

    # Pump ratio from tt, loop capacitor from the geometric mean of the gains
    set ratio [expr {[dict get $rules pump_tt] / [dict get $corners tt replica]}]
    set gains {}
    dict for {corner figures} $corners {
        lappend gains [expr {[dict get $figures kdl] * $ratio * [dict get $figures replica] / [dict get $figures mim]}]
    }
    set least [tcl::mathfunc::min {*}$gains]
    set greatest [tcl::mathfunc::max {*}$gains]
    set centre [expr {sqrt([dict get $rules gain_min] * [dict get $rules gain_max])}]
    set wanted [expr {sqrt($least * $greatest) / $centre}]
    set units [loopcap::units $wanted $::montage::loopcap::strip_height]
    set capacitance [loopcap::capacitance $units]

    # Gain, pump current and lock time at every corner
    set rows {}
    dict for {corner figures} $corners {
        set drawn [expr {$capacitance * [dict get $figures mim]}]
        set pump [expr {$ratio * [dict get $figures replica]}]
        set gain [expr {[dict get $figures kdl] * $pump / $drawn}]
        sizedll::check_gain $gain $corner $drawn $pump
        set errors [sizedll::step_loop [dict get $figures line] $period $stages $ratio $drawn \
            [dict get $fit vctrl_low] [dict get $rules lock_cycles]]
        set lock [sizedll::lock_time $errors $period [dict get $rules lock_band] [dict get $rules settle_cycles]]
        dict set rows $corner [dict create vlock [dict get $figures vlock] kdl [dict get $figures kdl] \
            pump $pump gain $gain lock $lock capacitance $drawn replica [dict get $figures replica] \
            tau_min [dict get $figures tau_min] tau_max [dict get $figures tau_max]]
    }

    # Floorplan
    set line_area [sizecell::line_area $sizes]
    lassign [sizecell::cell_outline $sizes] cell_width cell_height
    set line_height [expr {$cell_height + [dict get $::montage::sizecell::pitch tap_row_height]}]
    set line_width [expr {$line_area / $line_height}]
    set strip [loopcap::outline $units $::montage::loopcap::strip_height]
    set plan [sizedll::floorplan $line_width $line_height [dict get $strip width] [dict get $options -blocks]]

    set command "montage size dll -stages $stages -fref [dict get $options -fref] -cell [dict get $options -cell]"
    set design [dict create command $command stages $stages fref $fref pump_ratio $ratio \
        pump_tt [dict get $rules pump_tt] capacitance $capacitance units $units \
        area [dict get $plan area] width [dict get $plan width] height [dict get $plan height] corners $rows]
    write_files [list [dict get $options -out] [sizedll::format_design $design] \
        [dict get $options -predict] [sizedll::predict_table $design]]
    return [sizedll::report $design]
}

proc ::montage::sizedll::format_design {design} {
    set lines [list "# dll.tcl  Generated by [dict get $design command]" "# Regenerate with the command above; never edit."]
    foreach key {command stages fref pump_ratio pump_tt capacitance units area width height} {
        set value [dict get $design $key]
        if {[string is double -strict $value]} { set value [format %.6g $value] }
        lappend lines [format "%-12s %s" $key [list $value]]
    }
    lappend lines "corners {"
    dict for {corner row} [dict get $design corners] {
        set entry {}
        dict for {key value} $row { lappend entry $key [format %.5g $value] }
        lappend lines "    $corner {$entry}"
    }
    lappend lines "}"
    return [join $lines \n]\n
}

proc ::montage::sizedll::predict_table {design} {
    set lines [list "# Generated by [dict get $design command]; do not edit" \
        "corner,vctrl_lock_v,kdl_ns_per_v,pump_ua,loop_gain,lock_us,tau_min_ns,tau_max_ns,predicted_area_um2"]
    dict for {corner row} [dict get $design corners] {
        lappend lines [format "%s,%.5f,%.4f,%.4f,%.4f,%.4f,%.5f,%.5f,%.1f" $corner [dict get $row vlock] \
            [expr {[dict get $row kdl] * 1e9}] [expr {[dict get $row pump] * 1e6}] [dict get $row gain] \
            [expr {[dict get $row lock] * 1e6}] [expr {[dict get $row tau_min] * 1e9}] \
            [expr {[dict get $row tau_max] * 1e9}] [dict get $design area]]
    }
    return [join $lines \n]\n
}

proc ::montage::sizedll::report {design} {
    variable rules
    set lines {}
    lappend lines [format "loop of %d cells at %.4g MHz" [dict get $design stages] [expr {[dict get $design fref] / 1e6}]]
    lappend lines [format "pump current %.4f of the replica current (%.2f uA at tt), loop capacitor %.4f pF typical in %d units of %.2f x %.2f um" \
        [dict get $design pump_ratio] [expr {[dict get $design pump_tt] * 1e6}] [expr {[dict get $design capacitance] * 1e12}] \
        [dict get $design units count] [dict get $design units w] [dict get $design units l]]
    lappend lines ""
    lappend lines [format "%-8s %8s %10s %9s %9s %8s %9s" corner "lock V" "K_DL ns/V" "pump uA" "C_loop pF" "gain G" "lock us"]
    dict for {corner row} [dict get $design corners] {
        lappend lines [format "%-8s %8.3f %10.2f %9.2f %9.3f %8.3f %9.3f" $corner [dict get $row vlock] \
            [expr {[dict get $row kdl] * 1e9}] [expr {[dict get $row pump] * 1e6}] \
            [expr {[dict get $row capacitance] * 1e12}] [dict get $row gain] [expr {[dict get $row lock] * 1e6}]]
    }
    lappend lines ""
    lappend lines [format "gain held between %.2f and %.2f; lock from reset within %.0f ps of the period, target %.1f us" \
        [dict get $rules gain_min] [dict get $rules gain_max] [expr {[dict get $rules lock_band] * 1e12}] \
        [expr {[dict get $rules lock_target] * 1e6}]]
    lappend lines [format "floorplan %.1f x %.1f um, %.0f um2 (line, loop capacitor strip beside it, detector and pump under the row)" \
        [dict get $design width] [dict get $design height] [dict get $design area]]
    lappend lines "not yet in this printout: static phase error, ripple and supply current, which need the drawn pump and detector"
    return [join $lines \n]
}
