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
# EKV interpolation with mobility reduction and a drain term. The device is
# a dict {n beta vt theta lambda}, beta already scaled by W/L; voltages are
# magnitudes, so one function serves both types.
proc ::montage::model::current {device vgs vds temp_c} {
    set ut [thermal_voltage $temp_c]
    set n [dict get $device n]
    set x [expr {($vgs - [dict get $device vt]) / (2.0 * $n * $ut)}]
    set soft [softplus $x]
    set iekv [expr {2.0 * $n * [dict get $device beta] * $ut * $ut * $soft * $soft}]
    set mobility [expr {1.0 + [dict get $device theta] * 2.0 * $n * $ut * $soft}]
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

# Both edges of a cell pass one NMOS-starved and one PMOS-starved node, and
# the replica bias makes the PMOS current equal the NMOS one, so the sum of
# the two node capacitances serves either edge.
proc ::montage::model::cell_delay {csum vdd current t0} {
    return [expr {$csum * $vdd / (2.0 * $current) + 2.0 * $t0}]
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

# Spread of one cell delay: each edge passes one NMOS- and one PMOS-starved
# node, each holding half of the current-dependent delay.
proc ::montage::model::cell_delay_spread {t_current spread_n spread_p} {
    return [expr {hypot(0.5 * $t_current * $spread_n, 0.5 * $t_current * $spread_p)}]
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
