Ring band and tuning coverage

* WINDOW SETTINGS
* Each 1 ns window holds one band and one DAC code. The DAC code is set through c9, c8 and
* the eight low bits tied together, which covers codes 0, 256, 512, 768 and 1023.
.param band1=8 c9w1=1 c8w1=0 clw1=0
.param band2=8 c9w2=0 c8w2=0 clw2=0
.param band3=8 c9w3=1 c8w3=1 clw3=1
.param band4=0 c9w4=0 c8w4=0 clw4=0
.param band5=0 c9w5=1 c8w5=1 clw5=1
.param band6=15 c9w6=0 c8w6=0 clw6=0
.param band7=15 c9w7=1 c8w7=1 clw7=1

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vring vring 0 {vdd}
Vidle idle 0 0
Xbias stopped ictle icp iidac vdd 0 bias
Nctle ictle ictle 0 0 nmos_rvt l=20n nfin=2                $ ctle reference diode
Ncp_dummy icp icp 0 0 nmos_rvt l=20n nfin=4

* CONTROLS
Vband3 band3_s 0 pwl(0n {vdd*(floor(band1/8))} 1.0n {vdd*(floor(band1/8))} 1.001n {vdd*(floor(band2/8))} 2.0n {vdd*(floor(band2/8))} 2.001n {vdd*(floor(band3/8))} 3.0n {vdd*(floor(band3/8))} 3.001n {vdd*(floor(band4/8))} 4.0n {vdd*(floor(band4/8))} 4.001n {vdd*(floor(band5/8))} 5.0n {vdd*(floor(band5/8))} 5.001n {vdd*(floor(band6/8))} 6.0n {vdd*(floor(band6/8))} 6.001n {vdd*(floor(band7/8))} 7.0n {vdd*(floor(band7/8))})
Rband3 band3_s band3 1k
Vband2 band2_s 0 pwl(0n {vdd*(floor(band1/4)-2*floor(band1/8))} 1.0n {vdd*(floor(band1/4)-2*floor(band1/8))} 1.001n {vdd*(floor(band2/4)-2*floor(band2/8))} 2.0n {vdd*(floor(band2/4)-2*floor(band2/8))} 2.001n {vdd*(floor(band3/4)-2*floor(band3/8))} 3.0n {vdd*(floor(band3/4)-2*floor(band3/8))} 3.001n {vdd*(floor(band4/4)-2*floor(band4/8))} 4.0n {vdd*(floor(band4/4)-2*floor(band4/8))} 4.001n {vdd*(floor(band5/4)-2*floor(band5/8))} 5.0n {vdd*(floor(band5/4)-2*floor(band5/8))} 5.001n {vdd*(floor(band6/4)-2*floor(band6/8))} 6.0n {vdd*(floor(band6/4)-2*floor(band6/8))} 6.001n {vdd*(floor(band7/4)-2*floor(band7/8))} 7.0n {vdd*(floor(band7/4)-2*floor(band7/8))})
Rband2 band2_s band2 1k
Vband1 band1_s 0 pwl(0n {vdd*(floor(band1/2)-2*floor(band1/4))} 1.0n {vdd*(floor(band1/2)-2*floor(band1/4))} 1.001n {vdd*(floor(band2/2)-2*floor(band2/4))} 2.0n {vdd*(floor(band2/2)-2*floor(band2/4))} 2.001n {vdd*(floor(band3/2)-2*floor(band3/4))} 3.0n {vdd*(floor(band3/2)-2*floor(band3/4))} 3.001n {vdd*(floor(band4/2)-2*floor(band4/4))} 4.0n {vdd*(floor(band4/2)-2*floor(band4/4))} 4.001n {vdd*(floor(band5/2)-2*floor(band5/4))} 5.0n {vdd*(floor(band5/2)-2*floor(band5/4))} 5.001n {vdd*(floor(band6/2)-2*floor(band6/4))} 6.0n {vdd*(floor(band6/2)-2*floor(band6/4))} 6.001n {vdd*(floor(band7/2)-2*floor(band7/4))} 7.0n {vdd*(floor(band7/2)-2*floor(band7/4))})
Rband1 band1_s band1 1k
Vband0 band0_s 0 pwl(0n {vdd*(band1-2*floor(band1/2))} 1.0n {vdd*(band1-2*floor(band1/2))} 1.001n {vdd*(band2-2*floor(band2/2))} 2.0n {vdd*(band2-2*floor(band2/2))} 2.001n {vdd*(band3-2*floor(band3/2))} 3.0n {vdd*(band3-2*floor(band3/2))} 3.001n {vdd*(band4-2*floor(band4/2))} 4.0n {vdd*(band4-2*floor(band4/2))} 4.001n {vdd*(band5-2*floor(band5/2))} 5.0n {vdd*(band5-2*floor(band5/2))} 5.001n {vdd*(band6-2*floor(band6/2))} 6.0n {vdd*(band6-2*floor(band6/2))} 6.001n {vdd*(band7-2*floor(band7/2))} 7.0n {vdd*(band7-2*floor(band7/2))})
Rband0 band0_s band0 1k
Vc9 c9_s 0 pwl(0n {vdd*c9w1} 1.0n {vdd*c9w1} 1.001n {vdd*c9w2} 2.0n {vdd*c9w2} 2.001n {vdd*c9w3} 3.0n {vdd*c9w3} 3.001n {vdd*c9w4} 4.0n {vdd*c9w4} 4.001n {vdd*c9w5} 5.0n {vdd*c9w5} 5.001n {vdd*c9w6} 6.0n {vdd*c9w6} 6.001n {vdd*c9w7} 7.0n {vdd*c9w7})
Vc8 c8_s 0 pwl(0n {vdd*c8w1} 1.0n {vdd*c8w1} 1.001n {vdd*c8w2} 2.0n {vdd*c8w2} 2.001n {vdd*c8w3} 3.0n {vdd*c8w3} 3.001n {vdd*c8w4} 4.0n {vdd*c8w4} 4.001n {vdd*c8w5} 5.0n {vdd*c8w5} 5.001n {vdd*c8w6} 6.0n {vdd*c8w6} 6.001n {vdd*c8w7} 7.0n {vdd*c8w7})
Vclow clow_s 0 pwl(0n {vdd*clw1} 1.0n {vdd*clw1} 1.001n {vdd*clw2} 2.0n {vdd*clw2} 2.001n {vdd*clw3} 3.0n {vdd*clw3} 3.001n {vdd*clw4} 4.0n {vdd*clw4} 4.001n {vdd*clw5} 5.0n {vdd*clw5} 5.001n {vdd*clw6} 6.0n {vdd*clw6} 6.001n {vdd*clw7} 7.0n {vdd*clw7})
Rc9 c9_s c9 1k
Rc8 c8_s c8 1k
Rclow clow_s clow 1k
Ven en_s 0 {vdd}
Ren en_s en 1k
Vhold hold_s 0 pwl(0 {vdd} 100p {vdd} 120p 0)
Rhold hold_s hold 1k

