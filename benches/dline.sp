dline delay, step and range

* SUPPLIES
Vsupply vdd 0 {vdd}
Vdline vdd_dline 0 {vdd}

* CODES
* Coarse codes 0 to 7 at fine 0, then fine codes 0 to 15 at coarse 4, then both at full scale,
* then mid codes for the current. Codes change while the chain is quiet.
Vcrs2 crs2 0 pwl(0p 0 1550p 0 1560p {vdd})
Vcrs1 crs1 0 pwl(0p 0 880p 0 890p {vdd} 1550p {vdd} 1560p 0 2310p 0 2320p {vdd} 3170p {vdd} 3180p 0 9420p 0 9430p {vdd} 9900p {vdd} 9910p 0)
Vcrs0 crs0 0 pwl(0p 0 580p 0 590p {vdd} 880p {vdd} 890p 0 1200p 0 1210p {vdd} 1550p {vdd} 1560p 0 1920p 0 1930p {vdd} 2310p {vdd} 2320p 0 2730p 0 2740p {vdd} 3170p {vdd} 3180p 0 9420p 0 9430p {vdd} 9900p {vdd} 9910p 0)
Vdly3 dly3 0 pwl(0p 0 6210p 0 6220p {vdd})
Vdly2 dly2 0 pwl(0p 0 4670p 0 4680p {vdd} 6210p {vdd} 6220p 0 7790p 0 7800p {vdd} 9900p {vdd} 9910p 0)
Vdly1 dly1 0 pwl(0p 0 3910p 0 3920p {vdd} 4670p {vdd} 4680p 0 5430p 0 5440p {vdd} 6210p {vdd} 6220p 0 6990p 0 7000p {vdd} 7790p {vdd} 7800p 0 8600p 0 8610p {vdd} 9900p {vdd} 9910p 0)
Vdly0 dly0 0 pwl(0p 0 3540p 0 3550p {vdd} 3910p {vdd} 3920p 0 4290p 0 4300p {vdd} 4670p {vdd} 4680p 0 5050p 0 5060p {vdd} 5430p {vdd} 5440p 0 5820p 0 5830p {vdd} 6210p {vdd} 6220p 0 6600p 0 6610p {vdd} 6990p {vdd} 7000p 0 7390p 0 7400p {vdd} 7790p {vdd} 7800p 0 8190p 0 8200p {vdd} 8600p {vdd} 8610p 0 9010p 0 9020p {vdd} 9900p {vdd} 9910p 0)

* DATA SOURCE
* Steps alternate rising and falling input edges, so each code is measured on a rising output,
* on outp for even steps and on outn for odd ones. The last six edges are a 4 GHz square wave,
* the edge rate of PRBS data at 16 Gb/s.
Vsourcep sourcep 0 pwl(0p 0 360p 0 380p {vdd} 640p {vdd} 660p 0 940p 0 960p {vdd} 1260p {vdd} 1280p 0 1610p 0 1630p {vdd} 1980p {vdd} 2000p 0 2370p 0 2390p {vdd} 2790p {vdd} 2810p 0 3230p 0 3250p {vdd} 3600p {vdd} 3620p 0 3970p 0 3990p {vdd} 4350p {vdd} 4370p 0 4730p 0 4750p {vdd} 5110p {vdd} 5130p 0 5490p 0 5510p {vdd} 5880p {vdd} 5900p 0 6270p 0 6290p {vdd} 6660p {vdd} 6680p 0 7050p 0 7070p {vdd} 7450p {vdd} 7470p 0 7850p 0 7870p {vdd} 8250p {vdd} 8270p 0 8660p 0 8680p {vdd} 9070p {vdd} 9090p 0 9480p 0 9500p {vdd} 9960p {vdd} 9980p 0 10085p 0 10105p {vdd} 10210p {vdd} 10230p 0 10335p 0 10355p {vdd} 10460p {vdd} 10480p 0 10585p 0 10605p {vdd})
Vsourcen sourcen 0 pwl(0p {vdd} 360p {vdd} 380p 0 640p 0 660p {vdd} 940p {vdd} 960p 0 1260p 0 1280p {vdd} 1610p {vdd} 1630p 0 1980p 0 2000p {vdd} 2370p {vdd} 2390p 0 2790p 0 2810p {vdd} 3230p {vdd} 3250p 0 3600p 0 3620p {vdd} 3970p {vdd} 3990p 0 4350p 0 4370p {vdd} 4730p {vdd} 4750p 0 5110p 0 5130p {vdd} 5490p {vdd} 5510p 0 5880p 0 5900p {vdd} 6270p {vdd} 6290p 0 6660p 0 6680p {vdd} 7050p {vdd} 7070p 0 7450p 0 7470p {vdd} 7850p {vdd} 7870p 0 8250p 0 8270p {vdd} 8660p {vdd} 8680p 0 9070p 0 9090p {vdd} 9480p {vdd} 9500p 0 9960p 0 9980p {vdd} 10085p {vdd} 10105p 0 10210p 0 10230p {vdd} 10335p {vdd} 10355p 0 10460p 0 10480p {vdd} 10585p {vdd} 10605p 0)
Rsourcep sourcep drivep {1k*rscale}
Rsourcen sourcen driven {1k*rscale}
Xbuffer1p drivep bufferp vdd 0 bench_inv nf=2
Xbuffer2p bufferp inp vdd 0 bench_inv nf=4
Xbuffer1n driven buffern vdd 0 bench_inv nf=2
Xbuffer2n buffern inn vdd 0 bench_inv nf=4
Xdetector_load inp detector vdd 0 bench_inv nf=2

