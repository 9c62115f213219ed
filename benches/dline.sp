Data delay line bench

* SUPPLIES
Vsupply vdd 0 {vdd}
Vdline vdd_dline 0 {vdd}

* CODES
* The run writes every code change, each a 20 ps ramp.
Vcrs2 crs2 0 pwl(0 0 1n 0)
Vcrs1 crs1 0 pwl(0 0 1n 0)
Vcrs0 crs0 0 pwl(0 0 1n 0)
Vdly3 dly3 0 pwl(0 0 1n 0)
Vdly2 dly2 0 pwl(0 0 1n 0)
Vdly1 dly1 0 pwl(0 0 1n 0)
Vdly0 dly0 0 pwl(0 0 1n 0)

* DATA SOURCE
* The limiter's output stage, fed through 1 kohm from a source whose edges the run writes.
Vsourcep sourcep 0 pwl(0 0 1n 0)
Vsourcen sourcen 0 pwl(0 {vdd} 1n {vdd})
Rsourcep sourcep drivep {1k*rscale}
Rsourcen sourcen driven {1k*rscale}
Xbuffer1p drivep bufferp vdd 0 bench_inv nf=2
Xbuffer2p bufferp inp vdd 0 bench_inv nf=4
Xbuffer1n driven buffern vdd 0 bench_inv nf=2
Xbuffer2n buffern inn vdd 0 bench_inv nf=4
Xdetector_load inp detector vdd 0 bench_inv nf=2
Xdetector_dummy inn dummy vdd 0 bench_inv nf=2     $ the limiter's dummy on outn
Cw_drivep drivep 0 {cwire}
Cw_driven driven 0 {cwire}
Cw_bufferp bufferp 0 {cwire}
Cw_buffern buffern 0 {cwire}
Cw_detector detector 0 {cwire}
Cw_dummy dummy 0 {cwire}
Cw_inp inp 0 {cwire}
Cw_inn inn 0 {cwire}
Cw_outp outp 0 {cwire}
Cw_outn outn 0 {cwire}

* DEVICE UNDER TEST
Xdut inp inn crs2 crs1 crs0 dly3 dly2 dly1 dly0 0 ictl vbp band3 band2 band1 band0 outp outn vdd_dline 0 dline

* RING BIAS
* The half section stays held at full rate, so a diode pair like the ring's own sets ictl and
* vbp. A running clock slice here would cost more than the line itself.
Rring vdd ictl {1.5k*rscale}
Nring_diode ictl ictl 0 0 nmos_slvt l=20n nfin=16
Nring_mirror vbp ictl 0 0 nmos_slvt l=20n nfin=4
Nring_pdiode vbp vbp vdd vdd pmos_slvt l=20n nfin=4
Cw_ictl ictl 0 {cwire}
Cw_vbp vbp 0 {cwire}
Vband3 band3 0 {vdd}
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0

* SAMPLER LOADS
* Half the samplers evaluate and half precharge, as with eight phases at any instant.
Xsp0 vdd outp outn vdd qp0 qbp0 vdd 0 sampler
Xsp1 vdd outp outn vdd qp1 qbp1 vdd 0 sampler
Xsp2 vdd outp outn vdd qp2 qbp2 vdd 0 sampler
Xsp3 vdd outp outn vdd qp3 qbp3 vdd 0 sampler
Xsp4 0 outp outn vdd qp4 qbp4 vdd 0 sampler
Xsp5 0 outp outn vdd qp5 qbp5 vdd 0 sampler
Xsp6 0 outp outn vdd qp6 qbp6 vdd 0 sampler
Xsp7 0 outp outn vdd qp7 qbp7 vdd 0 sampler

.subckt bench_inv a y vdd vss nf=2
Np y a vdd vdd pmos_rvt l=20n nfin={nf}
Nn y a vss vss nmos_rvt l=20n nfin={nf}
.ends bench_inv

.options rshunt=1e12

.control

