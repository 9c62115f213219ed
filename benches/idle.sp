Idle entry at sixteen ring phases, stop order and restart after wake

* RUN SETTINGS
* A run holds band ba and code ka until tb, then band bb and code kb. idle rises at tfirst and
* then once a cycle: idle for il, running for rn plus one more step ia each cycle. The last
* idle lasts ilast.
.param ba=4 ka=256 bb=4 kb=768 tb=4.2n supply=1
.param tfirst=1 il=0.8n rn=1n ia=15p ilast=3n

* SUPPLIES
Vdd vdd 0 {vdd}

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
Vidle idle_source 0 pwl(0 0 {tfirst+0*(il+rn)+0*ia} 0 {tfirst+0*(il+rn)+0*ia+20p} {vdd}
+ {tfirst+0*(il+rn)+0*ia+il} {vdd} {tfirst+0*(il+rn)+0*ia+il+20p} 0 {tfirst+1*(il+rn)+1*ia} 0
+ {tfirst+1*(il+rn)+1*ia+20p} {vdd} {tfirst+1*(il+rn)+1*ia+il} {vdd} {tfirst+1*(il+rn)+1*ia+il+20p} 0
+ {tfirst+2*(il+rn)+3*ia} 0 {tfirst+2*(il+rn)+3*ia+20p} {vdd} {tfirst+2*(il+rn)+3*ia+il} {vdd}
+ {tfirst+2*(il+rn)+3*ia+il+20p} 0 {tfirst+3*(il+rn)+6*ia} 0 {tfirst+3*(il+rn)+6*ia+20p} {vdd}
+ {tfirst+3*(il+rn)+6*ia+il} {vdd} {tfirst+3*(il+rn)+6*ia+il+20p} 0 {tfirst+4*(il+rn)+10*ia} 0
+ {tfirst+4*(il+rn)+10*ia+20p} {vdd} {tfirst+4*(il+rn)+10*ia+il} {vdd} {tfirst+4*(il+rn)+10*ia+il+20p} 0
+ {tfirst+5*(il+rn)+15*ia} 0 {tfirst+5*(il+rn)+15*ia+20p} {vdd} {tfirst+5*(il+rn)+15*ia+il} {vdd}
+ {tfirst+5*(il+rn)+15*ia+il+20p} 0 {tfirst+6*(il+rn)+21*ia} 0 {tfirst+6*(il+rn)+21*ia+20p} {vdd}
+ {tfirst+6*(il+rn)+21*ia+il} {vdd} {tfirst+6*(il+rn)+21*ia+il+20p} 0 {tfirst+7*(il+rn)+28*ia} 0
+ {tfirst+7*(il+rn)+28*ia+20p} {vdd} {tfirst+7*(il+rn)+28*ia+il} {vdd} {tfirst+7*(il+rn)+28*ia+il+20p} 0
+ {tfirst+8*(il+rn)+36*ia} 0 {tfirst+8*(il+rn)+36*ia+20p} {vdd} {tfirst+8*(il+rn)+36*ia+il} {vdd}
+ {tfirst+8*(il+rn)+36*ia+il+20p} 0 {tfirst+9*(il+rn)+45*ia} 0 {tfirst+9*(il+rn)+45*ia+20p} {vdd}
+ {tfirst+9*(il+rn)+45*ia+il} {vdd} {tfirst+9*(il+rn)+45*ia+il+20p} 0 {tfirst+10*(il+rn)+55*ia} 0
+ {tfirst+10*(il+rn)+55*ia+20p} {vdd} {tfirst+10*(il+rn)+55*ia+il} {vdd} {tfirst+10*(il+rn)+55*ia+il+20p} 0
+ {tfirst+11*(il+rn)+66*ia} 0 {tfirst+11*(il+rn)+66*ia+20p} {vdd} {tfirst+11*(il+rn)+66*ia+il} {vdd}
+ {tfirst+11*(il+rn)+66*ia+il+20p} 0 {tfirst+12*(il+rn)+78*ia} 0 {tfirst+12*(il+rn)+78*ia+20p} {vdd}
+ {tfirst+12*(il+rn)+78*ia+il} {vdd} {tfirst+12*(il+rn)+78*ia+il+20p} 0 {tfirst+13*(il+rn)+91*ia} 0
+ {tfirst+13*(il+rn)+91*ia+20p} {vdd} {tfirst+13*(il+rn)+91*ia+il} {vdd} {tfirst+13*(il+rn)+91*ia+il+20p} 0
+ {tfirst+14*(il+rn)+105*ia} 0 {tfirst+14*(il+rn)+105*ia+20p} {vdd} {tfirst+14*(il+rn)+105*ia+il} {vdd}
+ {tfirst+14*(il+rn)+105*ia+il+20p} 0 {tfirst+15*(il+rn)+120*ia} 0 {tfirst+15*(il+rn)+120*ia+20p} {vdd}
+ {tfirst+15*(il+rn)+120*ia+il} {vdd} {tfirst+15*(il+rn)+120*ia+il+20p} 0 {tfirst+16*(il+rn)+136*ia} 0
+ {tfirst+16*(il+rn)+136*ia+20p} {vdd} {tfirst+16*(il+rn)+136*ia+ilast} {vdd}
+ {tfirst+16*(il+rn)+136*ia+ilast+20p} 0)
Ridle idle_source idle 1k
Vhold hold_source 0 0
Rhold hold_source hold 1k
Vgain gain_source 0 {vdd}
Rgain gain_source gain 1k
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
Xclock ictl hold idle band3 band2 band1 band0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 stopped vdd 0 rx_clock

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

.subckt bench_inv a y vdd vss nf=2
Np y a vdd vdd pmos_rvt l=20n nfin={nf}
Nn y a vss vss nmos_rvt l=20n nfin={nf}
.ends bench_inv

