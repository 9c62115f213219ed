Reset path: ck1 landing, hold width and runt pulses

* RUN SETTINGS
* A run holds band ba and code ka until tb, then band bb and code kb. The data edges come in
* three trains: edge 0 at tfirst, then sixteen gaps of da + j*ia; edge 17 dmid later, then
* sixteen gaps of db + j*ib; then sixteen gaps of dc + j*ic.
.param ba=4 ka=256 bb=4 kb=768 tb=4.2n supply=1
.param tfirst=1 da=400p ia=15p dmid=1 db=400p ib=15p dc=1 ic=1p

* SUPPLIES
Vdd vdd 0 {vdd}
Vdetector vdd_detector 0 {vdd}

* CODES
Vband3 band3_source 0 pwl(0 {vdd*supply*(floor(ba/8)-2*floor(ba/16))} {tb} {vdd*supply*(floor(ba/8)-2*floor(ba/16))} {tb+1p} {vdd*supply*(floor(bb/8)-2*floor(bb/16))})
Rband3 band3_source band3 1k
Vband2 band2_source 0 pwl(0 {vdd*supply*(floor(ba/4)-2*floor(ba/8))} {tb} {vdd*supply*(floor(ba/4)-2*floor(ba/8))} {tb+1p} {vdd*supply*(floor(bb/4)-2*floor(bb/8))})
Rband2 band2_source band2 1k
Vband1 band1_source 0 pwl(0 {vdd*supply*(floor(ba/2)-2*floor(ba/4))} {tb} {vdd*supply*(floor(ba/2)-2*floor(ba/4))} {tb+1p} {vdd*supply*(floor(bb/2)-2*floor(bb/4))})
Rband1 band1_source band1 1k
Vband0 band0_source 0 pwl(0 {vdd*supply*(floor(ba/1)-2*floor(ba/2))} {tb} {vdd*supply*(floor(ba/1)-2*floor(ba/2))} {tb+1p} {vdd*supply*(floor(bb/1)-2*floor(bb/2))})
Rband0 band0_source band0 1k
Vc9 c9_source 0 pwl(0 {vdd*supply*(floor(ka/512)-2*floor(ka/1024))} {tb} {vdd*supply*(floor(ka/512)-2*floor(ka/1024))} {tb+1p} {vdd*supply*(floor(kb/512)-2*floor(kb/1024))})
Rc9 c9_source c9 1k
Vc8 c8_source 0 pwl(0 {vdd*supply*(floor(ka/256)-2*floor(ka/512))} {tb} {vdd*supply*(floor(ka/256)-2*floor(ka/512))} {tb+1p} {vdd*supply*(floor(kb/256)-2*floor(kb/512))})
Rc8 c8_source c8 1k
Vc7 c7_source 0 pwl(0 {vdd*supply*(floor(ka/128)-2*floor(ka/256))} {tb} {vdd*supply*(floor(ka/128)-2*floor(ka/256))} {tb+1p} {vdd*supply*(floor(kb/128)-2*floor(kb/256))})
Rc7 c7_source c7 1k
Vc6 c6_source 0 pwl(0 {vdd*supply*(floor(ka/64)-2*floor(ka/128))} {tb} {vdd*supply*(floor(ka/64)-2*floor(ka/128))} {tb+1p} {vdd*supply*(floor(kb/64)-2*floor(kb/128))})
Rc6 c6_source c6 1k
Vc5 c5_source 0 pwl(0 {vdd*supply*(floor(ka/32)-2*floor(ka/64))} {tb} {vdd*supply*(floor(ka/32)-2*floor(ka/64))} {tb+1p} {vdd*supply*(floor(kb/32)-2*floor(kb/64))})
Rc5 c5_source c5 1k
Vc4 c4_source 0 pwl(0 {vdd*supply*(floor(ka/16)-2*floor(ka/32))} {tb} {vdd*supply*(floor(ka/16)-2*floor(ka/32))} {tb+1p} {vdd*supply*(floor(kb/16)-2*floor(kb/32))})
Rc4 c4_source c4 1k
Vc3 c3_source 0 pwl(0 {vdd*supply*(floor(ka/8)-2*floor(ka/16))} {tb} {vdd*supply*(floor(ka/8)-2*floor(ka/16))} {tb+1p} {vdd*supply*(floor(kb/8)-2*floor(kb/16))})
Rc3 c3_source c3 1k
Vc2 c2_source 0 pwl(0 {vdd*supply*(floor(ka/4)-2*floor(ka/8))} {tb} {vdd*supply*(floor(ka/4)-2*floor(ka/8))} {tb+1p} {vdd*supply*(floor(kb/4)-2*floor(kb/8))})
Rc2 c2_source c2 1k
Vc1 c1_source 0 pwl(0 {vdd*supply*(floor(ka/2)-2*floor(ka/4))} {tb} {vdd*supply*(floor(ka/2)-2*floor(ka/4))} {tb+1p} {vdd*supply*(floor(kb/2)-2*floor(kb/4))})
Rc1 c1_source c1 1k
Vc0 c0_source 0 pwl(0 {vdd*supply*(floor(ka/1)-2*floor(ka/2))} {tb} {vdd*supply*(floor(ka/1)-2*floor(ka/2))} {tb+1p} {vdd*supply*(floor(kb/1)-2*floor(kb/2))})
Rc0 c0_source c0 1k

