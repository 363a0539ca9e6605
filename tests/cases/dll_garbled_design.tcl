# dll_garbled_design.tcl  Loop design file with an unbalanced brace
command      {montage size dll}
stages       16
fref         2e+08
pump_ratio   0.265004
corners {
    tt {vlock 0.58579 capacitance 7.6782e-13 early 1.1e-10 late 2.0e-10
}