* DEVICE UNDER TEST
Xdut inp inn crs2 crs1 crs0 dly3 dly2 dly1 dly0 outp outn vdd_dline 0 dline

* SAMPLER LOADS
* Half the samplers evaluate and half precharge, as with eight phases at any instant.
Xsp0 vdd outp outn vdd qp0 qbp0 vdd 0 sampler
Xsp1 vdd outp outn vdd qp1 qbp1 vdd 0 sampler
Xsp2 vdd outp outn vdd qp2 qbp2 vdd 0 sampler
Xsp3 vdd outp outn vdd qp3 qbp3 vdd 0 sampler
Xsp4 0 outp outn vdd qp4 qbp4 vdd 0 sampler
Xsp5 0 outp outn vdd qp5 qbp5 vdd 0 sampler
Xsp6 0 outp outn vdd qp6 qbp6 vdd 0 sampler
Xsp7 0 outp outn vdd qp7 qbp7 vdd 0 sampler

.subckt bench_inv a y vdd vss nf=2
Np y a vdd vdd pmos_rvt l=20n nfin={nf}
Nn y a vss vss nmos_rvt l=20n nfin={nf}
.ends bench_inv

* The run starts from uic, because the operating point of the chain with its sampler loads
* does not converge. The first 300 ps let it settle.
.tran 1p 10700p uic

* DELAYS
.meas tran coarse0 trig v(inp) val={vdd/2} td=300p rise=1 targ v(outp) val={vdd/2} td=360p rise=1
.meas tran coarse1 trig v(inn) val={vdd/2} td=580p rise=1 targ v(outn) val={vdd/2} td=640p rise=1
.meas tran coarse2 trig v(inp) val={vdd/2} td=880p rise=1 targ v(outp) val={vdd/2} td=940p rise=1
.meas tran coarse3 trig v(inn) val={vdd/2} td=1200p rise=1 targ v(outn) val={vdd/2} td=1260p rise=1
.meas tran coarse4 trig v(inp) val={vdd/2} td=1550p rise=1 targ v(outp) val={vdd/2} td=1610p rise=1
.meas tran coarse5 trig v(inn) val={vdd/2} td=1920p rise=1 targ v(outn) val={vdd/2} td=1980p rise=1
.meas tran coarse6 trig v(inp) val={vdd/2} td=2310p rise=1 targ v(outp) val={vdd/2} td=2370p rise=1
.meas tran coarse7 trig v(inn) val={vdd/2} td=2730p rise=1 targ v(outn) val={vdd/2} td=2790p rise=1
.meas tran fine0 trig v(inp) val={vdd/2} td=3170p rise=1 targ v(outp) val={vdd/2} td=3230p rise=1
.meas tran fine1 trig v(inn) val={vdd/2} td=3540p rise=1 targ v(outn) val={vdd/2} td=3600p rise=1
.meas tran fine2 trig v(inp) val={vdd/2} td=3910p rise=1 targ v(outp) val={vdd/2} td=3970p rise=1
.meas tran fine3 trig v(inn) val={vdd/2} td=4290p rise=1 targ v(outn) val={vdd/2} td=4350p rise=1
.meas tran fine4 trig v(inp) val={vdd/2} td=4670p rise=1 targ v(outp) val={vdd/2} td=4730p rise=1
.meas tran fine5 trig v(inn) val={vdd/2} td=5050p rise=1 targ v(outn) val={vdd/2} td=5110p rise=1
.meas tran fine6 trig v(inp) val={vdd/2} td=5430p rise=1 targ v(outp) val={vdd/2} td=5490p rise=1
.meas tran fine7 trig v(inn) val={vdd/2} td=5820p rise=1 targ v(outn) val={vdd/2} td=5880p rise=1
.meas tran fine8 trig v(inp) val={vdd/2} td=6210p rise=1 targ v(outp) val={vdd/2} td=6270p rise=1
.meas tran fine9 trig v(inn) val={vdd/2} td=6600p rise=1 targ v(outn) val={vdd/2} td=6660p rise=1
.meas tran fine10 trig v(inp) val={vdd/2} td=6990p rise=1 targ v(outp) val={vdd/2} td=7050p rise=1
.meas tran fine11 trig v(inn) val={vdd/2} td=7390p rise=1 targ v(outn) val={vdd/2} td=7450p rise=1
.meas tran fine12 trig v(inp) val={vdd/2} td=7790p rise=1 targ v(outp) val={vdd/2} td=7850p rise=1
.meas tran fine13 trig v(inn) val={vdd/2} td=8190p rise=1 targ v(outn) val={vdd/2} td=8250p rise=1
.meas tran fine14 trig v(inp) val={vdd/2} td=8600p rise=1 targ v(outp) val={vdd/2} td=8660p rise=1
.meas tran fine15 trig v(inn) val={vdd/2} td=9010p rise=1 targ v(outn) val={vdd/2} td=9070p rise=1
.meas tran corner trig v(inp) val={vdd/2} td=9420p rise=1 targ v(outp) val={vdd/2} td=9480p rise=1
.meas tran current avg i(vdline) from=10210p to=10710p

