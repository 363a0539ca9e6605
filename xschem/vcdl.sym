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
L 4 -60 380 60 380 {}
L 4 -60 -20 -60 380 {}
L 4 60 -20 60 380 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK_REF dir=in}
L 4 -80 0 -60 0 {}
T {CLK_REF} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VCTRL dir=inout}
L 4 -80 20 -60 20 {}
T {VCTRL} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VDD dir=inout}
L 4 -80 40 -60 40 {}
T {VDD} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
L 4 -80 60 -60 60 {}
T {VSS} -55 54 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=VCP dir=out}
L 4 60 0 80 0 {}
T {VCP} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=TAP0 dir=out}
L 4 60 20 80 20 {}
T {TAP0} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=TAP1 dir=out}
L 4 60 40 80 40 {}
T {TAP1} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=TAP2 dir=out}
L 4 60 60 80 60 {}
T {TAP2} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=TAP3 dir=out}
L 4 60 80 80 80 {}
T {TAP3} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=TAP4 dir=out}
L 4 60 100 80 100 {}
T {TAP4} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=TAP5 dir=out}
L 4 60 120 80 120 {}
T {TAP5} 55 114 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=TAP6 dir=out}
L 4 60 140 80 140 {}
T {TAP6} 55 134 0 1 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=TAP7 dir=out}
L 4 60 160 80 160 {}
T {TAP7} 55 154 0 1 0.2 0.2 {}
B 5 77.5 177.5 82.5 182.5 {name=TAP8 dir=out}
L 4 60 180 80 180 {}
T {TAP8} 55 174 0 1 0.2 0.2 {}
B 5 77.5 197.5 82.5 202.5 {name=TAP9 dir=out}
L 4 60 200 80 200 {}
T {TAP9} 55 194 0 1 0.2 0.2 {}
B 5 77.5 217.5 82.5 222.5 {name=TAP10 dir=out}
L 4 60 220 80 220 {}
T {TAP10} 55 214 0 1 0.2 0.2 {}
B 5 77.5 237.5 82.5 242.5 {name=TAP11 dir=out}
L 4 60 240 80 240 {}
T {TAP11} 55 234 0 1 0.2 0.2 {}
B 5 77.5 257.5 82.5 262.5 {name=TAP12 dir=out}
L 4 60 260 80 260 {}
T {TAP12} 55 254 0 1 0.2 0.2 {}
B 5 77.5 277.5 82.5 282.5 {name=TAP13 dir=out}
L 4 60 280 80 280 {}
T {TAP13} 55 274 0 1 0.2 0.2 {}
B 5 77.5 297.5 82.5 302.5 {name=TAP14 dir=out}
L 4 60 300 80 300 {}
T {TAP14} 55 294 0 1 0.2 0.2 {}
B 5 77.5 317.5 82.5 322.5 {name=TAP15 dir=out}
L 4 60 320 80 320 {}
T {TAP15} 55 314 0 1 0.2 0.2 {}
B 5 77.5 337.5 82.5 342.5 {name=TAP16 dir=out}
L 4 60 340 80 340 {}
T {TAP16} 55 334 0 1 0.2 0.2 {}
T {@symname} 0 365 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
