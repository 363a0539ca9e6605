# cell_no_width.tcl  Cell file whose MN1 lacks a width
cell    gdc
kit     ihp-sg13g2
command test
sizes   {wsn 0.5 ls 0.5 wsp 1.0 wn 0.3 wp 0.6 lsw 0.13 wen 0.6}
devices {
    MN1 {model nmos d X g IN s n1e b VSS l 0.13}
}
predict {}
