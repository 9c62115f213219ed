Edge detector count: resets from PRBS7 data edges with the calibration off

* SUPPLIES
Vdd vdd 0 {vdd}

* CODES
* Band 8, mid-scale DAC. The ring is held in idle, so it only loads the hold and makes vbp,
* and the bias runs as it does with the ring going.
Vband3 band3 0 {vdd}
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0
Vc9 c9 0 {vdd}
Vc8 c8 0 0
Vc7 c7 0 0
Vc6 c6 0 0
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0

* BIAS AND RING
Xbias 0 ictle icp iidac vdd 0 bias
Nctle ictle ictle 0 0 nmos_rvt l=20n nfin=2     $ ctle reference diode
Xcp 0 0 0 0 0 0 0 0 0 0 vdd icp ictl vdd 0 cp
Xidac c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd iidac ictl vdd 0 idac
Xring ictl vbp hold vdd band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 stopped vdd 0 ring
Cw_ictl ictl 0 {cwire}
Cw_ictle ictle 0 {cwire}
Cw_icp icp 0 {cwire}
Cw_iidac iidac 0 {cwire}
Cw_stopped stopped 0 {cwire}
Cw_hold hold 0 {cwire}

* DATA
* The run writes PRBS7 at 16 Gb/s into this source before the transient, in units of vdd.
Vdata data_unit 0 pwl(0 0 1 0)
Edata data_source 0 data_unit 0 {vdd}
Rdata data_source drive {1k*rscale}
Cdrive drive 0 {20f*cscale}     $ a 20 ps RC edge into the driver, as a gate output gives
Xdrive1 drive driveb vdd 0 bench_inv nf=2
Xdrive2 driveb din vdd 0 bench_inv nf=4
Xdin_load din din_load vdd 0 bench_inv nf=4     $ dline input
Cw_driveb driveb 0 {cwire}
Cw_din din 0 {cwire}
Cw_din_load din_load 0 {cwire}

* MODES
* Count by four from 1.5 ns to 5.5 ns, a pause with rst_en low, count by eight from 6 ns to 10 ns.
Vidle idle 0 0
Vcal cal 0 0
Vsel8 sel8 0 pwl(0 0 5.7n 0 5.72n {vdd})
Vrst_en rst_en 0 pwl(0 0 1.5n 0 1.52n {vdd} 5.5n {vdd} 5.52n 0 6n 0 6.02n {vdd})

Xdet din cal sel8 rst_en idle ictl vbp band3 band2 band1 band0 hold vdd 0 edge_det

.subckt bench_inv a y vdd vss nf=2
Np y a vdd vdd pmos_rvt l=20n nfin={nf}
Nn y a vss vss nmos_rvt l=20n nfin={nf}
.ends bench_inv

.save v(vdd) v(din) v(hold) v(rst_en) v(sel8)

.options method=gear reltol=1e-3 vntol=1e-5 abstol=1e-10 rshunt=1e12 klu

.control

* PRBS7
* x^7 + x^6 + 1 from the all-ones state, one bit a UI from 1 ns, each edge 20 ps long.
let ui = 62.5e-12
let state = 127
let previous = 0
set edges = ( 0 0 )
let t_bit = 1e-9
while t_bit < 10e-9
  let bit = floor(state / 64) - 2 * floor(state / 128)
  let tap = floor(state / 32) - 2 * floor(state / 64)
  let state = 2 * state - 128 * floor(state / 64) + bit + tap - 2 * floor((bit + tap) / 2)
  if bit ne previous
    let t_point = t_bit
    set edges = ( $edges $&t_point $&previous )
    let t_point = t_bit + 20e-12
    set edges = ( $edges $&t_point $&bit )
    let previous = bit
  end
  let t_bit = t_bit + ui
end
alter @vdata[pwl] = [ $edges ]

* From rest, as the lane powers up. The bias has no operating point of its own with its
* start-up branch. At a 5 ps cap the ff run stopped on a time step too small at the first data
* edge, so the cap is 3 ps.
tran 3p 10.1n 0 3p uic
set wr_singlescale
set wr_vecnames
wrdata edge_count.txt v(din) v(hold) v(rst_en) v(sel8)
let record_end = time[length(time) - 1]
echo record_end $&record_end
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
.end
