.subckt sampler clk inp inn en q qb vdd vss

* STRONGARM CORE
Ntail tail clk foot vss nmos_lvt l=20n nfin=5     $ lvt, 5 fins: 23 ps clock to q at tt, 7-fin clock pin
Nen foot en vss vss nmos_lvt l=20n nfin=8         $ static, wide so the stack barely slows the tail
Ninp xp inp tail vss nmos_lvt l=20n nfin=3        $ lvt for gm at a 0.35 V common mode
Ninn xn inn tail vss nmos_lvt l=20n nfin=3
Nlatp outa outb xp vss nmos_rvt l=20n nfin=2
Nlatn outb outa xn vss nmos_rvt l=20n nfin=2
Nplatp outa outb vdd vdd pmos_rvt l=20n nfin=1
Nplatn outb outa vdd vdd pmos_rvt l=20n nfin=1

* precharge
* The pair drains charge through the latch NMOS to vdd - Vth. Leaving out their
* own precharge keeps the clock pin at 7 fins, and no hysteresis shows down to 0.5 mV.
Nprea outa clk vdd vdd pmos_rvt l=20n nfin=1
Npreb outb clk vdd vdd pmos_rvt l=20n nfin=1

* SR LATCH
* Each output is set by a PMOS from its own side and cleared through an
* inverter from the other side, so both edges take about one gate delay.
Npinva inva outa vdd vdd pmos_rvt l=20n nfin=1
Ninva inva outa vss vss nmos_rvt l=20n nfin=1
Npinvb invb outb vdd vdd pmos_rvt l=20n nfin=1
Ninvb invb outb vss vss nmos_rvt l=20n nfin=1
Npsetq q outa vdd vdd pmos_rvt l=20n nfin=2
Nclrq q invb vss vss nmos_rvt l=20n nfin=2
Npsetqb qb outb vdd vdd pmos_rvt l=20n nfin=2
Nclrqb qb inva vss vss nmos_rvt l=20n nfin=2

* keeper, weak against the drivers
Npkeepq q qb vdd vdd pmos_rvt l=20n nfin=1
Nkeepq q qb vss vss nmos_rvt l=20n nfin=1
Npkeepqb qb q vdd vdd pmos_rvt l=20n nfin=1
Nkeepqb qb q vss vss nmos_rvt l=20n nfin=1

* off state q low
Npoff qb en vdd vdd pmos_rvt l=20n nfin=2

* WIRE LOAD
Cw_tail tail vss {cwire}
Cw_foot foot vss {cwire}
Cw_xp xp vss {cwire}
Cw_xn xn vss {cwire}
Cw_outa outa vss {cwire}
Cw_outb outb vss {cwire}
Cw_inva inva vss {cwire}
Cw_invb invb vss {cwire}
.ends sampler