* TUNING
Xidac c9 c8 clow clow clow clow clow clow clow clow en iidac ictl vdd 0 idac
Xcp 0 0 0 0 0 0 0 0 0 vdd 0 icp ictl vdd 0 cp

* RING AND CLOCK BUFFERS
Xring ictl hold idle band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 stopped vring 0 ring
Xbuf0 ph0 ck0 vring 0 clkbuf
Xbuf1 ph1 ck1 vring 0 clkbuf
Xbuf2 ph2 ck2 vring 0 clkbuf
Xbuf3 ph3 ck3 vring 0 clkbuf
Xbuf4 ph4 ck4 vring 0 clkbuf
Xbuf5 ph5 ck5 vring 0 clkbuf
Xbuf6 ph6 ck6 vring 0 clkbuf
Xbuf7 ph7 ck7 vring 0 clkbuf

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

* SAMPLER AND DESERIALISER CLOCK LOAD
* About 13 fins of gate on each clock, as a sampler clock input and two flop clock pins.
Nloadn0 0 ck0 0 0 nmos_rvt l=20n nfin=7
Nloadp0 vdd ck0 vdd vdd pmos_rvt l=20n nfin=6
Cw_ck0 ck0 0 {cwire*4}
Nloadn1 0 ck1 0 0 nmos_rvt l=20n nfin=7
Nloadp1 vdd ck1 vdd vdd pmos_rvt l=20n nfin=6
Cw_ck1 ck1 0 {cwire*4}
Nloadn2 0 ck2 0 0 nmos_rvt l=20n nfin=7
Nloadp2 vdd ck2 vdd vdd pmos_rvt l=20n nfin=6
Cw_ck2 ck2 0 {cwire*4}
Nloadn3 0 ck3 0 0 nmos_rvt l=20n nfin=7
Nloadp3 vdd ck3 vdd vdd pmos_rvt l=20n nfin=6
Cw_ck3 ck3 0 {cwire*4}
Nloadn4 0 ck4 0 0 nmos_rvt l=20n nfin=7
Nloadp4 vdd ck4 vdd vdd pmos_rvt l=20n nfin=6
Cw_ck4 ck4 0 {cwire*4}
Nloadn5 0 ck5 0 0 nmos_rvt l=20n nfin=7
Nloadp5 vdd ck5 vdd vdd pmos_rvt l=20n nfin=6
Cw_ck5 ck5 0 {cwire*4}
Nloadn6 0 ck6 0 0 nmos_rvt l=20n nfin=7
Nloadp6 vdd ck6 vdd vdd pmos_rvt l=20n nfin=6
Cw_ck6 ck6 0 {cwire*4}
Nloadn7 0 ck7 0 0 nmos_rvt l=20n nfin=7
Nloadp7 vdd ck7 vdd vdd pmos_rvt l=20n nfin=6
Cw_ck7 ck7 0 {cwire*4}

