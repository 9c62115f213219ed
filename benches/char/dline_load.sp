dline fine load: delay step against switched gate load fins

.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../../circuits/dline.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.temp 25

Vdd vdd 0 {vdd}
Vin source 0 pulse(0 {vdd} 100p 15p 15p 400p 1000p)
Rin source in {1k*rscale}

* LOADED NODES
* One 2-fin driver per copy, load of 0, 1, 2, 4, 8 and 16 fins switched on.
.subckt load_copy in out vdd vss nf=1 en=0
Xa in a vdd vss dline_inv nf=2
Xb a node vdd vss dline_inv nf=2
Xload node on off vdd vss dline_load nf={nf}
Xc node out vdd vss dline_inv nf=2
Xd out end vdd vss dline_inv nf=4
Von on vss {en*vdd}
Voff off vss {(1-en)*vdd}
.ends load_copy

X0 in out0 vdd 0 load_copy nf=1 en=0
X1 in out1 vdd 0 load_copy nf=1 en=1
X2 in out2 vdd 0 load_copy nf=2 en=1
X4 in out4 vdd 0 load_copy nf=4 en=1
X8 in out8 vdd 0 load_copy nf=8 en=1
X16 in out16 vdd 0 load_copy nf=16 en=1

.tran 1p 900p
.meas tran rise0 trig v(in) val={vdd/2} fall=1 targ v(out0) val={vdd/2} rise=1
.meas tran rise1 trig v(in) val={vdd/2} fall=1 targ v(out1) val={vdd/2} rise=1
.meas tran rise2 trig v(in) val={vdd/2} fall=1 targ v(out2) val={vdd/2} rise=1
.meas tran rise4 trig v(in) val={vdd/2} fall=1 targ v(out4) val={vdd/2} rise=1
.meas tran rise8 trig v(in) val={vdd/2} fall=1 targ v(out8) val={vdd/2} rise=1
.meas tran rise16 trig v(in) val={vdd/2} fall=1 targ v(out16) val={vdd/2} rise=1
.meas tran step_per_fin_ps param='(rise16-rise0)/16*1e12'
.meas tran off_load_ps param='(rise1-rise0)*1e12'
.end
