.subckt edge_det din cal sel8 rst_en idle ictl band3 band2 band1 band0 hold vdd vss

* CONTROLS
Xidle idle idleb vdd vss edge_det_inv nf=1
Xrun rst_en idleb runb vdd vss edge_det_nand2 nf=1
Xrunb runb run vdd vss edge_det_inv nf=1
Xcal cal idleb calx vdd vss edge_det_nand2 nf=1

* EDGE PULSE
* The set pulse lasts three inverters from the rising edge, so a release while din is still
* high cannot set the latch again.
Xdin din dinb vdd vss edge_det_inv nf=2           $ the only load on din, 2 fins as the limiter expects
Xlate1 dinb late1 vdd vss edge_det_inv nf=1
Xlate2 late1 late2 vdd vss edge_det_inv nf=1
Xlate3 late2 late3 vdd vss edge_det_inv nf=1
Xset dinb late3 armedb set vdd vss edge_det_nor3 nf=2     $ on the latency path

* COUNTER
* Counted edges are the ones that do not start a reset. The hold clears the count, so the
* edges seen during a reset are not counted.
Xclock dinb late3 armed runb count vdd vss edge_det_nor4 nf=1
Xclear holdn run clear vdd vss edge_det_nand2 nf=1
Xclearb clear clearb vdd vss edge_det_inv nf=1
Xbit0 bitb0 count clear clearb bit0 bitb0 vdd vss edge_det_flop
Xbit1 bitb1 bitb0 clear clearb bit1 bitb1 vdd vss edge_det_flop
Xbit2 bitb2 bitb1 clear clearb bit2 bitb2 vdd vss edge_det_flop

* ARMING
Xtop bitb2 sel8 top vdd vss edge_det_nand2 nf=1
Xfull bit0 bit1 top run fulln vdd vss edge_det_nand4 nf=1
Xarm fulln calx armed vdd vss edge_det_nand2 nf=1
Xarmb armed armedb vdd vss edge_det_inv nf=1

* HOLD LATCH
Xlatch set held holdn vdd vss edge_det_nor2 nf=2     $ on the latency path
Xheld release idle holdn held vdd vss edge_det_nor3 nf=1

* REPLICA DRIVE
* driven lags drivep by one small inverter only, so r4n falls four replica stages after hold rises.
Xdrivep holdn drivep vdd vss edge_det_inv nf=4     $ 16 fins of stage input
Xearly holdn early vdd vss edge_det_inv nf=1
Xdriven early driven vdd vss edge_det_inv nf=4

* OUTPUT
* hold falls straight from the replica chain rather than through the latch.
Xgate drivep r4n holdb vdd vss edge_det_nand2 nf=2
Xhold holdb hold vdd vss edge_det_inv nf=4     $ ring gate force input, 6 fins

* REPLICA BIAS
* The PMOS side runs 4/3 of the ring's current density, so the replica stages are about 10 %
* fast. That takes up the fixed delay of the drive inverters and the output gate.
Nmirror vbp ictl vss vss nmos_slvt l=20n nfin=4
Npdiode vbp vbp vdd vdd pmos_slvt l=20n nfin=3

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

* REPLICA CHAIN
* Four copies of the ring stage, loaded like the ring phases by the next stage, a tap inverter
* and a clock buffer input.
Xr1 drivep driven r1p r1n vss vdd vss vdd ictl vbp bp3 bp2 bp1 bp0 bb3 bb2 bb1 bb0 vdd vss edge_det_stage
Xr2 r1p r1n r2p r2n vss vdd vss vdd ictl vbp bp3 bp2 bp1 bp0 bb3 bb2 bb1 bb0 vdd vss edge_det_stage
Xr3 r2p r2n r3p r3n vss vdd vss vdd ictl vbp bp3 bp2 bp1 bp0 bb3 bb2 bb1 bb0 vdd vss edge_det_stage
Xr4 r3p r3n release r4n vss vdd vss vdd ictl vbp bp3 bp2 bp1 bp0 bb3 bb2 bb1 bb0 vdd vss edge_det_stage
Xl1p r1p vdd vss edge_det_load nf=3
Xl1n r1n vdd vss edge_det_load nf=3
Xl2p r2p vdd vss edge_det_load nf=3
Xl2n r2n vdd vss edge_det_load nf=3
Xl3p r3p vdd vss edge_det_load nf=3
Xl3n r3n vdd vss edge_det_load nf=3

