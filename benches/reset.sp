reset path: phase landing and runt pulses

* SUPPLIES
Vdd vdd 0 {vdd}
Vdetector vdd_detector 0 {vdd}

* BIAS AND TUNING
Vidle idle 0 0
Xbias stopped ictle icp iidac vdd 0 bias
Nctle ictle ictle 0 0 nmos_rvt l=20n nfin=2     $ ctle reference diode
Xcp 0 0 0 0 0 0 0 0 0 0 vdd icp ictl vdd 0 cp
Xidac c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd iidac ictl vdd 0 idac

* CODES
* Band 8 at code 641 runs near 4 GHz at tt. Codes 407 and 875 are about -5 % and +5 %.
Vc9 code9_source 0 pwl(0p {vdd} 5147p {vdd} 5157p 0 7645p 0 7655p {vdd})
Rc9 code9_source c9 {1k*rscale}
Vc8 code8_source 0 pwl(0p 0 5147p 0 5157p {vdd})
Rc8 code8_source c8 {1k*rscale}
Vc7 code7_source 0 pwl(0p {vdd} 7645p {vdd} 7655p 0)
Rc7 code7_source c7 {1k*rscale}
Vc6 code6_source 0 pwl(0p 0 7645p 0 7655p {vdd})
Rc6 code6_source c6 {1k*rscale}
Vc5 code5_source 0 pwl(0p 0 7645p 0 7655p {vdd})
Rc5 code5_source c5 {1k*rscale}
Vc4 code4_source 0 pwl(0p 0 5147p 0 5157p {vdd} 7645p {vdd} 7655p 0)
Rc4 code4_source c4 {1k*rscale}
Vc3 code3_source 0 pwl(0p 0 7645p 0 7655p {vdd})
Rc3 code3_source c3 {1k*rscale}
Vc2 code2_source 0 pwl(0p 0 5147p 0 5157p {vdd} 7645p {vdd} 7655p 0)
Rc2 code2_source c2 {1k*rscale}
Vc1 code1_source 0 pwl(0p 0 5147p 0 5157p {vdd})
Rc1 code1_source c1 {1k*rscale}
Vc0 code0_source 0 pwl(0p {vdd})
Rc0 code0_source c0 {1k*rscale}

* DATA
* Rising edges 420 ps plus k T/8 (k T/4 in the four-edge windows) apart, so that the edges of
* a window fall at evenly spread phases of the ring that the previous reset has set. The edge
* detector needs about T/2 after a release before it can start the next reset.
Vdata data_source 0 pwl(0p 0 590p 0 610p {vdd} 715p {vdd} 735p 0 1010p 0 1030p {vdd} 1135p {vdd} 1155p 0 1461p 0 1481p {vdd} 1586p {vdd} 1606p 0 1944p 0 1964p {vdd} 2069p {vdd} 2089p 0 2458p 0 2478p {vdd} 2583p {vdd} 2603p 0 3003p 0 3023p {vdd} 3128p {vdd} 3148p 0 3579p 0 3599p {vdd} 3704p {vdd} 3724p 0 4187p 0 4207p {vdd} 4312p {vdd} 4332p 0 5237p 0 5257p {vdd} 5362p {vdd} 5382p 0 5657p 0 5677p {vdd} 5782p {vdd} 5802p 0 6140p 0 6160p {vdd} 6265p {vdd} 6285p 0 6685p 0 6705p {vdd} 6810p {vdd} 6830p 0 7735p 0 7755p {vdd} 7860p {vdd} 7880p 0 8155p 0 8175p {vdd} 8280p {vdd} 8300p 0 8638p 0 8658p {vdd} 8763p {vdd} 8783p 0 9183p 0 9203p {vdd} 9308p {vdd} 9328p 0)
Rdata data_source drive {1k*rscale}
Xdrive1 drive driveb vdd 0 bench_inv nf=2
Xdrive2 driveb din vdd 0 bench_inv nf=4
Xdin_load din din_load vdd 0 bench_inv nf=4     $ dline input

* MODES
Vband3 band3 0 {vdd}
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0
Vcal cal 0 {vdd}
Vsel8 sel8 0 0
Vrst_en rst_en 0 {vdd}