* THRESHOLD DRAW
* One draw of 10 mV sigma on every device of the line for the whole run, from seed 1, which
* signoff sets as option seed in every run that has no samples.
foreach device nbi3 nbj3 nbk3 nbl3 nbi2 nbj2 nbk2 nbl2 nbi1 nbj1 nbk1 nbl1 nbi0 nbj0 nbk0 nbl0
  let shift = 0.01 * sgauss(0)
  set target = n.xdut.{$device}
  alter $target delvtrand = $&shift
  echo drawn $target
end
foreach cell xc0 xc1 xc2 xd0 xd1 xd2 xd3 xhalf xodd0b xodd1b xodd2b xodd3b xeven0 xeven1 xeven2 xeven3 xeven4 xuniteven0 xuniteven1 xuniteven2 xuniteven3 xheadp xheadn xheadpn xheadnp xbufp1 xbufp2 xbufn1 xbufn2 xrestorep xrestoren xbypassp xbypassn xmatchp1 xmatchn1 xmatchp2 xmatchn2 xdrivepn xdrivenp xsection_loadp xsection_loadn
  foreach device np nn
    let shift = 0.01 * sgauss(0)
    set target = n.xdut.{$cell}.{$device}
    alter $target delvtrand = $&shift
    echo drawn $target
  end
end
foreach cell xodd0 xodd1 xodd2 xodd3 xeven0b xeven4b
  foreach device npa npb nna nnb
    let shift = 0.01 * sgauss(0)
    set target = n.xdut.{$cell}.{$device}
    alter $target delvtrand = $&shift
    echo drawn $target
  end
end
foreach cell xeven1b xeven2b xeven3b xunit0 xunit1 xunit2 xunit3
  foreach device npa npb npc npd nna nnb nnc nnd
    let shift = 0.01 * sgauss(0)
    set target = n.xdut.{$cell}.{$device}
    alter $target delvtrand = $&shift
    echo drawn $target
  end
end
foreach device npd npa nna nnd
  let shift = 0.01 * sgauss(0)
  set target = n.xdut.xsection_drivep.{$device}
  alter $target delvtrand = $&shift
  echo drawn $target
end
foreach device npa npe nna nne
  let shift = 0.01 * sgauss(0)
  set target = n.xdut.xsection_driven.{$device}
  alter $target delvtrand = $&shift
  echo drawn $target
end
foreach device ngn1 ngn2 ngn3 ngp1 ngp2 ngp3 nsrcn nsrcp npa nna npb nnb nholdp nholdn nlp1 nln1 nlp2 nln2 nsn3p nsp3p ncn3p ncp3p ntie3p nsn2p nsp2p ncn2p ncp2p ntie2p nsn1p nsp1p ncn1p ncp1p ntie1p nsn0p nsp0p ncn0p ncp0p ntie0p nsn3n nsp3n ncn3n ncp3n ntie3n nsn2n nsp2n ncn2n ncp2n ntie2n nsn1n nsp1n ncn1n ncp1n ntie1n nsn0n nsp0n ncn0n ncp0n ntie0n
  let shift = 0.01 * sgauss(0)
  set target = n.xdut.xsection.{$device}
  alter $target delvtrand = $&shift
  echo drawn $target
end
foreach cell xselectp xselectn
  foreach half xa xb
    foreach device np1 np2 nn1 nn2
      let shift = 0.01 * sgauss(0)
      set target = n.xdut.{$cell}.{$half}.{$device}
      alter $target delvtrand = $&shift
      echo drawn $target
    end
  end
