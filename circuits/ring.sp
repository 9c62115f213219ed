.subckt ring ictl hold idle band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 stopped vdd vss

* BIAS
Ndiode ictl ictl vss vss nmos_slvt l=20n nfin=16        $ slvt keeps ictl low for the idac and cp headroom
Nmirror vbp ictl vss vss nmos_slvt l=20n nfin=4
Npdiode vbp vbp vdd vdd pmos_slvt l=20n nfin=4

* BAND BITS
Nbi3 bb3 band3 vdd vdd pmos_rvt l=20n nfin=2
Nbj3 bb3 band3 vss vss nmos_rvt l=20n nfin=2
Nbk3 bp3 bb3 vdd vdd pmos_rvt l=20n nfin=2
Nbl3 bp3 bb3 vss vss nmos_rvt l=20n nfin=2
Nbi2 bb2 band2 vdd vdd pmos_rvt l=20n nfin=2
Nbj2 bb2 band2 vss vss nmos_rvt l=20n nfin=2
Nbk2 bp2 bb2 vdd vdd pmos_rvt l=20n nfin=2
Nbl2 bp2 bb2 vss vss nmos_rvt l=20n nfin=2
Nbi1 bb1 band1 vdd vdd pmos_rvt l=20n nfin=2
Nbj1 bb1 band1 vss vss nmos_rvt l=20n nfin=2
Nbk1 bp1 bb1 vdd vdd pmos_rvt l=20n nfin=2
Nbl1 bp1 bb1 vss vss nmos_rvt l=20n nfin=2
Nbi0 bb0 band0 vdd vdd pmos_rvt l=20n nfin=2
Nbj0 bb0 band0 vss vss nmos_rvt l=20n nfin=2
Nbk0 bp0 bb0 vdd vdd pmos_rvt l=20n nfin=2
Nbl0 bp0 bb0 vss vss nmos_rvt l=20n nfin=2

* STAGES
* Only the gate stage is ever held. Stages 1 to 3 run on and carry the stop to ph3.
Xs0 ph7 ph3 ph0 ph4 force forceb ictl vbp bp3 bp2 bp1 bp0 bb3 bb2 bb1 bb0 vdd vss ring_stage
Xs1 ph0 ph4 ph1 ph5 vss vdd ictl vbp bp3 bp2 bp1 bp0 bb3 bb2 bb1 bb0 vdd vss ring_stage
Xs2 ph1 ph5 ph2 ph6 vss vdd ictl vbp bp3 bp2 bp1 bp0 bb3 bb2 bb1 bb0 vdd vss ring_stage
Xs3 ph2 ph6 ph3 ph7 vss vdd ictl vbp bp3 bp2 bp1 bp0 bb3 bb2 bb1 bb0 vdd vss ring_stage

* PHASE TAPS
* Every phase carries the same tap inverter so that the idle clock taps on ph0 and ph4 skew nothing.
Ntp0 ckn ph0 vdd vdd pmos_rvt l=20n nfin=1
Ntn0 ckn ph0 vss vss nmos_rvt l=20n nfin=1
Ntp4 ckp ph4 vdd vdd pmos_rvt l=20n nfin=1
Ntn4 ckp ph4 vss vss nmos_rvt l=20n nfin=1
Ntp1 tap1 ph1 vdd vdd pmos_rvt l=20n nfin=1
Ntn1 tap1 ph1 vss vss nmos_rvt l=20n nfin=1
Ntp2 tap2 ph2 vdd vdd pmos_rvt l=20n nfin=1
Ntn2 tap2 ph2 vss vss nmos_rvt l=20n nfin=1
Ntp3 tap3 ph3 vdd vdd pmos_rvt l=20n nfin=1
Ntn3 tap3 ph3 vss vss nmos_rvt l=20n nfin=1
Ntp5 tap5 ph5 vdd vdd pmos_rvt l=20n nfin=1
Ntn5 tap5 ph5 vss vss nmos_rvt l=20n nfin=1
Ntp6 tap6 ph6 vdd vdd pmos_rvt l=20n nfin=1
Ntn6 tap6 ph6 vss vss nmos_rvt l=20n nfin=1
Ntp7 tap7 ph7 vdd vdd pmos_rvt l=20n nfin=1
Ntn7 tap7 ph7 vss vss nmos_rvt l=20n nfin=1