* RESET PATH
Xdet din cal sel8 rst_en idle ictl band3 band2 band1 band0 hold vdd_detector 0 edge_det
Xring ictl hold idle band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 stopped vdd 0 ring
Xbuffer0 ph0 ck0 vdd 0 clkbuf
Xbuffer1 ph1 ck1 vdd 0 clkbuf
Xbuffer2 ph2 ck2 vdd 0 clkbuf
Xbuffer3 ph3 ck3 vdd 0 clkbuf
Xbuffer4 ph4 ck4 vdd 0 clkbuf
Xbuffer5 ph5 ck5 vdd 0 clkbuf
Xbuffer6 ph6 ck6 vdd 0 clkbuf
Xbuffer7 ph7 ck7 vdd 0 clkbuf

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

.control
tran 1p 10143p uic
let vth = v(vdd)[0] / 2
let failures = 0

* FREE-RUNNING PERIOD IN EACH WINDOW
meas tran first_locked when v(ck0)=$&vth rise=1 td=4497p
meas tran second_locked when v(ck0)=$&vth rise=2 td=4497p
let period_locked = second_locked - first_locked
meas tran first_slow when v(ck0)=$&vth rise=1 td=6995p
meas tran second_slow when v(ck0)=$&vth rise=2 td=6995p
let period_slow = second_slow - first_slow
meas tran first_fast when v(ck0)=$&vth rise=1 td=9493p
meas tran second_fast when v(ck0)=$&vth rise=2 td=9493p
let period_fast = second_fast - first_fast

