dline delay, step and range

* SUPPLIES
Vsupply vdd 0 {vdd}
Vdline vdd_dline 0 {vdd}

* CODES
* Coarse codes 0 to 7 at fine 0, then fine codes 0 to 15 at coarse 4, then both at full scale,
* then mid codes for the current. Codes change while the chain is quiet.
Vcrs2 crs2 0 pwl(0p 0 3050p 0 3060p {vdd})
Vcrs1 crs1 0 pwl(0p 0 2380p 0 2390p {vdd} 3050p {vdd} 3060p 0 3810p 0 3820p {vdd} 4670p {vdd} 4680p 0 10920p 0 10930p {vdd} 11400p {vdd} 11410p 0)
Vcrs0 crs0 0 pwl(0p 0 2080p 0 2090p {vdd} 2380p {vdd} 2390p 0 2700p 0 2710p {vdd} 3050p {vdd} 3060p 0 3420p 0 3430p {vdd} 3810p {vdd} 3820p 0 4230p 0 4240p {vdd} 4670p {vdd} 4680p 0 10920p 0 10930p {vdd} 11400p {vdd} 11410p 0)
Vdly3 dly3 0 pwl(0p 0 7710p 0 7720p {vdd})
Vdly2 dly2 0 pwl(0p 0 6170p 0 6180p {vdd} 7710p {vdd} 7720p 0 9290p 0 9300p {vdd} 11400p {vdd} 11410p 0)
Vdly1 dly1 0 pwl(0p 0 5410p 0 5420p {vdd} 6170p {vdd} 6180p 0 6930p 0 6940p {vdd} 7710p {vdd} 7720p 0 8490p 0 8500p {vdd} 9290p {vdd} 9300p 0 10100p 0 10110p {vdd} 11400p {vdd} 11410p 0)
Vdly0 dly0 0 pwl(0p 0 5040p 0 5050p {vdd} 5410p {vdd} 5420p 0 5790p 0 5800p {vdd} 6170p {vdd} 6180p 0 6550p 0 6560p {vdd} 6930p {vdd} 6940p 0 7320p 0 7330p {vdd} 7710p {vdd} 7720p 0 8100p 0 8110p {vdd} 8490p {vdd} 8500p 0 8890p 0 8900p {vdd} 9290p {vdd} 9300p 0 9690p 0 9700p {vdd} 10100p {vdd} 10110p 0 10510p 0 10520p {vdd} 11400p {vdd} 11410p 0)

* DATA SOURCE
* Steps alternate rising and falling input edges, so each code is measured on a rising output,
* on outp for even steps and on outn for odd ones. The last six edges are a 4 GHz square wave,
* the edge rate of PRBS data at 16 Gb/s.
Vsourcep sourcep 0 pwl(0p 0 1860p 0 1880p {vdd} 2140p {vdd} 2160p 0 2440p 0 2460p {vdd} 2760p {vdd} 2780p 0 3110p 0 3130p {vdd} 3480p {vdd} 3500p 0 3870p 0 3890p {vdd} 4290p {vdd} 4310p 0 4730p 0 4750p {vdd} 5100p {vdd} 5120p 0 5470p 0 5490p {vdd} 5850p {vdd} 5870p 0 6230p 0 6250p {vdd} 6610p {vdd} 6630p 0 6990p 0 7010p {vdd} 7380p {vdd} 7400p 0 7770p 0 7790p {vdd} 8160p {vdd} 8180p 0 8550p 0 8570p {vdd} 8950p {vdd} 8970p 0 9350p 0 9370p {vdd} 9750p {vdd} 9770p 0 10160p 0 10180p {vdd} 10570p {vdd} 10590p 0 10980p 0 11000p {vdd} 11460p {vdd} 11480p 0 11585p 0 11605p {vdd} 11710p {vdd} 11730p 0 11835p 0 11855p {vdd} 11960p {vdd} 11980p 0 12085p 0 12105p {vdd})
Vsourcen sourcen 0 pwl(0p {vdd} 1860p {vdd} 1880p 0 2140p 0 2160p {vdd} 2440p {vdd} 2460p 0 2760p 0 2780p {vdd} 3110p {vdd} 3130p 0 3480p 0 3500p {vdd} 3870p {vdd} 3890p 0 4290p 0 4310p {vdd} 4730p {vdd} 4750p 0 5100p 0 5120p {vdd} 5470p {vdd} 5490p 0 5850p 0 5870p {vdd} 6230p {vdd} 6250p 0 6610p 0 6630p {vdd} 6990p {vdd} 7010p 0 7380p 0 7400p {vdd} 7770p {vdd} 7790p 0 8160p 0 8180p {vdd} 8550p {vdd} 8570p 0 8950p 0 8970p {vdd} 9350p {vdd} 9370p 0 9750p 0 9770p {vdd} 10160p {vdd} 10180p 0 10570p 0 10590p {vdd} 10980p {vdd} 11000p 0 11460p 0 11480p {vdd} 11585p {vdd} 11605p 0 11710p 0 11730p {vdd} 11835p {vdd} 11855p 0 11960p 0 11980p {vdd} 12085p {vdd} 12105p 0)
Rsourcep sourcep drivep {1k*rscale}
Rsourcen sourcen driven {1k*rscale}
Xbuffer1p drivep bufferp vdd 0 bench_inv nf=2
Xbuffer2p bufferp inp vdd 0 bench_inv nf=4
Xbuffer1n driven buffern vdd 0 bench_inv nf=2
Xbuffer2n buffern inn vdd 0 bench_inv nf=4
Xdetector_load inp detector vdd 0 bench_inv nf=2
Xdetector_dummy inn dummy vdd 0 bench_inv nf=2     $ the limiter's dummy on outn

