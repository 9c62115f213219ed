frontend: driver, channel, termination, CTLE, limiter and bias

.include $ROOT/benches/channel.sp

* SUPPLIES
Vterm vdd_term 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vctle vdd_ctle 0 {vdd}
Vlimiter vdd_limiter 0 {vdd}
Vload vdd_load 0 {vdd}

* CONTROLS
Vidle idle 0 dc 0
Vcal cal 0 dc 0
Rpattern pattern cal_pat 100
Vpattern pattern 0 pulse(0 {vdd} 0.3n 20p 20p 480p 1n)

* DRIVER
* PRBS7 from seed 0x7F, 500 mVppd into a matched load, 20.4 ps from 20 to 80 %, starting at the mid level.
Vdrive_p source_p 0 dc 0 ac 0.5 pwl(0 0 1.83e-10 0 2.17e-10 0.25 6.205e-10 0.25 6.545e-10 -0.25 9.955e-10 -0.25
+ 1.0295e-09 0.25 1.058e-09 0.25 1.092e-09 -0.25 1.3705e-09 -0.25 1.4045e-09 0.25 1.4955e-09 0.25
+ 1.5295e-09 -0.25 1.7455e-09 -0.25 1.7795e-09 0.25 1.808e-09 0.25 1.842e-09 -0.25 1.8705e-09 -0.25
+ 1.9045e-09 0.25 1.933e-09 0.25 1.967e-09 -0.25 2.1205e-09 -0.25 2.1545e-09 0.25 2.3705e-09 0.25
+ 2.4045e-09 -0.25 2.4955e-09 -0.25 2.5295e-09 0.25 2.558e-09 0.25 2.592e-09 -0.25 2.7455e-09 -0.25
+ 2.7795e-09 0.25 2.808e-09 0.25 2.842e-09 -0.25 2.8705e-09 -0.25 2.9045e-09 0.25 2.9955e-09 0.25
+ 3.0295e-09 -0.25 3.1205e-09 -0.25 3.1545e-09 0.25 3.308e-09 0.25 3.342e-09 -0.25 3.3705e-09 -0.25
+ 3.4045e-09 0.25 3.433e-09 0.25 3.467e-09 -0.25 3.4955e-09 -0.25 3.5295e-09 0.25 3.558e-09 0.25
+ 3.592e-09 -0.25 3.683e-09 -0.25 3.717e-09 0.25 3.9955e-09 0.25 4.0295e-09 -0.25 4.058e-09 -0.25
+ 4.092e-09 0.25 4.1205e-09 0.25 4.1545e-09 -0.25 4.3705e-09 -0.25 4.4045e-09 0.25 4.558e-09 0.25
+ 4.592e-09 -0.25 4.7455e-09 -0.25 4.7795e-09 0.25 4.808e-09 0.25 4.842e-09 -0.25 4.933e-09 -0.25
+ 4.967e-09 0.25 4.9955e-09 0.25 5.0295e-09 -0.25 5.1205e-09 -0.25 5.1545e-09 0.25 5.2455e-09 0.25
+ 5.2795e-09 -0.25 5.308e-09 -0.25 5.342e-09 0.25 5.433e-09 0.25 5.467e-09 -0.25 5.4955e-09 -0.25
+ 5.5295e-09 0.25 5.558e-09 0.25 5.592e-09 -0.25 5.6205e-09 -0.25 5.6545e-09 0.25 5.7455e-09 0.25
+ 5.7795e-09 -0.25 5.808e-09 -0.25 5.842e-09 0.25 6.058e-09 0.25 6.092e-09 -0.25 6.1205e-09 -0.25
+ 6.1545e-09 0.25 6.2455e-09 0.25 6.2795e-09 -0.25 6.433e-09 -0.25 6.467e-09 0.25 6.558e-09 0.25
+ 6.592e-09 -0.25 6.6205e-09 -0.25 6.6545e-09 0.25 6.683e-09 0.25 6.717e-09 -0.25 6.808e-09 -0.25
+ 6.842e-09 0.25 6.8705e-09 0.25 6.9045e-09 -0.25 6.933e-09 -0.25 6.967e-09 0.25 7.1205e-09 0.25
+ 7.1545e-09 -0.25 7.183e-09 -0.25 7.217e-09 0.25 7.3705e-09 0.25 7.4045e-09 -0.25 7.4955e-09 -0.25
+ 7.5295e-09 0.25 7.6205e-09 0.25 7.6545e-09 -0.25 7.7455e-09 -0.25 7.7795e-09 0.25 7.808e-09 0.25
+ 7.842e-09 -0.25 7.8705e-09 -0.25 7.9045e-09 0.25 7.933e-09 0.25 7.967e-09 -0.25 7.9955e-09 -0.25
+ 8.0295e-09 0.25 8.058e-09 0.25 8.092e-09 -0.25 8.1205e-09 -0.25 8.1545e-09 0.25 8.558e-09 0.25
+ 8.592e-09 -0.25 8.6375e-09 -0.25)
Vdrive_n source_n 0 dc 0 ac 0.5 180 pwl(0 -0 1.83e-10 -0 2.17e-10 -0.25 6.205e-10 -0.25 6.545e-10 0.25 9.955e-10 0.25
+ 1.0295e-09 -0.25 1.058e-09 -0.25 1.092e-09 0.25 1.3705e-09 0.25 1.4045e-09 -0.25 1.4955e-09 -0.25
+ 1.5295e-09 0.25 1.7455e-09 0.25 1.7795e-09 -0.25 1.808e-09 -0.25 1.842e-09 0.25 1.8705e-09 0.25
+ 1.9045e-09 -0.25 1.933e-09 -0.25 1.967e-09 0.25 2.1205e-09 0.25 2.1545e-09 -0.25 2.3705e-09 -0.25
+ 2.4045e-09 0.25 2.4955e-09 0.25 2.5295e-09 -0.25 2.558e-09 -0.25 2.592e-09 0.25 2.7455e-09 0.25
+ 2.7795e-09 -0.25 2.808e-09 -0.25 2.842e-09 0.25 2.8705e-09 0.25 2.9045e-09 -0.25 2.9955e-09 -0.25
+ 3.0295e-09 0.25 3.1205e-09 0.25 3.1545e-09 -0.25 3.308e-09 -0.25 3.342e-09 0.25 3.3705e-09 0.25
+ 3.4045e-09 -0.25 3.433e-09 -0.25 3.467e-09 0.25 3.4955e-09 0.25 3.5295e-09 -0.25 3.558e-09 -0.25
+ 3.592e-09 0.25 3.683e-09 0.25 3.717e-09 -0.25 3.9955e-09 -0.25 4.0295e-09 0.25 4.058e-09 0.25
+ 4.092e-09 -0.25 4.1205e-09 -0.25 4.1545e-09 0.25 4.3705e-09 0.25 4.4045e-09 -0.25 4.558e-09 -0.25
+ 4.592e-09 0.25 4.7455e-09 0.25 4.7795e-09 -0.25 4.808e-09 -0.25 4.842e-09 0.25 4.933e-09 0.25
+ 4.967e-09 -0.25 4.9955e-09 -0.25 5.0295e-09 0.25 5.1205e-09 0.25 5.1545e-09 -0.25 5.2455e-09 -0.25
+ 5.2795e-09 0.25 5.308e-09 0.25 5.342e-09 -0.25 5.433e-09 -0.25 5.467e-09 0.25 5.4955e-09 0.25
+ 5.5295e-09 -0.25 5.558e-09 -0.25 5.592e-09 0.25 5.6205e-09 0.25 5.6545e-09 -0.25 5.7455e-09 -0.25
+ 5.7795e-09 0.25 5.808e-09 0.25 5.842e-09 -0.25 6.058e-09 -0.25 6.092e-09 0.25 6.1205e-09 0.25
+ 6.1545e-09 -0.25 6.2455e-09 -0.25 6.2795e-09 0.25 6.433e-09 0.25 6.467e-09 -0.25 6.558e-09 -0.25
+ 6.592e-09 0.25 6.6205e-09 0.25 6.6545e-09 -0.25 6.683e-09 -0.25 6.717e-09 0.25 6.808e-09 0.25
+ 6.842e-09 -0.25 6.8705e-09 -0.25 6.9045e-09 0.25 6.933e-09 0.25 6.967e-09 -0.25 7.1205e-09 -0.25
+ 7.1545e-09 0.25 7.183e-09 0.25 7.217e-09 -0.25 7.3705e-09 -0.25 7.4045e-09 0.25 7.4955e-09 0.25
+ 7.5295e-09 -0.25 7.6205e-09 -0.25 7.6545e-09 0.25 7.7455e-09 0.25 7.7795e-09 -0.25 7.808e-09 -0.25
+ 7.842e-09 0.25 7.8705e-09 0.25 7.9045e-09 -0.25 7.933e-09 -0.25 7.967e-09 0.25 7.9955e-09 0.25
+ 8.0295e-09 -0.25 8.058e-09 -0.25 8.092e-09 0.25 8.1205e-09 0.25 8.1545e-09 -0.25 8.558e-09 -0.25
+ 8.592e-09 0.25 8.6375e-09 0.25)
Rdrive_p source_p couple_p 50
Rdrive_n source_n couple_n 50
Cdrive_p couple_p line_p 10n
Cdrive_n couple_n line_n 10n

