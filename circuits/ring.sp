.subckt ring ictl vbp hold idle band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 stopped vdd vss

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