* IDLE SYNCHRONISER
* idle is taken by the master while ph0 is high and passed on as ph0 falls, so the stop
* always lands at the start of a low phase. The AND with idle releases it at once on wake.
Xmaster idle ckp ckn master vdd vss ring_latch
Xslave master ckn ckp held vdd vss ring_latch
Nsa1 stopb idle vdd vdd pmos_rvt l=20n nfin=1
Nsa2 stopb held vdd vdd pmos_rvt l=20n nfin=1
Nsa3 stopb idle nsa vss nmos_rvt l=20n nfin=2
Nsa4 nsa held vss vss nmos_rvt l=20n nfin=2
Nsb1 stop stopb vdd vdd pmos_rvt l=20n nfin=2
Nsb2 stop stopb vss vss nmos_rvt l=20n nfin=2

* GATE STAGE HOLD
Nfa1 nfa hold vdd vdd pmos_rvt l=20n nfin=4
Nfa2 forceb stop nfa vdd pmos_rvt l=20n nfin=4
Nfa3 forceb hold vss vss nmos_rvt l=20n nfin=2
Nfa4 forceb stop vss vss nmos_rvt l=20n nfin=2
Nfb1 force forceb vdd vdd pmos_rvt l=20n nfin=4
Nfb2 force forceb vss vss nmos_rvt l=20n nfin=4

* STOPPED
* Raised once the stop has reached ph3, so the references behind ictl are cut only after
* every stage has finished its last edge.
Nta1 stoppedb stop vdd vdd pmos_rvt l=20n nfin=1
Nta2 stoppedb tap3 vdd vdd pmos_rvt l=20n nfin=1
Nta3 stoppedb stop nta vss nmos_rvt l=20n nfin=2
Nta4 nta tap3 vss vss nmos_rvt l=20n nfin=2
Ntb1 stopped stoppedb vdd vdd pmos_rvt l=20n nfin=1
Ntb2 stopped stoppedb vss vss nmos_rvt l=20n nfin=1

* WIRE LOAD
Cw_vbp vbp vss {cwire}
Cw_bb3 bb3 vss {cwire}
Cw_bb2 bb2 vss {cwire}
Cw_bb1 bb1 vss {cwire}
Cw_bb0 bb0 vss {cwire}
Cw_bp3 bp3 vss {cwire}
Cw_bp2 bp2 vss {cwire}
Cw_bp1 bp1 vss {cwire}
Cw_bp0 bp0 vss {cwire}
Cw_ckn ckn vss {cwire}
Cw_ckp ckp vss {cwire}
Cw_tap1 tap1 vss {cwire}
Cw_tap2 tap2 vss {cwire}
Cw_tap3 tap3 vss {cwire}
Cw_tap5 tap5 vss {cwire}
Cw_tap6 tap6 vss {cwire}
Cw_tap7 tap7 vss {cwire}
Cw_master master vss {cwire}
Cw_held held vss {cwire}
Cw_stopb stopb vss {cwire}
Cw_stop stop vss {cwire}
Cw_nsa nsa vss {cwire}
Cw_nfa nfa vss {cwire}
Cw_forceb forceb vss {cwire}
Cw_force force vss {cwire}
Cw_stoppedb stoppedb vss {cwire}
Cw_nta nta vss {cwire}
.ends ring

* One pseudo-differential stage: yp follows inp and yn follows inn, each one inverter delay later.
* hold stops the stage: its sources switch off and parallel devices set yp low and yn high.
.subckt ring_stage inp inn yp yn hold holdb ictl vbp bp3 bp2 bp1 bp0 bb3 bb2 bb1 bb0 vdd vss

