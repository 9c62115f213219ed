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