* EVENTS
let land = vector(16)
let width_error = 0
let latency_max = 0
let slip_max = 0
meas tran edge when v(din)=$&vth rise=1 td=560p
meas tran hold_rise when v(hold)=$&vth rise=1 td=$&edge
meas tran hold_fall when v(hold)=$&vth fall=1 td=$&hold_rise
meas tran landing when v(ck1)=$&vth rise=1 td=$&hold_fall
let before = hold_rise - period_locked
meas tran previous when v(ck1)=$&vth rise=1 td=$&before
let land[0] = landing - edge
let width_error = max(width_error, abs((hold_fall - hold_rise) / (period_locked / 2) - 1))
let latency_max = max(latency_max, hold_rise - edge)
let turns = (landing - previous) / period_locked
let slip = abs(turns - floor(turns + 0.5)) * 4
let slip_max = max(slip_max, slip)
meas tran edge when v(din)=$&vth rise=1 td=980p
meas tran hold_rise when v(hold)=$&vth rise=1 td=$&edge
meas tran hold_fall when v(hold)=$&vth fall=1 td=$&hold_rise
meas tran landing when v(ck1)=$&vth rise=1 td=$&hold_fall
let before = hold_rise - period_locked
meas tran previous when v(ck1)=$&vth rise=1 td=$&before
let land[1] = landing - edge
let width_error = max(width_error, abs((hold_fall - hold_rise) / (period_locked / 2) - 1))
let latency_max = max(latency_max, hold_rise - edge)
let turns = (landing - previous) / period_locked
let slip = abs(turns - floor(turns + 0.5)) * 4
let slip_max = max(slip_max, slip)
meas tran edge when v(din)=$&vth rise=1 td=1431p
meas tran hold_rise when v(hold)=$&vth rise=1 td=$&edge
meas tran hold_fall when v(hold)=$&vth fall=1 td=$&hold_rise
meas tran landing when v(ck1)=$&vth rise=1 td=$&hold_fall
let before = hold_rise - period_locked
meas tran previous when v(ck1)=$&vth rise=1 td=$&before
let land[2] = landing - edge
let width_error = max(width_error, abs((hold_fall - hold_rise) / (period_locked / 2) - 1))
let latency_max = max(latency_max, hold_rise - edge)
let turns = (landing - previous) / period_locked
let slip = abs(turns - floor(turns + 0.5)) * 4
let slip_max = max(slip_max, slip)
meas tran edge when v(din)=$&vth rise=1 td=1914p
meas tran hold_rise when v(hold)=$&vth rise=1 td=$&edge
meas tran hold_fall when v(hold)=$&vth fall=1 td=$&hold_rise
meas tran landing when v(ck1)=$&vth rise=1 td=$&hold_fall
let before = hold_rise - period_locked
meas tran previous when v(ck1)=$&vth rise=1 td=$&before
let land[3] = landing - edge
let width_error = max(width_error, abs((hold_fall - hold_rise) / (period_locked / 2) - 1))
let latency_max = max(latency_max, hold_rise - edge)
let turns = (landing - previous) / period_locked
let slip = abs(turns - floor(turns + 0.5)) * 4
let slip_max = max(slip_max, slip)
meas tran edge when v(din)=$&vth rise=1 td=2428p
meas tran hold_rise when v(hold)=$&vth rise=1 td=$&edge
meas tran hold_fall when v(hold)=$&vth fall=1 td=$&hold_rise
meas tran landing when v(ck1)=$&vth rise=1 td=$&hold_fall
let before = hold_rise - period_locked
meas tran previous when v(ck1)=$&vth rise=1 td=$&before
let land[4] = landing - edge
let width_error = max(width_error, abs((hold_fall - hold_rise) / (period_locked / 2) - 1))
let latency_max = max(latency_max, hold_rise - edge)
let turns = (landing - previous) / period_locked
let slip = abs(turns - floor(turns + 0.5)) * 4
let slip_max = max(slip_max, slip)
meas tran edge when v(din)=$&vth rise=1 td=2973p
meas tran hold_rise when v(hold)=$&vth rise=1 td=$&edge
meas tran hold_fall when v(hold)=$&vth fall=1 td=$&hold_rise
meas tran landing when v(ck1)=$&vth rise=1 td=$&hold_fall
let before = hold_rise - period_locked
meas tran previous when v(ck1)=$&vth rise=1 td=$&before
let land[5] = landing - edge
let width_error = max(width_error, abs((hold_fall - hold_rise) / (period_locked / 2) - 1))
let latency_max = max(latency_max, hold_rise - edge)
let turns = (landing - previous) / period_locked
let slip = abs(turns - floor(turns + 0.5)) * 4
let slip_max = max(slip_max, slip)
meas tran edge when v(din)=$&vth rise=1 td=3549p
meas tran hold_rise when v(hold)=$&vth rise=1 td=$&edge
meas tran hold_fall when v(hold)=$&vth fall=1 td=$&hold_rise
meas tran landing when v(ck1)=$&vth rise=1 td=$&hold_fall
let before = hold_rise - period_locked
meas tran previous when v(ck1)=$&vth rise=1 td=$&before
let land[6] = landing - edge
let width_error = max(width_error, abs((hold_fall - hold_rise) / (period_locked / 2) - 1))
let latency_max = max(latency_max, hold_rise - edge)
let turns = (landing - previous) / period_locked
let slip = abs(turns - floor(turns + 0.5)) * 4
let slip_max = max(slip_max, slip)
meas tran edge when v(din)=$&vth rise=1 td=4157p
meas tran hold_rise when v(hold)=$&vth rise=1 td=$&edge
meas tran hold_fall when v(hold)=$&vth fall=1 td=$&hold_rise
meas tran landing when v(ck1)=$&vth rise=1 td=$&hold_fall
let before = hold_rise - period_locked
meas tran previous when v(ck1)=$&vth rise=1 td=$&before
let land[7] = landing - edge
let width_error = max(width_error, abs((hold_fall - hold_rise) / (period_locked / 2) - 1))
let latency_max = max(latency_max, hold_rise - edge)
let turns = (landing - previous) / period_locked
let slip = abs(turns - floor(turns + 0.5)) * 4
let slip_max = max(slip_max, slip)
meas tran edge when v(din)=$&vth rise=1 td=5207p
meas tran hold_rise when v(hold)=$&vth rise=1 td=$&edge
meas tran hold_fall when v(hold)=$&vth fall=1 td=$&hold_rise
meas tran landing when v(ck1)=$&vth rise=1 td=$&hold_fall
let before = hold_rise - period_slow
meas tran previous when v(ck1)=$&vth rise=1 td=$&before
let land[8] = landing - edge
let width_error = max(width_error, abs((hold_fall - hold_rise) / (period_slow / 2) - 1))
let latency_max = max(latency_max, hold_rise - edge)
let turns = (landing - previous) / period_slow
let slip = abs(turns - floor(turns + 0.5)) * 4
let slip_max = max(slip_max, slip)
meas tran edge when v(din)=$&vth rise=1 td=5627p
meas tran hold_rise when v(hold)=$&vth rise=1 td=$&edge
meas tran hold_fall when v(hold)=$&vth fall=1 td=$&hold_rise
meas tran landing when v(ck1)=$&vth rise=1 td=$&hold_fall
let before = hold_rise - period_slow
meas tran previous when v(ck1)=$&vth rise=1 td=$&before
let land[9] = landing - edge
let width_error = max(width_error, abs((hold_fall - hold_rise) / (period_slow / 2) - 1))
let latency_max = max(latency_max, hold_rise - edge)
let turns = (landing - previous) / period_slow
let slip = abs(turns - floor(turns + 0.5)) * 4
let slip_max = max(slip_max, slip)
meas tran edge when v(din)=$&vth rise=1 td=6110p
meas tran hold_rise when v(hold)=$&vth rise=1 td=$&edge
meas tran hold_fall when v(hold)=$&vth fall=1 td=$&hold_rise
meas tran landing when v(ck1)=$&vth rise=1 td=$&hold_fall
let before = hold_rise - period_slow
meas tran previous when v(ck1)=$&vth rise=1 td=$&before
let land[10] = landing - edge
let width_error = max(width_error, abs((hold_fall - hold_rise) / (period_slow / 2) - 1))
let latency_max = max(latency_max, hold_rise - edge)
let turns = (landing - previous) / period_slow
let slip = abs(turns - floor(turns + 0.5)) * 4
let slip_max = max(slip_max, slip)
meas tran edge when v(din)=$&vth rise=1 td=6655p
meas tran hold_rise when v(hold)=$&vth rise=1 td=$&edge
meas tran hold_fall when v(hold)=$&vth fall=1 td=$&hold_rise
meas tran landing when v(ck1)=$&vth rise=1 td=$&hold_fall
let before = hold_rise - period_slow
meas tran previous when v(ck1)=$&vth rise=1 td=$&before
let land[11] = landing - edge
let width_error = max(width_error, abs((hold_fall - hold_rise) / (period_slow / 2) - 1))
let latency_max = max(latency_max, hold_rise - edge)
let turns = (landing - previous) / period_slow
let slip = abs(turns - floor(turns + 0.5)) * 4
let slip_max = max(slip_max, slip)
meas tran edge when v(din)=$&vth rise=1 td=7705p
meas tran hold_rise when v(hold)=$&vth rise=1 td=$&edge
meas tran hold_fall when v(hold)=$&vth fall=1 td=$&hold_rise
meas tran landing when v(ck1)=$&vth rise=1 td=$&hold_fall
let before = hold_rise - period_fast
meas tran previous when v(ck1)=$&vth rise=1 td=$&before
let land[12] = landing - edge
let width_error = max(width_error, abs((hold_fall - hold_rise) / (period_fast / 2) - 1))
let latency_max = max(latency_max, hold_rise - edge)
let turns = (landing - previous) / period_fast
let slip = abs(turns - floor(turns + 0.5)) * 4
let slip_max = max(slip_max, slip)
meas tran edge when v(din)=$&vth rise=1 td=8125p
meas tran hold_rise when v(hold)=$&vth rise=1 td=$&edge
meas tran hold_fall when v(hold)=$&vth fall=1 td=$&hold_rise
meas tran landing when v(ck1)=$&vth rise=1 td=$&hold_fall
let before = hold_rise - period_fast
meas tran previous when v(ck1)=$&vth rise=1 td=$&before
let land[13] = landing - edge
let width_error = max(width_error, abs((hold_fall - hold_rise) / (period_fast / 2) - 1))
let latency_max = max(latency_max, hold_rise - edge)
let turns = (landing - previous) / period_fast
let slip = abs(turns - floor(turns + 0.5)) * 4
let slip_max = max(slip_max, slip)
meas tran edge when v(din)=$&vth rise=1 td=8608p
meas tran hold_rise when v(hold)=$&vth rise=1 td=$&edge
meas tran hold_fall when v(hold)=$&vth fall=1 td=$&hold_rise
meas tran landing when v(ck1)=$&vth rise=1 td=$&hold_fall
let before = hold_rise - period_fast
meas tran previous when v(ck1)=$&vth rise=1 td=$&before
let land[14] = landing - edge
let width_error = max(width_error, abs((hold_fall - hold_rise) / (period_fast / 2) - 1))
let latency_max = max(latency_max, hold_rise - edge)
let turns = (landing - previous) / period_fast
let slip = abs(turns - floor(turns + 0.5)) * 4
let slip_max = max(slip_max, slip)
meas tran edge when v(din)=$&vth rise=1 td=9153p
meas tran hold_rise when v(hold)=$&vth rise=1 td=$&edge
meas tran hold_fall when v(hold)=$&vth fall=1 td=$&hold_rise
meas tran landing when v(ck1)=$&vth rise=1 td=$&hold_fall
let before = hold_rise - period_fast
meas tran previous when v(ck1)=$&vth rise=1 td=$&before
let land[15] = landing - edge
let width_error = max(width_error, abs((hold_fall - hold_rise) / (period_fast / 2) - 1))
let latency_max = max(latency_max, hold_rise - edge)
let turns = (landing - previous) / period_fast
let slip = abs(turns - floor(turns + 0.5)) * 4
let slip_max = max(slip_max, slip)

