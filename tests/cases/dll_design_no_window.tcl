# dll_design_no_window.tcl  Loop design file written before the lock window was sized
command      {montage size dll}
stages       16
fref         2e+08
pump_ratio   0.265004
capacitance  7.67825e-13
corners {
    tt {vlock 0.58579 kdl 2.2878e-08 pump 5e-06 gain 0.14898 lock 1.7e-07 capacitance 7.6782e-13}
}