* CHANNEL AND RECEIVER
Xchannel line_p line_n rxp rxn 0 channel
Xterm rxp rxn vcm vdd_term 0 rx_term
Xbias idle i_ctle i_cp i_idac vdd_bias 0 bias
Xctle rxp rxn ctle_p ctle_n i_ctle idle vdd_ctle 0 ctle
Xlimiter ctle_p ctle_n cal cal_pat idle outp outn vdd_limiter 0 limiter

* LOADS
* Charge pump and DAC reference inputs
Ncp_diode i_cp i_cp 0 0 nmos_lvt l=20n nfin=2
Nidac_diode i_idac i_idac 0 0 nmos_lvt l=20n nfin=2
* Delay line inputs on both sides, edge detector input on outp
Ndline_pp dline_p outp vdd_load vdd_load pmos_rvt l=20n nfin=2
Ndline_pn dline_p outp 0 0 nmos_rvt l=20n nfin=2
Ndline_np dline_n outn vdd_load vdd_load pmos_rvt l=20n nfin=2
Ndline_nn dline_n outn 0 0 nmos_rvt l=20n nfin=2
Nedge_p edge outp vdd_load vdd_load pmos_rvt l=20n nfin=2
Nedge_n edge outp 0 0 nmos_rvt l=20n nfin=2
Cdline_p dline_p 0 1f
Cdline_n dline_n 0 1f
Cedge edge 0 1f

