# ----------------------------------------------------------------------------
# model.test  Design equations against hand calculations
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

# At VGS = VT, x = 0 and ln(1 + e^0) = ln 2:
# I = 2 n beta UT^2 ln^2 2 = 2 * 1.5 * 1e-4 * 0.025852^2 * 0.480453 = 9.633e-8 A
test model-1.1 {EKV current at threshold} -body {
    set device {n 1.5 beta 1e-4 vt 0.4 theta 0 lambda 0}
    near [montage::model::current $device 0.4 0.6 27] 9.633e-8 2e-3
} -result 1

# Saturation: x large, I -> beta (VGS - VT)^2 / (2 n); theta and lambda
# scale it by (1 + lambda VDS) / (1 + theta (VGS - VT))
test model-1.2 {EKV current in saturation with mobility and drain terms} -body {
    set device {n 1.2 beta 2e-4 vt 0.3 theta 0.5 lambda 0.1 sigma 0}
    set expected [expr {2e-4 * 0.9 * 0.9 / 2.4 * 1.12 / 1.45}]
    near [montage::model::current $device 1.2 1.2 27] $expected 1e-2
} -result 1

# Triode: I = beta VDS (VGS - VT - n VDS / 2) = 2e-4 * 0.1 * 0.84 = 16.8 uA
test model-1.2b {EKV current in triode keeps the reverse term} -body {
    set device {n 1.2 beta 2e-4 vt 0.3 theta 0 lambda 0 sigma 0}
    near [montage::model::current $device 1.2 0.1 27] 16.8e-6 1e-2
} -result 1

test model-1.3 {current rises with VGS and with VDS} -body {
    set device {n 1.3 beta 2e-4 vt 0.35 theta 0.3 lambda 0.05}
    list [expr {[montage::model::current $device 0.7 0.6 27] > [montage::model::current $device 0.6 0.6 27]}] \
        [expr {[montage::model::current $device 0.7 1.2 27] > [montage::model::current $device 0.7 0.6 27]}]
} -result {1 1}

# DIBL: at VDS = 0.5 V and sigma = 0.04 the threshold sits 20 mV lower, so
# VGS = 0.38 V gives the threshold current of model-1.1
test model-1.4 {drain lowers the threshold by sigma VDS} -body {
    set device {n 1.5 beta 1e-4 vt 0.4 theta 0 lambda 0 sigma 0.04}
    near [montage::model::current $device 0.38 0.5 27] 9.633e-8 2e-3
} -result 1

# Equal edge currents: x = 1.2 / 4 * 2 / 10 uA = 60 kV/A,
# 5 fF * 60 kV/A + 2 * 10 ps = 300 ps + 20 ps
test model-2.1 {cell delay with equal edge currents} -body {
    near [montage::model::cell_delay {csum 5e-15 t0 10e-12 slope 0} 1.2 10e-6 10e-6] 320e-12 1e-9
} -result 1

# x = 0.3 * (1/10 uA + 1/20 uA) = 45 kV/A: 4 fF * x = 180 ps, 2 t0 = 10 ps,
# 1e-20 * x^2 = 20.25 ps
test model-2.2 {cell delay with unequal edge currents and the slope term} -body {
    near [montage::model::cell_delay {csum 4e-15 t0 5e-12 slope 1e-20} 1.2 10e-6 20e-6] 210.25e-12 1e-9
} -result 1

test model-2.3 {the two edge currents enter alike, either order} -body {
    expr {[montage::model::cell_delay {csum 4e-15 t0 5e-12 slope 1e-20} 1.2 10e-6 20e-6] ==
          [montage::model::cell_delay {csum 4e-15 t0 5e-12 slope 1e-20} 1.2 20e-6 10e-6]}
} -result 1

test model-2.4 {inverter delay is half the current part plus one t0} -body {
    near [montage::model::inverter_delay 2.5e-15 1.2 10e-6 10e-12] 160e-12 1e-9
} -result 1

