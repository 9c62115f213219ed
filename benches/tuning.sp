Ring tuning by idac and cp

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vidle idle 0 0
Xbias idle ictle icp iidac vdd 0 bias
Nctle ictle ictle 0 0 nmos_rvt l=20n nfin=2                $ ctle reference diode

* CONTROLS
* The bias settles for 1 ns. All four cp units then sink until 2.2 ns and source until 3.4 ns.
* The DAC then steps from mid code to code 0 and to code 1023 with the cp idle.
Vdn dn_s 0 pwl(0 0 1n 0 1.001n {vdd} 2.2n {vdd} 2.201n 0)
Rdn dn_s dn 1k
Vup up_s 0 pwl(0 0 2.2n 0 2.201n {vdd} 3.4n {vdd} 3.401n 0)
Rup up_s up 1k
Vc9 c9_s 0 pwl(0 {vdd} 3.4n {vdd} 3.401n 0 4.6n 0 4.601n {vdd})
Rc9 c9_s c9 1k
Vclow clow_s 0 pwl(0 0 4.6n 0 4.601n {vdd})
Rclow clow_s clow 1k
Vc8 c8_s 0 pwl(0 0 4.6n 0 4.601n {vdd})
Rc8 c8_s c8 1k
Ven en_s 0 {vdd}
Ren en_s en 1k
Vhold hold_s 0 pwl(0 {vdd} 100p {vdd} 120p 0)
Rhold hold_s hold 1k
Vband3 band3 0 {vdd}
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0

* TUNING
Xidac c9 c8 clow clow clow clow clow clow clow clow en iidac ictl vdd 0 idac
Xcp up up up up dn dn dn dn 0 vdd en icp ictl vdd 0 cp

* RING AND CLOCK BUFFERS
Xring ictl hold idle band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 stopped vdd 0 ring
Xbuf0 ph0 ck0 vdd 0 clkbuf
Xbuf1 ph1 ck1 vdd 0 clkbuf
Xbuf2 ph2 ck2 vdd 0 clkbuf
Xbuf3 ph3 ck3 vdd 0 clkbuf
Xbuf4 ph4 ck4 vdd 0 clkbuf
Xbuf5 ph5 ck5 vdd 0 clkbuf
Xbuf6 ph6 ck6 vdd 0 clkbuf
Xbuf7 ph7 ck7 vdd 0 clkbuf

* PHASE WIRE LOAD
* The phase nets are ports of the ring, so their wire load sits here as in the lane's clock slice.
Cw_ph0 ph0 0 {cwire}
Cw_ph1 ph1 0 {cwire}
Cw_ph2 ph2 0 {cwire}
Cw_ph3 ph3 0 {cwire}
Cw_ph4 ph4 0 {cwire}
Cw_ph5 ph5 0 {cwire}
Cw_ph6 ph6 0 {cwire}
Cw_ph7 ph7 0 {cwire}

* CLOCK LOAD
Nloadn0 0 ck0 0 0 nmos_rvt l=20n nfin=7
Nloadp0 vdd ck0 vdd vdd pmos_rvt l=20n nfin=6
Nloadn1 0 ck1 0 0 nmos_rvt l=20n nfin=7
Nloadp1 vdd ck1 vdd vdd pmos_rvt l=20n nfin=6
Nloadn2 0 ck2 0 0 nmos_rvt l=20n nfin=7
Nloadp2 vdd ck2 vdd vdd pmos_rvt l=20n nfin=6
Nloadn3 0 ck3 0 0 nmos_rvt l=20n nfin=7
Nloadp3 vdd ck3 vdd vdd pmos_rvt l=20n nfin=6
Nloadn4 0 ck4 0 0 nmos_rvt l=20n nfin=7
Nloadp4 vdd ck4 vdd vdd pmos_rvt l=20n nfin=6
Nloadn5 0 ck5 0 0 nmos_rvt l=20n nfin=7
Nloadp5 vdd ck5 vdd vdd pmos_rvt l=20n nfin=6
Nloadn6 0 ck6 0 0 nmos_rvt l=20n nfin=7
Nloadp6 vdd ck6 vdd vdd pmos_rvt l=20n nfin=6
Nloadn7 0 ck7 0 0 nmos_rvt l=20n nfin=7
Nloadp7 vdd ck7 vdd vdd pmos_rvt l=20n nfin=6

.control
tran 1p 5.8n uic
let vth = mean(v(vdd))/2

* CP SINKING, THEN SOURCING, PERIOD BY PERIOD
meas tran ta when v(ck0)=$&vth rise=1 td=1.5n
meas tran tb when v(ck0)=$&vth rise=3 td=1.5n
let period_down = (tb-ta)/2
meas tran t0 when v(ck0)=$&vth rise=1 td=2.2n
meas tran t1 when v(ck0)=$&vth rise=2 td=2.2n
meas tran t2 when v(ck0)=$&vth rise=3 td=2.2n
meas tran t3 when v(ck0)=$&vth rise=4 td=2.2n
meas tran tc when v(ck0)=$&vth rise=1 td=2.6n
meas tran td when v(ck0)=$&vth rise=3 td=2.6n
let period_up = (td-tc)/2

* DAC ENDS
meas tran te when v(ck0)=$&vth rise=1 td=3.7n
meas tran tf when v(ck0)=$&vth rise=2 td=3.7n
meas tran tg when v(ck0)=$&vth rise=1 td=4.9n
meas tran th when v(ck0)=$&vth rise=3 td=4.9n
let f_mid = (1/period_down+1/period_up)/2
let f_code0 = 1/(tf-te)
let f_code1023 = 2/(th-tg)

* SETTLING
* The cp step is taken as settled in the first full period after the step whose length is
* within a quarter of the step from the settled period.
let step = period_down-period_up
let settle = t3-2.2e-9
if abs(t1-t0-period_up) < step/4
  let settle = t0-2.2e-9
end
if abs(t2-t1-period_up) < step/4
  if settle > t1-2.2e-9
    let settle = t1-2.2e-9
  end
end

let out = (f_code1023-f_code0)/f_mid/1023*100
echo idac_lsb_pct = $&out
let out = (f_code0/f_mid-1)*100
echo idac_range_low_pct = $&out
let out = (f_code1023/f_mid-1)*100
echo idac_range_high_pct = $&out
let out = (f_code1023-f_code0)/f_mid*100
echo idac_range_pct = $&out
let out = (1/period_up-1/period_down)/f_mid/8*100
echo cp_step_pct = $&out
let out = settle*1e12
echo cp_settle_ps = $&out
let out = f_mid/1e9
echo freq_mid_ghz = $&out
.endc
.end