.control
* CTLE RESPONSE
ac dec 20 10meg 20g
let gain = db((v(ctle_p) - v(ctle_n)) / (v(rxp) - v(rxn)))
meas ac ctle_dc_gain_db find gain at=10meg
meas ac gain_8g_db find gain at=8g
let ctle_peak_db = gain_8g_db - ctle_dc_gain_db
echo "ctle_peak_db = $&ctle_peak_db"

* PRBS TRANSIENT
tran 1p 8.7n 0 0.9p
let vd = v(ctle_p) - v(ctle_n)
let half = v(vdd_limiter)[0] / 2
let low = v(vdd_limiter)[0] * 0.2
let high = v(vdd_limiter)[0] * 0.8

* LIMITER EDGES
* Delay runs from the CTLE zero crossing to outp at mid-rail, over 20 edges each way.
let rise_sum = 0
let fall_sum = 0
let delay_max = 0
let delay_min = 1
let rise_time_sum = 0
let count = 0
let skew_sum = 0
let skew_count = 0
let k = 1
while k <= 20
  let t_in = -1
  let t_out = -1
  let t_low = -1
  let t_high = -1
  meas tran t_in when vd=0 rise=$&k td=1.5n
  meas tran t_out when v(outp)=$&half rise=1 td=$&t_in
  meas tran t_low when v(outp)=$&low rise=1 td=$&t_in
  meas tran t_high when v(outp)=$&high rise=1 td=$&t_low
  if (t_in gt 0) & (t_out gt t_in) & (t_low gt 0) & (t_high gt t_low)
    let delay = t_out - t_in
    let rise_sum = rise_sum + delay
    let rise_time_sum = rise_time_sum + t_high - t_low
    let delay_max = (delay gt delay_max) ? delay : delay_max
    let delay_min = (delay lt delay_min) ? delay : delay_min
    let count = count + 1
  end
  let t_comp = -1
  meas tran t_comp when v(outn)=$&half fall=1 td=$&t_in
  if (t_comp gt t_in) & (t_out gt t_in)
    let skew_sum = skew_sum + t_comp - t_out
    let skew_count = skew_count + 1
  end
  let t_in = -1
  let t_out = -1
  meas tran t_in when vd=0 fall=$&k td=1.5n
  meas tran t_out when v(outp)=$&half fall=1 td=$&t_in
  if (t_in gt 0) & (t_out gt t_in)
    let delay = t_out - t_in
    let fall_sum = fall_sum + delay
    let delay_max = (delay gt delay_max) ? delay : delay_max
    let delay_min = (delay lt delay_min) ? delay : delay_min
    let count = count + 1
  end
  let k = k + 1
