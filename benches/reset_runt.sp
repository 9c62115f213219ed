Reset path: clk1g and cal_pat pulses with the deserialiser

* SUPPLIES
Vdd vdd 0 {vdd}
Vdetector vdd_detector 0 {vdd}

* CODES
* Levels that the run alters between windows, each behind a 20 ps RC as a gate output gives.
* Band 8, code 256 at power-up.
Vband3 band3_source 0 {vdd}
Rband3 band3_source band3 {1k*rscale}
Cband3 band3 0 {20f*cscale}
Vband2 band2_source 0 0
Rband2 band2_source band2 {1k*rscale}
Cband2 band2 0 {20f*cscale}
Vband1 band1_source 0 0
Rband1 band1_source band1 {1k*rscale}
Cband1 band1 0 {20f*cscale}
Vband0 band0_source 0 0
Rband0 band0_source band0 {1k*rscale}
Cband0 band0 0 {20f*cscale}
Vc9 c9_source 0 0
Rc9 c9_source c9 {1k*rscale}
Cc9 c9 0 {20f*cscale}
Vc8 c8_source 0 {vdd}
Rc8 c8_source c8 {1k*rscale}
Cc8 c8 0 {20f*cscale}
Vc7 c7_source 0 0
Rc7 c7_source c7 {1k*rscale}
Cc7 c7 0 {20f*cscale}
Vc6 c6_source 0 0
Rc6 c6_source c6 {1k*rscale}
Cc6 c6 0 {20f*cscale}
Vc5 c5_source 0 0
Rc5 c5_source c5 {1k*rscale}
Cc5 c5 0 {20f*cscale}
Vc4 c4_source 0 0
Rc4 c4_source c4 {1k*rscale}
Cc4 c4 0 {20f*cscale}
Vc3 c3_source 0 0
Rc3 c3_source c3 {1k*rscale}
Cc3 c3 0 {20f*cscale}
Vc2 c2_source 0 0
Rc2 c2_source c2 {1k*rscale}
Cc2 c2 0 {20f*cscale}
Vc1 c1_source 0 0
Rc1 c1_source c1 {1k*rscale}
Cc1 c1 0 {20f*cscale}
Vc0 c0_source 0 0
Rc0 c0_source c0 {1k*rscale}
Cc0 c0 0 {20f*cscale}

* BIAS AND TUNING
Xbias stopped ictle icp iidac vdd 0 bias
Nctle ictle ictle 0 0 nmos_rvt l=20n nfin=2     $ ctle reference diode
Xcp 0 0 0 0 0 0 0 0 0 0 vdd icp ictl vdd 0 cp
Xidac c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd iidac ictl vdd 0 idac
Cw_ictl ictl 0 {cwire}
Cw_ictle ictle 0 {cwire}
Cw_icp icp 0 {cwire}
Cw_iidac iidac 0 {cwire}
Cw_stopped stopped 0 {cwire}

* DATA
* The run writes the edges into this source as it goes.
Vdata data_source 0 pwl(0 0 1 0)
Rdata data_source drive {1k*rscale}
Cdrive drive 0 {20f*cscale}     $ a 20 ps RC edge into the driver, as a gate output gives
Xdrive1 drive driveb vdd 0 bench_inv nf=2
Xdrive2 driveb din vdd 0 bench_inv nf=4
Xdin_load din din_load vdd 0 bench_inv nf=4     $ dline input
Cw_driveb driveb 0 {cwire}
Cw_din din 0 {cwire}
Cw_din_load din_load 0 {cwire}

* MODES
Vidle idle 0 0
Vcal cal 0 {vdd}
Vsel8 sel8 0 0
Vrst_en rst_en 0 {vdd}

* RESET PATH AND CLOCK SLICE
.include $ROOT/circuits/lane/rx_clock.sp
Xdet din cal sel8 rst_en idle ictl vbp band3 band2 band1 band0 hold vdd_detector 0 edge_det
Xclock ictl vbp hold idle band3 band2 band1 band0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 stopped vdd 0 rx_clock
Cw_hold hold 0 {cwire}

