deser testbench: eight samplers, alexander and deser on a PRBS7 stretch at 16 Gb/s

* SUPPLIES
* Ramped from zero so that the flops and dividers start from a power-up, not a forced state.
Vdd vdd 0 pwl(0 0 50p {vdd})
Vsampler vdd_sampler 0 pwl(0 0 50p {vdd})
Valexander vdd_alexander 0 pwl(0 0 50p {vdd})
Vdeser vdd_deser 0 pwl(0 0 50p {vdd})

* CLOCKS
* Eight 4 GHz phases 31.25 ps apart, each a pulse behind 500 ohm through a clkbuf.
Vph0 ph0_source 0 pulse(0 {vdd} 100.00p 15p 15p 110p 250p)
Rph0 ph0_source ph0 500
Xclkbuf0 ph0 ck0 vdd 0 clkbuf
Cw_ck0 ck0 0 {2*cwire}
Vph1 ph1_source 0 pulse(0 {vdd} 131.25p 15p 15p 110p 250p)
Rph1 ph1_source ph1 500
Xclkbuf1 ph1 ck1 vdd 0 clkbuf
Cw_ck1 ck1 0 {2*cwire}
Vph2 ph2_source 0 pulse(0 {vdd} 162.50p 15p 15p 110p 250p)
Rph2 ph2_source ph2 500
Xclkbuf2 ph2 ck2 vdd 0 clkbuf
Cw_ck2 ck2 0 {2*cwire}
Vph3 ph3_source 0 pulse(0 {vdd} 193.75p 15p 15p 110p 250p)
Rph3 ph3_source ph3 500
Xclkbuf3 ph3 ck3 vdd 0 clkbuf
Cw_ck3 ck3 0 {2*cwire}
Vph4 ph4_source 0 pulse(0 {vdd} 225.00p 15p 15p 110p 250p)
Rph4 ph4_source ph4 500
Xclkbuf4 ph4 ck4 vdd 0 clkbuf
Cw_ck4 ck4 0 {2*cwire}
Vph5 ph5_source 0 pulse(0 {vdd} 256.25p 15p 15p 110p 250p)
Rph5 ph5_source ph5 500
Xclkbuf5 ph5 ck5 vdd 0 clkbuf
Cw_ck5 ck5 0 {2*cwire}
Vph6 ph6_source 0 pulse(0 {vdd} 287.50p 15p 15p 110p 250p)
Rph6 ph6_source ph6 500
Xclkbuf6 ph6 ck6 vdd 0 clkbuf
Cw_ck6 ck6 0 {2*cwire}
Vph7 ph7_source 0 pulse(0 {vdd} 318.75p 15p 15p 110p 250p)
Rph7 ph7_source ph7 500
Xclkbuf7 ph7 ck7 vdd 0 clkbuf
Cw_ck7 ck7 0 {2*cwire}

