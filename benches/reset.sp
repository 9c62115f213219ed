Reset path: ck1 landing, hold width and runt pulses

* RUN SETTINGS
* A run holds band ba and code ka until tb, then band bb and code kb. Data edge k rises at
* tfirst plus the sum of the gaps before it: da + j*ia for the first sixteen gaps, then db + j*ib.
.param ba=8 ka=256 bb=8 kb=768 tb=5n supply=1
.param tfirst=1 da=350p ia=15p db=1 ib=1p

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
+ {tfirst+16*da+120*ia+1*db+0*ib} 0 {tfirst+16*da+120*ia+1*db+0*ib+20p} {vdd} 
+ {tfirst+16*da+120*ia+1*db+0*ib+120p} {vdd} {tfirst+16*da+120*ia+1*db+0*ib+140p} 0 
+ {tfirst+16*da+120*ia+2*db+1*ib} 0 {tfirst+16*da+120*ia+2*db+1*ib+20p} {vdd} 
+ {tfirst+16*da+120*ia+2*db+1*ib+120p} {vdd} {tfirst+16*da+120*ia+2*db+1*ib+140p} 0 
+ {tfirst+16*da+120*ia+3*db+3*ib} 0 {tfirst+16*da+120*ia+3*db+3*ib+20p} {vdd} 
+ {tfirst+16*da+120*ia+3*db+3*ib+120p} {vdd} {tfirst+16*da+120*ia+3*db+3*ib+140p} 0 
+ {tfirst+16*da+120*ia+4*db+6*ib} 0 {tfirst+16*da+120*ia+4*db+6*ib+20p} {vdd} 
+ {tfirst+16*da+120*ia+4*db+6*ib+120p} {vdd} {tfirst+16*da+120*ia+4*db+6*ib+140p} 0 
+ {tfirst+16*da+120*ia+5*db+10*ib} 0 {tfirst+16*da+120*ia+5*db+10*ib+20p} {vdd} 
+ {tfirst+16*da+120*ia+5*db+10*ib+120p} {vdd} {tfirst+16*da+120*ia+5*db+10*ib+140p} 0 
+ {tfirst+16*da+120*ia+6*db+15*ib} 0 {tfirst+16*da+120*ia+6*db+15*ib+20p} {vdd} 
+ {tfirst+16*da+120*ia+6*db+15*ib+120p} {vdd} {tfirst+16*da+120*ia+6*db+15*ib+140p} 0 
+ {tfirst+16*da+120*ia+7*db+21*ib} 0 {tfirst+16*da+120*ia+7*db+21*ib+20p} {vdd} 
+ {tfirst+16*da+120*ia+7*db+21*ib+120p} {vdd} {tfirst+16*da+120*ia+7*db+21*ib+140p} 0 
+ {tfirst+16*da+120*ia+8*db+28*ib} 0 {tfirst+16*da+120*ia+8*db+28*ib+20p} {vdd} 
+ {tfirst+16*da+120*ia+8*db+28*ib+120p} {vdd} {tfirst+16*da+120*ia+8*db+28*ib+140p} 0 
+ {tfirst+16*da+120*ia+9*db+36*ib} 0 {tfirst+16*da+120*ia+9*db+36*ib+20p} {vdd} 
+ {tfirst+16*da+120*ia+9*db+36*ib+120p} {vdd} {tfirst+16*da+120*ia+9*db+36*ib+140p} 0 
+ {tfirst+16*da+120*ia+10*db+45*ib} 0 {tfirst+16*da+120*ia+10*db+45*ib+20p} {vdd} 
+ {tfirst+16*da+120*ia+10*db+45*ib+120p} {vdd} {tfirst+16*da+120*ia+10*db+45*ib+140p} 0 
+ {tfirst+16*da+120*ia+11*db+55*ib} 0 {tfirst+16*da+120*ia+11*db+55*ib+20p} {vdd} 
+ {tfirst+16*da+120*ia+11*db+55*ib+120p} {vdd} {tfirst+16*da+120*ia+11*db+55*ib+140p} 0 
+ {tfirst+16*da+120*ia+12*db+66*ib} 0 {tfirst+16*da+120*ia+12*db+66*ib+20p} {vdd} 
+ {tfirst+16*da+120*ia+12*db+66*ib+120p} {vdd} {tfirst+16*da+120*ia+12*db+66*ib+140p} 0 
+ {tfirst+16*da+120*ia+13*db+78*ib} 0 {tfirst+16*da+120*ia+13*db+78*ib+20p} {vdd} 
+ {tfirst+16*da+120*ia+13*db+78*ib+120p} {vdd} {tfirst+16*da+120*ia+13*db+78*ib+140p} 0 
+ {tfirst+16*da+120*ia+14*db+91*ib} 0 {tfirst+16*da+120*ia+14*db+91*ib+20p} {vdd} 
+ {tfirst+16*da+120*ia+14*db+91*ib+120p} {vdd} {tfirst+16*da+120*ia+14*db+91*ib+140p} 0 
+ {tfirst+16*da+120*ia+15*db+105*ib} 0 {tfirst+16*da+120*ia+15*db+105*ib+20p} {vdd} 
+ {tfirst+16*da+120*ia+15*db+105*ib+120p} {vdd} {tfirst+16*da+120*ia+15*db+105*ib+140p} 0 
+ {tfirst+16*da+120*ia+16*db+120*ib} 0 {tfirst+16*da+120*ia+16*db+120*ib+20p} {vdd} 
+ {tfirst+16*da+120*ia+16*db+120*ib+120p} {vdd} {tfirst+16*da+120*ia+16*db+120*ib+140p} 0)
Rdata data_source drive {1k*rscale}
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

