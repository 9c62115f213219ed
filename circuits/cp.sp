.subckt cp up0 up1 up2 up3 dn0 dn1 dn2 dn3 g1 g0 en ibias ictl vdd vss

* BIAS INPUT
* The unit no longer comes from the bias block. Its reference is still terminated here so
* that the bias output keeps its operating point.
Nref ibias ibias vss vss nmos_rvt l=20n nfin=4

* UNIT FROM THE RING'S BIAS
* The legs copy the ring's ictl diode, so the unit stays a fixed share of the ring current.
* Each leg carries a series switch, the always-on leg too, so that all legs match.
* 00, 01, 10 and 11 give one, two, three and four units.
Nleg0 vbp ictl nl0 vss nmos_slvt l=20n nfin=1
Nleg0s nl0 en vss vss nmos_rvt l=20n nfin=4
Nleg1 vbp ictl nl1 vss nmos_slvt l=20n nfin=1
Nleg1s nl1 g0 vss vss nmos_rvt l=20n nfin=4
Nleg2a vbp ictl nl2 vss nmos_slvt l=20n nfin=1
Nleg2b vbp ictl nl2 vss nmos_slvt l=20n nfin=1
Nleg2s nl2 g1 vss vss nmos_rvt l=20n nfin=8
Npdio vbp vbp vdd vdd pmos_rvt l=20n nfin=28           $ unit source is 1/28 of a leg
Npcopy vbn vbp vdd vdd pmos_rvt l=20n nfin=1
Nndio vbn vbn vss vss nmos_rvt l=20n nfin=1
Nenb enb en vdd vdd pmos_rvt l=20n nfin=1
Nenb2 enb en vss vss nmos_rvt l=20n nfin=1
Noffp vbp en vdd vdd pmos_rvt l=20n nfin=1
Noffn vbn enb vss vss nmos_rvt l=20n nfin=1

* UNIT SWITCHES
Nui0p upb0 up0 vdd vdd pmos_rvt l=20n nfin=1
Nui0n upb0 up0 vss vss nmos_rvt l=20n nfin=1
Nus0 nu0 vbp vdd vdd pmos_rvt l=20n nfin=1
Nuw0 ictl upb0 nu0 vdd pmos_rvt l=20n nfin=1
Nds0 nd0 vbn vss vss nmos_rvt l=20n nfin=1
Ndw0 ictl dn0 nd0 vss nmos_rvt l=20n nfin=1
Nui1p upb1 up1 vdd vdd pmos_rvt l=20n nfin=1
Nui1n upb1 up1 vss vss nmos_rvt l=20n nfin=1
Nus1 nu1 vbp vdd vdd pmos_rvt l=20n nfin=1
Nuw1 ictl upb1 nu1 vdd pmos_rvt l=20n nfin=1
Nds1 nd1 vbn vss vss nmos_rvt l=20n nfin=1
Ndw1 ictl dn1 nd1 vss nmos_rvt l=20n nfin=1
Nui2p upb2 up2 vdd vdd pmos_rvt l=20n nfin=1
Nui2n upb2 up2 vss vss nmos_rvt l=20n nfin=1
Nus2 nu2 vbp vdd vdd pmos_rvt l=20n nfin=1
Nuw2 ictl upb2 nu2 vdd pmos_rvt l=20n nfin=1
Nds2 nd2 vbn vss vss nmos_rvt l=20n nfin=1
Ndw2 ictl dn2 nd2 vss nmos_rvt l=20n nfin=1
Nui3p upb3 up3 vdd vdd pmos_rvt l=20n nfin=1
Nui3n upb3 up3 vss vss nmos_rvt l=20n nfin=1
Nus3 nu3 vbp vdd vdd pmos_rvt l=20n nfin=1
Nuw3 ictl upb3 nu3 vdd pmos_rvt l=20n nfin=1
Nds3 nd3 vbn vss vss nmos_rvt l=20n nfin=1
Ndw3 ictl dn3 nd3 vss nmos_rvt l=20n nfin=1

* WIRE LOAD
Cw_nl0 nl0 vss {cwire}
Cw_nl1 nl1 vss {cwire}
Cw_nl2 nl2 vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_enb enb vss {cwire}
Cw_upb0 upb0 vss {cwire}
Cw_upb1 upb1 vss {cwire}
Cw_upb2 upb2 vss {cwire}
Cw_upb3 upb3 vss {cwire}
Cw_nu0 nu0 vss {cwire}
Cw_nu1 nu1 vss {cwire}
Cw_nu2 nu2 vss {cwire}
Cw_nu3 nu3 vss {cwire}
Cw_nd0 nd0 vss {cwire}
Cw_nd1 nd1 vss {cwire}
Cw_nd2 nd2 vss {cwire}
Cw_nd3 nd3 vss {cwire}
.ends cp
