.subckt rx_lane rxp rxn band3 band2 band1 band0 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ crs2 crs1 crs0 dly3 dly2 dly1 dly0 half rst_en sel8 cal idle cp_g1 cp_g0
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15
+ clk1g vdd vss

* FRONT END
xfe rxp rxn idle stopped cal cal_pat cop con dp dn i_cp i_idac vdd vss rx_frontend

* RESET PATH
xdl dp dn crs2 crs1 crs0 dly3 dly2 dly1 dly0 half ictl vbp band3 band2 band1 band0 ddp ddn vdd vss dline
xed dp cal sel8 rst_en idle ictl vbp band3 band2 band1 band0 hold vdd vss edge_det

* CLOCK
xclock ictl vbp hold idle band3 band2 band1 band0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 stopped vdd vss rx_clock

* SAMPLER ENABLES
Nidp idle_b idle vdd vdd pmos_rvt l=20n nfin=1 $ static enable, 8 sampler gates
Nidn idle_b idle vss vss nmos_rvt l=20n nfin=1
Nenp1 edge_mid idle vdd vdd pmos_rvt l=20n nfin=2 $ nor of idle and half
Nenp2 edge_en half edge_mid vdd pmos_rvt l=20n nfin=2
Nenn1 edge_en idle vss vss nmos_rvt l=20n nfin=1
Nenn2 edge_en half vss vss nmos_rvt l=20n nfin=1
Cw_idle_b idle_b vss {cwire}
Cw_edge_mid edge_mid vss {cwire}
Cw_edge_en edge_en vss {cwire}

* SAMPLERS
xs0 ck0 ddp ddn idle_b s0 sb0 vdd vss sampler
xs1 ck1 ddp ddn edge_en s1 sb1 vdd vss sampler
xs2 ck2 ddp ddn idle_b s2 sb2 vdd vss sampler
xs3 ck3 ddp ddn edge_en s3 sb3 vdd vss sampler
xs4 ck4 ddp ddn idle_b s4 sb4 vdd vss sampler
xs5 ck5 ddp ddn edge_en s5 sb5 vdd vss sampler
xs6 ck6 ddp ddn idle_b s6 sb6 vdd vss sampler
xs7 ck7 ddp ddn edge_en s7 sb7 vdd vss sampler

* LOOP
xalex s0 s1 s2 s3 s4 s5 s6 s7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 half up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd vss alexander
xcp up0 up1 up2 up3 dn0 dn1 dn2 dn3 cp_g1 cp_g0 idle_b i_cp ictl vdd vss cp
xidac dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 idle_b i_idac ictl vdd vss idac

* DESERIALISER
xdes s0 s1 s2 s3 s4 s5 s6 s7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 clk1g cal_pat vdd vss deser

* WIRE LOADS
Cw_i_cp i_cp vss {cwire}
Cw_i_idac i_idac vss {cwire}
Cw_cop cop vss {cwire}
Cw_con con vss {cwire}
Cw_cal_pat cal_pat vss {cwire}
Cw_dp dp vss {cwire}
Cw_dn dn vss {cwire}
Cw_ddp ddp vss {cwire}
Cw_ddn ddn vss {cwire}
Cw_hold hold vss {cwire}
Cw_ictl ictl vss {cwire}
Cw_stopped stopped vss {cwire}
Cw_s0 s0 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_s4 s4 vss {cwire}
Cw_s5 s5 vss {cwire}
Cw_s6 s6 vss {cwire}
Cw_s7 s7 vss {cwire}
Cw_sb0 sb0 vss {cwire}
Cw_sb1 sb1 vss {cwire}
Cw_sb2 sb2 vss {cwire}
Cw_sb3 sb3 vss {cwire}
Cw_sb4 sb4 vss {cwire}
Cw_sb5 sb5 vss {cwire}
Cw_sb6 sb6 vss {cwire}
Cw_sb7 sb7 vss {cwire}
Cw_up0 up0 vss {cwire}
Cw_up1 up1 vss {cwire}
Cw_up2 up2 vss {cwire}
Cw_up3 up3 vss {cwire}
Cw_dn0 dn0 vss {cwire}
Cw_dn1 dn1 vss {cwire}
Cw_dn2 dn2 vss {cwire}
Cw_dn3 dn3 vss {cwire}
.ends rx_lane