.control
tran 1p 7n uic
let vth = mean(v(vdd))/2

* FREQUENCY IN EACH WINDOW
meas tran ta1 when v(ck0)=$&vth rise=1 td=0.3n
meas tran tb1 when v(ck0)=$&vth rise=2 td=0.3n
let f1 = 1/(tb1-ta1)
meas tran ta2 when v(ck0)=$&vth rise=1 td=1.3n
meas tran tb2 when v(ck0)=$&vth rise=2 td=1.3n
let f2 = 1/(tb2-ta2)
meas tran ta3 when v(ck0)=$&vth rise=1 td=2.3n
meas tran tb3 when v(ck0)=$&vth rise=2 td=2.3n
let f3 = 1/(tb3-ta3)
meas tran ta4 when v(ck0)=$&vth rise=1 td=3.3n
meas tran tb4 when v(ck0)=$&vth rise=2 td=3.3n
let f4 = 1/(tb4-ta4)
meas tran ta5 when v(ck0)=$&vth rise=1 td=4.3n
meas tran tb5 when v(ck0)=$&vth rise=2 td=4.3n
let f5 = 1/(tb5-ta5)
meas tran ta6 when v(ck0)=$&vth rise=1 td=5.3n
meas tran tb6 when v(ck0)=$&vth rise=2 td=5.3n
let f6 = 1/(tb6-ta6)
meas tran ta7 when v(ck0)=$&vth rise=1 td=6.3n
meas tran tb7 when v(ck0)=$&vth rise=2 td=6.3n
let f7 = 1/(tb7-ta7)

* PHASE SPACING AND DUTY CYCLE AT BAND 8 MID CODE
let period = 1/f1
meas tran tr0 when v(ck0)=$&vth rise=1 td=0.4n
meas tran tf0 when v(ck0)=$&vth fall=1 td=$&tr0
let phase_error = 0
let duty_error = abs((tf0-tr0)/period-0.5)
let tprev = tr0
meas tran tr1 when v(ck1)=$&vth rise=1 td=$&tprev
meas tran tf1 when v(ck1)=$&vth fall=1 td=$&tr1
let phase_error = max(phase_error, abs(tr1-tprev-period/8))
let duty_error = max(duty_error, abs((tf1-tr1)/period-0.5))
let tprev = tr1
meas tran tr2 when v(ck2)=$&vth rise=1 td=$&tprev
meas tran tf2 when v(ck2)=$&vth fall=1 td=$&tr2
let phase_error = max(phase_error, abs(tr2-tprev-period/8))
let duty_error = max(duty_error, abs((tf2-tr2)/period-0.5))
let tprev = tr2
meas tran tr3 when v(ck3)=$&vth rise=1 td=$&tprev
meas tran tf3 when v(ck3)=$&vth fall=1 td=$&tr3
let phase_error = max(phase_error, abs(tr3-tprev-period/8))
let duty_error = max(duty_error, abs((tf3-tr3)/period-0.5))
let tprev = tr3
meas tran tr4 when v(ck4)=$&vth rise=1 td=$&tprev
meas tran tf4 when v(ck4)=$&vth fall=1 td=$&tr4
let phase_error = max(phase_error, abs(tr4-tprev-period/8))
let duty_error = max(duty_error, abs((tf4-tr4)/period-0.5))
let tprev = tr4
meas tran tr5 when v(ck5)=$&vth rise=1 td=$&tprev
meas tran tf5 when v(ck5)=$&vth fall=1 td=$&tr5
let phase_error = max(phase_error, abs(tr5-tprev-period/8))
let duty_error = max(duty_error, abs((tf5-tr5)/period-0.5))
let tprev = tr5
meas tran tr6 when v(ck6)=$&vth rise=1 td=$&tprev
meas tran tf6 when v(ck6)=$&vth fall=1 td=$&tr6
let phase_error = max(phase_error, abs(tr6-tprev-period/8))
let duty_error = max(duty_error, abs((tf6-tr6)/period-0.5))
let tprev = tr6
meas tran tr7 when v(ck7)=$&vth rise=1 td=$&tprev
meas tran tf7 when v(ck7)=$&vth fall=1 td=$&tr7
let phase_error = max(phase_error, abs(tr7-tprev-period/8))
let duty_error = max(duty_error, abs((tf7-tr7)/period-0.5))
let tprev = tr7
meas tran tr8 when v(ck0)=$&vth rise=1 td=$&tprev
let phase_error = max(phase_error, abs(tr8-tprev-period/8))
meas tran iring avg i(vring) from=0.4n to=1n

