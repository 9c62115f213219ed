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
Nsrcn vn gn vss vss nmos_slvt l=20n nfin=4           $ a quarter of the ictl current sets the stage current
Nsrcp vp gp vdd vdd pmos_slvt l=20n nfin=5           $ 5/4 of the NMOS side, so both keep 0.1 V at ss

* DRIVERS
Npa yp inn vp vdd pmos_slvt l=20n nfin=10
Nna yp inn vn vss nmos_slvt l=20n nfin=14
Npb yn inp vp vdd pmos_slvt l=20n nfin=10
Nnb yn inp vn vss nmos_slvt l=20n nfin=14

* HOLD
Nholdp yp hold vss vss nmos_rvt l=20n nfin=2
Nholdn yn holdb vdd vdd pmos_rvt l=20n nfin=2

* CROSS-COUPLED LOAD
* Kept at a fifth of the drivers or more. A weaker pair lets the ring lock up in its common mode.
Nlp1 yp yn vp vdd pmos_slvt l=20n nfin=2
Nln1 yp yn vn vss nmos_slvt l=20n nfin=3
Nlp2 yn yp vp vdd pmos_slvt l=20n nfin=2
Nln2 yn yp vn vss nmos_slvt l=20n nfin=3

* BAND LOADS
* Each load is a pair of MOS capacitors behind a pass gate. A load that is switched off
* leaves only the pass gate's drain on the phase, and its capacitor is tied to vss, so no
* node is left to float and charge by gate leakage.
* Every load also carries a fixed wire, tie and pass-gate part, so the capacitors are sized
* below binary (2, 13, 28 and 60 fins) to keep the step from band 7 to band 8 a full one.
Nsn3p m3p bp3 yp vss nmos_rvt l=20n nfin=4
Nsp3p m3p bb3 yp vdd pmos_rvt l=20n nfin=4
Ncn3p vss m3p vss vss nmos_rvt l=20n nfin=30
Ncp3p vdd m3p vdd vdd pmos_rvt l=20n nfin=30
Ntie3p m3p bb3 vss vss nmos_rvt l=20n nfin=1
Nsn2p m2p bp2 yp vss nmos_rvt l=20n nfin=2
Nsp2p m2p bb2 yp vdd pmos_rvt l=20n nfin=2
Ncn2p vss m2p vss vss nmos_rvt l=20n nfin=14
Ncp2p vdd m2p vdd vdd pmos_rvt l=20n nfin=14
Ntie2p m2p bb2 vss vss nmos_rvt l=20n nfin=1
Nsn1p m1p bp1 yp vss nmos_rvt l=20n nfin=1
Nsp1p m1p bb1 yp vdd pmos_rvt l=20n nfin=1
Ncn1p vss m1p vss vss nmos_rvt l=20n nfin=7
Ncp1p vdd m1p vdd vdd pmos_rvt l=20n nfin=6
Ntie1p m1p bb1 vss vss nmos_rvt l=20n nfin=1
Nsn0p m0p bp0 yp vss nmos_rvt l=20n nfin=1
Nsp0p m0p bb0 yp vdd pmos_rvt l=20n nfin=1
Ncn0p vss m0p vss vss nmos_rvt l=20n nfin=2
Ncp0p vdd m0p vdd vdd pmos_rvt l=20n nfin=1
Ntie0p m0p bb0 vss vss nmos_rvt l=20n nfin=1
Nsn3n m3n bp3 yn vss nmos_rvt l=20n nfin=4
Nsp3n m3n bb3 yn vdd pmos_rvt l=20n nfin=4
Ncn3n vss m3n vss vss nmos_rvt l=20n nfin=30
Ncp3n vdd m3n vdd vdd pmos_rvt l=20n nfin=30
Ntie3n m3n bb3 vss vss nmos_rvt l=20n nfin=1
Nsn2n m2n bp2 yn vss nmos_rvt l=20n nfin=2
Nsp2n m2n bb2 yn vdd pmos_rvt l=20n nfin=2
Ncn2n vss m2n vss vss nmos_rvt l=20n nfin=14
Ncp2n vdd m2n vdd vdd pmos_rvt l=20n nfin=14
Ntie2n m2n bb2 vss vss nmos_rvt l=20n nfin=1
Nsn1n m1n bp1 yn vss nmos_rvt l=20n nfin=1
Nsp1n m1n bb1 yn vdd pmos_rvt l=20n nfin=1
Ncn1n vss m1n vss vss nmos_rvt l=20n nfin=7
Ncp1n vdd m1n vdd vdd pmos_rvt l=20n nfin=6
Ntie1n m1n bb1 vss vss nmos_rvt l=20n nfin=1
Nsn0n m0n bp0 yn vss nmos_rvt l=20n nfin=1
Nsp0n m0n bb0 yn vdd pmos_rvt l=20n nfin=1
Ncn0n vss m0n vss vss nmos_rvt l=20n nfin=2
Ncp0n vdd m0n vdd vdd pmos_rvt l=20n nfin=1
Ntie0n m0n bb0 vss vss nmos_rvt l=20n nfin=1

* WIRE LOAD
Cw_gn gn vss {cwire}
Cw_gp gp vss {cwire}
Cw_vn vn vss {cwire}
Cw_vp vp vss {cwire}
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_m3p m3p vss {cwire}
Cw_m2p m2p vss {cwire}
Cw_m1p m1p vss {cwire}
Cw_m0p m0p vss {cwire}
Cw_m3n m3n vss {cwire}
Cw_m2n m2n vss {cwire}
Cw_m1n m1n vss {cwire}
Cw_m0n m0n vss {cwire}
.ends ring_stage