.save v(vdd) v(idle) v(i_idac) v(cop) v(dp) v(clk1g) v(stopped)
.save v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7)

* The lane's own integration method and tolerance.
.options method=gear reltol=1e-3

.control

* BAND SEARCH
* Codes 256 and 768 of one band a run, from band 4, idle low. A band that misses the middle half
* moves by the count that its frequency and the nominal 6.5 % step call for, three runs at most.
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
let f_low = $f_low_saved
let f_high = $f_high_saved
let code = min(max(floor(256 + 512 * (4e9 - f_low) / (f_high - f_low) + 0.5), 0), 1023)
set code_lock = $&code
let period = 512 / (f_low * 512 + (f_high - f_low) * (code - 256))
let step = period / 16
echo best_band = $band_saved
echo code_locked = $code_lock

* ENTRIES
* Each wake restarts the ring from the same held state, so a running time one sixteenth of a
* period longer each cycle puts the next entry one sixteenth of a period later in the ring's
* phase. Entry 0 comes from power-up, entry 16 is the long one before the wake that is timed.
alterparam ba = $band_saved
alterparam bb = $band_saved
alterparam ka = $code_lock
alterparam kb = $code_lock
alterparam tfirst = 3n
alterparam ia = $&step
let t_wake = 3e-9 + 16 * (0.8e-9 + 1e-9) + 136 * step + 3e-9
let t_stop = t_wake + 5e-9
set step = $&step
reset
tran 2p $&t_stop uic
let vth = v(vdd)[0] / 2
let step = $step
let t_wake = 3e-9 + 16 * (0.8e-9 + 1e-9) + 136 * step + 3e-9
let t_stop = t_wake + 5e-9

* every entry stops: no ck0 edge from 0.5 ns after idle rises to the wake
let ck_above = v(ck0) gt vth
let count = length(ck_above)
let ck_rises = (ck_above[1,count-1] gt ck_above[0,count-2])
let late = time[1,count-1]
let unstopped = 0
let k = 0
while k <= 16
  let t_entry = 3e-9 + k * 1.8e-9 + k * (k + 1) / 2 * step
  let t_out = t_entry + 0.8e-9
  if k = 16
    let t_out = t_entry + 3e-9
  end
  let inside = (late gt (t_entry + 0.5e-9)) * (late lt t_out)
  let edges = floor(mean(ck_rises * inside) * (count - 1) + 0.5)
  if edges > 0
    let unstopped = unstopped + 1
  end
  let k = k + 1
end
echo unstopped_entries = $&unstopped

* NARROWEST PULSES
* Complete pulses only, from just before the first entry to the end of the run.
let tstart = 2.9e-9
foreach signal ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 clk1g
  let above = v($signal) gt vth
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
let out = min(min(min(narrow_ck0, narrow_ck1), min(narrow_ck2, narrow_ck3)), min(min(narrow_ck4, narrow_ck5), min(narrow_ck6, narrow_ck7))) * 1e12
echo min_ck_pulse_ps = $&out
let out = narrow_clk1g * 1e12
echo min_clk1g_pulse_ps = $&out

* RESTART AFTER THE LAST WAKE
* Bias: the idac reference node within 1 % of where it ends. Ring: every ck0 period from then on
* within 1 % of the last eight. Limiter: the first dp edge after the wake whose delay from the
* input edge is within 5 ps of its delay before the last entry.
let t_end = t_stop - 1e-9
meas tran reference_final avg v(i_idac) from=$&t_end to=$&t_stop
let level = 0.99 * reference_final
meas tran bias_ready when v(i_idac)=$&level rise=1 td=$&t_wake
let out = (bias_ready - t_wake) * 1e9
echo bias_restart_ns = $&out

let t_tail = t_stop - 2.2e-9
meas tran last_first when v(ck0)=$&vth rise=1 td=$&t_tail
meas tran last_ninth when v(ck0)=$&vth rise=9 td=$&t_tail
let period_final = (last_ninth - last_first) / 8
let after = time[1,count-1] gt t_wake
let wake_rises = floor(mean(ck_rises * after) * (count - 1) + 0.5)
let settled = t_stop
let n = wake_rises - 1
while n >= 1
  let m = n + 1
  meas tran rise_a when v(ck0)=$&vth rise=$&n td=$&t_wake
  meas tran rise_b when v(ck0)=$&vth rise=$&m td=$&t_wake
  if abs((rise_b - rise_a) / period_final - 1) > 0.01
    let settled = rise_b
    let n = 0
  else
    let settled = rise_a
  end
  unlet rise_a rise_b
  let n = n - 1
end
if wake_rises < 9
  set failures = 1
end
let out = (settled - t_wake) * 1e9
echo ring_restart_ns = $&out

let t_entry = t_wake - 3e-9
let t_before = t_entry - 1.1e-9
let delay_before = 0
let n = 1
while n <= 4
  meas tran input_edge when v(cop)=0.4 rise=$&n td=$&t_before
  meas tran output_edge when v(dp)=$&vth rise=1 td=$&input_edge
  let delay_before = delay_before + (output_edge - input_edge) / 4
  unlet input_edge output_edge
  let n = n + 1
end
let limiter_ready = t_stop
let n = 1
while n <= 16
  meas tran input_edge when v(cop)=0.4 rise=$&n td=$&t_wake
  meas tran output_edge when v(dp)=$&vth rise=1 td=$&input_edge
  if abs(output_edge - input_edge - delay_before) < 5e-12
    let limiter_ready = output_edge
    let n = 16
  end
  unlet input_edge output_edge
  let n = n + 1
end
let out = (limiter_ready - t_wake) * 1e9
echo limiter_restart_ns = $&out
echo idle_failures = $failures
.endc

.end