* CLOCK PINS
* A sampler clock pin is 3 NMOS and 4 PMOS fins of gate, the alexander buffers on ck2 and
* ck5 one fin each.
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
Cw_clk1g clk1g 0 {cwire}
Cw_d0 d0 0 {cwire}
Cw_d1 d1 0 {cwire}
Cw_d2 d2 0 {cwire}
Cw_d3 d3 0 {cwire}
Cw_d4 d4 0 {cwire}
Cw_d5 d5 0 {cwire}
Cw_d6 d6 0 {cwire}
Cw_d7 d7 0 {cwire}
Cw_d8 d8 0 {cwire}
Cw_d9 d9 0 {cwire}
Cw_d10 d10 0 {cwire}
Cw_d11 d11 0 {cwire}
Cw_d12 d12 0 {cwire}
Cw_d13 d13 0 {cwire}
Cw_d14 d14 0 {cwire}
Cw_d15 d15 0 {cwire}
Cw_e0 e0 0 {cwire}
Cw_e1 e1 0 {cwire}
Cw_e2 e2 0 {cwire}
Cw_e3 e3 0 {cwire}
Cw_e4 e4 0 {cwire}
Cw_e5 e5 0 {cwire}
Cw_e6 e6 0 {cwire}
Cw_e7 e7 0 {cwire}
Cw_e8 e8 0 {cwire}
Cw_e9 e9 0 {cwire}
Cw_e10 e10 0 {cwire}
Cw_e11 e11 0 {cwire}
Cw_e12 e12 0 {cwire}
Cw_e13 e13 0 {cwire}
Cw_e14 e14 0 {cwire}
Cw_e15 e15 0 {cwire}
Cw_cal_pat cal_pat 0 {cwire}

.subckt bench_inv a y vdd vss nf=2
Np y a vdd vdd pmos_rvt l=20n nfin={nf}
Nn y a vss vss nmos_rvt l=20n nfin={nf}
.ends bench_inv

.save v(vdd) v(din) v(hold) v(xclock.ph0) v(clk1g) v(cal_pat)
.save v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7)

* The lane's own integration method and tolerance. With the default 1 uV node tolerance, or a
* data edge with sharp corners, the run stopped on a time step too small after a data edge.
.options method=gear reltol=1e-3 vntol=1e-5 abstol=1e-10 rshunt=1e12 klu

.control

* The whole bench is one transient. It stops at the end of every window, sets the next codes
* and data edges from what it measured, and resumes, so the ring powers up only once.
* Every window ends on a stop at or after its time, which is cleared once it has fired. A stop on
* equal time fires only within 3 ULPs, and at a 4 ps cap the ff timing deck went on past the end of
* its first quarter-nanosecond window without stopping.
* The step is capped at 3 ps. At 4 ps the tt run stopped on a time step too small at a data edge.
* At 4 ps with the stops through each hold's start 5 ps apart, the ff run stopped the same way at
* 17.78 ns, 0.68 ns after the last data edge of the ph0 sweep.
let cap = 3e-12
stop when time ge 1.5n
tran $&cap 200n 0 $&cap uic
delete all
let vth = v(vdd)[0] / 2
let level = v(vdd)[0]
let t_now = 1.5e-9
let settle = 0
let band = 8
let code = 256

