Idle entry at sixteen ring phases, stop order and restart after wake

* SUPPLIES
Vdd vdd 0 {vdd}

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

* CONTROLS
* The run writes the idle entries into this source once it knows the ring's period.
Vidle idle_source 0 pwl(0 0 1 0)
Ridle idle_source idle {1k*rscale}
Cidle idle 0 {20f*cscale}     $ a 20 ps RC edge, as a gate output gives
Vhold hold_source 0 0
Rhold hold_source hold {1k*rscale}
Chold hold 0 {20f*cscale}
Vgain gain_source 0 {vdd}
Rgain gain_source gain {1k*rscale}
Cgain gain 0 {20f*cscale}
Nidle_p idle_b idle vdd vdd pmos_rvt l=20n nfin=1
Nidle_n idle_b idle 0 0 nmos_rvt l=20n nfin=1
Cw_idle idle 0 {cwire}
Cw_idle_b idle_b 0 {cwire}

* BIAS AND TUNING
Xbias stopped i_ctle i_cp i_idac vdd 0 bias
Nctle i_ctle i_ctle 0 0 nmos_rvt l=20n nfin=2     $ ctle reference diode
Xidac c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 idle_b i_idac ictl vdd 0 idac
Xcp 0 0 0 0 0 0 0 0 0 gain idle_b i_cp ictl vdd 0 cp
Cw_i_ctle i_ctle 0 {cwire}
Cw_i_cp i_cp 0 {cwire}
Cw_i_idac i_idac 0 {cwire}
Cw_ictl ictl 0 {cwire}
Cw_stopped stopped 0 {cwire}

* CLOCK SLICE
.include $ROOT/circuits/lane/rx_clock.sp
Xclock ictl vbp hold idle band3 band2 band1 band0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 stopped vdd 0 rx_clock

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
Cw_clk1g clk1g 0 {cwire}
Cw_cal_pat cal_pat 0 {cwire}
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

* LIMITER
* A 4 GHz square wave of 200 mV a side stands in for the CTLE output, behind 1 kohm.
Vcop cop_source 0 pulse(0.3 0.5 0.3n 20p 20p 105p 250p)
Rcop cop_source cop 1k
Vcon con_source 0 pulse(0.5 0.3 0.3n 20p 20p 105p 250p)
Rcon con_source con 1k
Vcal cal 0 0
Xlimiter cop con cal cal_pat idle dp dn vdd 0 limiter
Xdp_load dp dp_load vdd 0 bench_inv nf=4
Xdn_load dn dn_load vdd 0 bench_inv nf=4
Cw_cop cop 0 {cwire}
Cw_con con 0 {cwire}
Cw_dp dp 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dp_load dp_load 0 {cwire}
Cw_dn_load dn_load 0 {cwire}

.subckt bench_inv a y vdd vss nf=2
Np y a vdd vdd pmos_rvt l=20n nfin={nf}
Nn y a vss vss nmos_rvt l=20n nfin={nf}
.ends bench_inv

.save i(vdd) v(vdd) v(idle) v(stopped) v(xclock.ph0) v(xclock.ph3) v(i_idac) v(cop) v(dp) v(clk1g)
.save v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7)

* The lane's own integration method and tolerance, with the reset bench's node and current
* tolerances.
.options method=gear reltol=1e-3 vntol=1e-5 abstol=1e-10 klu
.options rshunt=1e12

.control

* The whole bench is one transient. It stops at the end of every window, sets the next codes
* and the idle entries from what it measured, and resumes, so the ring powers up only once.
* Every window ends on a stop at or after its time, which is cleared once it has fired. A stop on
* equal time fires only within 3 ULPs, and the ss run at 0 C once went on past its window's end.
* The step is capped at 2 ps. The ff run stopped on a time step too small at 28.1 ns with a 2.5 ps
* cap and at 0.34 ns with 3 ps, and the tt run at 2.73 ns with 4 ps.
stop when time ge 1.5n
tran 1p 200n 0 2p uic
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
let window_failures = 0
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

      * WINDOW
      * Extended by a quarter of a nanosecond, at most ten times, until the measure finds the
      * third rise of ck0, two periods in. The count must come from the measure itself, because
      * a count of samples can see a rise that straddles the window's opening and that the
      * measure skips. A failed measure keeps its old value, so window_end stays 0 until it holds.
      if window_failures = 0
        let t_open = t_now + settle
        let t_close = t_open
        let window_end = 0
        repeat 10
          if window_end = 0
            let t_close = t_close + 0.25e-9
            stop when time ge $&t_close
            resume
            delete all
            meas tran window_end when v(ck0)=$&vth rise=3 td=$&t_open
          end
        end
        let t_now = t_close
        let settle = 0.3e-9
        if window_end = 0
          let window_failures = window_failures + 1
          echo window_without_period $&t_open $&t_close
        else
          meas tran window_first when v(ck0)=$&vth rise=1 td=$&t_open
          let frequency = 2 / (window_end - window_first)
          unlet window_first
          if half = 0
            let f_low = frequency
          else
            let f_high = frequency
          end
        end
      end
      let half = half + 1
    end

    if window_failures > 0
      let found = -1
    else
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
end
if found < 1
  let search_failures = 1
