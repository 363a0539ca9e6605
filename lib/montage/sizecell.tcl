# ----------------------------------------------------------------------------
# sizecell.tcl  montage size cell
# ----------------------------------------------------------------------------
namespace eval ::montage::sizecell {
    # Range rule margins, DNL and jitter shares. The pump current is a copy
    # of the replica current at lock, so the loop gain of a corner goes as
    # K_DL I_rep / C_loop; holding it between 0.05 and 0.3 at every corner
    # needs the least of K_DL I_rep / MIM scale over the corners to be at
    # least 0.05/0.3 of the greatest, and 0.2 leaves 20% for the pump.
    variable rules {
        tau_min_of_period 0.85
        tau_max_of_period 1.15
        dnl_sigma_lsb     0.075
        node_jitter_share 3.5e-12
        gain_window_min   0.2
        replica_sigmas    3.0
    }
}

# ----------------------------------------------------------------------------
# Prediction at one corner
# ----------------------------------------------------------------------------
# A line is the corner's supply and temperature, its two fitted devices and
# the delay laws around its size with their weights, in one dict. law is
# the numeric blend of those laws, used only for the spread and jitter
# estimates.
proc ::montage::sizecell::line {fit kit corner sizes} {
    set info [dict get $kit corners $corner]
    set wsn [dict get $sizes wsn]
    set ls [dict get $sizes ls]
    set laws [::montage::fit::delay_at $fit $corner $wsn $ls]
    set law {csum 0.0 t0 0.0 slope 0.0 veff 0.0}
    foreach entry $laws {
        lassign $entry part weight
        foreach key {csum t0 slope veff} {
            dict set law $key [expr {[dict get $law $key] + $weight * [dict get $part $key]}]
        }
    }
    return [dict create vdd [dict get $info vdd] temp [dict get $info temp] \
        nmos [::montage::fit::device_at $fit $corner nmos $wsn $ls] \
        pmos [::montage::fit::device_at $fit $corner pmos [dict get $sizes wsp] $ls] \
        laws $laws law $law]
}

proc ::montage::sizecell::edge_currents {line vctrl} {
    return [::montage::model::edge_currents [dict get $line nmos] [dict get $line pmos] $vctrl \
        [dict get $line vdd] [dict get $line law veff] [dict get $line temp]]
}

# Each neighbouring law at its own drain voltage, blended by weight
proc ::montage::sizecell::line_delay {line vctrl stages} {
    set vdd [dict get $line vdd]
    set temp [dict get $line temp]
    set nmos [dict get $line nmos]
    set pmos [dict get $line pmos]
    set vcp [::montage::model::bias_vcp $nmos $pmos $vctrl $vdd $temp]
    set delay 0.0
    foreach entry [dict get $line laws] {
        lassign $entry law weight
        set veff [dict get $law veff]
        set i_n [::montage::model::current $nmos $vctrl $veff $temp]
        set i_p [::montage::model::current $pmos [expr {$vdd - $vcp}] $veff $temp]
        set delay [expr {$delay + $weight * [::montage::model::cell_delay $law $vdd $i_n $i_p]}]
    }
    return [expr {$stages * $delay}]
}