.control

* BAND SEARCH
* As in the ring bench, with the data held low: codes 256 and 768 of one band a run, from
* band 8, three runs at most.
set band = 8
set found = 0
set failures = 0
repeat 3
  if $found = 0
    alterparam ba = $band
    alterparam bb = $band
    reset
    tran 2p 10n uic
    let vth = v(vdd)[0] / 2
    meas tran low_first when v(ck0)=$&vth rise=1 td=1.5n
    meas tran low_last when v(ck0)=$&vth rise=9 td=1.5n
    meas tran high_first when v(ck0)=$&vth rise=1 td=6n
    meas tran high_last when v(ck0)=$&vth rise=9 td=6n
    let f_low = 8 / (low_last - low_first)
    let f_high = 8 / (high_last - high_first)
    let position = (256 + 512 * (4e9 - f_low) / (f_high - f_low)) / 1023
    if low_last > 5e-9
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
      let next = $band + shift
      if next < 0
        let next = 0
      end
      if next > 15
        let next = 15
      end
      set band = $&next
    end
  end
end

* CODES
* Locked at 4 GHz, slow and fast 5 % off it, from a straight line through codes 256 and 768.
let f_low = $f_low_saved
let f_high = $f_high_saved
let code = floor(256 + 512 * (4e9 - f_low) / (f_high - f_low) + 0.5)
let code = min(max(code, 0), 1023)
set code_lock = $&code
let period = 512 / (f_low * 512 + (f_high - f_low) * (code - 256))
set period_lock = $&period
let code = floor(256 + 512 * (3.8e9 - f_low) / (f_high - f_low) + 0.5)
let code = min(max(code, 0), 1023)
set code_slow = $&code
let period = 512 / (f_low * 512 + (f_high - f_low) * (code - 256))
set period_slow = $&period
let code = floor(256 + 512 * (4.2e9 - f_low) / (f_high - f_low) + 0.5)
let code = min(max(code, 0), 1023)
set code_fast = $&code
let period = 512 / (f_low * 512 + (f_high - f_low) * (code - 256))
set period_fast = $&period
echo best_band = $band_saved
echo code_locked = $code_lock
echo code_slow = $code_slow
echo code_fast = $code_fast