end

* LOCKED CODE
* 4 GHz on the line through codes 256 and 768 of the chosen band, then a window of two
* periods at that code.
if window_failures = 0
  let band = best_band
  let f_low = best_low
  let f_high = best_high
  let code = min(max(floor(256 + 512 * (4e9 - f_low) / (f_high - f_low) + 0.5), 0), 1023)
  echo best_band = $&band
  echo code_locked = $&code
  echo search_failures = $&search_failures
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
  let t_open = t_now + settle
  let t_close = t_open
  let window_end = 0
  repeat 10
    if window_end = 0
      let t_close = t_close + 0.25e-9
      stop when time ge $&t_close
      resume
      delete all
      meas tran window_end when v(ck0)=$&vth rise=3 td=$&t_open
    end
  end
  let t_now = t_close
  if window_end = 0
    let window_failures = window_failures + 1
    echo window_without_period $&t_open $&t_close
  else
    meas tran window_first when v(ck0)=$&vth rise=1 td=$&t_open
    let period = (window_end - window_first) / 2
    unlet window_first
    let out = 1e-9 / period
    echo freq_locked_ghz = $&out
  end
end

* ENTRIES
* Each wake restarts the ring from the same held state, so a running time one sixteenth of a
* period longer each cycle puts the next entry one sixteenth of a period later in the ring's
* phase. Entry 0 finds the ring free, entries 1 to 16 fall at sixteen phases, and entry 16 is
* held for 2 ns before the wake that is timed.
if window_failures = 0
  let t_first = t_now + 50e-12
  let out = t_first * 1e9
  echo entries_start_ns = $&out
  set entries = ( 0 0 )
  let t_entry = t_first
  let k = 0
  while k <= 16
    let t_point = t_entry
    set entries = ( $entries $&t_point 0 )
    let t_point = t_entry + 20e-12
    set entries = ( $entries $&t_point $&level )
    let t_wake = t_entry + 0.7e-9
    if k = 16
      let t_wake = t_entry + 2e-9
    end
    let t_point = t_wake
    set entries = ( $entries $&t_point $&level )
    let t_point = t_wake + 20e-12
    set entries = ( $entries $&t_point 0 )
    let t_entry = t_wake + 0.4e-9 + k * period / 16
    let k = k + 1
  end
  alter @vidle[pwl] = [ $entries ]
  let t_close = t_wake + 3e-9
  stop when time ge $&t_close
  resume
  delete all
  let t_now = t_close

  * IDLE CURRENT
  * Supply current over the last nanosecond of the long entry, with the ring stopped and the
  * references off.
  let t_from = t_wake - 1e-9
  meas tran idle_current avg i(vdd) from=$&t_from to=$&t_wake
  let out = -1e6 * idle_current
  echo idle_ua = $&out

  * RECORD
  * Stops, stop order, narrowest pulses and restart times are measured from this record after
  * the run.
  set wr_singlescale
  set wr_vecnames
  wrdata idle.txt v(vdd) v(idle) v(stopped) v(xclock.ph0) v(xclock.ph3) v(i_idac) v(cop) v(dp) v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(clk1g)
  echo record_end $&t_now
end

* WINDOW FAILURES
* A window without a period leaves nothing to set the next code or the entries by, so the run
* goes no further and the reader fails on this count.
echo window_failures = $&window_failures

* CPU
shell sh $ROOT/benches/ngspice_cpu.sh
.endc

.end