* FIGURES
.meas tran coarse0_ps param='coarse0*1e12'
.meas tran coarse1_ps param='coarse1*1e12'
.meas tran coarse2_ps param='coarse2*1e12'
.meas tran coarse3_ps param='coarse3*1e12'
.meas tran coarse4_ps param='coarse4*1e12'
.meas tran coarse5_ps param='coarse5*1e12'
.meas tran coarse6_ps param='coarse6*1e12'
.meas tran coarse7_ps param='coarse7*1e12'
.meas tran fine0_ps param='fine0*1e12'
.meas tran fine1_ps param='fine1*1e12'
.meas tran fine2_ps param='fine2*1e12'
.meas tran fine3_ps param='fine3*1e12'
.meas tran fine4_ps param='fine4*1e12'
.meas tran fine5_ps param='fine5*1e12'
.meas tran fine6_ps param='fine6*1e12'
.meas tran fine7_ps param='fine7*1e12'
.meas tran fine8_ps param='fine8*1e12'
.meas tran fine9_ps param='fine9*1e12'
.meas tran fine10_ps param='fine10*1e12'
.meas tran fine11_ps param='fine11*1e12'
.meas tran fine12_ps param='fine12*1e12'
.meas tran fine13_ps param='fine13*1e12'
.meas tran fine14_ps param='fine14*1e12'
.meas tran fine15_ps param='fine15*1e12'
.meas tran coarse_step_ps param='(coarse7-coarse0)/7*1e12'
.meas tran coarse_step_max_ps param='max(max(max(max(max(max((coarse1-coarse0),(coarse2-coarse1)),(coarse3-coarse2)),(coarse4-coarse3)),(coarse5-coarse4)),(coarse6-coarse5)),(coarse7-coarse6))*1e12'
.meas tran coarse_step_min_ps param='min(min(min(min(min(min((coarse1-coarse0),(coarse2-coarse1)),(coarse3-coarse2)),(coarse4-coarse3)),(coarse5-coarse4)),(coarse6-coarse5)),(coarse7-coarse6))*1e12'
.meas tran fine_step_max_ps param='max(max(max(max(max(max(max(max(max(max(max(max(max(max((fine1-fine0),(fine2-fine1)),(fine3-fine2)),(fine4-fine3)),(fine5-fine4)),(fine6-fine5)),(fine7-fine6)),(fine8-fine7)),(fine9-fine8)),(fine10-fine9)),(fine11-fine10)),(fine12-fine11)),(fine13-fine12)),(fine14-fine13)),(fine15-fine14))*1e12'
.meas tran fine_step_min_ps param='min(min(min(min(min(min(min(min(min(min(min(min(min(min((fine1-fine0),(fine2-fine1)),(fine3-fine2)),(fine4-fine3)),(fine5-fine4)),(fine6-fine5)),(fine7-fine6)),(fine8-fine7)),(fine9-fine8)),(fine10-fine9)),(fine11-fine10)),(fine12-fine11)),(fine13-fine12)),(fine14-fine13)),(fine15-fine14))*1e12'
.meas tran fine_range_ps param='(fine15-fine0)*1e12'
.meas tran fine_over_coarse_codes param='(fine_range_ps-coarse_step_max_ps)/fine_range_ps*15'
.meas tran delay_mid_ps param='fine8*1e12'
.meas tran delay_min_ps param='min(coarse0,fine0)*1e12'
.meas tran delay_max_ps param='corner*1e12'
.meas tran dline_ua param='-current*1e6'

.end
