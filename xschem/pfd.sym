v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 480 60 480 {}
L 4 -60 -20 -60 480 {}
L 4 60 -20 60 480 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=TAP0 dir=in}
L 4 -80 0 -60 0 {}
T {TAP0} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=TAP1 dir=in}
L 4 -80 20 -60 20 {}
T {TAP1} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=TAP2 dir=in}
L 4 -80 40 -60 40 {}
T {TAP2} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=TAP3 dir=in}
L 4 -80 60 -60 60 {}
T {TAP3} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=TAP4 dir=in}
L 4 -80 80 -60 80 {}
T {TAP4} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=TAP5 dir=in}
L 4 -80 100 -60 100 {}
T {TAP5} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=TAP6 dir=in}
L 4 -80 120 -60 120 {}
T {TAP6} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=TAP7 dir=in}
L 4 -80 140 -60 140 {}
T {TAP7} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=TAP8 dir=in}
L 4 -80 160 -60 160 {}
T {TAP8} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=TAP9 dir=in}
L 4 -80 180 -60 180 {}
T {TAP9} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=TAP10 dir=in}
L 4 -80 200 -60 200 {}
T {TAP10} -55 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=TAP11 dir=in}
L 4 -80 220 -60 220 {}
T {TAP11} -55 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=TAP12 dir=in}
L 4 -80 240 -60 240 {}
T {TAP12} -55 234 0 0 0.2 0.2 {}
B 5 -82.5 257.5 -77.5 262.5 {name=TAP13 dir=in}
L 4 -80 260 -60 260 {}
T {TAP13} -55 254 0 0 0.2 0.2 {}
B 5 -82.5 277.5 -77.5 282.5 {name=TAP14 dir=in}
L 4 -80 280 -60 280 {}
T {TAP14} -55 274 0 0 0.2 0.2 {}
B 5 -82.5 297.5 -77.5 302.5 {name=TAP15 dir=in}
L 4 -80 300 -60 300 {}
T {TAP15} -55 294 0 0 0.2 0.2 {}
B 5 -82.5 317.5 -77.5 322.5 {name=TAP16 dir=in}
L 4 -80 320 -60 320 {}
T {TAP16} -55 314 0 0 0.2 0.2 {}
B 5 -82.5 337.5 -77.5 342.5 {name=CLK_REF dir=in}
L 4 -80 340 -60 340 {}
T {CLK_REF} -55 334 0 0 0.2 0.2 {}
B 5 -82.5 357.5 -77.5 362.5 {name=RESET dir=in}
L 4 -80 360 -60 360 {}
T {RESET} -55 354 0 0 0.2 0.2 {}
B 5 -82.5 377.5 -77.5 382.5 {name=VCTRL dir=in}
L 4 -80 380 -60 380 {}
T {VCTRL} -55 374 0 0 0.2 0.2 {}
B 5 -82.5 397.5 -77.5 402.5 {name=VCP dir=in}
L 4 -80 400 -60 400 {}
T {VCP} -55 394 0 0 0.2 0.2 {}
B 5 -82.5 417.5 -77.5 422.5 {name=VDD dir=inout}
L 4 -80 420 -60 420 {}
T {VDD} -55 414 0 0 0.2 0.2 {}
B 5 -82.5 437.5 -77.5 442.5 {name=VSS dir=inout}
L 4 -80 440 -60 440 {}
T {VSS} -55 434 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=UP dir=out}
L 4 60 0 80 0 {}
T {UP} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=UPB dir=out}
L 4 60 20 80 20 {}
T {UPB} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=DN dir=out}
L 4 60 40 80 40 {}
T {DN} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=DNB dir=out}
L 4 60 60 80 60 {}
T {DNB} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=RESETB dir=out}
L 4 60 80 80 80 {}
T {RESETB} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=LOCKED dir=out}
L 4 60 100 80 100 {}
T {LOCKED} 55 94 0 1 0.2 0.2 {}
T {@symname} 0 465 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
