Inverter delay, ASAP7 rvt at l=20n, FO1 and FO4, 1, 2 and 4 fins
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7
.param cwire=0.15f
.temp 25

.subckt inv a y vdd vss nfin=1
Np y a vdd vdd pmos_rvt l=20n nfin={nfin}
Nn y a vss vss nmos_rvt l=20n nfin={nfin}
Cw y vss {cwire}
.ends inv

* FO1 CHAIN
* Stage 3 is measured, so its input edge comes from a like stage.
.subckt fo1 in out vdd vss nfin=1
X1 in a1 vdd vss inv nfin={nfin}
X2 a1 a2 vdd vss inv nfin={nfin}
X3 a2 out vdd vss inv nfin={nfin}
X4 out a4 vdd vss inv nfin={nfin}
X5 a4 a5 vdd vss inv nfin={nfin}
.ends fo1

* FO4 CHAIN
* Every stage drives itself plus three dummies; stage 3 is measured.
.subckt fo4 in out vdd vss nfin=1
X1 in a1 vdd vss inv nfin={nfin}
X2 a1 a2 vdd vss inv nfin={nfin}
Xd2a a1 d2a vdd vss inv nfin={nfin}
Xd2b a1 d2b vdd vss inv nfin={nfin}
Xd2c a1 d2c vdd vss inv nfin={nfin}
X3 a2 out vdd vss inv nfin={nfin}
Xd3a a2 d3a vdd vss inv nfin={nfin}
Xd3b a2 d3b vdd vss inv nfin={nfin}
Xd3c a2 d3c vdd vss inv nfin={nfin}
X4 out a4 vdd vss inv nfin={nfin}
Xd4a out d4a vdd vss inv nfin={nfin}
Xd4b out d4b vdd vss inv nfin={nfin}
Xd4c out d4c vdd vss inv nfin={nfin}
X5 a4 a5 vdd vss inv nfin={nfin}
Xd5a a4 d5a vdd vss inv nfin={nfin}
Xd5b a4 d5b vdd vss inv nfin={nfin}
Xd5c a4 d5c vdd vss inv nfin={nfin}
.ends fo4

* SUPPLY AND INPUT
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 50p 20p 20p 230p 500p)

X11 in i11 vdd 0 fo1 nfin=1
X12 in i12 vdd 0 fo1 nfin=2
X14 in i14 vdd 0 fo1 nfin=4
X41 in i41 vdd 0 fo4 nfin=1
X42 in i42 vdd 0 fo4 nfin=2
X44 in i44 vdd 0 fo4 nfin=4

* MEASUREMENTS
* The input rises at 50 ps, so stage 3 (an odd stage) falls first.
.meas tran fo1_n1_fall trig v(x11.a2) val={vdd/2} rise=1 targ v(i11) val={vdd/2} fall=1
.meas tran fo1_n1_rise trig v(x11.a2) val={vdd/2} fall=1 targ v(i11) val={vdd/2} rise=1
.meas tran fo1_n2_fall trig v(x12.a2) val={vdd/2} rise=1 targ v(i12) val={vdd/2} fall=1
.meas tran fo1_n2_rise trig v(x12.a2) val={vdd/2} fall=1 targ v(i12) val={vdd/2} rise=1
.meas tran fo1_n4_fall trig v(x14.a2) val={vdd/2} rise=1 targ v(i14) val={vdd/2} fall=1
.meas tran fo1_n4_rise trig v(x14.a2) val={vdd/2} fall=1 targ v(i14) val={vdd/2} rise=1
.meas tran fo4_n1_fall trig v(x41.a2) val={vdd/2} rise=1 targ v(i41) val={vdd/2} fall=1
.meas tran fo4_n1_rise trig v(x41.a2) val={vdd/2} fall=1 targ v(i41) val={vdd/2} rise=1
.meas tran fo4_n2_fall trig v(x42.a2) val={vdd/2} rise=1 targ v(i42) val={vdd/2} fall=1
.meas tran fo4_n2_rise trig v(x42.a2) val={vdd/2} fall=1 targ v(i42) val={vdd/2} rise=1
.meas tran fo4_n4_fall trig v(x44.a2) val={vdd/2} rise=1 targ v(i44) val={vdd/2} fall=1
.meas tran fo4_n4_rise trig v(x44.a2) val={vdd/2} fall=1 targ v(i44) val={vdd/2} rise=1

.tran 0.5p 500p
.end