* DEVICE UNDER TEST
Xdut inp inn crs2 crs1 crs0 dly3 dly2 dly1 dly0 0 ictl band3 band2 band1 band0 outp outn vdd_dline 0 dline

* RING BIAS
* The line's ring-timed stages take ictl and the band from a running clock slice at band 8 and
* mid code. The steps and ranges measured here come from the taps and the fine loads alone.
Vidle idle 0 0
Xbias stopped ictle icp iidac vdd 0 bias
Nctle ictle ictle 0 0 nmos_rvt l=20n nfin=2     $ ctle reference diode
Xcp 0 0 0 0 0 0 0 0 0 0 vdd icp ictl vdd 0 cp
Xidac vdd 0 0 0 0 0 0 0 0 0 vdd iidac ictl vdd 0 idac
Vband3 band3 0 {vdd}
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0
Vhold hold_source 0 pwl(0 {vdd} 100p {vdd} 110p 0)
Rhold hold_source hold {1k*rscale}
Xclock ictl hold idle band3 band2 band1 band0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 stopped vdd 0 rx_clock
Cw_ictl ictl 0 {cwire}
Cw_hold hold 0 {cwire}
Cw_stopped stopped 0 {cwire}
Cload_ck0 ck0 0 1f
Cload_ck1 ck1 0 1f
Cload_ck2 ck2 0 1f
Cload_ck3 ck3 0 1f
Cload_ck4 ck4 0 1f
Cload_ck5 ck5 0 1f
Cload_ck6 ck6 0 1f
Cload_ck7 ck7 0 1f
.include $ROOT/circuits/lane/rx_clock.sp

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
* does not converge. The first 1.8 ns let the ring bias settle.
.tran 1p 12200p uic

* DELAYS
.meas tran coarse0 trig v(inp) val={vdd/2} td=1800p rise=1 targ v(outp) val={vdd/2} td=1860p rise=1
.meas tran coarse1 trig v(inn) val={vdd/2} td=2080p rise=1 targ v(outn) val={vdd/2} td=2140p rise=1
.meas tran coarse2 trig v(inp) val={vdd/2} td=2380p rise=1 targ v(outp) val={vdd/2} td=2440p rise=1
.meas tran coarse3 trig v(inn) val={vdd/2} td=2700p rise=1 targ v(outn) val={vdd/2} td=2760p rise=1
.meas tran coarse4 trig v(inp) val={vdd/2} td=3050p rise=1 targ v(outp) val={vdd/2} td=3110p rise=1
.meas tran coarse5 trig v(inn) val={vdd/2} td=3420p rise=1 targ v(outn) val={vdd/2} td=3480p rise=1
.meas tran coarse6 trig v(inp) val={vdd/2} td=3810p rise=1 targ v(outp) val={vdd/2} td=3870p rise=1
.meas tran coarse7 trig v(inn) val={vdd/2} td=4230p rise=1 targ v(outn) val={vdd/2} td=4290p rise=1
.meas tran fine0 trig v(inp) val={vdd/2} td=4670p rise=1 targ v(outp) val={vdd/2} td=4730p rise=1
.meas tran fine1 trig v(inn) val={vdd/2} td=5040p rise=1 targ v(outn) val={vdd/2} td=5100p rise=1
.meas tran fine2 trig v(inp) val={vdd/2} td=5410p rise=1 targ v(outp) val={vdd/2} td=5470p rise=1
.meas tran fine3 trig v(inn) val={vdd/2} td=5790p rise=1 targ v(outn) val={vdd/2} td=5850p rise=1
.meas tran fine4 trig v(inp) val={vdd/2} td=6170p rise=1 targ v(outp) val={vdd/2} td=6230p rise=1
.meas tran fine5 trig v(inn) val={vdd/2} td=6550p rise=1 targ v(outn) val={vdd/2} td=6610p rise=1
.meas tran fine6 trig v(inp) val={vdd/2} td=6930p rise=1 targ v(outp) val={vdd/2} td=6990p rise=1
.meas tran fine7 trig v(inn) val={vdd/2} td=7320p rise=1 targ v(outn) val={vdd/2} td=7380p rise=1
.meas tran fine8 trig v(inp) val={vdd/2} td=7710p rise=1 targ v(outp) val={vdd/2} td=7770p rise=1
.meas tran fine9 trig v(inn) val={vdd/2} td=8100p rise=1 targ v(outn) val={vdd/2} td=8160p rise=1
.meas tran fine10 trig v(inp) val={vdd/2} td=8490p rise=1 targ v(outp) val={vdd/2} td=8550p rise=1
.meas tran fine11 trig v(inn) val={vdd/2} td=8890p rise=1 targ v(outn) val={vdd/2} td=8950p rise=1
.meas tran fine12 trig v(inp) val={vdd/2} td=9290p rise=1 targ v(outp) val={vdd/2} td=9350p rise=1
.meas tran fine13 trig v(inn) val={vdd/2} td=9690p rise=1 targ v(outn) val={vdd/2} td=9750p rise=1
.meas tran fine14 trig v(inp) val={vdd/2} td=10100p rise=1 targ v(outp) val={vdd/2} td=10160p rise=1
.meas tran fine15 trig v(inn) val={vdd/2} td=10510p rise=1 targ v(outn) val={vdd/2} td=10570p rise=1
.meas tran corner trig v(inp) val={vdd/2} td=10920p rise=1 targ v(outp) val={vdd/2} td=10980p rise=1
.meas tran current avg i(vdline) from=11710p to=12210p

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