* SOURCE GATES
Ngn1 gn holdb ictl vss nmos_lvt l=20n nfin=2
Ngn2 gn hold ictl vdd pmos_lvt l=20n nfin=2
Ngn3 gn hold vss vss nmos_rvt l=20n nfin=2
Ngp1 gp hold vbp vdd pmos_lvt l=20n nfin=2
Ngp2 gp holdb vbp vss nmos_lvt l=20n nfin=2
Ngp3 gp holdb vdd vdd pmos_rvt l=20n nfin=2

* STARVED RAILS
Nsrcn vn gn vss vss nmos_slvt l=20n nfin=4           $ a quarter of the ictl current
Nsrcp vp gp vdd vdd pmos_slvt l=20n nfin=4

* DRIVERS
Npa yp inn vp vdd pmos_rvt l=20n nfin=8
Nna yp inn vn vss nmos_rvt l=20n nfin=8
Npb yn inp vp vdd pmos_rvt l=20n nfin=8
Nnb yn inp vn vss nmos_rvt l=20n nfin=8

* HOLD
Nholdp yp hold vss vss nmos_rvt l=20n nfin=2
Nholdn yn holdb vdd vdd pmos_rvt l=20n nfin=2

* CROSS-COUPLED LOAD
* Kept at a quarter of the drivers. A weaker pair lets the ring lock up in its common mode.
Nlp1 yp yn vp vdd pmos_rvt l=20n nfin=2
Nln1 yp yn vn vss nmos_rvt l=20n nfin=2
Nlp2 yn yp vp vdd pmos_rvt l=20n nfin=2
Nln2 yn yp vn vss nmos_rvt l=20n nfin=2

* BAND LOADS
* Each load is the gate of a FinFET whose channel node is driven to one rail when the band
* bit is on and to the other when it is off. An off load is depleted, and no channel node
* is left to float and charge by gate leakage.
Ncn3p xn3p yp xn3p vss nmos_rvt l=20n nfin=16
Nsn3p xn3p bp3 vss vss nmos_rvt l=20n nfin=8
Nun3p xn3p bp3 vdd vdd pmos_rvt l=20n nfin=1
Ncp3p xp3p yp xp3p vdd pmos_rvt l=20n nfin=16
Nsp3p xp3p bb3 vdd vdd pmos_rvt l=20n nfin=8
Ndp3p xp3p bb3 vss vss nmos_rvt l=20n nfin=1
Ncn2p xn2p yp xn2p vss nmos_rvt l=20n nfin=8
Nsn2p xn2p bp2 vss vss nmos_rvt l=20n nfin=4
Nun2p xn2p bp2 vdd vdd pmos_rvt l=20n nfin=1
Ncp2p xp2p yp xp2p vdd pmos_rvt l=20n nfin=8
Nsp2p xp2p bb2 vdd vdd pmos_rvt l=20n nfin=4
Ndp2p xp2p bb2 vss vss nmos_rvt l=20n nfin=1
Ncn1p xn1p yp xn1p vss nmos_rvt l=20n nfin=4
Nsn1p xn1p bp1 vss vss nmos_rvt l=20n nfin=2
Nun1p xn1p bp1 vdd vdd pmos_rvt l=20n nfin=1
Ncp1p xp1p yp xp1p vdd pmos_rvt l=20n nfin=4
Nsp1p xp1p bb1 vdd vdd pmos_rvt l=20n nfin=2
Ndp1p xp1p bb1 vss vss nmos_rvt l=20n nfin=1
Ncn0p xn0p yp xn0p vss nmos_rvt l=20n nfin=2
Nsn0p xn0p bp0 vss vss nmos_rvt l=20n nfin=1
Nun0p xn0p bp0 vdd vdd pmos_rvt l=20n nfin=1
Ncp0p xp0p yp xp0p vdd pmos_rvt l=20n nfin=2
Nsp0p xp0p bb0 vdd vdd pmos_rvt l=20n nfin=1
Ndp0p xp0p bb0 vss vss nmos_rvt l=20n nfin=1
Ncn3n xn3n yn xn3n vss nmos_rvt l=20n nfin=16
Nsn3n xn3n bp3 vss vss nmos_rvt l=20n nfin=8
Nun3n xn3n bp3 vdd vdd pmos_rvt l=20n nfin=1
Ncp3n xp3n yn xp3n vdd pmos_rvt l=20n nfin=16
Nsp3n xp3n bb3 vdd vdd pmos_rvt l=20n nfin=8
Ndp3n xp3n bb3 vss vss nmos_rvt l=20n nfin=1
Ncn2n xn2n yn xn2n vss nmos_rvt l=20n nfin=8
Nsn2n xn2n bp2 vss vss nmos_rvt l=20n nfin=4
Nun2n xn2n bp2 vdd vdd pmos_rvt l=20n nfin=1
Ncp2n xp2n yn xp2n vdd pmos_rvt l=20n nfin=8
Nsp2n xp2n bb2 vdd vdd pmos_rvt l=20n nfin=4
Ndp2n xp2n bb2 vss vss nmos_rvt l=20n nfin=1
Ncn1n xn1n yn xn1n vss nmos_rvt l=20n nfin=4
Nsn1n xn1n bp1 vss vss nmos_rvt l=20n nfin=2
Nun1n xn1n bp1 vdd vdd pmos_rvt l=20n nfin=1
Ncp1n xp1n yn xp1n vdd pmos_rvt l=20n nfin=4
Nsp1n xp1n bb1 vdd vdd pmos_rvt l=20n nfin=2
Ndp1n xp1n bb1 vss vss nmos_rvt l=20n nfin=1
Ncn0n xn0n yn xn0n vss nmos_rvt l=20n nfin=2
Nsn0n xn0n bp0 vss vss nmos_rvt l=20n nfin=1
Nun0n xn0n bp0 vdd vdd pmos_rvt l=20n nfin=1
Ncp0n xp0n yn xp0n vdd pmos_rvt l=20n nfin=2
Nsp0n xp0n bb0 vdd vdd pmos_rvt l=20n nfin=1
Ndp0n xp0n bb0 vss vss nmos_rvt l=20n nfin=1

