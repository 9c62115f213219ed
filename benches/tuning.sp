Ring tuning by idac and cp

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vidle idle 0 0
Xbias stopped ictle icp iidac vdd 0 bias
Nctle ictle ictle 0 0 nmos_rvt l=20n nfin=2                $ ctle reference diode

* BAND
* The search run steps through bands 0, 2, 4, 6 and 9; the main run holds the band it picked.
.param b3a=0 b3b=0 b3c=0 b3d=0 b3e=1
.param b2a=0 b2b=0 b2c=1 b2d=1 b2e=0
.param b1a=0 b1b=1 b1c=0 b1d=1 b1e=0
.param b0a=0 b0b=0 b0c=0 b0d=0 b0e=1
Vband3 band3_s 0 pwl(0 {vdd*b3a} 1.3n {vdd*b3a} 1.32n {vdd*b3b} 2.3n {vdd*b3b} 2.32n {vdd*b3c} 3.3n {vdd*b3c} 3.32n {vdd*b3d} 4.3n {vdd*b3d} 4.32n {vdd*b3e})
Vband2 band2_s 0 pwl(0 {vdd*b2a} 1.3n {vdd*b2a} 1.32n {vdd*b2b} 2.3n {vdd*b2b} 2.32n {vdd*b2c} 3.3n {vdd*b2c} 3.32n {vdd*b2d} 4.3n {vdd*b2d} 4.32n {vdd*b2e})
Vband1 band1_s 0 pwl(0 {vdd*b1a} 1.3n {vdd*b1a} 1.32n {vdd*b1b} 2.3n {vdd*b1b} 2.32n {vdd*b1c} 3.3n {vdd*b1c} 3.32n {vdd*b1d} 4.3n {vdd*b1d} 4.32n {vdd*b1e})
Vband0 band0_s 0 pwl(0 {vdd*b0a} 1.3n {vdd*b0a} 1.32n {vdd*b0b} 2.3n {vdd*b0b} 2.32n {vdd*b0c} 3.3n {vdd*b0c} 3.32n {vdd*b0d} 4.3n {vdd*b0d} 4.32n {vdd*b0e})
Rband3 band3_s band3 1k
Rband2 band2_s band2 1k
Rband1 band1_s band1 1k
Rband0 band0_s band0 1k

* CODES
* Mid code with four cp units up, then three units down, then the DAC at code 0 and at
* code 1023 with the cp idle.
Vc9 c9_s 0 pwl(0 {vdd} 6.4n {vdd} 6.42n 0 10.8n 0 10.82n {vdd})
Vc8 c8_s 0 pwl(0 0 10.8n 0 10.82n {vdd})
Vclow clow_s 0 pwl(0 0 10.8n 0 10.82n {vdd})
Vup up_s 0 pwl(0 {vdd} 3.7n {vdd} 3.72n 0)
Vdn dn_s 0 pwl(0 0 3.7n 0 3.72n {vdd} 6.4n {vdd} 6.42n 0)
Vg1 g1_s 0 pwl(0 {vdd} 6.4n {vdd} 6.42n 0)
Vg0 g0_s 0 pwl(0 {vdd} 3.7n {vdd} 3.72n 0)
Rc9 c9_s c9 1k
Rc8 c8_s c8 1k
Rclow clow_s clow 1k
Rup up_s up 1k
Rdn dn_s dn 1k
Rg1 g1_s g1 1k
Rg0 g0_s g0 1k
Ven en_s 0 {vdd}
Ren en_s en 1k
Vhold hold_s 0 pwl(0 {vdd} 100p {vdd} 120p 0)
Rhold hold_s hold 1k

* TUNING
Xidac c9 c8 clow clow clow clow clow clow clow clow en iidac ictl vdd 0 idac
Xcp up up up up dn dn dn dn g1 g0 en icp ictl vdd 0 cp
Cw_ictl ictl 0 {cwire}

* RING AND CLOCK BUFFERS
.include $ROOT/circuits/lane/rx_clock.sp
Xclock ictl vbp hold idle band3 band2 band1 band0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 stopped vdd 0 rx_clock

* CLOCK LOAD
* About 13 fins of gate on each clock, as a sampler clock input and two flop clock pins.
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

* Only what the measures read.
.save v(vdd) v(ck0)
.options klu

.control