# VCTRL at which the line spans one period; delay falls as VCTRL rises.
proc ::montage::sizecell::lock_vctrl {line period stages low high} {
    for {set i 0} {$i < 32} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[line_delay $line $middle $stages] > $period} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc ::montage::sizecell::predict {fit kit corner sizes td stages} {
    set line [line $fit $kit $corner $sizes]
    set vdd [dict get $line vdd]
    set temp [dict get $line temp]
    set vlow [dict get $fit vctrl_low]
    set period [expr {$stages * $td}]

    # The replica is shared by every cell, so its offset moves the whole
    # line. The floor is raised by 3 sigma of the replica pair's threshold
    # offset, taken as a VCTRL shift.
    variable rules
    set mismatch [dict get $fit mismatch]
    set replica_sigma [expr {hypot(
        [::montage::model::sigma_vt [dict get $mismatch nmos avt_mv_um] [dict get $sizes wsn] [dict get $sizes ls]],
        [::montage::model::sigma_vt [dict get $mismatch pmos avt_mv_um] [dict get $sizes wsp] [dict get $sizes ls]])}]
    set vfloor [expr {$vlow + [dict get $rules replica_sigmas] * $replica_sigma}]

    set tau_min [line_delay $line $vdd $stages]
    set tau_max [line_delay $line $vfloor $stages]
    set result [dict create tau_min $tau_min tau_max $tau_max vfloor $vfloor \
        tau_floor [line_delay $line $vlow $stages]]
    if {$period < $tau_min || $period > $tau_max} {
        return [dict replace $result locks 0]
    }

    set vlock [lock_vctrl $line $period $stages $vlow $vdd]
    set step 1e-3
    set slope [expr {([line_delay $line [expr {$vlock + $step}] $stages] \
        - [line_delay $line [expr {$vlock - $step}] $stages]) / (2 * $step)}]

    # Mismatch of the starving devices at the lock currents
    lassign [edge_currents $line $vlock] i_n i_p vcp
    set veff [dict get $line law veff]
    set law [dict get $line law]
    set wsn [dict get $sizes wsn]
    set wsp [dict get $sizes wsp]
    set ls [dict get $sizes ls]
    set gm_n [::montage::model::gm_over_id [dict get $line nmos] $vlock $veff $temp]
    set gm_p [::montage::model::gm_over_id [dict get $line pmos] [expr {$vdd - $vcp}] $veff $temp]
    set spread_n [::montage::model::current_spread $gm_n \
        [::montage::model::sigma_vt [dict get $mismatch nmos avt_mv_um] $wsn $ls] \
        [::montage::model::sigma_beta [dict get $mismatch nmos abeta_pct_um] $wsn $ls]]
    set spread_p [::montage::model::current_spread $gm_p \
        [::montage::model::sigma_vt [dict get $mismatch pmos avt_mv_um] $wsp $ls] \
        [::montage::model::sigma_beta [dict get $mismatch pmos abeta_pct_um] $wsp $ls]]
    set sigma_cell [::montage::model::cell_delay_spread $law $vdd $i_n $i_p $spread_n $spread_p]

    # Switching-node jitter at the last tap, two nodes a cell, each at the
    # harmonic mean of the edge currents
    set current [expr {2.0 / (1.0 / $i_n + 1.0 / $i_p)}]
    set gamma [expr {0.5 * ([dict get $fit corners $corner gamma nmos] + [dict get $fit corners $corner gamma pmos])}]
    set node [::montage::model::node_jitter $gamma [expr {0.5 * [dict get $law csum]}] $current $temp]
    set jitter [::montage::model::line_jitter $node [expr {2 * $stages}]]

    return [dict replace $result locks 1 vlock $vlock vcp $vcp kdl [expr {abs($slope)}] \
        tcell_min [expr {$tau_min / $stages}] tcell_max [expr {$tau_max / $stages}] \
        i_n $i_n i_p $i_p sigma_cell $sigma_cell jitter $jitter \
        csum [dict get $law csum] t0 [dict get $law t0] slope [dict get $law slope] veff $veff]
}

# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------
# Cell outline from the layout generator's pitches: the wider PMOS column
# sets the width and the two starving lengths the height.
proc ::montage::sizecell::cell_outline {sizes} {
    variable pitch
    set width [expr {[dict get $pitch width_fixed] + 2.0 * max([dict get $sizes wsp], [dict get $pitch wsp_floor])}]
    set height [expr {[dict get $pitch height_fixed] + 2.0 * [dict get $sizes ls]}]
    if {[dict get $sizes wsn] < [dict get $pitch dogbone_below] - 1e-9} {
        set height [expr {$height + [dict get $pitch dogbone_height]}]
    }
    return [list $width $height]
}

proc ::montage::sizecell::cell_area {sizes} {
    lassign [cell_outline $sizes] width height
    return [expr {$width * $height}]
}