* NARROWEST PULSES
let tstart = 550p
let tstop = 9493p
let ck_high = 1
let ck_low = 1
let clk1g_high = 1
let clk1g_low = 1
foreach signal ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 clk1g
  let above = v($signal) gt vth
  let count = length(above)
  let after = (time[1,count-1] gt tstart) * (time[1,count-1] lt tstop)
  let rises = mean((above[1,count-1] gt above[0,count-2]) * after) * (count - 1)
  let falls = mean((above[1,count-1] lt above[0,count-2]) * after) * (count - 1)
  let narrow_high = 1
  let narrow_low = 1
  let k = 1
  while k <= rises
    meas tran rise_time when v($signal)=$&vth rise=$&k td=$&tstart
    meas tran fall_time when v($signal)=$&vth fall=1 td=$&rise_time
    let narrow_high = min(narrow_high, fall_time - rise_time)
    let k = k + 1
  end
  let k = 1
  while k <= falls
    meas tran fall_time when v($signal)=$&vth fall=$&k td=$&tstart
    meas tran rise_time when v($signal)=$&vth rise=1 td=$&fall_time
    let narrow_low = min(narrow_low, rise_time - fall_time)
    let k = k + 1
  end
  if rises < 2
    let failures = failures + 1
  end
  let narrow_$signal = min(narrow_high, narrow_low)