* BIAS AND TUNING
Xbias stopped ictle icp iidac vdd 0 bias
Nctle ictle ictle 0 0 nmos_rvt l=20n nfin=2     $ ctle reference diode
Xcp 0 0 0 0 0 0 0 0 0 0 vdd icp ictl vdd 0 cp
Xidac c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd iidac ictl vdd 0 idac
Cw_ictl ictl 0 {cwire}
Cw_stopped stopped 0 {cwire}

* DATA
Vdata data_source 0 pwl(0 0 {tfirst+0*da+0*ia} 0 {tfirst+0*da+0*ia+20p} {vdd} {tfirst+0*da+0*ia+120p} {vdd}
+ {tfirst+0*da+0*ia+140p} 0 {tfirst+1*da+0*ia} 0 {tfirst+1*da+0*ia+20p} {vdd} {tfirst+1*da+0*ia+120p} {vdd}
+ {tfirst+1*da+0*ia+140p} 0 {tfirst+2*da+1*ia} 0 {tfirst+2*da+1*ia+20p} {vdd} {tfirst+2*da+1*ia+120p} {vdd}
+ {tfirst+2*da+1*ia+140p} 0 {tfirst+3*da+3*ia} 0 {tfirst+3*da+3*ia+20p} {vdd} {tfirst+3*da+3*ia+120p} {vdd}
+ {tfirst+3*da+3*ia+140p} 0 {tfirst+4*da+6*ia} 0 {tfirst+4*da+6*ia+20p} {vdd} {tfirst+4*da+6*ia+120p} {vdd}
+ {tfirst+4*da+6*ia+140p} 0 {tfirst+5*da+10*ia} 0 {tfirst+5*da+10*ia+20p} {vdd} {tfirst+5*da+10*ia+120p} {vdd}
+ {tfirst+5*da+10*ia+140p} 0 {tfirst+6*da+15*ia} 0 {tfirst+6*da+15*ia+20p} {vdd}
+ {tfirst+6*da+15*ia+120p} {vdd} {tfirst+6*da+15*ia+140p} 0 {tfirst+7*da+21*ia} 0
+ {tfirst+7*da+21*ia+20p} {vdd} {tfirst+7*da+21*ia+120p} {vdd} {tfirst+7*da+21*ia+140p} 0
+ {tfirst+8*da+28*ia} 0 {tfirst+8*da+28*ia+20p} {vdd} {tfirst+8*da+28*ia+120p} {vdd}
+ {tfirst+8*da+28*ia+140p} 0 {tfirst+9*da+36*ia} 0 {tfirst+9*da+36*ia+20p} {vdd}
+ {tfirst+9*da+36*ia+120p} {vdd} {tfirst+9*da+36*ia+140p} 0 {tfirst+10*da+45*ia} 0
+ {tfirst+10*da+45*ia+20p} {vdd} {tfirst+10*da+45*ia+120p} {vdd} {tfirst+10*da+45*ia+140p} 0
+ {tfirst+11*da+55*ia} 0 {tfirst+11*da+55*ia+20p} {vdd} {tfirst+11*da+55*ia+120p} {vdd}
+ {tfirst+11*da+55*ia+140p} 0 {tfirst+12*da+66*ia} 0 {tfirst+12*da+66*ia+20p} {vdd}
+ {tfirst+12*da+66*ia+120p} {vdd} {tfirst+12*da+66*ia+140p} 0 {tfirst+13*da+78*ia} 0
+ {tfirst+13*da+78*ia+20p} {vdd} {tfirst+13*da+78*ia+120p} {vdd} {tfirst+13*da+78*ia+140p} 0
+ {tfirst+14*da+91*ia} 0 {tfirst+14*da+91*ia+20p} {vdd} {tfirst+14*da+91*ia+120p} {vdd}
+ {tfirst+14*da+91*ia+140p} 0 {tfirst+15*da+105*ia} 0 {tfirst+15*da+105*ia+20p} {vdd}
+ {tfirst+15*da+105*ia+120p} {vdd} {tfirst+15*da+105*ia+140p} 0 {tfirst+16*da+120*ia} 0
+ {tfirst+16*da+120*ia+20p} {vdd} {tfirst+16*da+120*ia+120p} {vdd} {tfirst+16*da+120*ia+140p} 0
+ {tfirst+16*da+120*ia+dmid+0*db+0*ib} 0 {tfirst+16*da+120*ia+dmid+0*db+0*ib+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+0*db+0*ib+120p} {vdd} {tfirst+16*da+120*ia+dmid+0*db+0*ib+140p} 0
+ {tfirst+16*da+120*ia+dmid+1*db+0*ib} 0 {tfirst+16*da+120*ia+dmid+1*db+0*ib+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+1*db+0*ib+120p} {vdd} {tfirst+16*da+120*ia+dmid+1*db+0*ib+140p} 0
+ {tfirst+16*da+120*ia+dmid+2*db+1*ib} 0 {tfirst+16*da+120*ia+dmid+2*db+1*ib+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+2*db+1*ib+120p} {vdd} {tfirst+16*da+120*ia+dmid+2*db+1*ib+140p} 0
+ {tfirst+16*da+120*ia+dmid+3*db+3*ib} 0 {tfirst+16*da+120*ia+dmid+3*db+3*ib+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+3*db+3*ib+120p} {vdd} {tfirst+16*da+120*ia+dmid+3*db+3*ib+140p} 0
+ {tfirst+16*da+120*ia+dmid+4*db+6*ib} 0 {tfirst+16*da+120*ia+dmid+4*db+6*ib+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+4*db+6*ib+120p} {vdd} {tfirst+16*da+120*ia+dmid+4*db+6*ib+140p} 0
+ {tfirst+16*da+120*ia+dmid+5*db+10*ib} 0 {tfirst+16*da+120*ia+dmid+5*db+10*ib+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+5*db+10*ib+120p} {vdd} {tfirst+16*da+120*ia+dmid+5*db+10*ib+140p} 0
+ {tfirst+16*da+120*ia+dmid+6*db+15*ib} 0 {tfirst+16*da+120*ia+dmid+6*db+15*ib+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+6*db+15*ib+120p} {vdd} {tfirst+16*da+120*ia+dmid+6*db+15*ib+140p} 0
+ {tfirst+16*da+120*ia+dmid+7*db+21*ib} 0 {tfirst+16*da+120*ia+dmid+7*db+21*ib+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+7*db+21*ib+120p} {vdd} {tfirst+16*da+120*ia+dmid+7*db+21*ib+140p} 0
+ {tfirst+16*da+120*ia+dmid+8*db+28*ib} 0 {tfirst+16*da+120*ia+dmid+8*db+28*ib+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+8*db+28*ib+120p} {vdd} {tfirst+16*da+120*ia+dmid+8*db+28*ib+140p} 0
+ {tfirst+16*da+120*ia+dmid+9*db+36*ib} 0 {tfirst+16*da+120*ia+dmid+9*db+36*ib+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+9*db+36*ib+120p} {vdd} {tfirst+16*da+120*ia+dmid+9*db+36*ib+140p} 0
+ {tfirst+16*da+120*ia+dmid+10*db+45*ib} 0 {tfirst+16*da+120*ia+dmid+10*db+45*ib+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+10*db+45*ib+120p} {vdd} {tfirst+16*da+120*ia+dmid+10*db+45*ib+140p} 0
+ {tfirst+16*da+120*ia+dmid+11*db+55*ib} 0 {tfirst+16*da+120*ia+dmid+11*db+55*ib+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+11*db+55*ib+120p} {vdd} {tfirst+16*da+120*ia+dmid+11*db+55*ib+140p} 0
+ {tfirst+16*da+120*ia+dmid+12*db+66*ib} 0 {tfirst+16*da+120*ia+dmid+12*db+66*ib+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+12*db+66*ib+120p} {vdd} {tfirst+16*da+120*ia+dmid+12*db+66*ib+140p} 0
+ {tfirst+16*da+120*ia+dmid+13*db+78*ib} 0 {tfirst+16*da+120*ia+dmid+13*db+78*ib+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+13*db+78*ib+120p} {vdd} {tfirst+16*da+120*ia+dmid+13*db+78*ib+140p} 0
+ {tfirst+16*da+120*ia+dmid+14*db+91*ib} 0 {tfirst+16*da+120*ia+dmid+14*db+91*ib+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+14*db+91*ib+120p} {vdd} {tfirst+16*da+120*ia+dmid+14*db+91*ib+140p} 0
+ {tfirst+16*da+120*ia+dmid+15*db+105*ib} 0 {tfirst+16*da+120*ia+dmid+15*db+105*ib+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+15*db+105*ib+120p} {vdd} {tfirst+16*da+120*ia+dmid+15*db+105*ib+140p} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib} 0 {tfirst+16*da+120*ia+dmid+16*db+120*ib+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+120p} {vdd} {tfirst+16*da+120*ia+dmid+16*db+120*ib+140p} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+1*dc+0*ic} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+1*dc+0*ic+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+1*dc+0*ic+120p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+1*dc+0*ic+140p} 0 {tfirst+16*da+120*ia+dmid+16*db+120*ib+2*dc+1*ic} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+2*dc+1*ic+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+2*dc+1*ic+120p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+2*dc+1*ic+140p} 0 {tfirst+16*da+120*ia+dmid+16*db+120*ib+3*dc+3*ic} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+3*dc+3*ic+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+3*dc+3*ic+120p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+3*dc+3*ic+140p} 0 {tfirst+16*da+120*ia+dmid+16*db+120*ib+4*dc+6*ic} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+4*dc+6*ic+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+4*dc+6*ic+120p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+4*dc+6*ic+140p} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+5*dc+10*ic} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+5*dc+10*ic+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+5*dc+10*ic+120p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+5*dc+10*ic+140p} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+6*dc+15*ic} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+6*dc+15*ic+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+6*dc+15*ic+120p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+6*dc+15*ic+140p} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+7*dc+21*ic} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+7*dc+21*ic+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+7*dc+21*ic+120p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+7*dc+21*ic+140p} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+8*dc+28*ic} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+8*dc+28*ic+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+8*dc+28*ic+120p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+8*dc+28*ic+140p} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+9*dc+36*ic} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+9*dc+36*ic+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+9*dc+36*ic+120p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+9*dc+36*ic+140p} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+10*dc+45*ic} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+10*dc+45*ic+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+10*dc+45*ic+120p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+10*dc+45*ic+140p} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+11*dc+55*ic} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+11*dc+55*ic+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+11*dc+55*ic+120p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+11*dc+55*ic+140p} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+12*dc+66*ic} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+12*dc+66*ic+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+12*dc+66*ic+120p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+12*dc+66*ic+140p} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+13*dc+78*ic} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+13*dc+78*ic+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+13*dc+78*ic+120p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+13*dc+78*ic+140p} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+14*dc+91*ic} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+14*dc+91*ic+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+14*dc+91*ic+120p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+14*dc+91*ic+140p} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+15*dc+105*ic} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+15*dc+105*ic+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+15*dc+105*ic+120p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+15*dc+105*ic+140p} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+16*dc+120*ic} 0
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+16*dc+120*ic+20p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+16*dc+120*ic+120p} {vdd}
+ {tfirst+16*da+120*ia+dmid+16*db+120*ib+16*dc+120*ic+140p} 0)
Rdata data_source drive {1k*rscale}
Cdrive drive 0 {20f*cscale}     $ a 20 ps RC edge into the driver, as a gate output gives
Xdrive1 drive driveb vdd 0 bench_inv nf=2
Xdrive2 driveb din vdd 0 bench_inv nf=4
Xdin_load din din_load vdd 0 bench_inv nf=4     $ dline input

