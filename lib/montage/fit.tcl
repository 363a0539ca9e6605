# ----------------------------------------------------------------------------
# fit.tcl  Least-squares fits of the sweep tables
# ----------------------------------------------------------------------------
namespace eval ::montage::fit {
    # Largest residual a fitted quantity may leave over the used range
    variable residual_limit 0.05

    # Drain voltages of the starving devices tried by the delay fit
    variable veff_choices {0.10 0.15 0.20 0.25 0.30 0.40 0.50 0.60}
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
# A table is a comment line, a header and rows; every row must have one
# number per column, so a short or garbled line stops the fit.
proc ::montage::fit::read_table {path} {
    if {![file readable $path]} {
        ::montage::fail characterise "sweep table '$path' is missing"
    }
    set header {}
    set rows {}
    set number 0
    foreach line [split [::montage::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set fields [split $line ,]
        if {$header eq ""} {
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            ::montage::fail characterise "$path line $number has [llength $fields] fields, header has [llength $header]"
        }
        set row {}
        foreach key $header value $fields {
            if {$key ni {corner type} && ![string is double -strict $value]} {
                ::montage::fail characterise "$path line $number: '$value' in column $key is not a number"
            }
            dict set row $key $value
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        ::montage::fail characterise "sweep table '$path' has no rows"
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Linear algebra
# ----------------------------------------------------------------------------
# Gaussian elimination with partial pivoting on a small dense system.
proc ::montage::fit::solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "singular system"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Weighted linear least squares: rows of basis values, targets, weights.
proc ::montage::fit::linear {basis targets weights} {
    set size [llength [lindex $basis 0]]
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    foreach row $basis target $targets weight $weights {
        set w2 [expr {$weight * $weight}]
        for {set i 0} {$i < $size} {incr i} {
            lset right $i [expr {[lindex $right $i] + $w2 * [lindex $row $i] * $target}]
            for {set j 0} {$j < $size} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $w2 * [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    return [solve $normal $right]
}

# ----------------------------------------------------------------------------
# Levenberg-Marquardt
# ----------------------------------------------------------------------------
# residuals is a command prefix taking the parameter list and returning the
# residual list. The iteration count is fixed, never a time.
proc ::montage::fit::levenberg {residuals start {iterations 200}} {
    set params $start
    set errors [{*}$residuals $params]
    set cost [sumsq $errors]
    set damping 1e-3
    set size [llength $params]
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set jacobian {}
        for {set k 0} {$k < $size} {incr k} {
            set step [expr {1e-6 * max(abs([lindex $params $k]), 1e-3)}]
            set moved $params
            lset moved $k [expr {[lindex $params $k] + $step}]
            set column {}
            foreach new [{*}$residuals $moved] old $errors {
                lappend column [expr {($new - $old) / $step}]
            }
            lappend jacobian $column
        }
        set normal {}
        set gradient {}
        for {set i 0} {$i < $size} {incr i} {
            set row {}
            for {set j 0} {$j < $size} {incr j} {
                set sum 0.0
                foreach a [lindex $jacobian $i] b [lindex $jacobian $j] { set sum [expr {$sum + $a * $b}] }
                lappend row $sum
            }
            lappend normal $row
            set sum 0.0
            foreach a [lindex $jacobian $i] e $errors { set sum [expr {$sum - $a * $e}] }
            lappend gradient $sum
        }
        set improved 0
        while {$damping < 1e12} {
            set damped $normal
            for {set i 0} {$i < $size} {incr i} {
                lset damped $i $i [expr {[lindex $normal $i $i] * (1.0 + $damping) + 1e-30}]
            }
            if {[catch {solve $damped $gradient} delta]} { set damping [expr {$damping * 10}]; continue }
            set trial {}
            foreach p $params d $delta { lappend trial [expr {$p + $d}] }
            if {[catch {{*}$residuals $trial} trial_errors]} { set damping [expr {$damping * 10}]; continue }
            set trial_cost [sumsq $trial_errors]
            if {$trial_cost < $cost} {
                set converged [expr {($cost - $trial_cost) < 1e-12 * $cost}]
                set params $trial
                set errors $trial_errors
                set cost $trial_cost
                set damping [expr {max($damping / 10.0, 1e-9)}]
                set improved 1
                break
            }
            set damping [expr {$damping * 10}]
        }
        if {!$improved || $converged} { break }
    }
    return $params
}

proc ::montage::fit::sumsq {values} {
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value * $value}] }
    return $sum
}

# ----------------------------------------------------------------------------
# Current model
# ----------------------------------------------------------------------------
# Parameters are vt, ln n, ln beta, theta, lambda, sigma; beta here is the
# device's own (already times W/L).
proc ::montage::fit::device_from {params} {
    lassign $params vt log_n log_beta theta lambda sigma
    return [dict create vt $vt n [expr {exp($log_n)}] beta [expr {exp($log_beta)}] \
        theta $theta lambda $lambda sigma $sigma]
}

proc ::montage::fit::current_residuals {points temp params} {
    set device [device_from $params]
    set errors {}
    foreach point $points {
        lassign $point vgs vds id
        set model [::montage::model::current $device $vgs $vds $temp]
        lappend errors [expr {log($model / $id)}]
    }
    return $errors
}

# Fit one device at one corner on its points with vds >= vds_low (the
# saturated ones, vdd/2 and up, for characterise) and vgs from vlow to vdd,
# the range the line uses.
proc ::montage::fit::fit_device {rows temp vdd vlow {vds_low 0.0}} {
    set points {}
    foreach row $rows {
        set vgs [dict get $row vgs]
        set vds [dict get $row vds]
        if {$vds < $vds_low - 1e-6 || $vgs < $vlow - 1e-6 || $vgs > $vdd + 1e-6} { continue }
        lappend points [list $vgs $vds [dict get $row id_a]]
    }
    if {[llength $points] < 8} {
        ::montage::fail characterise "only [llength $points] current points in the used range"
    }

    # Starting point from the top of the sweep
    set top [lindex [lsort -real -index 0 $points] end]
    lassign $top vgs_top vds_top id_top
    set start [list 0.35 [expr {log(1.3)}] [expr {log(2.0 * $id_top / pow($vgs_top - 0.35, 2))}] 0.3 0.05 0.02]
    set params [levenberg [list ::montage::fit::current_residuals $points $temp] $start]

    set worst 0.0
    foreach error [current_residuals $points $temp $params] {
        set worst [expr {max($worst, abs(exp($error) - 1.0))}]
    }
    return [list [device_from $params] $worst]
}

# ----------------------------------------------------------------------------
# Delay law
# ----------------------------------------------------------------------------
# t_cell = csum x + 2 t0 + slope x^2, x = vdd/4 (1/I_n + 1/I_p), with the
# edge currents from the fitted devices and the bias replica. csum, t0 and
# slope are linear; the drain voltage veff is taken from a fixed list.
proc ::montage::fit::fit_delay {rows nmos pmos temp vdd vlow} {
    variable veff_choices
    set used {}
    foreach row $rows {
        if {[dict get $row vctrl] < $vlow - 1e-6} { continue }
        lappend used $row
    }
    if {[llength $used] < 4} {
        ::montage::fail characterise "only [llength $used] delay points in the used range"
    }
    set best {}
    foreach veff $veff_choices {
        if {$veff > 0.5 * $vdd + 1e-9} { continue }
        set basis {}
        set targets {}
        set weights {}
        foreach row $used {
            lassign [::montage::model::edge_currents $nmos $pmos [dict get $row vctrl] $vdd $veff $temp] i_n i_p
            set x [::montage::model::current_term $vdd $i_n $i_p]
            # slope column scaled for conditioning
            lappend basis [list $x 2.0 [expr {$x * $x * 1e-10}]]
            lappend targets [dict get $row t_cell_s]
            lappend weights [expr {1.0 / [dict get $row t_cell_s]}]
        }
        lassign [linear $basis $targets $weights] csum t0 slope
        set law [dict create csum $csum t0 $t0 slope [expr {$slope * 1e-10}] veff $veff]
        set worst 0.0
        foreach row $used {
            lassign [::montage::model::edge_currents $nmos $pmos [dict get $row vctrl] $vdd $veff $temp] i_n i_p
            set model [::montage::model::cell_delay $law $vdd $i_n $i_p]
            set worst [expr {max($worst, abs($model / [dict get $row t_cell_s] - 1.0))}]
        }
        if {$best eq "" || $worst < [lindex $best 1]} {
            set best [list $law $worst]
        }
    }
    return $best
}

# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------
# Each sample's current shift at several gate voltages is split into a
# threshold shift and a beta shift: dI/I = -gm/I dVT + dbeta/beta.
proc ::montage::fit::fit_mismatch {rows devices temp} {
    set nominal {}
    set samples {}
    foreach row $rows {
        set key [list [dict get $row type] [dict get $row w_um] [dict get $row l_um]]
        set sample [expr {int([dict get $row sample])}]
        set vgs [dict get $row vgs]
        if {$sample == 0} {
            dict set nominal $key $vgs [dict get $row id_a]
        } else {
            dict lappend samples $key [list $sample $vgs [dict get $row id_a]]
        }
    }
    set result {}
    foreach type {nmos pmos} {
        set avt {}
        set abeta {}
        dict for {key points} $samples {
            lassign $key kind w l
            if {$kind ne $type} { continue }
            if {![dict exists $devices $type]} { continue }
            set by_sample {}
            foreach point $points {
                lassign $point sample vgs id
                dict lappend by_sample $sample [list $vgs $id]
            }
            set shifts {}
            set betas {}
            dict for {sample list} $by_sample {
                set basis {}
                set targets {}
                set weights {}
                foreach point $list {
                    lassign $point vgs id
                    set id0 [dict get $nominal $key $vgs]
                    set gm_id [::montage::model::gm_over_id [dict get $devices $type] $vgs 0.6 $temp]
                    lappend basis [list [expr {-$gm_id}] 1.0]
                    lappend targets [expr {$id / $id0 - 1.0}]
                    lappend weights 1.0
                }
                lassign [linear $basis $targets $weights] dvt dbeta
                lappend shifts $dvt
                lappend betas $dbeta
            }
            lappend avt [expr {[stdev $shifts] * sqrt($w * $l) * 1e3}]
            lappend abeta [expr {[stdev $betas] * sqrt($w * $l) * 1e2}]
        }
        if {![llength $avt]} {
            ::montage::fail characterise "no mismatch samples of $type"
        }
        dict set result $type [dict create avt_mv_um [mean $avt] abeta_pct_um [mean $abeta] \
            samples [dict size $by_sample] sizes [llength $avt]]
    }
    return $result
}

proc ::montage::fit::mean {values} {
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    return [expr {$sum / [llength $values]}]
}

proc ::montage::fit::stdev {values} {
    set average [mean $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $average) ** 2}] }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# 1 when any residual is past the limit
proc ::montage::fit::over_limit {residuals limit} {
    foreach residual $residuals {
        if {[catch {expr {$residual <= $limit}} inside] || !$inside} { return 1 }
    }
    return 0
}

# ----------------------------------------------------------------------------
# Whole kit
# ----------------------------------------------------------------------------
# Reads the sweep tables of one kit, fits every corner and size, and returns
# {fit report ok}; ok is 0 when any residual passes the limit.
proc ::montage::fit::fit_tables {kit folder} {
    variable residual_limit
    set vlow [dict get $kit vctrl_low]
    set iv      [read_table [file join $folder iv.csv]]
    set delay   [read_table [file join $folder delay.csv]]
    set spread  [read_table [file join $folder mismatch.csv]]
    set noise   [read_table [file join $folder noise.csv]]
    set logic   [read_table [file join $folder logic.csv]]
    set k_boltzmann $::montage::model::k_boltzmann

    set fit [dict create kit [dict get $kit name] vctrl_low $vlow residual_limit $residual_limit]
    set report {}
    set ok 1
    lappend report "largest residual over the used range, of each fitted quantity"
    lappend report [format "%-8s %14s %14s %14s" corner "NMOS current" "PMOS current" "cell delay"]

    dict for {corner info} [dict get $kit corners] {
        set temp [dict get $info temp]
        set vdd [dict get $info vdd]
        set groups {}
        foreach row $iv {
            if {[dict get $row corner] ne $corner} { continue }
            dict lappend groups [list [dict get $row type] [dict get $row w_um] [dict get $row l_um]] $row
        }
        if {![dict size $groups]} {
            ::montage::fail characterise "iv.csv has no rows for corner $corner"
        }
        set worst {nmos 0.0 pmos 0.0}
        dict for {key rows} $groups {
            lassign $key type w l
            lassign [fit_device $rows $temp $vdd $vlow [expr {0.5 * $vdd}]] device residual
            dict set device beta [expr {[dict get $device beta] * $l / $w}]
            dict set device residual [format %.4f $residual]
            dict set fit corners $corner $type [list $w $l] $device
            dict set worst $type [expr {max([dict get $worst $type], $residual)}]
        }

        set delay_worst 0.0
        set delay_groups {}
        foreach row $delay {
            if {[dict get $row corner] ne $corner} { continue }
            dict lappend delay_groups [list [dict get $row wsn_um] [dict get $row ls_um]] $row
        }
        if {![dict size $delay_groups]} {
            ::montage::fail characterise "delay.csv has no rows for corner $corner"
        }
        dict for {key rows} $delay_groups {
            lassign $key wsn ls
            set nmos [device_at $fit $corner nmos $wsn $ls]
            set pmos [device_at $fit $corner pmos [format %.3f [expr {[dict get $::montage::cellfile::fixed wsp_ratio] * $wsn}]] $ls]
            lassign [fit_delay $rows $nmos $pmos $temp $vdd $vlow] law residual
            dict set law residual [format %.4f $residual]
            dict set fit corners $corner delay $key $law
            set delay_worst [expr {max($delay_worst, $residual)}]
        }

        foreach type {nmos pmos} {
            set gammas {}
            foreach row $noise {
                if {[dict get $row corner] ne $corner || [dict get $row type] ne $type} { continue }
                set kt [expr {$k_boltzmann * ($temp + 273.15)}]
                lappend gammas [expr {[dict get $row sid_a2hz] / (4.0 * $kt * [dict get $row gm_s])}]
            }
            if {![llength $gammas]} {
                ::montage::fail characterise "noise.csv has no $type rows for corner $corner"
            }
            dict set fit corners $corner gamma $type [format %.4f [mean $gammas]]
        }

        dict set fit corners $corner logic [logic_stage $logic $corner]

        set flag [over_limit [list [dict get $worst nmos] [dict get $worst pmos] $delay_worst] $residual_limit]
        if {$flag} { set ok 0 }
        lappend report [format "%-8s %13.2f%% %13.2f%% %13.2f%%%s" $corner \
            [expr {100 * [dict get $worst nmos]}] [expr {100 * [dict get $worst pmos]}] \
            [expr {100 * $delay_worst}] [expr {$flag ? "  over the limit" : ""}]]
    }

    set tt_devices [dict create \
        nmos [device_at $fit tt nmos 0.6 0.5] pmos [device_at $fit tt pmos 1.2 0.5]]
    set mismatch [fit_mismatch $spread $tt_devices [dict get $kit corners tt temp]]
    dict set fit mismatch $mismatch
    dict for {type info} $mismatch {
        lappend report [format "mismatch %-6s A_VT %.2f mV um  A_beta %.2f %% um  (%d samples, %d sizes)" \
            $type [dict get $info avt_mv_um] [dict get $info abeta_pct_um] \
            [dict get $info samples] [dict get $info sizes]]
    }
    dict for {corner info} [dict get $fit corners] {
        set logic [dict get $info logic]
        lappend report [format "logic    %-8s stage %.1f ps  charge %.2f fC a stage  %.2f fC a tap buffer" $corner \
            [expr {[dict get $logic t_stage] * 1e12}] [expr {[dict get $logic q_stage] * 1e15}] \
            [expr {[dict get $logic q_tap] * 1e15}]]
    }
    lappend report [format "used range: VCTRL %.2f V to VDD, saturated points, residual limit %.0f%%" \
        $vlow [expr {100 * $residual_limit}]]
    return [list $fit [join $report \n] $ok]
}

# Stage delay and charges of the logic chain, one row per corner
proc ::montage::fit::logic_stage {rows corner} {
    set found {}
    foreach row $rows {
        if {[dict get $row corner] eq $corner} { lappend found $row }
    }
    if {[llength $found] != 1} {
        ::montage::fail characterise "logic.csv has [llength $found] rows for corner $corner, not one"
    }
    set row [lindex $found 0]
    foreach key {t_stage_s q_stage_c q_tap_c} {
        if {![dict exists $row $key] || !([dict get $row $key] > 0)} {
            ::montage::fail characterise "logic.csv has no positive $key at $corner"
        }
    }
    return [dict create t_stage [format %.5g [dict get $row t_stage_s]] \
        q_stage [format %.5g [dict get $row q_stage_c]] q_tap [format %.5g [dict get $row q_tap_c]]]
}

# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------
# The fitted coefficients trade against each other (n, theta and beta most),
# so they are never interpolated themselves. Between characterised sizes the
# model is evaluated at the surrounding sizes and the results are blended,
# bilinearly in log W and log L. Outside the characterised box the fit
# refuses.
proc ::montage::fit::grid_axes {table} {
    set widths {}
    set lengths {}
    foreach key [dict keys $table] {
        lassign $key w l
        if {$w ni $widths} { lappend widths $w }
        if {$l ni $lengths} { lappend lengths $l }
    }
    return [list [lsort -real $widths] [lsort -real $lengths]]
}

proc ::montage::fit::bracket {axis value name} {
    set low [lindex $axis 0]
    set high [lindex $axis end]
    if {$value < $low - 1e-9 || $value > $high + 1e-9} {
        ::montage::fail $name "$value um is outside the characterised range $low to $high um"
    }
    for {set i 0} {$i < [llength $axis] - 1} {incr i} {
        if {$value <= [lindex $axis $i+1] + 1e-9} { break }
    }
    set a [lindex $axis $i]
    set b [lindex $axis [expr {min($i + 1, [llength $axis] - 1)}]]
    set fraction [expr {$a == $b ? 0.0 : (log($value) - log($a)) / (log($b) - log($a))}]
    return [list $a $b [expr {min(max($fraction, 0.0), 1.0)}]]
}

# Grid keys around a size with their weights; weights of zero are left out.
proc ::montage::fit::neighbours {table w l} {
    lassign [grid_axes $table] widths lengths
    lassign [bracket $widths $w width] w0 w1 fw
    lassign [bracket $lengths $l length] l0 l1 fl
    set result {}
    foreach wk [list $w0 $w1] wf [list [expr {1 - $fw}] $fw] {
        foreach lk [list $l0 $l1] lf [list [expr {1 - $fl}] $fl] {
            set weight [expr {$wf * $lf}]
            if {$weight <= 1e-12} { continue }
            set key [list $wk $lk]
            if {[dict exists $result $key]} {
                dict set result $key [expr {[dict get $result $key] + $weight}]
            } else {
                dict set result $key $weight
            }
        }
    }
    return $result
}

# Plain bilinear blend of named values (tables of numbers that are safe to mix)
proc ::montage::fit::interpolate {table w l keys} {
    set result {}
    foreach key $keys { dict set result $key 0.0 }
    dict for {size weight} [neighbours $table $w $l] {
        foreach key $keys {
            dict set result $key [expr {[dict get $result $key] + $weight * [dict get $table $size $key]}]
        }
    }
    return $result
}

# Device of the given size at a corner: each neighbouring fit with beta
# scaled to this W/L, blended in log current by the model.
proc ::montage::fit::device_at {fit corner type w l} {
    set table [dict get $fit corners $corner $type]
    set blend {}
    dict for {size weight} [neighbours $table $w $l] {
        set device [dict get $table $size]
        dict set device beta [expr {[dict get $device beta] * $w / $l}]
        lappend blend [list $device $weight]
    }
    if {[llength $blend] == 1} { return [lindex $blend 0 0] }
    return [dict create blend $blend]
}

# Delay laws around a size with their weights
proc ::montage::fit::delay_at {fit corner wsn ls} {
    set table [dict get $fit corners $corner delay]
    set laws {}
    dict for {size weight} [neighbours $table $wsn $ls] {
        lappend laws [list [dict get $table $size] $weight]
    }
    return $laws
}

# ----------------------------------------------------------------------------
# Fit file
# ----------------------------------------------------------------------------
proc ::montage::fit::format_fit {fit header} {
    set lines [list "# $header"]
    foreach key {kit vctrl_low residual_limit} {
        lappend lines [format "%-15s %s" $key [list [dict get $fit $key]]]
    }
    lappend lines "mismatch {"
    dict for {type info} [dict get $fit mismatch] {
        lappend lines "    $type {$info}"
    }
    lappend lines "}" "corners {"
    dict for {corner info} [dict get $fit corners] {
        lappend lines "    $corner {"
        dict for {part table} $info {
            if {$part in {gamma logic}} {
                lappend lines "        $part {$table}"
                continue
            }
            lappend lines "        $part {"
            dict for {size values} $table {
                set formatted {}
                dict for {key value} $values {
                    lappend formatted $key [expr {[string is double -strict $value] ? [format %.6g $value] : $value}]
                }
                lappend lines "            {$size} {$formatted}"
            }
            lappend lines "        }"
        }
        lappend lines "    }"
    }
    lappend lines "}"
    return [join $lines \n]\n
}

proc ::montage::fit::read_fit {path} {
    if {![file readable $path]} {
        ::montage::fail -kit "no fit at '$path'; run montage characterise first"
    }
    set body [::montage::uncommented [::montage::read_text $path]]
    if {[catch {dict size $body}] || ![dict exists $body corners] || ![dict exists $body mismatch]} {
        ::montage::fail -kit "fit file '$path' does not parse"
    }
    return $body
}

# Entry point for characterise: fit, write fit.tcl and the report.
proc ::montage::fit::fit_kit {kit folder} {
    lassign [fit_tables $kit $folder] fit report ok
    set command "montage characterise -kit [dict get $kit name]"
    set text [format_fit $fit "Generated by $command; do not edit"]
    set report_text "# Generated by $command; do not edit\n$report\n"
    if {!$ok} {
        ::montage::fail characterise "a fitted residual is over [expr {100 * $::montage::fit::residual_limit}]% over the used range:\n$report"
    }
    return [list [file join $folder fit.tcl] $text [file join $folder fit_report.txt] $report_text]
}
