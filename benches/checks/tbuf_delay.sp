* tbuf_delay.sp  Tap buffer alone, tt, for the hand check of its delay
.lib cornerMOSlv.lib mos_tt
.temp 27
.subckt tbuf A Y VDD VSS
XMP1 M A VDD VDD sg13_lv_pmos w=0.400u l=0.130u ng=1 m=1
XMN1 M A VSS VSS sg13_lv_nmos w=0.200u l=0.130u ng=1 m=1
XMP2 Y M VDD VDD sg13_lv_pmos w=1.000u l=0.130u ng=1 m=1
XMN2 Y M VSS VSS sg13_lv_nmos w=0.500u l=0.130u ng=1 m=1
.ends tbuf

* saturation currents for the hand calculation
XN1 dn1 gn1 0 0 sg13_lv_nmos w=0.200u l=0.130u ng=1 m=1
XP2 dp2 gp2 0 0 sg13_lv_pmos w=1.000u l=0.130u ng=1 m=1
vdn1 dn1 0 1.2
vgn1 gn1 0 1.2
vdp2 dp2 0 -1.2
vgp2 gp2 0 -1.2

vdd vdd 0 1.2
vin a 0 pulse(0 1.2 1n 50p 50p 2.45n 5n)
xbuf a y vdd 0 tbuf
cload y 0 2f

.control
op
print -i(vdn1) i(vdp2)
tran 1p 6n
meas tran tplh_a_m trig v(a) val=0.6 rise=1 targ v(xbuf.m) val=0.6 fall=1
meas tran tphl_m_y trig v(xbuf.m) val=0.6 fall=1 targ v(y) val=0.6 rise=1
meas tran t_rise trig v(a) val=0.6 rise=1 targ v(y) val=0.6 rise=1
meas tran t_fall trig v(a) val=0.6 fall=1 targ v(y) val=0.6 fall=1
.endc
.end
