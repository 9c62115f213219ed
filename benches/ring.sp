Ring frequency near 4 GHz, drift, restart and source headroom

* RUN SETTINGS
* A run holds band ba and code ka until tb, then band bb and code kb. idle is high from tidle
* to twake. supply scales every supply of the deck.
.param ba=8 ka=256 bb=8 kb=768 tb=4.8n
.param tidle=1 twake=2 supply=1

* SUPPLIES
Vdd vdd 0 {vdd*supply}
Vring vring 0 {vdd*supply}

* CONTROLS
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
Vidle idle_source 0 pwl(0 0 {tidle} 0 {tidle+10p} {vdd*supply} {twake} {vdd*supply} {twake+10p} 0)
Ridle idle_source idle 1k
Vhold hold_source 0 pwl(0 {vdd*supply} 100p {vdd*supply} 110p 0)
Rhold hold_source hold 1k
Vgain gain_source 0 {vdd*supply}
Rgain gain_source gain 1k
Nidle_p idle_b idle vdd vdd pmos_rvt l=20n nfin=1
Nidle_n idle_b idle 0 0 nmos_rvt l=20n nfin=1
Cw_idle_b idle_b 0 {cwire}

* BIAS AND TUNING
Xbias stopped ictle icp iidac vdd 0 bias
Nctle ictle ictle 0 0 nmos_rvt l=20n nfin=2     $ ctle reference diode
Xidac c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 idle_b iidac ictl vdd 0 idac
Xcp 0 0 0 0 0 0 0 0 0 gain idle_b icp ictl vdd 0 cp
Cw_ictl ictl 0 {cwire}
Cw_stopped stopped 0 {cwire}

* CLOCK SLICE
.include $ROOT/circuits/lane/rx_clock.sp
Xclock ictl vbp hold idle band3 band2 band1 band0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 stopped vring 0 rx_clock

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

* Only what the measures read, to keep the 47 ns run small.
.save v(vdd) i(vring) v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7)
.save v(xclock.xring.xs0.vn) v(xclock.xring.xs0.vp) v(xclock.xring.xs1.vn) v(xclock.xring.xs1.vp) v(xclock.xring.xs2.vn) v(xclock.xring.xs2.vp) v(xclock.xring.xs3.vn) v(xclock.xring.xs3.vp)

* The lane's own integration method and tolerance.
.options method=gear reltol=1e-3
.options klu

* Every run takes a 4 ps cap but the step cap check, at half of it. At 8 ps the drift run read
* 0.045 % at ff, which is the step grid's scatter in the crossing times and not the ring's.

.control

* BAND SEARCH
* Codes 256 and 768 of one band a run, from band 8 as after power-up. A band whose 4 GHz code
* misses the middle half moves by as many 6 % bands as the measured frequency asks, one band at
* least, three runs at most. Each window holds eight periods down to 2.8 GHz (code 256) and
* 3.2 GHz (code 768), and the second starts 1 ns after the code change.
set band = 8
set found = 0
set overlap = 0
repeat 3
  if $found = 0
    alterparam ba = $band
    alterparam bb = $band
    alterparam tb = 4.8n
    reset
    tran 4p 8.6n uic
    let vth = v(vdd)[0] / 2
    let low_first = 0
    let low_last = 0
    let high_first = 0
    let high_last = 0
    meas tran low_first when v(ck0)=$&vth rise=1 td=1.5n
    meas tran low_last when v(ck0)=$&vth rise=9 td=1.5n
    meas tran high_first when v(ck0)=$&vth rise=1 td=5.8n
    meas tran high_last when v(ck0)=$&vth rise=9 td=5.8n
    let f_low = 8 / (low_last - low_first)
    let f_high = 8 / (high_last - high_first)
    let code = 256 + 512 * (4e9 - f_low) / (f_high - f_low)
    let position = code / 1023
    set overlap = 0
    if low_last > 4.8e-9
      set overlap = 1
    end
    set f_low_saved = $&f_low
    set f_high_saved = $&f_high
    set code_saved = $&code
    set position_saved = $&position
    set band_saved = $band
    if position >= 0.25
      if position <= 0.75
        set found = 1
      end
    end
    if $found = 0
      let shift = floor(ln(sqrt(f_low * f_high) / 4e9) / ln(1.06) + 0.5)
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