* BAND STEP AND BEST BAND ESTIMATE
let lnmid0 = (ln(f4)+ln(f5))/2
let lnmid8 = ln(f1)
let lnmid15 = (ln(f6)+ln(f7))/2
let band_step = (exp((lnmid0-lnmid15)/15)-1)*100
let bstar = 0
let best_distance = 1e9
let b = 0
while b < 16
  if b <= 8
    let lnf = lnmid0+(lnmid8-lnmid0)*b/8
  else
    let lnf = lnmid8+(lnmid15-lnmid8)*(b-8)/7
  end
  if abs(lnf-ln(4e9)) < best_distance
    let best_distance = abs(lnf-ln(4e9))
    let bstar = b
  end
  let b = b+1
end

* PRINT FIRST RUN
let out = f1/1e9
echo freq_mid_ghz = $&out
let out = f2/1e9
echo freq_b8_c0_ghz = $&out
let out = f3/1e9
echo freq_b8_c1023_ghz = $&out
let out = f4/1e9
echo freq_b0_c0_ghz = $&out
let out = f5/1e9
echo freq_b0_c1023_ghz = $&out
let out = f6/1e9
echo freq_b15_c0_ghz = $&out
let out = f7/1e9
echo freq_b15_c1023_ghz = $&out
let out = band_step
echo band_step_pct = $&out
let out = phase_error*1e12
echo phase_error_ps = $&out
let out = duty_error*100
echo duty_error_pct = $&out
let out = -iring*1e6
echo ring_ua = $&out

* BEST BAND AT CODES 256 AND 768
set vth_saved = $&vth
set bstar_saved = $&bstar
alterparam band1 = $&bstar
alterparam band2 = $&bstar
alterparam c9w1 = 0
alterparam c8w1 = 1
alterparam clw1 = 0
alterparam c9w2 = 1
alterparam c8w2 = 1
alterparam clw2 = 0
reset
tran 1p 2n uic
meas tran tc1 when v(ck0)=$vth_saved rise=1 td=0.3n
meas tran td1 when v(ck0)=$vth_saved rise=2 td=0.3n
meas tran tc2 when v(ck0)=$vth_saved rise=1 td=1.3n
meas tran td2 when v(ck0)=$vth_saved rise=2 td=1.3n
let f256 = 1/(td1-tc1)
let f768 = 1/(td2-tc2)
let best_code = 256+512*ln(4e9/f256)/ln(f768/f256)
let best_code_pos = best_code/1023

* NEIGHBOUR TOWARD MID-SCALE
* The estimate above assumes evenly spaced bands, which they are not, so the band on the
* far side of mid-scale is measured too and the one nearer mid-scale is kept.
let first_band = $bstar_saved
let neighbour = first_band+1
if best_code_pos > 0.5
  let neighbour = first_band-1
end
if neighbour < 0
  let neighbour = 0
end
if neighbour > 15
  let neighbour = 15
end
set first_f256 = $&f256
set first_f768 = $&f768
set first_code = $&best_code
set first_pos = $&best_code_pos
set neighbour_saved = $&neighbour
alterparam band1 = $&neighbour
alterparam band2 = $&neighbour
reset
tran 1p 2n uic
meas tran te1 when v(ck0)=$vth_saved rise=1 td=0.3n
meas tran tg1 when v(ck0)=$vth_saved rise=2 td=0.3n
meas tran te2 when v(ck0)=$vth_saved rise=1 td=1.3n
meas tran tg2 when v(ck0)=$vth_saved rise=2 td=1.3n
let g256 = 1/(tg1-te1)
let g768 = 1/(tg2-te2)
let other_code = 256+512*ln(4e9/g256)/ln(g768/g256)
let other_pos = other_code/1023
let first_pos = $first_pos
let band_out = $bstar_saved
let f256_out = $first_f256
let f768_out = $first_f768
let code_out = $first_code
let pos_out = first_pos
if abs(other_pos-0.5) < abs(first_pos-0.5)
  let band_out = $neighbour_saved
  let f256_out = g256
  let f768_out = g768
  let code_out = other_code
  let pos_out = other_pos
end
echo best_band = $&band_out
let out = f256_out/1e9
echo freq_best_c256_ghz = $&out
let out = f768_out/1e9
echo freq_best_c768_ghz = $&out
echo best_code = $&code_out
echo best_code_pos = $&pos_out
.endc
.end
