dline delay, step and range

* SUPPLIES
Vsupply vdd 0 {vdd}
Vdline vdd_dline 0 {vdd}

* CODES
* Coarse codes 0 to 7 at fine 0, then fine codes 0 to 15 at coarse 4, then both at full scale,
* then mid codes for the current. Codes change while the chain is quiet.
Vcrs2 crs2 0 pwl(0p 0 3980p 0 3996p {vdd})
Vcrs1 crs1 0 pwl(0p 0 2908p 0 2924p {vdd} 3980p {vdd} 3996p 0 5196p 0 5212p {vdd} 6572p {vdd} 6588p 0 16572p 0 16588p {vdd} 17340p {vdd} 17356p 0)
Vcrs0 crs0 0 pwl(0p 0 2428p 0 2444p {vdd} 2908p {vdd} 2924p 0 3420p 0 3436p {vdd} 3980p {vdd} 3996p 0 4572p 0 4588p {vdd} 5196p {vdd} 5212p 0 5868p 0 5884p {vdd} 6572p {vdd} 6588p 0 16572p 0 16588p {vdd} 17340p {vdd} 17356p 0)
Vdly3 dly3 0 pwl(0p 0 11436p 0 11452p {vdd})
Vdly2 dly2 0 pwl(0p 0 8972p 0 8988p {vdd} 11436p {vdd} 11452p 0 13964p 0 13980p {vdd} 17340p {vdd} 17356p 0)
Vdly1 dly1 0 pwl(0p 0 7756p 0 7772p {vdd} 8972p {vdd} 8988p 0 10188p 0 10204p {vdd} 11436p {vdd} 11452p 0 12684p 0 12700p {vdd} 13964p {vdd} 13980p 0 15260p 0 15276p {vdd} 17340p {vdd} 17356p 0)
Vdly0 dly0 0 pwl(0p 0 7164p 0 7180p {vdd} 7756p {vdd} 7772p 0 8364p 0 8380p {vdd} 8972p {vdd} 8988p 0 9580p 0 9596p {vdd} 10188p {vdd} 10204p 0 10812p 0 10828p {vdd} 11436p {vdd} 11452p 0 12060p 0 12076p {vdd} 12684p {vdd} 12700p 0 13324p 0 13340p {vdd} 13964p {vdd} 13980p 0 14604p 0 14620p {vdd} 15260p {vdd} 15276p 0 15916p 0 15932p {vdd} 17340p {vdd} 17356p 0)

* DATA SOURCE
* Steps alternate rising and falling input edges, so each code is measured on a rising output,
* on outp for even steps and on outn for odd ones. The last six edges are a 4 GHz square wave,
* the edge rate of PRBS data at 16 Gb/s.
Vsourcep sourcep 0 pwl(0p 0 2076p 0 2108p {vdd} 2524p {vdd} 2556p 0 3004p 0 3036p {vdd} 3516p {vdd} 3548p 0 4076p 0 4108p {vdd} 4668p {vdd} 4700p 0 5292p 0 5324p {vdd} 5964p {vdd} 5996p 0 6668p 0 6700p {vdd} 7260p {vdd} 7292p 0 7852p 0 7884p {vdd} 8460p {vdd} 8492p 0 9068p 0 9100p {vdd} 9676p {vdd} 9708p 0 10284p 0 10316p {vdd} 10908p {vdd} 10940p 0 11532p 0 11564p {vdd} 12156p {vdd} 12188p 0 12780p 0 12812p {vdd} 13420p {vdd} 13452p 0 14060p 0 14092p {vdd} 14700p {vdd} 14732p 0 15356p 0 15388p {vdd} 16012p {vdd} 16044p 0 16668p 0 16700p {vdd} 17436p {vdd} 17456p 0 17561p 0 17581p {vdd} 17686p {vdd} 17706p 0 17811p 0 17831p {vdd} 17936p {vdd} 17956p 0 18061p 0 18081p {vdd})
Vsourcen sourcen 0 pwl(0p {vdd} 2076p {vdd} 2108p 0 2524p 0 2556p {vdd} 3004p {vdd} 3036p 0 3516p 0 3548p {vdd} 4076p {vdd} 4108p 0 4668p 0 4700p {vdd} 5292p {vdd} 5324p 0 5964p 0 5996p {vdd} 6668p {vdd} 6700p 0 7260p 0 7292p {vdd} 7852p {vdd} 7884p 0 8460p 0 8492p {vdd} 9068p {vdd} 9100p 0 9676p 0 9708p {vdd} 10284p {vdd} 10316p 0 10908p 0 10940p {vdd} 11532p {vdd} 11564p 0 12156p 0 12188p {vdd} 12780p {vdd} 12812p 0 13420p 0 13452p {vdd} 14060p {vdd} 14092p 0 14700p 0 14732p {vdd} 15356p {vdd} 15388p 0 16012p 0 16044p {vdd} 16668p {vdd} 16700p 0 17436p 0 17456p {vdd} 17561p {vdd} 17581p 0 17686p 0 17706p {vdd} 17811p {vdd} 17831p 0 17936p 0 17956p {vdd} 18061p {vdd} 18081p 0)
Rsourcep sourcep drivep {1k*rscale}
Rsourcen sourcen driven {1k*rscale}
Xbuffer1p drivep bufferp vdd 0 bench_inv nf=2
Xbuffer2p bufferp inp vdd 0 bench_inv nf=4
Xbuffer1n driven buffern vdd 0 bench_inv nf=2
Xbuffer2n buffern inn vdd 0 bench_inv nf=4
Xdetector_load inp detector vdd 0 bench_inv nf=2
Xdetector_dummy inn dummy vdd 0 bench_inv nf=2     $ the limiter's dummy on outn
* Every node of the drive carries its wire load. An inverter output with only its own drain
* capacitance swings in one step at an edge, and at ff ngspice found the time step too small there.
Cw_drivep drivep 0 {cwire}
Cw_driven driven 0 {cwire}
Cw_bufferp bufferp 0 {cwire}
Cw_buffern buffern 0 {cwire}
Cw_detector detector 0 {cwire}
Cw_dummy dummy 0 {cwire}
Cw_inp inp 0 {cwire}
Cw_inn inn 0 {cwire}
Cw_outp outp 0 {cwire}
Cw_outn outn 0 {cwire}

