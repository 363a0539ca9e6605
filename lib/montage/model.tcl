# ----------------------------------------------------------------------------
# model.tcl  Design equations of the starved delay cell
# ----------------------------------------------------------------------------
namespace eval ::montage::model {
    variable k_boltzmann 1.380649e-23
    variable q_electron  1.602176634e-19
}

proc ::montage::model::thermal_voltage {temp_c} {
    variable k_boltzmann
    variable q_electron
    return [expr {$k_boltzmann * ($temp_c + 273.15) / $q_electron}]
}

# ln(1 + e^x) without overflow
proc ::montage::model::softplus {x} {
    if {$x > 40} { return $x }
    if {$x < -40} { return [expr {exp($x)}] }
    return [expr {log(1.0 + exp($x))}]
}

# ----------------------------------------------------------------------------
# Starving current
# ----------------------------------------------------------------------------
# EKV interpolation with mobility reduction and two drain terms: the
# threshold falls by sigma VDS (DIBL, which dominates near threshold on the
# short starving devices) and the current grows by 1 + lambda VDS. The
# reverse term of the EKV charge keeps the triode region, where the bias
# NMOS sits at high VCTRL. The device is a dict {n beta vt theta lambda
# sigma}, beta already scaled by W/L, or {blend {{device weight} ...}},
# whose current is the weighted blend in log current of its parts. Voltages
# are magnitudes, so one function serves both types.
proc ::montage::model::current {device vgs vds temp_c} {
    if {[dict exists $device blend]} {
        set log_sum 0.0
        foreach entry [dict get $device blend] {
            lassign $entry part weight
            set log_sum [expr {$log_sum + $weight * log([current $part $vgs $vds $temp_c])}]
        }
        return [expr {exp($log_sum)}]
    }
    set ut [thermal_voltage $temp_c]
    set n [dict get $device n]
    set sigma [expr {[dict exists $device sigma] ? [dict get $device sigma] : 0.0}]
    set forward [expr {($vgs - [dict get $device vt] + $sigma * $vds) / (2.0 * $n * $ut)}]
    set reverse [expr {$forward - $vds / (2.0 * $ut)}]
    set soft [softplus $forward]
    set soft_reverse [softplus $reverse]
    set iekv [expr {2.0 * $n * [dict get $device beta] * $ut * $ut * ($soft * $soft - $soft_reverse * $soft_reverse)}]
    set mobility [expr {1.0 + [dict get $device theta] * 2.0 * $n * $ut * $soft}]
    if {$mobility <= 0.05} { error "mobility term out of range" }
    return [expr {$iekv * (1.0 + [dict get $device lambda] * $vds) / $mobility}]
}

# gm / I from a central difference
proc ::montage::model::gm_over_id {device vgs vds temp_c} {
    set step 1e-3
    set high [current $device [expr {$vgs + $step}] $vds $temp_c]
    set low  [current $device [expr {$vgs - $step}] $vds $temp_c]
    set mid  [current $device $vgs $vds $temp_c]
    return [expr {($high - $low) / (2.0 * $step * $mid)}]
}

# ----------------------------------------------------------------------------
# Delay
# ----------------------------------------------------------------------------
proc ::montage::model::inverter_delay {cnode vdd current t0} {
    return [expr {$cnode * $vdd / (2.0 * $current) + $t0}]
}

# Both edges of a cell pass one NMOS-starved and one PMOS-starved node, so
# the mean of the two edges carries the sum of the node capacitances over
# both currents. The law is a dict {csum t0 slope}; slope is a second-order
# term that grows with the slower input edges of a slow line.
proc ::montage::model::current_term {vdd i_n i_p} {
    return [expr {0.25 * $vdd * (1.0 / $i_n + 1.0 / $i_p)}]
}

proc ::montage::model::cell_delay {law vdd i_n i_p} {
    set x [current_term $vdd $i_n $i_p]
    return [expr {[dict get $law csum] * $x + 2.0 * [dict get $law t0] + [dict get $law slope] * $x * $x}]
}

# VCP of the bias replica: the starving NMOS at VCTRL feeds a diode-connected
# starving PMOS, so both carry one current.
proc ::montage::model::bias_vcp {nmos pmos vctrl vdd temp_c} {
    set low 0.0
    set high $vdd
    for {set i 0} {$i < 32} {incr i} {
        set vcp [expr {0.5 * ($low + $high)}]
        set i_n [current $nmos $vctrl $vcp $temp_c]
        set i_p [current $pmos [expr {$vdd - $vcp}] [expr {$vdd - $vcp}] $temp_c]
        if {$i_n > $i_p} { set high $vcp } else { set low $vcp }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Currents of the NMOS- and PMOS-starved edges at one VCTRL; veff is the
# starving devices' mean drain voltage during an edge, a fitted value.
proc ::montage::model::edge_currents {nmos pmos vctrl vdd veff temp_c} {
    set vcp [bias_vcp $nmos $pmos $vctrl $vdd $temp_c]
    return [list [current $nmos $vctrl $veff $temp_c] \
        [current $pmos [expr {$vdd - $vcp}] $veff $temp_c] $vcp]
}

# ----------------------------------------------------------------------------
# Matching
# ----------------------------------------------------------------------------
proc ::montage::model::sigma_vt {avt_mv_um w l} {
    return [expr {$avt_mv_um * 1e-3 / sqrt($w * $l)}]
}

proc ::montage::model::sigma_beta {abeta_pct_um w l} {
    return [expr {$abeta_pct_um * 1e-2 / sqrt($w * $l)}]
}

# Relative current spread of one starving device
proc ::montage::model::current_spread {gm_id sigma_vt sigma_beta} {
    return [expr {hypot($gm_id * $sigma_vt, $sigma_beta)}]
}

# Spread of one cell delay from the relative current spreads of its NMOS-
# and PMOS-starved nodes, through the slope of the delay law.
proc ::montage::model::cell_delay_spread {law vdd i_n i_p spread_n spread_p} {
    set x [current_term $vdd $i_n $i_p]
    set gain [expr {[dict get $law csum] + 2.0 * [dict get $law slope] * $x}]
    set x_n [expr {0.25 * $vdd / $i_n}]
    set x_p [expr {0.25 * $vdd / $i_p}]
    return [expr {$gain * hypot($x_n * $spread_n, $x_p * $spread_p)}]
}

# ----------------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------------
# One switching node, with the switch device's noise taken equal to the
# starving device's (gm ratio 1), which overestimates near threshold.
proc ::montage::model::node_jitter {gamma cnode current temp_c {gm_ratio 1.0}} {
    variable k_boltzmann
    set kt [expr {$k_boltzmann * ($temp_c + 273.15)}]
    return [expr {sqrt($gamma * $kt * $cnode / ($current * $current) * (1.0 + $gm_ratio))}]
}

proc ::montage::model::line_jitter {node_sigma nodes} {
    return [expr {$node_sigma * sqrt($nodes)}]
}