* A window that ran into the next code leaves the band coverage unjudged.
let position = $position_saved
if $overlap = 1
  let position = -1
end
echo best_band = $band_saved
let out = $f_low_saved / 1e9
echo freq_best_c256_ghz = $&out
let out = $f_high_saved / 1e9
echo freq_best_c768_ghz = $&out
echo best_code = $code_saved
echo best_code_pos = $&position

* DRIFT AND RESTART
* The 4 GHz code from power-up for 40 ns, then idle for 2 ns and a wake. The same code is
* measured again 2 ns after the wake.
let code = floor($code_saved + 0.5)
if code < 0
  let code = 0
end
if code > 1023
  let code = 1023
end
set code_run = $&code
alterparam ka = $code_run
alterparam kb = $code_run
alterparam tidle = 40.5n
alterparam twake = 42.5n
reset
tran 4p 47n uic
let vth = v(vdd)[0] / 2
meas tran first_2 when v(ck0)=$&vth rise=1 td=2n
meas tran last_2 when v(ck0)=$&vth rise=9 td=2n
meas tran first_10 when v(ck0)=$&vth rise=1 td=10n
meas tran last_10 when v(ck0)=$&vth rise=9 td=10n
meas tran first_20 when v(ck0)=$&vth rise=1 td=20n
meas tran last_20 when v(ck0)=$&vth rise=9 td=20n
meas tran first_30 when v(ck0)=$&vth rise=1 td=30n
meas tran last_30 when v(ck0)=$&vth rise=9 td=30n
meas tran first_38 when v(ck0)=$&vth rise=1 td=37.8n
meas tran last_38 when v(ck0)=$&vth rise=9 td=37.8n
meas tran first_wake when v(ck0)=$&vth rise=1 td=44.5n
meas tran last_wake when v(ck0)=$&vth rise=9 td=44.5n
let f_2 = 8 / (last_2 - first_2)
let f_10 = 8 / (last_10 - first_10)
let f_20 = 8 / (last_20 - first_20)
let f_30 = 8 / (last_30 - first_30)
let f_38 = 8 / (last_38 - first_38)
let f_wake = 8 / (last_wake - first_wake)
let drift = max(max(abs(f_10 / f_2 - 1), abs(f_20 / f_2 - 1)), max(abs(f_30 / f_2 - 1), abs(f_38 / f_2 - 1)))
if last_38 > 40.5e-9
  let drift = 1
end
let restart = abs(f_wake / f_2 - 1)
meas tran ring_current avg i(vring) from=$&first_2 to=$&last_2
set f_2_saved = $&f_2