end
foreach side xp xn
  foreach cell xpre1 xpre2 xpre3 xpre4 xpre5 xpre6 xpre7 xpre8 xpre9 xpre10 xpre11 xpre12 xpre13 xpre14 xpre15 xpre16 xpre17 xpre18 xpre19 xpre20 xpre21 xpre22 xt0a xt0b xt1a xt1b xt2a xt2b xt3a xt3b xt4a xt4b xt5a xt5b xt6a xt6b xt7a xt7b xt8a xload0 xload1 xload2 xload3 xload4 xload5 xload6 xload7 xload8 xevenbuf xoddbuf xpredrive xdrive
    foreach device np nn
      let shift = 0.01 * sgauss(0)
      set target = n.xdut.{$side}.{$cell}.{$device}
      alter $target delvtrand = $&shift
      echo drawn $target
    end
  end
  foreach cell xeven0 xeven1 xeven2 xeven3 xeven4 xodd0 xodd1 xodd2 xodd3 xodd_dummy
    foreach device np1 np2 nn1 nn2
      let shift = 0.01 * sgauss(0)
      set target = n.xdut.{$side}.{$cell}.{$device}
      alter $target delvtrand = $&shift
      echo drawn $target
    end
  end
  foreach cell xunit0 xunit1a xunit1b xunit2a xunit2b xunit2c xunit2d xunit3a xunit3b xunit3c xunit3d xunit3e xunit3f xunit3g xunit3h xunitlow
    foreach half xa xb
      foreach device np1 np2 nn1 nn2
        let shift = 0.01 * sgauss(0)
        set target = n.xdut.{$side}.{$cell}.{$half}.{$device}
        alter $target delvtrand = $&shift
        echo drawn $target
      end
    end
  end
end

* PRBS SEGMENTS
* Bits 12 to 27 of PRBS7 from its all-ones seed at codes 0, 64 and 127, each from a line resting
* low, so the first bit is a single one after a run as long as the rest. The next code waits
* until the last edge has reached tap8 at the slow corner. A mux that changes taps while an edge
* runs between them sends a glitch to its own node.
let level = @vsupply[dc]
let vth = level / 2
let ui = 62.5e-12
let ramp = 20e-12
set bits = ( 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 )
let change_t = vector(64) * 0
let change_code = vector(64) * 0
let edge_t = vector(256) * 0
let edge_v = vector(256) * 0
let changes = 1
let edges = 0
let t = 1e-9
foreach code 0 64 127
  let change_t[changes] = t
  let change_code[changes] = $code
  let changes = changes + 1
  let start = t + 30e-12
  let data = 0
  let sent = 0
  let k = 0
  foreach bit $bits
    if $bit ne data
      let edge_t[edges] = start + k * ui
      let edge_v[edges] = $bit
      let edges = edges + 1
      let sent = sent + 1
      let data = $bit
    end
    let k = k + 1
  end
  if data ne 0
    let edge_t[edges] = start + k * ui
    let edge_v[edges] = 0
    let edges = edges + 1
    let sent = sent + 1
  end
  let t = start + k * ui + 500e-12
  echo segment $code $&start $&t $&sent
end
let prbs_end = t + 150e-12
let quiet_from = 0.7e-9
let quiet_to = 0.95e-9

* WAVEFORMS
set record = ( v(inp) v(inn) v(outp) v(outn) v(xdut.headp) v(xdut.headn) v(xdut.bufp1) v(xdut.bufn1) v(xdut.bufp2) v(xdut.bufn2) )
set record = ( $record v(xdut.bypassp) v(xdut.bypassn) v(xdut.matchp1) v(xdut.matchn1) v(xdut.matchp) v(xdut.matchn) )
set record = ( $record v(xdut.startp) v(xdut.startn) v(xdut.drivep) v(xdut.driven) )
foreach side xp xn
  foreach node pre1 pre2 pre3 pre4 pre5 pre6 pre7 pre8 pre9 pre10 pre11 pre12 pre13 pre14 pre15 pre16 pre17 pre18 pre19 pre20 pre21
    set record = ( $record v(xdut.{$side}.{$node}) )
  end
  foreach node tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 mid0 mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8
    set record = ( $record v(xdut.{$side}.{$node}) )
  end
  foreach node evenmux oddmux evenunits oddunits interp
    set record = ( $record v(xdut.{$side}.{$node}) )
  end
end
save $record v(sourcep) vdline#branch

