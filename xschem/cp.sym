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
L 4 -60 200 60 200 {}
L 4 -60 -20 -60 200 {}
L 4 60 -20 60 200 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=UP dir=in}
L 4 -80 0 -60 0 {}
T {UP} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=UPB dir=in}
L 4 -80 20 -60 20 {}
T {UPB} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=DN dir=in}
L 4 -80 40 -60 40 {}
T {DN} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=DNB dir=in}
L 4 -80 60 -60 60 {}
T {DNB} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=RESETB dir=in}
L 4 -80 80 -60 80 {}
T {RESETB} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VCP dir=in}
L 4 -80 100 -60 100 {}
T {VCP} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VCTRL dir=inout}
L 4 -80 120 -60 120 {}
T {VCTRL} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=VDD dir=inout}
L 4 -80 140 -60 140 {}
T {VDD} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=VSS dir=inout}
L 4 -80 160 -60 160 {}
T {VSS} -55 154 0 0 0.2 0.2 {}
T {@symname} 0 185 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