* DATA
* PRBS7 from all ones, 12 ps edges. Bits 0 to 23 lead the eye centre by 15 ps (clock late),
* later bits trail it by 15 ps (clock early). Bit 4m+k is centred on ck(2k) of ring cycle m.
Vdatap datap_source 0 pwl(
+ 0.00p {vdd} 130.25p {vdd} 142.25p 0 505.25p 0 517.25p {vdd} 567.75p {vdd} 579.75p 0
+ 880.25p 0 892.25p {vdd} 1005.25p {vdd} 1017.25p 0 1255.25p 0 1267.25p {vdd}
+ 1317.75p {vdd} 1329.75p 0 1380.25p 0 1392.25p {vdd} 1442.75p {vdd} 1454.75p 0 1660.25p 0
+ 1672.25p {vdd} 1910.25p {vdd} 1922.25p 0 2035.25p 0 2047.25p {vdd} 2097.75p {vdd}
+ 2109.75p 0 2285.25p 0 2297.25p {vdd} 2347.75p {vdd} 2359.75p 0 2410.25p 0 2422.25p {vdd}
+ 2535.25p {vdd} 2547.25p 0 2660.25p 0 2672.25p {vdd} 2847.75p {vdd} 2859.75p 0 2910.25p 0
+ 2922.25p {vdd} 2972.75p {vdd} 2984.75p 0 3035.25p 0 3047.25p {vdd} 3097.75p {vdd}
+ 3109.75p 0 3222.75p 0 3234.75p {vdd} 3535.25p {vdd} 3547.25p 0 3597.75p 0 3609.75p {vdd}
+ 3660.25p {vdd} 3672.25p 0 3910.25p 0 3922.25p {vdd} )
Vdatan datan_source 0 pwl(
+ 0.00p 0 130.25p 0 142.25p {vdd} 505.25p {vdd} 517.25p 0 567.75p 0 579.75p {vdd}
+ 880.25p {vdd} 892.25p 0 1005.25p 0 1017.25p {vdd} 1255.25p {vdd} 1267.25p 0 1317.75p 0
+ 1329.75p {vdd} 1380.25p {vdd} 1392.25p 0 1442.75p 0 1454.75p {vdd} 1660.25p {vdd}
+ 1672.25p 0 1910.25p 0 1922.25p {vdd} 2035.25p {vdd} 2047.25p 0 2097.75p 0 2109.75p {vdd}
+ 2285.25p {vdd} 2297.25p 0 2347.75p 0 2359.75p {vdd} 2410.25p {vdd} 2422.25p 0 2535.25p 0
+ 2547.25p {vdd} 2660.25p {vdd} 2672.25p 0 2847.75p 0 2859.75p {vdd} 2910.25p {vdd}
+ 2922.25p 0 2972.75p 0 2984.75p {vdd} 3035.25p {vdd} 3047.25p 0 3097.75p 0 3109.75p {vdd}
+ 3222.75p {vdd} 3234.75p 0 3535.25p 0 3547.25p {vdd} 3597.75p {vdd} 3609.75p 0 3660.25p 0
+ 3672.25p {vdd} 3910.25p {vdd} 3922.25p 0 )
Rdatap datap_source inp 500
Rdatan datan_source inn 500
Cw_inp inp 0 {4*cwire}
Cw_inn inn 0 {4*cwire}

* SAMPLERS
Xsampler0 ck0 inp inn vdd s0 sb0 vdd_sampler 0 sampler
Cw_s0 s0 0 {2*cwire}
Cw_sb0 sb0 0 {cwire}
Xsampler1 ck1 inp inn vdd s1 sb1 vdd_sampler 0 sampler
Cw_s1 s1 0 {2*cwire}
Cw_sb1 sb1 0 {cwire}
Xsampler2 ck2 inp inn vdd s2 sb2 vdd_sampler 0 sampler
Cw_s2 s2 0 {2*cwire}
Cw_sb2 sb2 0 {cwire}
Xsampler3 ck3 inp inn vdd s3 sb3 vdd_sampler 0 sampler
Cw_s3 s3 0 {2*cwire}
Cw_sb3 sb3 0 {cwire}
Xsampler4 ck4 inp inn vdd s4 sb4 vdd_sampler 0 sampler
Cw_s4 s4 0 {2*cwire}
Cw_sb4 sb4 0 {cwire}
Xsampler5 ck5 inp inn vdd s5 sb5 vdd_sampler 0 sampler
Cw_s5 s5 0 {2*cwire}
Cw_sb5 sb5 0 {cwire}
Xsampler6 ck6 inp inn vdd s6 sb6 vdd_sampler 0 sampler
Cw_s6 s6 0 {2*cwire}
Cw_sb6 sb6 0 {cwire}
Xsampler7 ck7 inp inn vdd s7 sb7 vdd_sampler 0 sampler
Cw_s7 s7 0 {2*cwire}
Cw_sb7 sb7 0 {cwire}

