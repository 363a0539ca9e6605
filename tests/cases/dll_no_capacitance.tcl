# dll_no_capacitance.tcl  Loop design file whose capacitance line is garbled
command      {montage size dll}
capacitance  0.77pF
