# cell_nokit.tcl  Cell file naming a kit that is not on the machine
cell      gdc
kit       nokit
command   test
td        3.125e-10
vctrl_low 0.40
sizes     {wsn 0.63 ls 0.30 wsp 1.26 wn 0.30 wp 0.60 lsw 0.13 wen 0.60}
devices {
    MN1S {model nmos d n1 g VCN s VSS b VSS w 0.63 l 0.30}
}
predict {}
