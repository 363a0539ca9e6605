# cells/gdc.tcl  provisional sizes for layout bring-up
# Regenerate with the command above; never edit.
cell     gdc
kit      ihp-sg13g2
command  provisional
sizes {
    wsn  0.500
    ls   0.500
    wsp  1.000
    wn   0.30
    wp   0.60
    lsw  0.13
}
devices {
    MP1S  {model pmos d p1 g VCP s VDD b VDD w 1.000 l 0.500}
    MP1   {model pmos d X g IN s p1 b VDD w 0.60 l 0.13}
    MN1   {model nmos d X g IN s n1e b VSS w 0.30 l 0.13}
    MN1E  {model nmos d n1e g EN s n1 b VSS w 0.30 l 0.13}
    MN1S  {model nmos d n1 g VCN s VSS b VSS w 0.500 l 0.500}
    MP2S  {model pmos d p2 g VCP s VDD b VDD w 1.000 l 0.500}
    MP2   {model pmos d OUT g X s p2 b VDD w 0.60 l 0.13}
    MN2   {model nmos d OUT g X s n2 b VSS w 0.30 l 0.13}
    MN2S  {model nmos d n2 g VCN s VSS b VSS w 0.500 l 0.500}
}
predict {
}