* MODES
Vidle idle 0 0
Vcal cal 0 {vdd}
Vsel8 sel8 0 0
Vrst_en rst_en 0 {vdd}

* RESET PATH AND CLOCK SLICE
.include $ROOT/circuits/lane/rx_clock.sp
Xdet din cal sel8 rst_en idle ictl band3 band2 band1 band0 hold vdd_detector 0 edge_det
Xclock ictl hold idle band3 band2 band1 band0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 stopped vdd 0 rx_clock
Cw_hold hold 0 {cwire}

* SAMPLER AND ALEXANDER CLOCK PINS
* A sampler clock pin is 3 NMOS and 4 PMOS fins of gate, the alexander buffers on ck2 and
* ck5 one fin each. The deserialiser is the real one.
Nclockn0 0 ck0 0 0 nmos_rvt l=20n nfin=3
Nclockp0 vdd ck0 vdd vdd pmos_rvt l=20n nfin=4
Cw_ck0 ck0 0 {2*cwire}
Nclockn1 0 ck1 0 0 nmos_rvt l=20n nfin=3
Nclockp1 vdd ck1 vdd vdd pmos_rvt l=20n nfin=4
Cw_ck1 ck1 0 {2*cwire}
Nclockn2 0 ck2 0 0 nmos_rvt l=20n nfin=4
Nclockp2 vdd ck2 vdd vdd pmos_rvt l=20n nfin=5
Cw_ck2 ck2 0 {2*cwire}
Nclockn3 0 ck3 0 0 nmos_rvt l=20n nfin=3
Nclockp3 vdd ck3 vdd vdd pmos_rvt l=20n nfin=4
Cw_ck3 ck3 0 {2*cwire}
Nclockn4 0 ck4 0 0 nmos_rvt l=20n nfin=3
Nclockp4 vdd ck4 vdd vdd pmos_rvt l=20n nfin=4
Cw_ck4 ck4 0 {2*cwire}
Nclockn5 0 ck5 0 0 nmos_rvt l=20n nfin=4
Nclockp5 vdd ck5 vdd vdd pmos_rvt l=20n nfin=5
Cw_ck5 ck5 0 {2*cwire}
Nclockn6 0 ck6 0 0 nmos_rvt l=20n nfin=3
Nclockp6 vdd ck6 vdd vdd pmos_rvt l=20n nfin=4
Cw_ck6 ck6 0 {2*cwire}
Nclockn7 0 ck7 0 0 nmos_rvt l=20n nfin=3
Nclockp7 vdd ck7 vdd vdd pmos_rvt l=20n nfin=4
Cw_ck7 ck7 0 {2*cwire}

