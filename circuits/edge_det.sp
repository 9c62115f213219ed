.subckt edge_det din cal sel8 rst_en idle ictl vbp band3 band2 band1 band0 hold vdd vss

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
* dinb drives the PMOS next to the output, so the stack above it is charged before every edge.
* With dinb at the top, the stack kept what the last edge left and the latency moved by 5 ps
* with the time since that edge.
Xset armedb late3 dinb set vdd vss edge_det_nor3 nf=2     $ on the latency path

* COUNTER
* Counted edges are the ones that do not start a reset. The hold clears the count, so the
* edges seen during a reset are not counted. dinb drives the PMOS next to the output, as in
* the set gate. With dinb at the top the three-inverter pulse had to charge the whole stack,
* peaked at 0.61 V at tt and clocked bit0 only once.
Xclock runb armed late3 dinb count vdd vss edge_det_nor4 nf=1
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
Xdrivep holdn drivep vdd vss edge_det_inv nf=4     $ 24 fins of stage input
Xearly holdn early vdd vss edge_det_inv nf=3
Xdriven early driven vdd vss edge_det_inv nf=4

* OUTPUT
* The hold rises as r1p rises and falls as r6n falls, five replica stages later. Both edges
* pass one tap inverter and the NOR, each through one pull-up and one pull-down, so most of
* the gate delay cancels. What is left moves by about 6 ps from ss to ff, and the taps' PMOS
* to NMOS ratio centres it.
Ntap1_p hold_start r1p vdd vdd pmos_rvt l=20n nfin=3
Ntap1_n hold_start r1p vss vss nmos_rvt l=20n nfin=2
Ntap6_p hold_end r6n vdd vdd pmos_rvt l=20n nfin=3
Ntap6_n hold_end r6n vss vss nmos_rvt l=20n nfin=2
Nhold_pa hold_x hold_end vdd vdd pmos_rvt l=20n nfin=4     $ ring gate force input, 6 fins
Nhold_pb hold hold_start hold_x vdd pmos_rvt l=20n nfin=4
Nhold_na hold hold_start vss vss nmos_rvt l=20n nfin=3
Nhold_nb hold hold_end vss vss nmos_rvt l=20n nfin=3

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
* Six ring stages on the ring's own ictl and vbp, each output loaded as a ring phase. The
* tap inverter and clock buffer of a phase (4 fins) are one 3-fin inverter here, because a
* replica stage starts every edge from rest: with 4 fins the chain ran 2.7 % slow at tt and
* with 2 fins 2.1 % fast. The last stage sees its next stage's drivers as gate load alone.
Xr1 drivep driven r1p r1n vss vdd ictl vbp bp3 bp2 bp1 bp0 bb3 bb2 bb1 bb0 vdd vss ring_stage
Xr2 r1p r1n r2p r2n vss vdd ictl vbp bp3 bp2 bp1 bp0 bb3 bb2 bb1 bb0 vdd vss ring_stage
Xr3 r2p r2n r3p r3n vss vdd ictl vbp bp3 bp2 bp1 bp0 bb3 bb2 bb1 bb0 vdd vss ring_stage
Xr4 r3p r3n r4p r4n vss vdd ictl vbp bp3 bp2 bp1 bp0 bb3 bb2 bb1 bb0 vdd vss ring_stage
Xr5 r4p r4n r5p r5n vss vdd ictl vbp bp3 bp2 bp1 bp0 bb3 bb2 bb1 bb0 vdd vss ring_stage
Xr6 r5p r5n r6p r6n vss vdd ictl vbp bp3 bp2 bp1 bp0 bb3 bb2 bb1 bb0 vdd vss ring_stage
Xt1n r1n t1n vdd vss edge_det_inv nf=3
Xt2p r2p t2p vdd vss edge_det_inv nf=3
Xt2n r2n t2n vdd vss edge_det_inv nf=3
Xt3p r3p t3p vdd vss edge_det_inv nf=3
Xt3n r3n t3n vdd vss edge_det_inv nf=3
Xt4p r4p t4p vdd vss edge_det_inv nf=3
Xt4n r4n t4n vdd vss edge_det_inv nf=3
Xt5p r5p t5p vdd vss edge_det_inv nf=3
Xt5n r5n t5n vdd vss edge_det_inv nf=3
Xt6p r6p t6p vdd vss edge_det_inv nf=3
Xrelease t6p release vdd vss edge_det_inv nf=1
Nnext_pp vdd r6p vdd vdd pmos_slvt l=20n nfin=10     $ next stage's drivers
Nnext_pn vss r6p vss vss nmos_slvt l=20n nfin=14
Nnext_np vdd r6n vdd vdd pmos_slvt l=20n nfin=10
Nnext_nn vss r6n vss vss nmos_slvt l=20n nfin=14

* DECOUPLING
* Each replica edge kicks the bias through its source gates, so the replica's end of ictl
* and vbp is held by gate capacitance.
Ndecouple_n vss ictl vss vss nmos_rvt l=20n nfin=16
Ndecouple_p vdd vbp vdd vdd pmos_rvt l=20n nfin=16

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
Cw_hold_start hold_start vss {cwire}
Cw_hold_end hold_end vss {cwire}
Cw_hold_x hold_x vss {cwire}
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
Cw_r4p r4p vss {cwire}
Cw_r4n r4n vss {cwire}
Cw_r5p r5p vss {cwire}
Cw_r5n r5n vss {cwire}
Cw_r6p r6p vss {cwire}
Cw_r6n r6n vss {cwire}
Cw_t1n t1n vss {cwire}
Cw_t2p t2p vss {cwire}
Cw_t2n t2n vss {cwire}
Cw_t3p t3p vss {cwire}
Cw_t3n t3n vss {cwire}
Cw_t4p t4p vss {cwire}
Cw_t4n t4n vss {cwire}
Cw_t5p t5p vss {cwire}
Cw_t5n t5n vss {cwire}
Cw_t6p t6p vss {cwire}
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