end

* A missed edge leaves the count short, so the figures print as failed.
if count eq 40
  let limiter_delay_ps = (rise_sum + fall_sum) / 40 * 1e12
  let limiter_dcd_ps = (rise_sum - fall_sum) / 20 * 1e12
  let limiter_duty_error_pct = limiter_dcd_ps / 125 * 100
  let limiter_ddj_ps = (delay_max - delay_min) * 1e12
  let limiter_rise_ps = rise_time_sum / 20 * 1e12
  echo "limiter_delay_ps = $&limiter_delay_ps"
  echo "limiter_dcd_ps = $&limiter_dcd_ps"
  echo "limiter_duty_error_pct = $&limiter_duty_error_pct"
  echo "limiter_ddj_ps = $&limiter_ddj_ps"
  echo "limiter_rise_ps = $&limiter_rise_ps"
  if skew_count eq 20
    let limiter_skew_ps = skew_sum / 20 * 1e12
    echo "limiter_skew_ps = $&limiter_skew_ps"
  else
    echo "limiter_skew_ps = failed"
  end
else
  echo "limiter_delay_ps = failed, $&count of 40 edges"
end

* CTLE OUTPUT LEVEL
meas tran ctle_p_mean avg v(ctle_p) from=1.5n to=8.5n
meas tran ctle_n_mean avg v(ctle_n) from=1.5n to=8.5n
meas tran vd_max max vd from=1.5n to=8.5n
meas tran vd_min min vd from=1.5n to=8.5n
let ctle_cm_mv = (ctle_p_mean + ctle_n_mean) / 2 * 1e3
let ctle_swing_mvppd = (vd_max - vd_min) * 1e3
echo "ctle_cm_mv = $&ctle_cm_mv"
echo "ctle_swing_mvppd = $&ctle_swing_mvppd"
meas tran vcm_v avg v(vcm) from=1.5n to=8.5n
let vcm_mv = vcm_v * 1e3
echo "vcm_mv = $&vcm_mv"

* SUPPLY CURRENTS
let term_current = -i(vterm)
let bias_current = -i(vbias)
let ctle_current = -i(vctle)
let limiter_current = -i(vlimiter)
meas tran term_avg avg term_current from=1.5n to=8.5n
meas tran bias_avg avg bias_current from=1.5n to=8.5n
meas tran ctle_avg avg ctle_current from=1.5n to=8.5n
meas tran limiter_avg avg limiter_current from=1.5n to=8.5n
let ctle_ua = ctle_avg * 1e6
let limiter_ua = limiter_avg * 1e6
let bias_ua = bias_avg * 1e6
let frontend_ua = (term_avg + bias_avg + ctle_avg + limiter_avg) * 1e6
echo "ctle_ua = $&ctle_ua"
echo "limiter_ua = $&limiter_ua"
echo "bias_ua = $&bias_ua"
echo "frontend_ua = $&frontend_ua"

* CALIBRATION PATH
let supply = v(vdd_limiter)[0]
set supply_level = $&supply
alter vcal dc = $supply_level
tran 1p 2.4n 0 0.9p
let half = v(vdd_limiter)[0] / 2
let t_pattern = -1
let t_cal_p = -1
let t_cal_n = -1
meas tran t_pattern when v(cal_pat)=$&half rise=2
meas tran t_cal_p when v(outp)=$&half rise=1 td=$&t_pattern
meas tran t_cal_n when v(outn)=$&half fall=1 td=$&t_pattern
if (t_pattern gt 0) & (t_cal_p gt t_pattern) & (t_cal_n gt t_pattern)
  let limiter_cal_delay_ps = (t_cal_p - t_pattern) * 1e12
  let limiter_cal_skew_ps = (t_cal_n - t_cal_p) * 1e12
  echo "limiter_cal_delay_ps = $&limiter_cal_delay_ps"
  echo "limiter_cal_skew_ps = $&limiter_cal_skew_ps"
else
  echo "limiter_cal_delay_ps = failed"
end
alter vcal dc = 0

* IDLE
alter vidle dc = $supply_level
op
let idle_ua = -(i(vterm) + i(vbias) + i(vctle) + i(vlimiter)) * 1e6
echo "idle_ua = $&idle_ua"

* CPU
shell sh $ROOT/benches/ngspice_cpu.sh
.endc

.end