* DESERIALISER
* Sampler outputs held at an alternating pattern.
Xdeser vdd 0 vdd 0 vdd 0 vdd 0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 clk1g cal_pat vdd 0 deser

.subckt bench_inv a y vdd vss nf=2
Np y a vdd vdd pmos_rvt l=20n nfin={nf}
Nn y a vss vss nmos_rvt l=20n nfin={nf}
.ends bench_inv

.save v(vdd) v(din) v(hold) v(xclock.ph0) i(vdetector) v(clk1g) v(cal_pat)
.save v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7)

* The lane's own integration method and tolerance. With the default 1 uV node tolerance, or a
* data edge with sharp corners, the run stopped on a time step too small after a data edge.
.options method=gear reltol=1e-3 vntol=1e-5 abstol=1e-10

.control

* BAND SEARCH
* Codes 256 and 768 of one band a run, from band 4, with the data held low. A band that misses
* the middle half moves by the count that its frequency and the nominal 6.5 % step call for,
* three runs at most.
set band = 4
set found = 0
set failures = 0
repeat 3
  if $found = 0
    alterparam ba = $band
    alterparam bb = $band
    reset
    tran 2p 7.5n uic
    let vth = v(vdd)[0] / 2
    meas tran low_first when v(ck0)=$&vth rise=1 td=1.5n
    meas tran low_last when v(ck0)=$&vth rise=9 td=1.5n
    meas tran high_first when v(ck0)=$&vth rise=1 td=4.7n
    meas tran high_last when v(ck0)=$&vth rise=9 td=4.7n
    let f_low = 8 / (low_last - low_first)
    let f_high = 8 / (high_last - high_first)
    let position = (256 + 512 * (4e9 - f_low) / (f_high - f_low)) / 1023
    if low_last > 4.2e-9
      set failures = 1
    end
    set f_low_saved = $&f_low
    set f_high_saved = $&f_high
    set band_saved = $band
    if position >= 0.25
      if position <= 0.75
        set found = 1
      end
    end
    if $found = 0
      let shift = floor(ln(sqrt(f_low * f_high) / 4e9) / ln(1.065) + 0.5)
      if shift = 0
        let shift = 1
        if position > 0.5
          let shift = -1
        end
      end
      let next = min(max($band + shift, 0), 15)
      set band = $&next
    end
  end
