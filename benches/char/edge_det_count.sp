edge_det counting: every fourth edge, then every eighth, then every edge, then idle

.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../../circuits/ring_stage.sp
.include ../../circuits/clkbuf.sp
.include ../../circuits/edge_det.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.temp 25

Vdd vdd 0 {vdd}

* REPLICA BIAS
* A fixed current into a diode stands in for the ring's ictl, so the hold is longer than T/2.
* It stops in idle, as the idac does.
Ibias vdd ictl pwl(0 60u 6.8n 60u 6.81n 0)
Ndiode ictl ictl 0 0 nmos_slvt l=20n nfin=16
Nmirror vbp ictl 0 0 nmos_slvt l=20n nfin=4
Npdiode vbp vbp vdd vdd pmos_slvt l=20n nfin=4

* DATA
* A rising edge every 250 ps.
Vdata source 0 pulse(0 {vdd} 200p 15p 15p 110p 250p)
Rdata source drive {1k*rscale}
Xdrive1 drive driveb vdd 0 bench_inv
Xdrive2 driveb din vdd 0 bench_inv

* MODES
Vrst_en rst_en 0 pwl(0 0 0.3n 0 0.31n {vdd})
Vsel8 sel8 0 pwl(0 0 2.8n 0 2.81n {vdd})
Vcal cal 0 pwl(0 0 5.3n 0 5.31n {vdd})
Vidle idle 0 pwl(0 0 6.8n 0 6.81n {vdd})

Xdet din cal sel8 rst_en idle ictl vbp vdd 0 0 0 hold vdd 0 edge_det

.subckt bench_inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=4
Nn y a vss vss nmos_rvt l=20n nfin=4
.ends bench_inv

.tran 1p 8n uic

* HOLD EDGES
* Expected: holds on the 4th edge after rst_en, then on the 4th counted edge after release,
* then on the 8th counted edge once sel8 is high, then on every edge clear of the recovery
* once cal is high, and none in idle.
.control
run
let vth = v(vdd)[0] / 2
let above = v(hold) gt vth
let count = length(above)
let after = time[1,count-1] gt 0.3n
let holds = mean((above[1,count-1] gt above[0,count-2]) * after) * (count - 1)
echo hold_count = $&holds
let k = 1
while k <= holds
  meas tran hold_rise when v(hold)=$&vth rise=$&k td=0.3n
  let k = k + 1
end
meas tran idle_current avg i(vdd) from=7.5n to=8n
.endc
.end
