edge_det hold width against the ring half period over the DAC range

.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../../circuits/bias.sp
.include ../../circuits/idac.sp
.include ../../circuits/ring_stage.sp
.include ../../circuits/ring.sp
.include ../../circuits/clkbuf.sp
.include ../../circuits/edge_det.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.temp 25

Vdd vdd 0 {vdd}
Vidle idle 0 0
Xbias stopped ictle icp iidac vdd 0 bias
Nctle ictle ictle 0 0 nmos_rvt l=20n nfin=2
Ncp icp icp 0 0 nmos_rvt l=20n nfin=4

* DAC CODES
* 0, 512 and 1023 in three 1.5 ns windows, c8 to c0 tied together.
Vc9 c9 0 pwl(0 0 1.5n 0 1.51n {vdd} 3n {vdd} 3.01n {vdd})
Vclow clow 0 pwl(0 0 1.5n 0 1.51n 0 3n 0 3.01n {vdd})
Xidac c9 clow clow clow clow clow clow clow clow clow vdd iidac ictl vdd 0 idac

Xring ictl vbp hold idle vdd 0 0 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 stopped vdd 0 ring
Xbuffer0 ph0 ck0 vdd 0 clkbuf
Xbuffer1 ph1 ck1 vdd 0 clkbuf
Xbuffer2 ph2 ck2 vdd 0 clkbuf
Xbuffer3 ph3 ck3 vdd 0 clkbuf
Xbuffer4 ph4 ck4 vdd 0 clkbuf
Xbuffer5 ph5 ck5 vdd 0 clkbuf
Xbuffer6 ph6 ck6 vdd 0 clkbuf
Xbuffer7 ph7 ck7 vdd 0 clkbuf

* ONE RESET A WINDOW
Vdata source 0 pulse(0 {vdd} 1.1n 20p 20p 105p 1.5n)
Rdata source drive {1k*rscale}
Xdrive1 drive driveb vdd 0 bench_inv
Xdrive2 driveb din vdd 0 bench_inv
Xdet din vdd 0 vdd idle ictl vbp vdd 0 0 0 hold vdd 0 edge_det

.subckt bench_inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=4
Nn y a vss vss nmos_rvt l=20n nfin=4
.ends bench_inv

.tran 1p 4.5n uic

.meas tran first0 when v(ph0)={vdd/2} rise=1 td=0.5n
.meas tran second0 when v(ph0)={vdd/2} rise=2 td=0.5n
.meas tran width0 trig v(hold) val={vdd/2} rise=1 td=1n targ v(hold) val={vdd/2} fall=1 td=1n
.meas tran error0_pct param='(width0/(second0-first0)*2-1)*100'
.meas tran first1 when v(ph0)={vdd/2} rise=1 td=2n
.meas tran second1 when v(ph0)={vdd/2} rise=2 td=2n
.meas tran width1 trig v(hold) val={vdd/2} rise=1 td=2.5n targ v(hold) val={vdd/2} fall=1 td=2.5n
.meas tran error1_pct param='(width1/(second1-first1)*2-1)*100'
.meas tran first2 when v(ph0)={vdd/2} rise=1 td=3.5n
.meas tran second2 when v(ph0)={vdd/2} rise=2 td=3.5n
.meas tran width2 trig v(hold) val={vdd/2} rise=1 td=4n targ v(hold) val={vdd/2} fall=1 td=4n
.meas tran error2_pct param='(width2/(second2-first2)*2-1)*100'
.end