* BAND SEARCH
* Codes 256 and 768 of a band, from band 8. A band whose 4 GHz code misses the middle half moves
* by the count that its frequency calls for, at the nominal band step until two bands have been
* seen and at the measured step after that. Six bands at most.
let found = 0
let search_failures = 0
let band_step = 1.07
let band_seen = -1
let f_seen = 0
let best_distance = 2
let best_band = band
let best_low = 0
let best_high = 0
repeat 6
  if found = 0
    let f_low = 0
    let f_high = 0
    let half = 0
    repeat 2
      let code = 256 + 512 * half
      let value = band
      let weight = 8
      foreach pin band3 band2 band1 band0
        let bit = level * (floor(value / weight) - 2 * floor(value / weight / 2))
        alter v$pin dc = $&bit
        let weight = weight / 2
      end
      let value = code
      let weight = 512
      foreach pin c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
        let bit = level * (floor(value / weight) - 2 * floor(value / weight / 2))
        alter v$pin dc = $&bit
        let weight = weight / 2
      end

      * three ck0 rises, looked for every quarter nanosecond
      let t_open = t_now + settle
      let t_close = t_open
      let rises = 0
      repeat 8
        if rises < 3
          let t_close = t_close + 0.25e-9
          stop when time ge $&t_close
          resume
          delete all
          let count = length(time)
          let above = v(ck0) gt vth
          let rises = floor(mean((above[1,count-1] gt above[0,count-2]) * (time[1,count-1] gt t_open)) * (count - 1) + 0.5)
        end
      end
      let t_now = t_close
      let settle = 0.3e-9
      let last = rises - 1
      meas tran window_first when v(ck0)=$&vth rise=1 td=$&t_open
      meas tran window_last when v(ck0)=$&vth rise=$&last td=$&t_open
      let frequency = (last - 1) / (window_last - window_first)
      unlet window_first window_last
      if half = 0
        let f_low = frequency
      else
        let f_high = frequency
      end
      let half = half + 1
    end

    let position = (256 + 512 * (4e9 - f_low) / (f_high - f_low)) / 1023
    echo band_visited $&band $&f_low $&f_high $&position
    if abs(position - 0.5) < best_distance
      let best_distance = abs(position - 0.5)
      let best_band = band
      let best_low = f_low
      let best_high = f_high
    end
    if abs(position - 0.5) <= 0.25
      let found = 1
    else
      let f_mid = sqrt(f_low * f_high)
      if band_seen >= 0
        let ratio = exp(ln(f_seen / f_mid) / (band - band_seen))
        if ratio > 1.01
          let band_step = ratio
        end
      end
      let band_seen = band
      let f_seen = f_mid
      let shift = floor(ln(f_mid / 4e9) / ln(band_step) + 0.5)
      if shift = 0
        let shift = 1
        if position > 0.5
          let shift = -1
        end
      end
      let next = min(max(band + shift, 0), 15)
      if next = band
        let found = -1
      end
      let band = next
    end
  end
end
if found < 1
  let search_failures = 1
end

* CODES
* 4 GHz on the line through codes 256 and 768 of the chosen band. The slow and fast codes are
* then taken on the line through the locked code's own measured frequency and the end code on
* their side, which follows the bend of the tuning curve.
let band = best_band
let f_low = best_low
let f_high = best_high
let code_lock = min(max(floor(256 + 512 * (4e9 - f_low) / (f_high - f_low) + 0.5), 0), 1023)
echo best_band = $&band
echo search_failures = $&search_failures

* TRAINS
* The ring runs free for a one-nanosecond window that gives its period T, then takes edges
* 2.5 T plus an offset apart at eight offsets across a ring period. The ring restarts on
* every edge, so the last edge gives the delay from a reset to ph0 and ck2.
* Each edge also sets a stop every 2 ps from 10 to 80 ps after it, where the set pulse, hold
* latch and replica drive switch, and the run resumes through them. At ff one 3 ps step there
* sent Newton far off, and ngspice starts every retry from that point, so the run stopped on a
* time step too small.
let code = code_lock
echo code_locked = $&code
let value = band
let weight = 8
foreach pin band3 band2 band1 band0
  let bit = level * (floor(value / weight) - 2 * floor(value / weight / 2))
  alter v$pin dc = $&bit
  let weight = weight / 2
end
let value = code
let weight = 512
foreach pin c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
  let bit = level * (floor(value / weight) - 2 * floor(value / weight / 2))
  alter v$pin dc = $&bit
  let weight = weight / 2
end

* free window
let t_open = t_now + settle
let t_close = t_open + 1e-9
stop when time ge $&t_close
resume
delete all
let t_now = t_close
let count = length(time)
let above = v(ck0) gt vth
let rises = floor(mean((above[1,count-1] gt above[0,count-2]) * (time[1,count-1] gt t_open)) * (count - 1) + 0.5)
let last = rises - 1
meas tran window_first when v(ck0)=$&vth rise=1 td=$&t_open
meas tran window_last when v(ck0)=$&vth rise=$&last td=$&t_open
let period = (window_last - window_first) / (last - 1)
unlet window_first window_last