end

* CODES
* Locked at 4 GHz, slow and fast 5 % off it, on the straight line through codes 256 and 768.
let f_low = $f_low_saved
let f_high = $f_high_saved
let code = min(max(floor(256 + 512 * (4e9 - f_low) / (f_high - f_low) + 0.5), 0), 1023)
set code_lock = $&code
let period = 512 / (f_low * 512 + (f_high - f_low) * (code - 256))
set period_lock = $&period
let code = min(max(floor(256 + 512 * (3.8e9 - f_low) / (f_high - f_low) + 0.5), 0), 1023)
set code_slow = $&code
let period = 512 / (f_low * 512 + (f_high - f_low) * (code - 256))
set period_slow = $&period
let code = min(max(floor(256 + 512 * (4.2e9 - f_low) / (f_high - f_low) + 0.5), 0), 1023)
set code_fast = $&code
let period = 512 / (f_low * 512 + (f_high - f_low) * (code - 256))
set period_fast = $&period
echo best_band = $band_saved
echo code_locked = $code_lock
echo code_slow = $code_slow
echo code_fast = $code_fast

* RESETS
* Run 1: sixteen resets at the locked code, each gap a sixteenth of a period longer than the
* one before so that they fall at sixteen offsets across a ring period, then the same at the
* slow code. Run 2: the same at the fast code, then back at the locked code with the hold
* swept in 1 ps steps from a ph0 rise and from a ck2 rise. The first edge of a train finds
* the ring free.
set spread_worst = 0
set hold_worst = 0
set latency_worst = 0
set narrow_ck = 1
set narrow_ck2 = 1
set narrow_clk1g = 1
set narrow_cal_pat = 1
set run = 0
repeat 2
  let run = $run + 1
  set run = $&run
  alterparam ba = $band_saved
  alterparam bb = $band_saved
  alterparam tfirst = 4n
  alterparam da = 400p
  alterparam dmid = 3.1n
  let gap_a = 400e-12
  if $run = 1
    alterparam ka = $code_lock
    alterparam kb = $code_slow
    let step_a = $period_lock / 16
    let gap_b = 400e-12
    let step_b = $period_slow / 16
    let gap_c = 1
    let edges = 33
  else
    alterparam ka = $code_fast
    alterparam kb = $code_lock
    let step_a = $period_fast / 16
    let gap_b = $sweep_first
    let step_b = 1e-12
    let gap_c = $sweep_second
    let edges = 49
  end
  alterparam ia = $&step_a
  alterparam db = $&gap_b
  alterparam ib = $&step_b
  alterparam dc = $&gap_c
  alterparam ic = 1p
  let t_16 = 4e-9 + 16 * gap_a + 120 * step_a
  let t_change = t_16 + 0.3e-9
  alterparam tb = $&t_change
  let t_stop = t_16 + 3.1e-9 + 16 * gap_b + 120 * step_b + 0.9e-9
  if edges > 33
    let t_stop = t_stop + 16 * gap_c + 120e-12
  end

  * A new run starts a new plot, so the run's settings pass to it as variables.
  set gap_a = $&gap_a
  set step_a = $&step_a
  set gap_b = $&gap_b
  set step_b = $&step_b
  set gap_c = $&gap_c
  set edges = $&edges
  reset
  tran 2p $&t_stop uic
  let vth = v(vdd)[0] / 2
  let gap_a = $gap_a
  let step_a = $step_a
  let gap_b = $gap_b
  let step_b = $step_b
  let gap_c = $gap_c
  let edges = $edges
  let t_16 = 4e-9 + 16 * gap_a + 120 * step_a
  let t_change = t_16 + 0.3e-9
  let t_17 = t_16 + 3.1e-9
  let t_33 = t_17 + 16 * gap_b + 120 * step_b

  * free-running period before each train
  meas tran free_a_first when v(ck0)=$&vth rise=1 td=1.5n
  meas tran free_a_last when v(ck0)=$&vth rise=9 td=1.5n
  let t_free = t_change + 0.5e-9
  meas tran free_b_first when v(ck0)=$&vth rise=1 td=$&t_free
  meas tran free_b_last when v(ck0)=$&vth rise=9 td=$&t_free
  let period_a = (free_a_last - free_a_first) / 8
  let period_b = (free_b_last - free_b_first) / 8
  if free_a_last > 3.95e-9
    set failures = 1
  end
  if free_b_last > t_17 - 50e-12
    set failures = 1
  end

  let land_min = vector(3) * 0 + 1
  let land_max = vector(3) * 0 - 1
  let land_sum = 0
  let phase_sum = 0
  let phase2_sum = 0
  let k = 1
  while k <= edges
    if k = 17
      let skipped = k
    else
      if k <= 16
        let t_edge = 4e-9 + k * gap_a + k * (k - 1) / 2 * step_a
        let gap = gap_a + (k - 1) * step_a
        let period = period_a
        let train = 0
      else
        if k <= 33
          let j = k - 17
          let t_edge = t_17 + j * gap_b + j * (j - 1) / 2 * step_b
          let gap = gap_b + (j - 1) * step_b
          let train = 1
        else
          let j = k - 33
          let t_edge = t_33 + j * gap_c + j * (j - 1) / 2 * 1e-12
          let gap = gap_c + (j - 1) * 1e-12
          let train = 2
        end
        let period = period_b
      end
      let t_look = t_edge - 5e-12
      meas tran edge when v(din)=$&vth rise=1 td=$&t_look
      meas tran hold_rise when v(hold)=$&vth rise=1 td=$&edge
      meas tran hold_fall when v(hold)=$&vth fall=1 td=$&hold_rise
      meas tran landing when v(ck1)=$&vth rise=1 td=$&hold_fall
      let t_back = hold_rise - period
      meas tran ph0_before when v(xclock.ph0)=$&vth rise=1 td=$&t_back
      meas tran ck2_before when v(ck2)=$&vth rise=1 td=$&t_back
      let land = landing - edge
      if train = 0
        let land_min[0] = min(land_min[0], land)
        let land_max[0] = max(land_max[0], land)
        let land_sum = land_sum + land
      end
      if train = 1
        let land_min[1] = min(land_min[1], land)
        let land_max[1] = max(land_max[1], land)
      end
      if train = 2
        let land_min[2] = min(land_min[2], land)
        let land_max[2] = max(land_max[2], land)
      end
      let error = max(abs((hold_fall - hold_rise) / (period / 2) - 1), $hold_worst)
      set hold_worst = $&error
      let latency = max(hold_rise - edge, $latency_worst)
      set latency_worst = $&latency

      * where the hold rose against the last ph0 and ck2 rise, less the gap before its edge
      let phase = hold_rise - ph0_before - gap
      let phase = phase - period * floor(phase / period)
      let phase2 = hold_rise - ck2_before - gap
      let phase2 = phase2 - period * floor(phase2 / period)
      if k = 1
        let phase_first = phase
        let phase2_first = phase2
      end
      if k <= 16
        let offset = phase - phase_first
        let phase_sum = phase_sum + offset - period * floor(offset / period + 0.5)
        let offset = phase2 - phase2_first
        let phase2_sum = phase2_sum + offset - period * floor(offset / period + 0.5)
      end
      unlet edge hold_rise hold_fall landing ph0_before ck2_before
    end
    let k = k + 1
  end

  let spread = (land_max - land_min) * 1e12
  if $run = 1
    let out = spread[0]
    echo ck1_land_spread_locked_ps = $&out
    let out = spread[1]
    echo ck1_land_spread_slow_ps = $&out
    let out = land_sum / 16 * 1e12
    echo ck1_land_ps = $&out
    let out = 1e-9 / period_a
    echo freq_locked_ghz = $&out
    let out = 1e-9 / period_b
    echo freq_slow_ghz = $&out
    let out = vecmax(spread[0,1])

    * gaps that put the hold 0 ps after a ph0 rise and after a ck2 rise, at least 400 ps long
    let phase = phase_first + phase_sum / 16
    let gap = -phase - period_a * floor(-phase / period_a)
    let gap = gap + period_a * floor((400e-12 - gap) / period_a + 1)
    set sweep_first = $&gap
    let phase2 = phase2_first + phase2_sum / 16
    let gap = -phase2 - period_a * floor(-phase2 / period_a)
    let gap = gap + period_a * floor((400e-12 - gap) / period_a + 1)
    set sweep_second = $&gap
  else
    let out = spread[0]
    echo ck1_land_spread_fast_ps = $&out
    let out = 1e-9 / period_a
    echo freq_fast_ghz = $&out
    let out = max(land_max[1], land_max[2]) - min(land_min[1], land_min[2])
    let out = out * 1e12
    echo ck1_land_spread_sweep_ps = $&out
    let out = max(out, spread[0])
  end
  let out = max(out, $spread_worst)
  set spread_worst = $&out

  * NARROWEST PULSES
  * Complete pulses only, from just before the first reset to the end of the run.
  let tstart = 3.95e-9
  foreach signal ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 clk1g cal_pat
    let above = v($signal) gt vth
    let count = length(above)
    let after = time[1,count-1] gt tstart
    let rises = floor(mean((above[1,count-1] gt above[0,count-2]) * after) * (count - 1) + 0.5)
    let falls = floor(mean((above[1,count-1] lt above[0,count-2]) * after) * (count - 1) + 0.5)
    let highs = rises - above[count-1]
    let lows = falls - 1 + above[count-1]
    let narrow = 1
    let n = 1
    while n <= highs
      meas tran rise_time when v($signal)=$&vth rise=$&n td=$&tstart
      meas tran fall_time when v($signal)=$&vth fall=1 td=$&rise_time
      let narrow = min(narrow, fall_time - rise_time)
      unlet rise_time fall_time
      let n = n + 1
    end
    let n = 1
    while n <= lows
      meas tran fall_time when v($signal)=$&vth fall=$&n td=$&tstart
      meas tran rise_time when v($signal)=$&vth rise=1 td=$&fall_time
      let narrow = min(narrow, rise_time - fall_time)
      unlet rise_time fall_time
      let n = n + 1
    end
    if rises < 2
      set failures = 1
    end
    let narrow_$signal = narrow
  end
  let narrow = min(narrow_clk1g, $narrow_clk1g)
  set narrow_clk1g = $&narrow
  let narrow = min(narrow_cal_pat, $narrow_cal_pat)
  set narrow_cal_pat = $&narrow
  let narrow = min(narrow_ck2, $narrow_ck2)
  set narrow_ck2 = $&narrow
  let narrow = min(min(min(narrow_ck0, narrow_ck1), min(narrow_ck2, narrow_ck3)), min(min(narrow_ck4, narrow_ck5), min(narrow_ck6, narrow_ck7)))
  let narrow = min(narrow, $narrow_ck)
  set narrow_ck = $&narrow
  if $run = 1
    meas tran detector_current avg i(vdetector) from=4n to=$&t_16
    let out = -detector_current * 1e6
    echo edge_det_ua = $&out
  end
end

* FIGURES
let out = $spread_worst
echo ck1_land_spread_ps = $&out
let out = $hold_worst * 100
echo hold_error_pct = $&out
let out = $latency_worst * 1e12
echo hold_latency_ps = $&out
let out = $narrow_ck * 1e12
echo min_ck_pulse_ps = $&out
let out = $narrow_ck2 * 1e12
echo min_ck2_pulse_ps = $&out
let out = $narrow_clk1g * 1e12
echo min_clk1g_pulse_ps = $&out
let out = $narrow_cal_pat * 1e12
echo min_cal_pat_pulse_ps = $&out
echo reset_failures = $failures
.endc

.end