* WIRE LOAD
Cw_idleb idleb vss {cwire}
Cw_runb runb vss {cwire}
Cw_run run vss {cwire}
Cw_calx calx vss {cwire}
Cw_dinb dinb vss {cwire}
Cw_late1 late1 vss {cwire}
Cw_late2 late2 vss {cwire}
Cw_late3 late3 vss {cwire}
Cw_armedb armedb vss {cwire}
Cw_set set vss {cwire}
Cw_armed armed vss {cwire}
Cw_count count vss {cwire}
Cw_holdn holdn vss {cwire}
Cw_clear clear vss {cwire}
Cw_clearb clearb vss {cwire}
Cw_bitb0 bitb0 vss {cwire}
Cw_bit0 bit0 vss {cwire}
Cw_bitb1 bitb1 vss {cwire}
Cw_bit1 bit1 vss {cwire}
Cw_bitb2 bitb2 vss {cwire}
Cw_bit2 bit2 vss {cwire}
Cw_top top vss {cwire}
Cw_fulln fulln vss {cwire}
Cw_held held vss {cwire}
Cw_release release vss {cwire}
Cw_drivep drivep vss {cwire}
Cw_early early vss {cwire}
Cw_driven driven vss {cwire}
Cw_r4n r4n vss {cwire}
Cw_holdb holdb vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_bb3 bb3 vss {cwire}
Cw_bp3 bp3 vss {cwire}
Cw_bb2 bb2 vss {cwire}
Cw_bp2 bp2 vss {cwire}
Cw_bb1 bb1 vss {cwire}
Cw_bp1 bp1 vss {cwire}
Cw_bb0 bb0 vss {cwire}
Cw_bp0 bp0 vss {cwire}
Cw_r1p r1p vss {cwire}
Cw_r1n r1n vss {cwire}
Cw_r2p r2p vss {cwire}
Cw_r2n r2n vss {cwire}
Cw_r3p r3p vss {cwire}
Cw_r3n r3n vss {cwire}
.ends edge_det

.subckt edge_det_inv a y vdd vss nf=1
Np y a vdd vdd pmos_rvt l=20n nfin={nf}
Nn y a vss vss nmos_rvt l=20n nfin={nf}
.ends edge_det_inv

.subckt edge_det_nand2 a b y vdd vss nf=1
Npa y a vdd vdd pmos_rvt l=20n nfin={nf}
Npb y b vdd vdd pmos_rvt l=20n nfin={nf}
Nna y a x vss nmos_rvt l=20n nfin={2*nf}
Nnb x b vss vss nmos_rvt l=20n nfin={2*nf}
Cw_x x vss {cwire}
.ends edge_det_nand2

.subckt edge_det_nand4 a b c d y vdd vss nf=1
Npa y a vdd vdd pmos_rvt l=20n nfin={nf}
Npb y b vdd vdd pmos_rvt l=20n nfin={nf}
Npc y c vdd vdd pmos_rvt l=20n nfin={nf}
Npd y d vdd vdd pmos_rvt l=20n nfin={nf}
Nna y a x1 vss nmos_rvt l=20n nfin={2*nf}
Nnb x1 b x2 vss nmos_rvt l=20n nfin={2*nf}
Nnc x2 c x3 vss nmos_rvt l=20n nfin={2*nf}
Nnd x3 d vss vss nmos_rvt l=20n nfin={2*nf}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
.ends edge_det_nand4

.subckt edge_det_nor2 a b y vdd vss nf=1
Npa x a vdd vdd pmos_rvt l=20n nfin={2*nf}
Npb y b x vdd pmos_rvt l=20n nfin={2*nf}
Nna y a vss vss nmos_rvt l=20n nfin={nf}
Nnb y b vss vss nmos_rvt l=20n nfin={nf}
Cw_x x vss {cwire}
.ends edge_det_nor2