# Outline of layout/vcdl.tcl: eighteen cells in a row with the input stage,
# bias and decoupling at the left end, over the tap-buffer row.
proc ::montage::sizecell::line_area {sizes} {
    variable pitch
    lassign [cell_outline $sizes] width height
    set line_width [expr {18 * $width + [dict get $pitch line_width_fixed] + [dict get $sizes ls] \
        + [dict get $::montage::cellfile::fixed decap_l]}]
    return [expr {$line_width * ($height + [dict get $pitch tap_row_height])}]
}

namespace eval ::montage::sizecell {
    # The tap buffer (3.45 um wide) must fit under one cell, so the cell
    # must be at least that wide, which needs a starving PMOS of 0.90 um.
    variable pitch {
        width_fixed 1.65  wsp_floor 0.60
        height_fixed 6.33  dogbone_below 0.30  dogbone_height 0.06
        line_width_fixed 2.38  tap_row_height 2.23  wsp_row_min 0.90
    }
}

# ----------------------------------------------------------------------------
# Candidate evaluation
# ----------------------------------------------------------------------------
proc ::montage::sizecell::evaluate {fit kit td stages point} {
    variable rules
    set sizes [::montage::cellfile::full_sizes [dict get $point wsn] [dict get $point ls]]
    set period [expr {$stages * $td}]
    set violations {}
    set predictions {}
    variable pitch
    if {[dict get $sizes wsp] < [dict get $pitch wsp_row_min] - 1e-9} {
        dict set violations "tap buffer under the cell" [list [dict get $sizes wsp] [dict get $pitch wsp_row_min] min]
    }
    dict for {corner info} [dict get $kit corners] {
        set figures [predict $fit $kit $corner $sizes $td $stages]
        dict set predictions $corner $figures
        set tau_min_limit [expr {[dict get $rules tau_min_of_period] * $period}]
        set tau_max_limit [expr {[dict get $rules tau_max_of_period] * $period}]
        if {[dict get $figures tau_min] > $tau_min_limit} {
            dict set violations "tau_min at $corner" [list [dict get $figures tau_min] $tau_min_limit max]
        }
        if {[dict get $figures tau_max] < $tau_max_limit} {
            dict set violations "tau_max at $corner" [list [dict get $figures tau_max] $tau_max_limit min]
        }
        if {![dict get $figures locks]} { continue }
        set sigma_limit [expr {[dict get $rules dnl_sigma_lsb] * $td}]
        if {[dict get $figures sigma_cell] > $sigma_limit} {
            dict set violations "cell delay sigma at $corner" [list [dict get $figures sigma_cell] $sigma_limit max]
        }
        if {[dict get $figures jitter] > [dict get $rules node_jitter_share]} {
            dict set violations "switching-node jitter at $corner" \
                [list [dict get $figures jitter] [dict get $rules node_jitter_share] max]
        }
    }
    # Loop-gain window over the corners
    set gains {}
    dict for {corner figures} $predictions {
        if {![dict get $figures locks]} { continue }
        set scale [dict get $kit mim_scale [dict get $kit corners $corner cap]]
        lappend gains [expr {[dict get $figures kdl] * [dict get $figures i_p] / $scale}]
    }
    if {[llength $gains] == [dict size $predictions]} {
        set window [gain_window $gains]
        if {$window < [dict get $rules gain_window_min]} {
            dict set violations "loop-gain window" [list $window [dict get $rules gain_window_min] min]
        }
    }
    return [dict create sizes [dict create wsn [dict get $sizes wsn] ls [dict get $sizes ls]] \
        area [line_area $sizes] violations $violations predictions $predictions]
}