* ALEXANDER AND DESER
Xalexander s0 s1 s2 s3 s4 s5 s6 s7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 0 up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd_alexander 0 alexander
Xdeser s0 s1 s2 s3 s4 s5 s6 s7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 clk1g cal_pat vdd_deser 0 deser

* LOADS
* cp switch inputs, logic flop inputs (gate only), the logic clock buffer and the limiter mux
.subckt bench_load in vdd vss nfin=1
Np out in vdd vdd pmos_rvt l=20n nfin={nfin}
N out in vss vss nmos_rvt l=20n nfin={nfin}
Cw_out out vss {cwire}
.ends bench_load
Xload_up0 up0 vdd 0 bench_load nfin=2
Xload_up1 up1 vdd 0 bench_load nfin=2
Xload_up2 up2 vdd 0 bench_load nfin=2
Xload_up3 up3 vdd 0 bench_load nfin=2
Xload_dn0 dn0 vdd 0 bench_load nfin=2
Xload_dn1 dn1 vdd 0 bench_load nfin=2
Xload_dn2 dn2 vdd 0 bench_load nfin=2
Xload_dn3 dn3 vdd 0 bench_load nfin=2
Nload_d0 0 d0 0 0 nmos_rvt l=20n nfin=1
Nload_d1 0 d1 0 0 nmos_rvt l=20n nfin=1
Nload_d2 0 d2 0 0 nmos_rvt l=20n nfin=1
Nload_d3 0 d3 0 0 nmos_rvt l=20n nfin=1
Nload_d4 0 d4 0 0 nmos_rvt l=20n nfin=1
Nload_d5 0 d5 0 0 nmos_rvt l=20n nfin=1
Nload_d6 0 d6 0 0 nmos_rvt l=20n nfin=1
Nload_d7 0 d7 0 0 nmos_rvt l=20n nfin=1
Nload_d8 0 d8 0 0 nmos_rvt l=20n nfin=1
Nload_d9 0 d9 0 0 nmos_rvt l=20n nfin=1
Nload_d10 0 d10 0 0 nmos_rvt l=20n nfin=1
Nload_d11 0 d11 0 0 nmos_rvt l=20n nfin=1
Nload_d12 0 d12 0 0 nmos_rvt l=20n nfin=1
Nload_d13 0 d13 0 0 nmos_rvt l=20n nfin=1
Nload_d14 0 d14 0 0 nmos_rvt l=20n nfin=1
Nload_d15 0 d15 0 0 nmos_rvt l=20n nfin=1
Nload_e0 0 e0 0 0 nmos_rvt l=20n nfin=1
Nload_e1 0 e1 0 0 nmos_rvt l=20n nfin=1
Nload_e2 0 e2 0 0 nmos_rvt l=20n nfin=1
Nload_e3 0 e3 0 0 nmos_rvt l=20n nfin=1
Nload_e4 0 e4 0 0 nmos_rvt l=20n nfin=1
Nload_e5 0 e5 0 0 nmos_rvt l=20n nfin=1
Nload_e6 0 e6 0 0 nmos_rvt l=20n nfin=1
Nload_e7 0 e7 0 0 nmos_rvt l=20n nfin=1
Nload_e8 0 e8 0 0 nmos_rvt l=20n nfin=1
Nload_e9 0 e9 0 0 nmos_rvt l=20n nfin=1
Nload_e10 0 e10 0 0 nmos_rvt l=20n nfin=1
Nload_e11 0 e11 0 0 nmos_rvt l=20n nfin=1
Nload_e12 0 e12 0 0 nmos_rvt l=20n nfin=1
Nload_e13 0 e13 0 0 nmos_rvt l=20n nfin=1
Nload_e14 0 e14 0 0 nmos_rvt l=20n nfin=1
Nload_e15 0 e15 0 0 nmos_rvt l=20n nfin=1
Xload_clk1g clk1g vdd 0 bench_load nfin=4
Xload_cal_pat cal_pat vdd 0 bench_load nfin=2

.options sparse