* BAND SEARCH AT MID CODE
* One period of bands 0, 2, 4, 6 and 9, interpolated in log frequency to the band nearest
* 4 GHz. The bands are not evenly spaced, so the measured points are kept close together.
tran 2p 5.6n uic
let vth = mean(v(vdd))/2
set vth_saved = $&vth
meas tran sa1 when v(ck0)=$&vth rise=1 td=0.9n
meas tran sb1 when v(ck0)=$&vth rise=2 td=0.9n
meas tran sa2 when v(ck0)=$&vth rise=1 td=1.6n
meas tran sb2 when v(ck0)=$&vth rise=2 td=1.6n
meas tran sa3 when v(ck0)=$&vth rise=1 td=2.6n
meas tran sb3 when v(ck0)=$&vth rise=2 td=2.6n
meas tran sa4 when v(ck0)=$&vth rise=1 td=3.6n
meas tran sb4 when v(ck0)=$&vth rise=2 td=3.6n
meas tran sa5 when v(ck0)=$&vth rise=1 td=4.6n
meas tran sb5 when v(ck0)=$&vth rise=2 td=4.6n
compose lnf values 0 0 0 0 0
compose measured values 0 2 4 6 9
let lnf[0] = ln(1/(sb1-sa1))
let lnf[1] = ln(1/(sb2-sa2))
let lnf[2] = ln(1/(sb3-sa3))
let lnf[3] = ln(1/(sb4-sa4))
let lnf[4] = ln(1/(sb5-sa5))
let overrun = (sb1 gt 1.3n)+(sb2 gt 2.3n)+(sb3 gt 3.3n)+(sb4 gt 4.3n)+(sb5 gt 5.6n)
let band = 0
let best_distance = 1e9
let b = 0
while b < 16
  let segment = floor(b/2)
  if segment > 3
    let segment = 3
  end
  let estimate = lnf[segment]+(lnf[segment+1]-lnf[segment])*(b-measured[segment])/(measured[segment+1]-measured[segment])
  if abs(estimate-ln(4e9)) < best_distance
    let best_distance = abs(estimate-ln(4e9))
    let band = b
  end
  let b = b+1
end
let bit3 = floor(band/8)
let bit2 = floor(band/4)-2*floor(band/8)
let bit1 = floor(band/2)-2*floor(band/4)
let bit0 = band-2*floor(band/2)
set band_saved = $&band
set search_overrun = $&overrun
foreach window a b c d e
  alterparam b3$window = $&bit3
  alterparam b2$window = $&bit2
  alterparam b1$window = $&bit1
  alterparam b0$window = $&bit0
end
* A 4 ps cap moves the ring's phase at the cp step by 3 ps at tt, which cp_settle_ps reads,
* and moved the search's band at ss and 0.652 V from 8 to 7, so both runs stay at 2 ps.
reset
tran 2p 13.6n uic
let vth = $vth_saved

* FREQUENCY IN EACH WINDOW
* Eight periods each, from power-up settled for 1.3 ns, after a cp step for 0.3 ns
* and after a DAC step for 0.5 ns.
meas tran ta when v(ck0)=$&vth rise=1 td=1.3n
meas tran tb when v(ck0)=$&vth rise=9 td=1.3n
let f_up = 8/(tb-ta)
meas tran tc when v(ck0)=$&vth rise=1 td=4n
meas tran td when v(ck0)=$&vth rise=9 td=4n
let f_down = 8/(td-tc)
meas tran tk when v(ck0)=$&vth rise=1 td=6.9n
meas tran tl when v(ck0)=$&vth rise=9 td=6.9n
let f_code0 = 8/(tl-tk)
meas tran tm when v(ck0)=$&vth rise=1 td=11.3n
meas tran tn when v(ck0)=$&vth rise=9 td=11.3n
let f_code1023 = 8/(tn-tm)

* BAND CENTRE
* The cp idle at mid code lies between four units up and three down.
let f_mid = (3*f_up+4*f_down)/7

* WINDOW ENDS
* A measurement that runs into the next setting would mix two settings.
let overrun = $search_overrun+(tb gt 3.7n)+(td gt 6.4n)+(tl gt 10.8n)+(tn gt 13.6n)
if overrun gt 0
  echo a frequency window ran past its setting, so no figure is printed
end

* CP RESPONSE
* The step from four units up to three down is taken as settled in the first full period
* after it whose length is within a quarter of the step from the settled period.
meas tran t0 when v(ck0)=$&vth rise=1 td=3.7n
meas tran t1 when v(ck0)=$&vth rise=2 td=3.7n
meas tran t2 when v(ck0)=$&vth rise=3 td=3.7n
meas tran t3 when v(ck0)=$&vth rise=4 td=3.7n
let period_down = 1/f_down
let step = period_down-1/f_up
let settle = t3-3.7e-9
if abs(t1-t0-period_down) < step/4
  let settle = t0-3.7e-9
end
if abs(t2-t1-period_down) < step/4
  if settle > t1-3.7e-9
    let settle = t1-3.7e-9
  end
end

if overrun eq 0
  echo band = $band_saved
  let out = f_mid/1e9
  echo freq_mid_ghz = $&out
  let out = (f_code1023-f_code0)/f_mid/1023*100
  echo idac_lsb_pct = $&out
  let out = (f_code0/f_mid-1)*100
  echo idac_range_low_pct = $&out
  let out = (f_code1023/f_mid-1)*100
  echo idac_range_high_pct = $&out
  let out = (f_up-f_down)/f_mid/28*100
  echo cp_step_pct = $&out
  let out = settle*1e12
  echo cp_settle_ps = $&out
end

* CPU
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
.end