.subckt edge_det_nor3 a b c y vdd vss nf=1
Npa x1 a vdd vdd pmos_rvt l=20n nfin={3*nf}
Npb x2 b x1 vdd pmos_rvt l=20n nfin={3*nf}
Npc y c x2 vdd pmos_rvt l=20n nfin={3*nf}
Nna y a vss vss nmos_rvt l=20n nfin={nf}
Nnb y b vss vss nmos_rvt l=20n nfin={nf}
Nnc y c vss vss nmos_rvt l=20n nfin={nf}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
.ends edge_det_nor3

.subckt edge_det_nor4 a b c d y vdd vss nf=1
Npa x1 a vdd vdd pmos_rvt l=20n nfin={4*nf}
Npb x2 b x1 vdd pmos_rvt l=20n nfin={4*nf}
Npc x3 c x2 vdd pmos_rvt l=20n nfin={4*nf}
Npd y d x3 vdd pmos_rvt l=20n nfin={4*nf}
Nna y a vss vss nmos_rvt l=20n nfin={nf}
Nnb y b vss vss nmos_rvt l=20n nfin={nf}
Nnc y c vss vss nmos_rvt l=20n nfin={nf}
Nnd y d vss vss nmos_rvt l=20n nfin={nf}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
.ends edge_det_nor4

* Static flop on the rising clock edge, cleared while clear is high.
* Both latches clear to the same state. The ripple stages are clocked by a qb that rises in
* the clear, so a master that kept its old state would load it once the clear ends.
.subckt edge_det_flop d clk clear clearb q qb vdd vss
Npclkb clkb clk vdd vdd pmos_rvt l=20n nfin=1
Nnclkb clkb clk vss vss nmos_rvt l=20n nfin=1
Npclki clki clkb vdd vdd pmos_rvt l=20n nfin=1
Nnclki clki clkb vss vss nmos_rvt l=20n nfin=1
Nnin master clkb d vss nmos_rvt l=20n nfin=1
Npin master clki d vdd pmos_rvt l=20n nfin=1
Xmaster master clearb masterb vdd vss edge_det_nand2 nf=1
Xmasterf masterb masterf vdd vss edge_det_inv nf=1
Nnmf master clki masterf vss nmos_rvt l=20n nfin=1
Npmf master clkb masterf vdd pmos_rvt l=20n nfin=1
Nnsl slave clki masterb vss nmos_rvt l=20n nfin=1
Npsl slave clkb masterb vdd pmos_rvt l=20n nfin=1
Xslave slave clear q vdd vss edge_det_nor2 nf=1
Xslavef q qb vdd vss edge_det_inv nf=1
Nnsf slave clkb qb vss nmos_rvt l=20n nfin=1
Npsf slave clki qb vdd pmos_rvt l=20n nfin=1
Cw_clkb clkb vss {cwire}
Cw_clki clki vss {cwire}
Cw_master master vss {cwire}
Cw_masterb masterb vss {cwire}
Cw_masterf masterf vss {cwire}
Cw_slave slave vss {cwire}
.ends edge_det_flop

* Gate load of a tap inverter and a clock buffer input.
.subckt edge_det_load node vdd vss nf=1
Nn vss node vss vss nmos_rvt l=20n nfin={nf}
Np vdd node vdd vdd pmos_rvt l=20n nfin={nf}
.ends edge_det_load

* Copy of the ring's delay stage, band loads included.
.subckt edge_det_stage inp inn yp yn force forceb stop stopb ictl vbp bp3 bp2 bp1 bp0 bb3 bb2 bb1 bb0 vdd vss

* STARVED RAILS
Nsrcn vn ictl vss vss nmos_slvt l=20n nfin=4           $ a quarter of the ictl current
Nsrcp vp vbp vdd vdd pmos_slvt l=20n nfin=4
Nstopn vn stop vss vss nmos_rvt l=20n nfin=2          $ rails to the supplies when stopped
Nstopp vp stopb vdd vdd pmos_rvt l=20n nfin=2