.control
tran 1p 3050p 0 1p
linearize v(vdd) v(ck0) v(ck2) v(clk1g) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7) v(e8) v(e9) v(e10) v(e11) v(e12) v(e13) v(e14) v(e15) v(up0) v(up1) v(up2) v(up3) v(dn0) v(dn1) v(dn2) v(dn3) vsampler#branch valexander#branch vdeser#branch
let points = length(time)
let step = time[1] - time[0]
let vmid = 0.5*v(vdd)[points-1]
let late_boundaries = 24
compose pattern values 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1
let times = time[1,points-1]

* CYCLE ZERO
* tck0 is ck0 of ring cycle 0 at the samplers, where bit 0 is centred.
let tck0 = -1
let i = 1
while i lt points
  if (v(ck0)[i-1] lt vmid) and (v(ck0)[i] ge vmid)
    let tck0 = time[i-1] + step*(vmid - v(ck0)[i-1])/(v(ck0)[i] - v(ck0)[i-1])
    let i = points
  end
  let i = i + 1
end

* SUPPLY CURRENT
let window = time ge 1.5n
let deser_ua = -1e6*mean(vdeser#branch*window)/mean(window)
let alexander_ua = -1e6*mean(valexander#branch*window)/mean(window)
let sampler_ua = -1e6*mean(vsampler#branch*window)/mean(window)/8

* CLK1G AND WORD ORDER
* The word read at clk1g rising in ring cycle r holds cycles r-5 to r-2.
let rises = 0
let first_rise = -1
let last_rise = -1
let last_fall = -1
let min_pulse = 1
let order_errors = 0
let order_bits = 0
let words = 0
let valid_before = 1
let valid_after = 1
let i = 1
while i lt points
  let previous = v(clk1g)[i-1]
  let present = v(clk1g)[i]
  if (previous lt vmid) and (present ge vmid)
    let edge = time[i-1] + step*(vmid - previous)/(present - previous)
    if last_fall gt 0
      let pulse = edge - last_fall
      let min_pulse = (min_pulse + pulse - abs(min_pulse - pulse))/2
    end
    if first_rise lt 0
      let first_rise = edge
    end
    let last_rise = edge
    let rises = rises + 1
    let first_cycle = floor((edge - tck0)/250p) - 5
    let last_bit = 4*first_cycle + 16
    if (first_cycle ge 1) and (last_bit lt length(pattern) - 1) and (edge lt 3050p - 20p)
      let words = words + 1
      let bit = 0
      foreach name d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
        let n = 4*first_cycle + bit
        let got = v($name)[i] gt vmid
        let order_errors = order_errors + (got ne pattern[n])
        let order_bits = order_bits + 1
        let bit = bit + 1
      end
      let bit = 0
      foreach name e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15
        let n = 4*first_cycle + bit
        let late = (n + 1) lt late_boundaries
        let want = late*pattern[n+1] + (1 - late)*pattern[n]
        let got = v($name)[i] gt vmid
        let order_errors = order_errors + (got ne want)
        let order_bits = order_bits + 1
        let bit = bit + 1
      end
      foreach name d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15
        let level = v($name) gt vmid
        let change = abs(level[1,points-1] - level[0,points-2])
        let after = vecmin(change*(times - edge) + (1 - change) + (times lt edge))
        let before = vecmin(change*(edge - times) + (1 - change) + (times gt edge))
        let valid_after = (valid_after + after - abs(valid_after - after))/2
        let valid_before = (valid_before + before - abs(valid_before - before))/2
      end
    end
  end
  if (previous ge vmid) and (present lt vmid)
    let edge = time[i-1] + step*(vmid - previous)/(present - previous)
    if last_rise gt 0
      let pulse = edge - last_rise
      let min_pulse = (min_pulse + pulse - abs(min_pulse - pulse))/2
    end
    let last_fall = edge
  end
  let i = i + 1
end

* A missing word counts as 32 errors.
let expected_words = 2
if words lt expected_words
  let order_errors = order_errors + 32*(expected_words - words)
end
let clk1g_min_pulse_ps = 1e12*min_pulse
let clk1g_ghz = 1e-9*(rises - 1)/(last_rise - first_rise)
let valid_before_ps = 1e12*valid_before
let valid_after_ps = 1e12*valid_after

* ALEXANDER VOTES
* Pair p of cycle c is clocked at ck(2p+5) counted from ck0 of cycle c and read 150 ps later.
* Boundaries before late_boundaries have the data early (clock late, up), the rest late
* (clock early, dn).
let alexander_errors = 0
let alexander_votes = 0
let cycle = 1
while tck0 + 250p*cycle + 343.75p + 150p lt 3050p - 20p
  let pair = 0
  foreach name up0 up1 up2 up3
    let n = 4*cycle + pair
    let index = floor((tck0 + 250p*cycle + (2*pair + 5)*31.25p + 150p - time[0])/step)
    let want = (pattern[n] ne pattern[n+1]) and ((n + 1) lt late_boundaries)
    let got = v($name)[index] gt vmid
    let alexander_errors = alexander_errors + (got ne want)
    let alexander_votes = alexander_votes + 1
    let pair = pair + 1
  end
  let pair = 0
  foreach name dn0 dn1 dn2 dn3
    let n = 4*cycle + pair
    let index = floor((tck0 + 250p*cycle + (2*pair + 5)*31.25p + 150p - time[0])/step)
    let want = (pattern[n] ne pattern[n+1]) and ((n + 1) ge late_boundaries)
    let got = v($name)[index] gt vmid
    let alexander_errors = alexander_errors + (got ne want)
    let alexander_votes = alexander_votes + 1
    let pair = pair + 1
  end
  let cycle = cycle + 1
end

* ALEXANDER LATENCY
* For every vote that changes from one cycle to the next, the time from its pair's edge
* sample to the output first showing the new vote. A vote not there 500 ps after its
* edge sample counts as 500 ps.
let latency = 0
let changes = 0
let cycle = 2
while tck0 + 250p*cycle + 7*31.25p + 500p lt 3050p - 20p
  let pair = 0
  foreach name up0 up1 up2 up3 dn0 dn1 dn2 dn3
    let k = pair - 4*floor(pair/4)
    let n = 4*cycle + k
    let late = ((n + 1) lt late_boundaries)
    let late_before = ((n - 3) lt late_boundaries)
    let want = (pattern[n] ne pattern[n+1])*(late*(pair lt 4) + (1 - late)*(pair ge 4))
    let before = (pattern[n-4] ne pattern[n-3])*(late_before*(pair lt 4) + (1 - late_before)*(pair ge 4))
    if want ne before
      let tedge = tck0 + 250p*cycle + (2*k + 1)*31.25p
      let level = v($name)[1,points-1] gt vmid
      let hit = (level eq want)*(times ge tedge)*(times lt tedge + 500p)
      let first = vecmin(hit*(times - tedge) + (1 - hit)*500p)
      let latency = (latency + first + abs(latency - first))/2
      let changes = changes + 1
    end
    let pair = pair + 1
  end
  let cycle = cycle + 1
end
if changes lt 4
  let latency = 1
end
let alexander_latency_ps = 1e12*latency

echo "order_errors = $&order_errors"
echo "order_bits = $&order_bits"
echo "alexander_errors = $&alexander_errors"
echo "alexander_votes = $&alexander_votes"
echo "alexander_latency_ps = $&alexander_latency_ps"
echo "clk1g_min_pulse_ps = $&clk1g_min_pulse_ps"
echo "clk1g_ghz = $&clk1g_ghz"
echo "valid_before_ps = $&valid_before_ps"
echo "valid_after_ps = $&valid_after_ps"
echo "deser_ua = $&deser_ua"
echo "alexander_ua = $&alexander_ua"
echo "sampler_ua = $&sampler_ua"

* CPU
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
.end

