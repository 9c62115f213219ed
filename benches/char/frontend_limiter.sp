Limiter delay against input swing, 8 GHz clock pattern, ASAP7 typical
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../../circuits/limiter.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.param swing=0.2
.temp 25

* SOURCE
* A sine keeps the mean at the operating point, so the coupling capacitors start charged.
Vsupply vdd 0 {vdd}
Vin_p drive_p 0 sin(0.51 {swing/4} 8g)
Vin_n drive_n 0 sin(0.51 {-swing/4} 8g)
Rin_p drive_p inp 250
Rin_n drive_n inn 250
Vidle idle 0 0
Vcal cal 0 0
Vpattern cal_pat 0 0

* LIMITER AND LOADS
Xlimiter inp inn cal cal_pat idle outp outn vdd 0 limiter
Nload_pp load_p outp vdd vdd pmos_rvt l=20n nfin=4
Nload_pn load_p outp 0 0 nmos_rvt l=20n nfin=4
Nload_np load_n outn vdd vdd pmos_rvt l=20n nfin=2
Nload_nn load_n outn 0 0 nmos_rvt l=20n nfin=2

.control
foreach level 0.05 0.1 0.2 0.4
  alterparam swing = $level
  reset
  tran 0.5p 3n
  let half = v(vdd)[0] / 2
  meas tran t_in_rise when v(inp)=v(inn) rise=10
  meas tran t_out_rise when v(outp)=$&half rise=1 td=$&t_in_rise
  meas tran t_in_fall when v(inp)=v(inn) fall=10
  meas tran t_out_fall when v(outp)=$&half fall=1 td=$&t_in_fall
  let delay_rise_ps = (t_out_rise - t_in_rise) * 1e12
  let delay_fall_ps = (t_out_fall - t_in_fall) * 1e12
  echo "swing $level V: delay_rise_ps = $&delay_rise_ps delay_fall_ps = $&delay_fall_ps"
end
.endc
.end