end

* FIGURES
let ck_min = min(min(min(narrow_ck0, narrow_ck1), min(narrow_ck2, narrow_ck3)), min(min(narrow_ck4, narrow_ck5), min(narrow_ck6, narrow_ck7)))
let out = ck_min * 1e12
echo min_ck_pulse_ps = $&out
let out = narrow_clk1g * 1e12
echo min_clk1g_pulse_ps = $&out
let out = (vecmax(land[0,7]) - vecmin(land[0,7])) * 1e12
echo ck1_land_spread_ps = $&out
let out = 1e-9 / period_locked
echo freq_locked_ghz = $&out
let out = (vecmax(land[8,11]) - vecmin(land[8,11])) * 1e12
echo ck1_land_spread_slow_ps = $&out
let out = 1e-9 / period_slow
echo freq_slow_ghz = $&out
let out = (vecmax(land[12,15]) - vecmin(land[12,15])) * 1e12
echo ck1_land_spread_fast_ps = $&out
let out = 1e-9 / period_fast
echo freq_fast_ghz = $&out
let out = mean(land[0,7]) * 1e12
echo ck1_land_ps = $&out
let out = width_error * 100
echo hold_error_pct = $&out
let out = latency_max * 1e12
echo hold_latency_ps = $&out
let out = slip_max
echo bits_slipped_max = $&out
echo reset_failures = $&failures
meas tran detector_current avg i(vdetector) from=600p to=10143p
let out = -detector_current * 1e6
echo edge_det_ua = $&out
.endc

.end