* LANDING
* Sixteen resets a run, each gap a sixteenth of a period longer than the one before, so the
* resets fall at sixteen offsets across a ring period. The first edge finds the ring free.
set spread_worst = 0
set hold_worst = 0
set latency_worst = 0
set narrow_ck = 1
set narrow_ck2 = 1
set narrow_clk1g = 1
set narrow_cal_pat = 1
set window = 0
repeat 4
  let window = $window + 1
  set window = $&window
  if $window = 1
    set code_run = $code_lock
    set period_run = $period_lock
  end
  if $window = 2
    set code_run = $code_slow
    set period_run = $period_slow
  end
  if $window = 3
    set code_run = $code_fast
    set period_run = $period_fast
  end
  if $window = 4
    set code_run = $code_lock
    set period_run = $period_lock
  end
  alterparam ka = $code_run
  alterparam kb = $code_run
  alterparam tfirst = 4.0n
  if $window < 4
    let gap_first = 350e-12
    let gap_step = $period_run / 16
    let gap_second = 1
    let gap_step2 = 1e-12
    let events = 16
  else
    let gap_first = $sweep_first
    let gap_step = 1e-12
    let gap_second = $sweep_second
    let gap_step2 = 1e-12
    let events = 32
  end
  alterparam da = $&gap_first
  alterparam ia = $&gap_step
  alterparam db = $&gap_second
  alterparam ib = $&gap_step2
  let t_last = 4.0e-9 + 16 * gap_first + 120 * gap_step
  if events > 16
    let t_last = t_last + 16 * gap_second + 120 * gap_step2
  end
  let t_stop = t_last + 0.9e-9
  reset
  tran 2p $&t_stop uic
  let vth = v(vdd)[0] / 2

  * free-running period before the first edge
  meas tran free_first when v(ck0)=$&vth rise=1 td=1.5n
  meas tran free_last when v(ck0)=$&vth rise=9 td=1.5n
  let period = (free_last - free_first) / 8
  if free_last > 3.95e-9
    set failures = 1
  end
  if $window = 1
    set period_measured = $&period
  end

  let land_min = 1
  let land_max = -1
  let land_sum = 0
  let phase_sum = 0
  let phase2_sum = 0
  let k = 1
  while k <= events
    if k <= 16
      let t_edge = 4.0e-9 + k * gap_first + k * (k - 1) / 2 * gap_step
    else
      let j = k - 16
      let t_edge = 4.0e-9 + 16 * gap_first + 120 * gap_step + j * gap_second + j * (j - 1) / 2 * gap_step2
    end
    meas tran edge when v(din)=$&vth rise=1 td=$&t_edge
    meas tran hold_rise when v(hold)=$&vth rise=1 td=$&edge
    meas tran hold_fall when v(hold)=$&vth fall=1 td=$&hold_rise
    meas tran landing when v(ck1)=$&vth rise=1 td=$&hold_fall
    let t_back = hold_rise - period
    meas tran ph0_before when v(xclock.ph0)=$&vth rise=1 td=$&t_back
    meas tran ck2_before when v(ck2)=$&vth rise=1 td=$&t_back
    let land = landing - edge
    let land_min = min(land_min, land)
    let land_max = max(land_max, land)
    let land_sum = land_sum + land
    let error = abs((hold_fall - hold_rise) / (period / 2) - 1)
    let error = max(error, $hold_worst)
    set hold_worst = $&error
    let latency = max(hold_rise - edge, $latency_worst)
    set latency_worst = $&latency

    * where the hold fell against the last ph0 and ck2 rise, less the gap before the edge
    if k <= 16
      let gap = gap_first + (k - 1) * gap_step
    else
      let gap = gap_second + (k - 17) * gap_step2
    end
    let phase = hold_rise - ph0_before - gap
    let phase = phase - period * floor(phase / period)
    let phase2 = hold_rise - ck2_before - gap
    let phase2 = phase2 - period * floor(phase2 / period)
    if k = 1
      let phase_first = phase
      let phase2_first = phase2
    end
    let offset = phase - phase_first
    let offset = offset - period * floor(offset / period + 0.5)
    let phase_sum = phase_sum + offset
    let offset = phase2 - phase2_first
    let offset = offset - period * floor(offset / period + 0.5)
    let phase2_sum = phase2_sum + offset
    unlet edge hold_rise hold_fall landing ph0_before ck2_before
    let k = k + 1
  end

  let spread = land_max - land_min
  let out = spread * 1e12
  if $window = 1
    echo ck1_land_spread_locked_ps = $&out
    let out = land_sum / events * 1e12
    echo ck1_land_ps = $&out

    * gaps that put the hold 0 ps after a ph0 rise, and after a ck2 rise, at least 350 ps long
    let phase = phase_first + phase_sum / events
    let gap = -phase - period * floor(-phase / period)
    let gap = gap + period * floor((350e-12 - gap) / period + 1)
    set sweep_first = $&gap
    let phase2 = phase2_first + phase2_sum / events
    let gap = -phase2 - period * floor(-phase2 / period)
    let gap = gap + period * floor((350e-12 - gap) / period + 1)
    set sweep_second = $&gap
  end
  if $window = 2
    echo ck1_land_spread_slow_ps = $&out
  end
  if $window = 3
    echo ck1_land_spread_fast_ps = $&out
  end
  if $window = 4
    echo ck1_land_spread_sweep_ps = $&out
  end
  let out = 1e-9 / period
  if $window = 1
    echo freq_locked_ghz = $&out
  end
  if $window = 2
    echo freq_slow_ghz = $&out
  end
  if $window = 3
    echo freq_fast_ghz = $&out
  end
  let spread = max(spread, $spread_worst)
  set spread_worst = $&spread

  * NARROWEST PULSES
  * Complete pulses only, from just before the first reset to the end of the run.
  let tstart = 4.0e-9 + gap_first - 50e-12
  foreach signal ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 clk1g cal_pat
    let above = v($signal) gt vth
    let count = length(above)
    let after = time[1,count-1] gt tstart
    let rises = mean((above[1,count-1] gt above[0,count-2]) * after) * (count - 1)
    let falls = mean((above[1,count-1] lt above[0,count-2]) * after) * (count - 1)
    let highs = floor(rises + 0.5) - above[count-1]
    let lows = floor(falls + 0.5) - (1 - above[count-1])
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
  if $window = 1
    meas tran detector_current avg i(vdetector) from=4.0n to=$&t_last
    let out = -detector_current * 1e6
    echo edge_det_ua = $&out
  end
end

* FIGURES
let out = $spread_worst * 1e12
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