* DEVICE UNDER TEST
Xdut inp inn crs2 crs1 crs0 dly3 dly2 dly1 dly0 0 ictl vbp band3 band2 band1 band0 outp outn vdd_dline 0 dline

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
Xclock ictl vbp hold idle band3 band2 band1 band0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 stopped vdd 0 rx_clock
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
.tran 1p 18200p uic

* DELAYS
.meas tran coarse0 trig v(inp) val={vdd/2} td=1980p rise=1 targ v(outp) val={vdd/2} td=2076p rise=1
.meas tran coarse1 trig v(inn) val={vdd/2} td=2428p rise=1 targ v(outn) val={vdd/2} td=2524p rise=1
.meas tran coarse2 trig v(inp) val={vdd/2} td=2908p rise=1 targ v(outp) val={vdd/2} td=3004p rise=1
.meas tran coarse3 trig v(inn) val={vdd/2} td=3420p rise=1 targ v(outn) val={vdd/2} td=3516p rise=1
.meas tran coarse4 trig v(inp) val={vdd/2} td=3980p rise=1 targ v(outp) val={vdd/2} td=4076p rise=1
.meas tran coarse5 trig v(inn) val={vdd/2} td=4572p rise=1 targ v(outn) val={vdd/2} td=4668p rise=1
.meas tran coarse6 trig v(inp) val={vdd/2} td=5196p rise=1 targ v(outp) val={vdd/2} td=5292p rise=1
.meas tran coarse7 trig v(inn) val={vdd/2} td=5868p rise=1 targ v(outn) val={vdd/2} td=5964p rise=1
.meas tran fine0 trig v(inp) val={vdd/2} td=6572p rise=1 targ v(outp) val={vdd/2} td=6668p rise=1
.meas tran fine1 trig v(inn) val={vdd/2} td=7164p rise=1 targ v(outn) val={vdd/2} td=7260p rise=1
.meas tran fine2 trig v(inp) val={vdd/2} td=7756p rise=1 targ v(outp) val={vdd/2} td=7852p rise=1
.meas tran fine3 trig v(inn) val={vdd/2} td=8364p rise=1 targ v(outn) val={vdd/2} td=8460p rise=1
.meas tran fine4 trig v(inp) val={vdd/2} td=8972p rise=1 targ v(outp) val={vdd/2} td=9068p rise=1
.meas tran fine5 trig v(inn) val={vdd/2} td=9580p rise=1 targ v(outn) val={vdd/2} td=9676p rise=1
.meas tran fine6 trig v(inp) val={vdd/2} td=10188p rise=1 targ v(outp) val={vdd/2} td=10284p rise=1
.meas tran fine7 trig v(inn) val={vdd/2} td=10812p rise=1 targ v(outn) val={vdd/2} td=10908p rise=1
.meas tran fine8 trig v(inp) val={vdd/2} td=11436p rise=1 targ v(outp) val={vdd/2} td=11532p rise=1
.meas tran fine9 trig v(inn) val={vdd/2} td=12060p rise=1 targ v(outn) val={vdd/2} td=12156p rise=1
.meas tran fine10 trig v(inp) val={vdd/2} td=12684p rise=1 targ v(outp) val={vdd/2} td=12780p rise=1
.meas tran fine11 trig v(inn) val={vdd/2} td=13324p rise=1 targ v(outn) val={vdd/2} td=13420p rise=1
.meas tran fine12 trig v(inp) val={vdd/2} td=13964p rise=1 targ v(outp) val={vdd/2} td=14060p rise=1
.meas tran fine13 trig v(inn) val={vdd/2} td=14604p rise=1 targ v(outn) val={vdd/2} td=14700p rise=1
.meas tran fine14 trig v(inp) val={vdd/2} td=15260p rise=1 targ v(outp) val={vdd/2} td=15356p rise=1
.meas tran fine15 trig v(inn) val={vdd/2} td=15916p rise=1 targ v(outn) val={vdd/2} td=16012p rise=1
.meas tran corner trig v(inp) val={vdd/2} td=16572p rise=1 targ v(outp) val={vdd/2} td=16668p rise=1
.meas tran current avg i(vdline) from=17686p to=18186p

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