* The code and data sources are written from the event lists here and again after the
* segments, when the code steps are known.
let rewrite = 1
while rewrite <= 2
  let weight = 64
  foreach source vcrs2 vcrs1 vcrs0 vdly3 vdly2 vdly1 vdly0
    set points = ( 0 0 )
    let last = 0
    let k = 1
    while k < changes
      let value = level * (floor(change_code[k] / weight) - 2 * floor(change_code[k] / weight / 2))
      if value ne last
        let t_from = change_t[k]
        let t_to = change_t[k] + ramp
        set points = ( $points $&t_from $&last $&t_to $&value )
        let last = value
      end
      let k = k + 1
    end
    alter @{$source}[pwl] = [ $points ]
    let weight = weight / 2
  end
  set points_p = ( 0 0 )
  set points_n = ( 0 $&level )
  let last = 0
  let k = 0
  while k < edges
    let t_from = edge_t[k]
    let t_to = edge_t[k] + ramp
    let from_p = level * last
    let to_p = level * edge_v[k]
    let from_n = level - from_p
    let to_n = level - to_p
    set points_p = ( $points_p $&t_from $&from_p $&t_to $&to_p )
    set points_n = ( $points_n $&t_from $&from_n $&t_to $&to_n )
    let last = edge_v[k]
    let k = k + 1
  end
  alter @vsourcep[pwl] = [ $points_p ]
  alter @vsourcen[pwl] = [ $points_n ]

  if rewrite eq 1
    * The step is capped at 1.5 ps, whose steps stay within 0.09 ps of a run at 0.75 ps. At 2 ps
    * the fast corner's steps moved by up to 0.29 ps, more than half its smallest step.
    stop when time = $&prbs_end
    tran 1.5p 40n 0 1.5p uic
    meas tran quiet avg i(vdline) from=$&quiet_from to=$&quiet_to
    let quiet_ua = -quiet * 1e6
    echo quiet_ua = $&quiet_ua
    set wr_singlescale
    set wr_vecnames
    wrdata dline_prbs.txt $record

    * CODE STEPS
    * Each code gets a rising and a falling edge one UI apart, at every tap boundary and from
    * code 64 to 72, where the steps are largest. The next pair leaves the source while these
    * are still in the line: its code changes 60 ps before it can reach tap0, and only after the
    * last pair has left the unit bank.
    let first = change_t[1] + 30e-12
    let third = change_t[3] + 30e-12
    let in_diff = v(inp) - v(inn)
    let out_diff = v(outp) - v(outn)
    meas tran source_delay trig v(sourcep) val=$&vth rise=1 td=$&first targ in_diff val=0 rise=1 td=$&first
    meas tran tap_delay trig in_diff val=0 rise=1 td=$&first targ v(xdut.xp.tap0) val=$&vth cross=1 td=$&first
    meas tran bank_delay trig in_diff val=0 rise=1 td=$&first targ v(xdut.xp.interp) val=$&vth cross=1 td=$&first
    meas tran low_delay trig in_diff val=0 rise=1 td=$&first targ out_diff val=0 rise=1 td=$&first
    meas tran high_delay trig in_diff val=0 rise=1 td=$&third targ out_diff val=0 rise=1 td=$&third
    let step = (high_delay - low_delay) / 127
    let after_tap = bank_delay - tap_delay
    let r = prbs_end
    foreach code 0 15 16 31 32 47 48 63 64 65 66 67 68 69 70 71 72 79 80 95 96 111 112 127
      let change_t[changes] = r + tap_delay - 60e-12
      let change_code[changes] = $code
      let changes = changes + 1
      let edge_t[edges] = r
      let edge_v[edges] = 1
      let edge_t[edges + 1] = r + ui
      let edge_v[edges + 1] = 0
      let edges = edges + 2
      echo window $code $&r
      let r = r + ui + source_delay + 1.05 * (after_tap + $code * step) + 70e-12
    end
    let sweep_end = r + tap_delay + 100e-12
    echo sweep_end $&sweep_end
  end
  let rewrite = rewrite + 1
end
stop when time = $&sweep_end
resume
wrdata dline_steps.txt v(inp) v(inn) v(outp) v(outn)
echo record_end $&sweep_end
rusage time tranpoints traniter

* CPU
shell sh $ROOT/benches/ngspice_cpu.sh
.endc

.end