* WIRE LOAD
Cw_gn gn vss {cwire}
Cw_gp gp vss {cwire}
Cw_vn vn vss {cwire}
Cw_vp vp vss {cwire}
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_xn3p xn3p vss {cwire}
Cw_xn2p xn2p vss {cwire}
Cw_xn1p xn1p vss {cwire}
Cw_xn0p xn0p vss {cwire}
Cw_xp3p xp3p vss {cwire}
Cw_xp2p xp2p vss {cwire}
Cw_xp1p xp1p vss {cwire}
Cw_xp0p xp0p vss {cwire}
Cw_xn3n xn3n vss {cwire}
Cw_xn2n xn2n vss {cwire}
Cw_xn1n xn1n vss {cwire}
Cw_xn0n xn0n vss {cwire}
Cw_xp3n xp3n vss {cwire}
Cw_xp2n xp2n vss {cwire}
Cw_xp1n xp1n vss {cwire}
Cw_xp0n xp0n vss {cwire}
.ends ring_stage

* Static latch, transparent while clk is high.
.subckt ring_latch d clk clkb q vdd vss
Npass1 x clk d vss nmos_rvt l=20n nfin=1
Npass2 x clkb d vdd pmos_rvt l=20n nfin=1
Ninvp qb x vdd vdd pmos_rvt l=20n nfin=1
Ninvn qb x vss vss nmos_rvt l=20n nfin=1
Noutp q qb vdd vdd pmos_rvt l=20n nfin=1
Noutn q qb vss vss nmos_rvt l=20n nfin=1
Nkp1 kp qb vdd vdd pmos_rvt l=20n nfin=1
Nkp2 x clk kp vdd pmos_rvt l=20n nfin=1
Nkn2 x clkb kn vss nmos_rvt l=20n nfin=1
Nkn1 kn qb vss vss nmos_rvt l=20n nfin=1
Cw_x x vss {cwire}
Cw_qb qb vss {cwire}
Cw_kp kp vss {cwire}
Cw_kn kn vss {cwire}
.ends ring_latch