# One device for both types, no drain terms: the replica balances at
# VCP = VDD - VCTRL, here 0.6 V
test model-2.5 {bias replica of matched devices} -body {
    set device {n 1.3 beta 2e-4 vt 0.35 theta 0.3 lambda 0 sigma 0}
    near [montage::model::bias_vcp $device $device 0.6 1.2 27] 0.6 2e-3
} -result 1

# Matched devices: both edges carry the same current at VCP = VDD - VCTRL
test model-2.7 {edge currents of a matched replica} -body {
    set device {n 1.3 beta 2e-4 vt 0.35 theta 0.3 lambda 0 sigma 0}
    lassign [montage::model::edge_currents $device $device 0.6 1.2 0.3 27] i_n i_p vcp
    list [near $i_n $i_p 2e-3] [near $vcp 0.6 2e-3] [near $i_n [montage::model::current $device 0.6 0.3 27] 1e-9]
} -result {1 1 1}

test model-2.6 {a stronger bias NMOS pulls VCP lower} -body {
    set weak {n 1.3 beta 2e-4 vt 0.35 theta 0.3 lambda 0 sigma 0}
    set strong {n 1.3 beta 4e-4 vt 0.35 theta 0.3 lambda 0 sigma 0}
    expr {[montage::model::bias_vcp $strong $weak 0.6 1.2 27] < [montage::model::bias_vcp $weak $weak 0.6 1.2 27]}
} -result 1

# sigma_VT = 3.9 mV um / sqrt(0.25 um2) = 7.8 mV
test model-3.1 {Pelgrom threshold spread} -body {
    near [montage::model::sigma_vt 3.9 0.5 0.5] 7.8e-3 1e-9
} -result 1

# sigma_beta = 0.5 % um / sqrt(0.5 * 0.5) = 1 %
test model-3.1b {Pelgrom beta spread} -body {
    near [montage::model::sigma_beta 0.5 0.5 0.5] 0.01 1e-9
} -result 1

# gm/I = 20 /V: 20 * 7.8 mV = 15.6 %, with 1 % beta: hypot = 15.632 %
test model-3.2 {current spread combines VT and beta terms} -body {
    near [montage::model::current_spread 20 7.8e-3 0.01] 0.156320 1e-4
} -result 1

# x_n = x_p = 0.3 / 10 uA = 30 kV/A, 5 fF * hypot(3000, 6000) V/A = 33.54 ps
test model-3.3 {cell delay spread} -body {
    near [montage::model::cell_delay_spread {csum 5e-15 t0 0 slope 0} 1.2 10e-6 10e-6 0.1 0.2] 33.541e-12 1e-4
} -result 1

test model-3.4 {cell delay spread, spreads in both orders} -body {
    expr {[montage::model::cell_delay_spread {csum 5e-15 t0 0 slope 0} 1.2 10e-6 10e-6 0.1 0.2] ==
          [montage::model::cell_delay_spread {csum 5e-15 t0 0 slope 0} 1.2 10e-6 10e-6 0.2 0.1]}
} -result 1

# gamma kT C / I^2 (1 + 1) = 1 * 4.1419e-21 * 2.5e-15 / 1e-10 * 2 = 2.0710e-25 s^2
test model-4.1 {switching-node jitter} -body {
    near [montage::model::node_jitter 1.0 2.5e-15 10e-6 27] 4.5508e-13 1e-3
} -result 1

test model-4.2 {line jitter adds nodes in quadrature} -body {
    near [montage::model::line_jitter 0.5e-12 32] 2.8284e-12 1e-4
} -result 1

# For a pure exponential in weak inversion gm/I = 1/(n UT)
test model-5.1 {gm/I in weak inversion} -body {
    set device {n 1.4 beta 1e-4 vt 0.5 theta 0 lambda 0}
    near [montage::model::gm_over_id $device 0.2 0.6 27] [expr {1.0 / (1.4 * 0.025852)}] 2e-2
} -result 1

cleanupTests
