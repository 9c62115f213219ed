Integral DAC upper-bit carries with device mismatch

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vidle idle 0 0
Xbias stopped ictle icp iidac vdd 0 bias
Nctle ictle ictle 0 0 nmos_rvt l=20n nfin=2                $ ctle reference diode

* CODES
* Window n lasts 500 ps from 1 ns on. The upper bits count floor(n/2) and the low six bits
* are all ones in odd windows, so the windows run 0, 63, 64, 127, 128 ... 959, 960. Each is
* read 20 ps before its end, once vbp has settled from the code step.
Vclow clow_s 0 pulse(0 {vdd} 1.5n 20p 20p 480p 1n)
Vc6 c6_s 0 pulse(0 {vdd} 2n 20p 20p 980p 2n)
Vc7 c7_s 0 pulse(0 {vdd} 3n 20p 20p 1980p 4n)
Vc8 c8_s 0 pulse(0 {vdd} 5n 20p 20p 3980p 8n)
Vc9 c9_s 0 pulse(0 {vdd} 9n 20p 20p 7980p 16n)
Rclow clow_s clow 1k
Rc6 c6_s c6 1k
Rc7 c7_s c7 1k
Rc8 c8_s c8 1k
Rc9 c9_s c9 1k
Ven en_s 0 {vdd}
Ren en_s en 1k
Vzero zero_s 0 0
Rzero zero_s zero 1k
Vone one_s 0 {vdd}
Rone one_s one 1k

* TUNING
* The ring is held, so ictl is the ring's own diode with nothing switching.
Xidac c9 c8 c7 c6 clow clow clow clow clow clow en iidac ictl vdd 0 idac
Xcp zero zero zero zero zero zero zero zero zero one en icp ictl vdd 0 cp
Cw_ictl ictl 0 {cwire}
.include $ROOT/circuits/lane/rx_clock.sp
Xclock ictl vbp one idle zero zero zero zero ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 stopped vdd 0 rx_clock

.options klu

.control
* MISMATCH
* One fixed draw, 10 mV sigma on every current-setting device of the DAC, from the seed
* that the run sets (option seed).
foreach device nmref nfix
  let shift = 0.01*sgauss(0)
  set target = n.xidac.{$device}
  alter $target delvtrand = $&shift
end
foreach unit xunit0 xunit1 xunit2 xunit3 xunit4 xunit5 xunit6 xunit7 xunit8 xunit9 xunit10 xunit11 xunit12 xunit13 xunit14 xunit15
  foreach part nsrc5 nsrc4 nsrc3 nsrc2 nsrc1 nsrc0 nsrct
    let shift = 0.01*sgauss(0)
    set target = n.xidac.{$unit}.{$part}
    alter $target delvtrand = $&shift
  end
end

* The cap is 20 ps because only the codes switch. A 10 ps run reads the same carries within
* 0.001 LSB, and the reads stay on a 2 ps grid.
option reltol=1e-6 vntol=1e-9
tran 2p 16.5n 0 20p uic
linearize v(ictl)
let step = time[1]-time[0]

* CARRIES
* Each step at a carry against the mean step over the unit below it.
let worst = 1e9
let k = 1
while k < 16
  let before = v(ictl)[floor((1n+(2*k-1)*500p+480p)/step)]
  let after = v(ictl)[floor((1n+2*k*500p+480p)/step)]
  let below = v(ictl)[floor((1n+(2*k-2)*500p+480p)/step)]
  let lsb = (after-below)/64
  let ratio = (after-before)/lsb
  if ratio < worst
    let worst = ratio
  end
  let k = k+1
end
let full = (v(ictl)[floor((1n+30*500p+480p)/step)]-v(ictl)[floor((1n+480p)/step)])*1e3
echo idac_carry_min_lsb = $&worst
echo idac_carry_span_mv = $&full

* CPU
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
.end