* DRIVERS
Npa yp inn vp vdd pmos_rvt l=20n nfin=8             $ unstarved ring about 1.6x the band centre
Nna yp inn vn vss nmos_rvt l=20n nfin=8
Npb yn inp vp vdd pmos_rvt l=20n nfin=8
Nnb yn inp vn vss nmos_rvt l=20n nfin=8

* FORCE
* The force devices overpower the starved driver, so the fight costs one stage current.
Nforcep yp force vss vss nmos_rvt l=20n nfin=3
Nforcen yn forceb vdd vdd pmos_rvt l=20n nfin=3

* CROSS-COUPLED LOAD
* Kept at a quarter of the drivers. A weaker pair lets the ring lock up in its common mode.
Nlp1 yp yn vp vdd pmos_rvt l=20n nfin=2
Nln1 yp yn vn vss nmos_rvt l=20n nfin=2
Nlp2 yn yp vp vdd pmos_rvt l=20n nfin=2
Nln2 yn yp vn vss nmos_rvt l=20n nfin=2

* BAND LOADS
* Each load is the gate of a FinFET whose channel is grounded through a switch. An open switch
* leaves the channel floating, so the load falls to a few percent of its on value.
Ncn3p xn3p yp xn3p vss nmos_rvt l=20n nfin=16
Nsn3p xn3p bp3 vss vss nmos_rvt l=20n nfin=8
Ncp3p xp3p yp xp3p vdd pmos_rvt l=20n nfin=16
Nsp3p xp3p bb3 vdd vdd pmos_rvt l=20n nfin=8
Ncn2p xn2p yp xn2p vss nmos_rvt l=20n nfin=8
Nsn2p xn2p bp2 vss vss nmos_rvt l=20n nfin=4
Ncp2p xp2p yp xp2p vdd pmos_rvt l=20n nfin=8
Nsp2p xp2p bb2 vdd vdd pmos_rvt l=20n nfin=4
Ncn1p xn1p yp xn1p vss nmos_rvt l=20n nfin=4
Nsn1p xn1p bp1 vss vss nmos_rvt l=20n nfin=2
Ncp1p xp1p yp xp1p vdd pmos_rvt l=20n nfin=4
Nsp1p xp1p bb1 vdd vdd pmos_rvt l=20n nfin=2
Ncn0p xn0p yp xn0p vss nmos_rvt l=20n nfin=2
Nsn0p xn0p bp0 vss vss nmos_rvt l=20n nfin=1
Ncp0p xp0p yp xp0p vdd pmos_rvt l=20n nfin=2
Nsp0p xp0p bb0 vdd vdd pmos_rvt l=20n nfin=1
Ncn3n xn3n yn xn3n vss nmos_rvt l=20n nfin=16
Nsn3n xn3n bp3 vss vss nmos_rvt l=20n nfin=8
Ncp3n xp3n yn xp3n vdd pmos_rvt l=20n nfin=16
Nsp3n xp3n bb3 vdd vdd pmos_rvt l=20n nfin=8
Ncn2n xn2n yn xn2n vss nmos_rvt l=20n nfin=8
Nsn2n xn2n bp2 vss vss nmos_rvt l=20n nfin=4
Ncp2n xp2n yn xp2n vdd pmos_rvt l=20n nfin=8
Nsp2n xp2n bb2 vdd vdd pmos_rvt l=20n nfin=4
Ncn1n xn1n yn xn1n vss nmos_rvt l=20n nfin=4
Nsn1n xn1n bp1 vss vss nmos_rvt l=20n nfin=2
Ncp1n xp1n yn xp1n vdd pmos_rvt l=20n nfin=4
Nsp1n xp1n bb1 vdd vdd pmos_rvt l=20n nfin=2
Ncn0n xn0n yn xn0n vss nmos_rvt l=20n nfin=2
Nsn0n xn0n bp0 vss vss nmos_rvt l=20n nfin=1
Ncp0n xp0n yn xp0n vdd pmos_rvt l=20n nfin=2
Nsp0n xp0n bb0 vdd vdd pmos_rvt l=20n nfin=1

* WIRE LOAD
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
.ends edge_det_stage