* PHASE SPACING AND DUTY CYCLE
let period = 1 / f_2
meas tran tr0 when v(ck0)=$&vth rise=1 td=3n
meas tran tf0 when v(ck0)=$&vth fall=1 td=$&tr0
let phase_error = 0
let duty_error = abs((tf0 - tr0) / period - 0.5)
let tprev = tr0
meas tran tr1 when v(ck1)=$&vth rise=1 td=$&tprev
meas tran tf1 when v(ck1)=$&vth fall=1 td=$&tr1
let phase_error = max(phase_error, abs(tr1 - tprev - period / 8))
let duty_error = max(duty_error, abs((tf1 - tr1) / period - 0.5))
let tprev = tr1
meas tran tr2 when v(ck2)=$&vth rise=1 td=$&tprev
meas tran tf2 when v(ck2)=$&vth fall=1 td=$&tr2
let phase_error = max(phase_error, abs(tr2 - tprev - period / 8))
let duty_error = max(duty_error, abs((tf2 - tr2) / period - 0.5))
let tprev = tr2
meas tran tr3 when v(ck3)=$&vth rise=1 td=$&tprev
meas tran tf3 when v(ck3)=$&vth fall=1 td=$&tr3
let phase_error = max(phase_error, abs(tr3 - tprev - period / 8))
let duty_error = max(duty_error, abs((tf3 - tr3) / period - 0.5))
let tprev = tr3
meas tran tr4 when v(ck4)=$&vth rise=1 td=$&tprev
meas tran tf4 when v(ck4)=$&vth fall=1 td=$&tr4
let phase_error = max(phase_error, abs(tr4 - tprev - period / 8))
let duty_error = max(duty_error, abs((tf4 - tr4) / period - 0.5))
let tprev = tr4
meas tran tr5 when v(ck5)=$&vth rise=1 td=$&tprev
meas tran tf5 when v(ck5)=$&vth fall=1 td=$&tr5
let phase_error = max(phase_error, abs(tr5 - tprev - period / 8))
let duty_error = max(duty_error, abs((tf5 - tr5) / period - 0.5))
let tprev = tr5
meas tran tr6 when v(ck6)=$&vth rise=1 td=$&tprev
meas tran tf6 when v(ck6)=$&vth fall=1 td=$&tr6
let phase_error = max(phase_error, abs(tr6 - tprev - period / 8))
let duty_error = max(duty_error, abs((tf6 - tr6) / period - 0.5))
let tprev = tr6
meas tran tr7 when v(ck7)=$&vth rise=1 td=$&tprev
meas tran tf7 when v(ck7)=$&vth fall=1 td=$&tr7
let phase_error = max(phase_error, abs(tr7 - tprev - period / 8))
let duty_error = max(duty_error, abs((tf7 - tr7) / period - 0.5))
let tprev = tr7
meas tran tr8 when v(ck0)=$&vth rise=1 td=$&tprev
let phase_error = max(phase_error, abs(tr8 - tprev - period / 8))

echo run_code = $code_run
let out = f_2 / 1e9
echo freq_ghz = $&out
let out = drift * 100
echo drift_pct = $&out
let out = restart * 100
echo restart_drift_pct = $&out
let out = phase_error * 1e12
echo phase_error_ps = $&out
let out = duty_error * 100
echo duty_error_pct = $&out
let out = -ring_current * 1e6
echo ring_ua = $&out

* STEP CAP
* The same code at half the drift run's cap.
alterparam tidle = 1
alterparam twake = 2
reset
tran 2p 4.5n uic
let vth = v(vdd)[0] / 2
meas tran fine_first when v(ck0)=$&vth rise=1 td=2n
meas tran fine_last when v(ck0)=$&vth rise=9 td=2n
let f_fine = 8 / (fine_last - fine_first)
let out = ($f_2_saved / f_fine - 1) * 100
echo step_cap_error_pct = $&out

* SOURCE HEADROOM
* Top code at 2 % below the corner's supply: the most current at the least supply.
alterparam supply = 0.98
alterparam ka = 1023
alterparam kb = 1023
reset
tran 4p 4.5n uic
let vth = v(vdd)[0] / 2
meas tran top_first when v(ck0)=$&vth rise=1 td=2n
meas tran top_last when v(ck0)=$&vth rise=9 td=2n
meas tran vn0 avg v(xclock.xring.xs0.vn) from=$&top_first to=$&top_last
meas tran vn1 avg v(xclock.xring.xs1.vn) from=$&top_first to=$&top_last
meas tran vn2 avg v(xclock.xring.xs2.vn) from=$&top_first to=$&top_last
meas tran vn3 avg v(xclock.xring.xs3.vn) from=$&top_first to=$&top_last
meas tran vp0 avg v(xclock.xring.xs0.vp) from=$&top_first to=$&top_last
meas tran vp1 avg v(xclock.xring.xs1.vp) from=$&top_first to=$&top_last
meas tran vp2 avg v(xclock.xring.xs2.vp) from=$&top_first to=$&top_last
meas tran vp3 avg v(xclock.xring.xs3.vp) from=$&top_first to=$&top_last
let supply_low = v(vdd)[0]
let nmos = min(min(vn0, vn1), min(vn2, vn3))
let pmos = supply_low - max(max(vp0, vp1), max(vp2, vp3))
let out = supply_low
echo headroom_supply_v = $&out
let out = 8 / (top_last - top_first) / 1e9
echo freq_top_code_ghz = $&out
echo headroom_nmos_v = $&nmos
echo headroom_pmos_v = $&pmos
let out = min(nmos, pmos)
echo source_headroom_v = $&out

* CPU
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
.end
