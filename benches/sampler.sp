sampler testbench: clock to q at full swing, 50 mV and 10 mV, current at 4 GHz and with en low

* SUPPLIES
* Ramped from zero so that the latch starts from a power-up, not a forced state.
Vdd vdd 0 pwl(0 0 50p {vdd})
Vdut vdd_dut 0 pwl(0 0 50p {vdd})
.param vhalf = {vdd/2}

* CLOCK
* 4 GHz pulse behind 500 ohm through a clkbuf, first rising edge near 120 ps
Vclock clock_source 0 pulse(0 {vdd} 100p 15p 15p 110p 250p)
Rclock clock_source clock_in 500
Xclkbuf clock_in ck vdd 0 clkbuf
Cw_ck ck 0 {2*cwire}

* INPUTS
* The sign reverses every 250 ps, so q toggles at every evaluation. The input
* settles near the falling clock edge, 120 ps before it is sampled.
* Full swing to 1 ns, 50 mV to 2 ns, 10 mV to 3 ns, then full swing with en low.
Vinp inp_source 0 pwl(0 {vdd}
+ 240p {vdd} 250p 0 490p 0 500p {vdd} 740p {vdd} 750p 0
+ 990p 0 1000p {vhalf+0.025} 1240p {vhalf+0.025} 1250p {vhalf-0.025} 1490p {vhalf-0.025} 1500p {vhalf+0.025}
+ 1740p {vhalf+0.025} 1750p {vhalf-0.025} 1990p {vhalf-0.025} 2000p {vhalf+0.005} 2240p {vhalf+0.005} 2250p {vhalf-0.005}
+ 2490p {vhalf-0.005} 2500p {vhalf+0.005} 2740p {vhalf+0.005} 2750p {vhalf-0.005} 2990p {vhalf-0.005} 3000p {vdd}
+ 3240p {vdd} 3250p 0 3490p 0 3500p {vdd} 3740p {vdd} 3750p 0)
Vinn inn_source 0 pwl(0 0
+ 240p 0 250p {vdd} 490p {vdd} 500p 0 740p 0 750p {vdd}
+ 990p {vdd} 1000p {vhalf-0.025} 1240p {vhalf-0.025} 1250p {vhalf+0.025} 1490p {vhalf+0.025} 1500p {vhalf-0.025}
+ 1740p {vhalf-0.025} 1750p {vhalf+0.025} 1990p {vhalf+0.025} 2000p {vhalf-0.005} 2240p {vhalf-0.005} 2250p {vhalf+0.005}
+ 2490p {vhalf+0.005} 2500p {vhalf-0.005} 2740p {vhalf-0.005} 2750p {vhalf+0.005} 2990p {vhalf+0.005} 3000p 0
+ 3240p 0 3250p {vdd} 3490p {vdd} 3500p 0 3740p 0 3750p {vdd})
Rinp inp_source inp 500
Rinn inn_source inn 500
Cw_inp inp 0 {4*cwire}     $ shared by eight samplers
Cw_inn inn 0 {4*cwire}
Ven en 0 pwl(0 0 50p {vdd} 2900p {vdd} 2920p 0)

* DEVICE UNDER TEST
Xdut ck inp inn en q qb vdd_dut 0 sampler

* LOAD
* q of the worst sampler drives an alexander flop or inverter and XOR inputs, and a deser flop.
Npload qload q vdd vdd pmos_rvt l=20n nfin=4
Nload qload q 0 0 nmos_rvt l=20n nfin=4
Cw_q q 0 {2*cwire}
Cw_qload qload 0 {cwire}
Cw_qb qb 0 {cwire}

.tran 1p 4000p 0 1p

* CLOCK TO Q
* The clock edge near 120 ps + m*250 ps samples the input set at m*250 ps - 250 ps,
* and each window opens 50 ps before its edge.
.meas tran full_fall trig v(ck) val=vhalf rise=1 td=320p targ v(q) val=vhalf fall=1 td=320p
.meas tran full_rise trig v(ck) val=vhalf rise=1 td=570p targ v(q) val=vhalf rise=1 td=570p
.meas tran mv50_fall trig v(ck) val=vhalf rise=1 td=1320p targ v(q) val=vhalf fall=1 td=1320p
.meas tran mv50_rise trig v(ck) val=vhalf rise=1 td=1570p targ v(q) val=vhalf rise=1 td=1570p
.meas tran mv10_fall trig v(ck) val=vhalf rise=1 td=2320p targ v(q) val=vhalf fall=1 td=2320p
.meas tran mv10_rise trig v(ck) val=vhalf rise=1 td=2570p targ v(q) val=vhalf rise=1 td=2570p
.meas tran clk_to_q_ps param='1e12*max(full_rise, full_fall)'
.meas tran resolve_50mv_ps param='1e12*max(mv50_rise, mv50_fall)'
.meas tran resolve_10mv_ps param='1e12*max(mv10_rise, mv10_fall)'

* CURRENT
.meas tran active_current avg i(Vdut) from=70p to=1070p
.meas tran off_current avg i(Vdut) from=3070p to=4000p
.meas tran sampler_ua param='-1e6*active_current'
.meas tran off_ua param='-1e6*off_current'

* OFF STATE
.meas tran off_q_max max v(q) from=3070p to=4000p
.meas tran off_qb_min min v(qb) from=3070p to=4000p
.meas tran off_q_mv param='1e3*off_q_max'
.meas tran off_qb_mv param='1e3*off_qb_min'

* CPU
.control
run
shell sh $ROOT/benches/ngspice_cpu.sh
quit
.endc
.end