* offsets
set edges = ( 0 0 )
let offsets = 8
let t_first = t_now + 50e-12
let t_edge = t_first
let k = 0
while k <= offsets
  if k > 0
    let t_edge = t_edge + 2.5 * period + (k - 1) * period / offsets
  end
  let t_point = t_edge
  set edges = ( $edges $&t_point 0 )
  let t_point = t_edge + 20e-12
  set edges = ( $edges $&t_point $&level )
  let t_point = t_edge + 120e-12
  set edges = ( $edges $&t_point $&level )
  let t_point = t_edge + 140e-12
  set edges = ( $edges $&t_point 0 )
  let t_fine = t_edge + 10e-12
  repeat 36
    stop when time = $&t_fine
    let t_fine = t_fine + 2e-12
  end
  let k = k + 1
end
alter @vdata[pwl] = [ $edges ]
let t_close = t_edge + 0.8e-9
stop when time ge $&t_close
let t_last = 0
let t_before = -1
while t_last < t_close - 0.5e-12
  if t_last = t_before
    break
  end
  let t_before = t_last
  resume
  let t_last = time[length(time) - 1]
end
delete all
let t_now = t_close
echo segment offsets $&t_open $&t_first $&t_first $&t_close

* HOLD SWEEPS
* Eight resets whose hold rises 0 to 14 ps after a ph0 rise, then eight after a ck2 rise,
* each at least 2.5 T after the one before. The last offset's edge needs 0.8 ns of record for
* the second ph0 and ck2 rises after its release.
meas tran sweep_hold when v(hold)=$&vth rise=1 td=$&t_edge
meas tran sweep_release when v(hold)=$&vth fall=1 td=$&sweep_hold
meas tran sweep_ph0 when v(xclock.ph0)=$&vth rise=2 td=$&sweep_release
meas tran sweep_ck2 when v(ck2)=$&vth rise=2 td=$&sweep_release
let base_ph0 = sweep_ph0 - sweep_hold
let base_ck2 = sweep_ck2 - sweep_hold
unlet sweep_hold sweep_release sweep_ph0 sweep_ck2
foreach sweep ph0 ck2
  let base = base_$sweep
  let t_start = t_now
  let t_edge = t_now
  let k = 0
  while k < 8
    let gap = base + k * 2e-12
    let gap = gap - period * floor((gap - 2.5 * period) / period)
    let t_edge = t_edge + gap
    let t_point = t_edge
    set edges = ( $edges $&t_point 0 )
    let t_point = t_edge + 20e-12
    set edges = ( $edges $&t_point $&level )
    let t_point = t_edge + 120e-12
    set edges = ( $edges $&t_point $&level )
    let t_point = t_edge + 140e-12
    set edges = ( $edges $&t_point 0 )
    let t_fine = t_edge + 10e-12
    repeat 36
      stop when time = $&t_fine
      let t_fine = t_fine + 2e-12
    end
    let k = k + 1
  end
  alter @vdata[pwl] = [ $edges ]
  let t_close = t_edge + 0.5e-9
  stop when time ge $&t_close
  let t_last = 0
  let t_before = -1
  while t_last < t_close - 0.5e-12
    if t_last = t_before
      break
    end
    let t_before = t_last
    resume
    let t_last = time[length(time) - 1]
  end
  delete all
  let t_now = t_close
  echo segment sweep_$sweep $&t_open $&t_first $&t_start $&t_close
end

* RECORD
* The pulses and the sweeps' delays are measured from this record after the run.
set wr_singlescale
set wr_vecnames
wrdata reset_runt.txt v(vdd) v(din) v(hold) v(xclock.ph0) v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(clk1g) v(cal_pat)
echo record_end $&t_now
shell sh $ROOT/benches/ngspice_cpu.sh
.endc

.end