# Least over greatest of the corners' loop gains
proc ::montage::sizecell::gain_window {gains} {
    set least [lindex $gains 0]
    set greatest [lindex $gains 0]
    foreach gain $gains {
        if {$gain < $least} { set least $gain }
        if {$gain > $greatest} { set greatest $gain }
    }
    if {$greatest <= 0} {
        ::montage::fail "size cell" "no loop gain is positive"
    }
    return [expr {$least / $greatest}]
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
proc ::montage::size_cell {args} {
    set options [parse_options "size cell" {
        -kit ihp-sg13g2 -td 312.5p -vdd 1.2 -fanout 1 -objective area -stages 16
        -fit "" -out cells/gdc.tcl -predict design/vcdl.predict.csv
    } $args]
    set kit [kit::get [dict get $options -kit]]
    set td [parse_positive -td [dict get $options -td]]
    set vdd [parse_positive -vdd [dict get $options -vdd]]
    if {abs($vdd - [dict get $kit vdd]) > 1e-6} {
        fail -vdd "[dict get $options -vdd] is not the kit's core supply [dict get $kit vdd] V"
    }
    if {[dict get $options -fanout] ne "1"} {
        fail -fanout "'[dict get $options -fanout]' is not characterised; the sweeps load each cell with one cell and one tap buffer"
    }
    if {[dict get $options -objective] ne "area"} {
        fail -objective "'[dict get $options -objective]' is not known; the objective is area"
    }
    set stages [dict get $options -stages]
    if {![string is integer -strict $stages] || $stages < 1} {
        fail -stages "'$stages' is not a positive whole number"
    }
    set fit_path [dict get $options -fit]
    if {$fit_path eq ""} {
        set fit_path [file join $::montage::root char [dict get $kit name] fit.tcl]
    }
    set fit [fit::read_fit $fit_path]

    lassign [fit::grid_axes [dict get $fit corners tt nmos]] widths lengths
    set axes [dict create wsn [list [lindex $widths 0] [lindex $widths end]] \
        ls [list [lindex $lengths 0] [lindex $lengths end]]]
    lassign [optimise::search $axes [list ::montage::sizecell::evaluate $fit $kit $td $stages] \
        [dict get $kit size_grid]] best nearest
    if {$best eq ""} {
        set worst ""
        set worst_share -1
        dict for {name info} [dict get $nearest violations] {
            lassign $info value limit
            set share [expr {abs($value - $limit) / abs($limit)}]
            if {$share > $worst_share} { set worst $name; set worst_share $share }
        }
        lassign [dict get $nearest violations $worst] value limit sense
        fail -td [format "no size within W %s and L %s um meets %s at -td %s: best %s against a %s of %s (W %s, L %s um)" \
            [dict get $axes wsn] [dict get $axes ls] $worst [dict get $options -td] \
            [format_figure $worst $value] $sense [format_figure $worst $limit] \
            [dict get $nearest sizes wsn] [dict get $nearest sizes ls]]
    }

    set sizes [cellfile::full_sizes [dict get $best sizes wsn] [dict get $best sizes ls]]
    set command "montage size cell -kit [dict get $kit name] -td [dict get $options -td] -vdd [dict get $options -vdd] -fanout 1 -objective area"
    set predict {}
    dict for {corner figures} [dict get $best predictions] {
        set entry {}
        foreach key {vlock vcp kdl tau_min tau_max vfloor tau_floor tcell_min tcell_max i_n i_p sigma_cell jitter csum t0 slope veff} {
            lappend entry $key [format %.5g [dict get $figures $key]]
        }
        dict set predict $corner $entry
    }
    set cell [dict create cell gdc kit [dict get $kit name] command $command td $td \
        vctrl_low [dict get $fit vctrl_low] sizes $sizes \
        devices [cellfile::devices $sizes] predict $predict]
    set out [dict get $options -out]
    set predict_out [dict get $options -predict]
    write_files [list $out [cellfile::format_cell $cell "[file tail $out]  Generated by $command"] \
        $predict_out [sizecell::line_table $cell $command]]
    return [sizecell::report $cell [dict get $best area] $td $stages]
}

proc ::montage::format_figure {name value} {
    if {[string match *jitter* $name] || [string match *sigma* $name] || [string match tau* $name]} {
        return [format_si $value s]
    }
    return $value
}

# Line predictions per corner for the open-loop benches
proc ::montage::sizecell::line_table {cell command} {
    set lines [list "# Generated by $command; do not edit" \
        "corner,vctrl_lock_v,tap_delay_ps,kdl_ns_per_v,tau_min_ns,tau_max_ns,vctrl_floor_v,tau_floor_ns"]
    dict for {corner figures} [dict get $cell predict] {
        lappend lines [format "%s,%.5f,%.3f,%.4f,%.5f,%.5f,%.3f,%.4f" $corner [dict get $figures vlock] \
            [expr {[dict get $cell td] * 1e12}] [expr {[dict get $figures kdl] * 1e9}] \
            [expr {[dict get $figures tau_min] * 1e9}] [expr {[dict get $figures tau_max] * 1e9}] \
            [dict get $cell vctrl_low] [expr {[dict get $figures tau_floor] * 1e9}]]
    }
    return [join $lines \n]\n
}

proc ::montage::sizecell::report {cell area td stages} {
    variable rules
    set period [expr {$stages * $td}]
    set lines {}
    lappend lines "gdc sized for [format %.1f [expr {$td * 1e12}]] ps a cell, $stages cells, [format %.3f [expr {$period * 1e9}]] ns"
    lappend lines ""
    lappend lines [format "%-6s %-5s %8s %8s" device type "W um" "L um"]
    dict for {device info} [dict get $cell devices] {
        lappend lines [format "%-6s %-5s %8.3f %8.3f" $device [dict get $info model] [dict get $info w] [dict get $info l]]
    }
    lappend lines ""
    lappend lines [format "%-8s %8s %10s %10s %10s %10s %9s %10s %10s" corner "lock V" "tcell ps" \
        "tau_min ns" "tau_max ns" "K_DL ns/V" "range" "sigma ps" "jitter ps"]
    dict for {corner figures} [dict get $cell predict] {
        set range_ok [expr {[dict get $figures tau_min] <= [dict get $rules tau_min_of_period] * $period + 1e-15
            && [dict get $figures tau_max] >= [dict get $rules tau_max_of_period] * $period - 1e-15}]
        lappend lines [format "%-8s %8.3f %10.1f %10.3f %10.3f %10.2f %9s %10.2f %10.2f" $corner \
            [dict get $figures vlock] [expr {$td * 1e12}] \
            [expr {[dict get $figures tau_min] * 1e9}] [expr {[dict get $figures tau_max] * 1e9}] \
            [expr {[dict get $figures kdl] * 1e9}] [expr {$range_ok ? "met" : "missed"}] \
            [expr {[dict get $figures sigma_cell] * 1e12}] [expr {[dict get $figures jitter] * 1e12}]]
    }
    lappend lines ""
    lappend lines [format "range rule: tau_min <= %.3f ns at VCTRL = VDD, tau_max >= %.3f ns at the lowest VCTRL plus %.0f sigma of the replica (%.3f V at tt)" \
        [expr {[dict get $rules tau_min_of_period] * $period * 1e9}] [expr {[dict get $rules tau_max_of_period] * $period * 1e9}] \
        [dict get $rules replica_sigmas] [dict get $cell predict tt vfloor]]
    lappend lines [format "DNL share: cell delay sigma <= %.1f ps; jitter share: switching nodes <= %.1f ps at tap %d" \
        [expr {[dict get $rules dnl_sigma_lsb] * $td * 1e12}] [expr {[dict get $rules node_jitter_share] * 1e12}] $stages]
    set kit [::montage::kit::get [dict get $cell kit]]
    set gains {}
    dict for {corner figures} [dict get $cell predict] {
        set scale [dict get $kit mim_scale [dict get $kit corners $corner cap]]
        lappend gains [expr {[dict get $figures kdl] * [dict get $figures i_p] / $scale}]
    }
    lappend lines [format "loop-gain window: least over greatest K_DL I_rep / MIM over the corners %.3f, at least %.3f" \
        [gain_window $gains] [dict get $rules gain_window_min]]
    lappend lines [format "cell area %.2f um2, open-loop line area %.2f um2" [cell_area [dict get $cell sizes]] $area]
    return [join $lines \n]
}
