.subckt dline inp inn crs2 crs1 crs0 dly3 dly2 dly1 dly0 half ictl vbp band3 band2 band1 band0 outp outn vdd vss

* CODE INVERTERS
Xc0 crs0 crs0b vdd vss dline_inv nf=1
Xc1 crs1 crs1b vdd vss dline_inv nf=1
Xc2 crs2 crs2b vdd vss dline_inv nf=1
Xd0 dly0 dly0b vdd vss dline_inv nf=1
Xd1 dly1 dly1b vdd vss dline_inv nf=1
Xd2 dly2 dly2b vdd vss dline_inv nf=1
Xd3 dly3 dly3b vdd vss dline_inv nf=1
Xhalf half halfb vdd vss dline_inv nf=1

* ODD TAP SELECT
* Odd tap 2n+1 is taken for crs 2n and 2n+1.
Xodd0 crs2 crs1 odd0 vdd vss dline_nor2
Xodd1 crs2 crs1b odd1 vdd vss dline_nor2
Xodd2 crs2b crs1 odd2 vdd vss dline_nor2
Xodd3 crs2b crs1b odd3 vdd vss dline_nor2
Xodd0b odd0 odd0b vdd vss dline_inv nf=1
Xodd1b odd1 odd1b vdd vss dline_inv nf=1
Xodd2b odd2 odd2b vdd vss dline_inv nf=1
Xodd3b odd3 odd3b vdd vss dline_inv nf=1

* EVEN TAP SELECT
* Even tap 2n is taken for crs 2n and 2n-1, so crs0 moves the even mux one tap up.
Xeven0b odd0 crs0b even0b vdd vss dline_nand2
Xeven1b odd1 crs0b odd0 crs0 even1b vdd vss dline_aoi22
Xeven2b odd2 crs0b odd1 crs0 even2b vdd vss dline_aoi22
Xeven3b odd3 crs0b odd2 crs0 even3b vdd vss dline_aoi22
Xeven4b odd3 crs0 even4b vdd vss dline_nand2
Xeven0 even0b even0 vdd vss dline_inv nf=1
Xeven1 even1b even1 vdd vss dline_inv nf=1
Xeven2 even2b even2 vdd vss dline_inv nf=1
Xeven3 even3b even3 vdd vss dline_inv nf=1
Xeven4 even4b even4 vdd vss dline_inv nf=1

* UNIT ENABLES
* A group of units is on the odd mux when its dly bit differs from crs0. With crs0 low the odd
* mux carries the upper tap, with crs0 high the lower one. The last unit follows crs0 alone.
Xunit0 dly0 crs0 dly0b crs0b unitodd0 vdd vss dline_aoi22
Xunit1 dly1 crs0 dly1b crs0b unitodd1 vdd vss dline_aoi22
Xunit2 dly2 crs0 dly2b crs0b unitodd2 vdd vss dline_aoi22
Xunit3 dly3 crs0 dly3b crs0b unitodd3 vdd vss dline_aoi22
Xuniteven0 unitodd0 uniteven0 vdd vss dline_inv nf=1
Xuniteven1 unitodd1 uniteven1 vdd vss dline_inv nf=1
Xuniteven2 unitodd2 uniteven2 vdd vss dline_inv nf=2
Xuniteven3 unitodd3 uniteven3 vdd vss dline_inv nf=2

* HEADS
Xheadp inp headp vdd vss dline_inv nf=2     $ 2 fins as the limiter expects
Xheadn inn headn vdd vss dline_inv nf=2
Xheadpn headp headn vdd vss dline_inv nf=1
Xheadnp headn headp vdd vss dline_inv nf=1
Xbufp1 headp bufp1 vdd vss dline_inv nf=2
Xbufp2 bufp1 bufp2 vdd vss dline_inv nf=6
Xbufn1 headn bufn1 vdd vss dline_inv nf=2
Xbufn2 bufn1 bufn2 vdd vss dline_inv nf=6

* BAND BITS
* Buffered as the ring buffers its own; the stage takes the ring's ictl and vbp.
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

* HALF SECTION
* One ring stage, loaded like a ring phase (restore inverter and dummy, 11 fins a side), is
* switched in ahead of the taps in half-speed mode. Its delay tracks T/8 because it runs at the
* ring's current and band. At full rate the stage is held, because its slow edges would close a
* 16 Gb/s eye, and the data take the plain inverters beside it.
* The held stage sits with one output low and the other high, so its two inputs load the sides
* unevenly. Its inputs come from gates with half, so that the unequal load stays off the data
* path. At full rate the p input rests low and the n input high, which is the state the hold
* sets. With both inputs low the stage's drivers and loads conducted from its held-high output to
* its held-low one through the floating source rails, 113 uA at tt in active and idle alike.
Xsection_drivep bufp1 halfb sectiondrivep vdd vss dline_nor
Xsection_driven bufn1 half sectiondriven vdd vss dline_nand
Xsection sectiondrivep sectiondriven sectionp sectionn halfb half ictl vbp bp3 bp2 bp1 bp0 bb3 bb2 bb1 bb0 vdd vss ring_stage
Xsection_loadp sectionp vdd vss dline_cap nf=9
Xsection_loadn sectionn vdd vss dline_cap nf=9
Xrestorep sectionp restorep vdd vss dline_inv nf=2
Xrestoren sectionn restoren vdd vss dline_inv nf=2
Xbypassp bufp2 bypassp vdd vss dline_inv nf=2
Xbypassn bufn2 bypassn vdd vss dline_inv nf=2
* Two match stages give the full-rate path what the half section adds beyond T/8, so both
* modes train to codes within two of each other.
Xmatchp1 bypassp matchp1 vdd vss dline_inv nf=1
Xmatchn1 bypassn matchn1 vdd vss dline_inv nf=1
Xmatchp2 matchp1 matchp vdd vss dline_inv nf=1
Xmatchn2 matchn1 matchn vdd vss dline_inv nf=1
Xselectp matchp restorep half halfb startp vdd vss dline_mux
Xselectn matchn restoren half halfb startn vdd vss dline_mux

* CHAINS
Xp startp odd0 odd1 odd2 odd3 odd0b odd1b odd2b odd3b even0 even1 even2 even3 even4 even0b even1b even2b even3b even4b
+ unitodd0 unitodd1 unitodd2 unitodd3 uniteven0 uniteven1 uniteven2 uniteven3 crs0 crs0b drivep outp vdd vss dline_side
Xn startn odd0 odd1 odd2 odd3 odd0b odd1b odd2b odd3b even0 even1 even2 even3 even4 even0b even1b even2b even3b even4b
+ unitodd0 unitodd1 unitodd2 unitodd3 uniteven0 uniteven1 uniteven2 uniteven3 crs0 crs0b driven outn vdd vss dline_side

* CROSS-COUPLING
Xdrivepn drivep driven vdd vss dline_inv nf=1
Xdrivenp driven drivep vdd vss dline_inv nf=1

* WIRE LOAD
Cw_crs0b crs0b vss {cwire}
Cw_crs1b crs1b vss {cwire}
Cw_crs2b crs2b vss {cwire}
Cw_dly0b dly0b vss {cwire}
Cw_dly1b dly1b vss {cwire}
Cw_dly2b dly2b vss {cwire}
Cw_dly3b dly3b vss {cwire}
Cw_halfb halfb vss {cwire}
Cw_odd0 odd0 vss {cwire}
Cw_odd1 odd1 vss {cwire}
Cw_odd2 odd2 vss {cwire}
Cw_odd3 odd3 vss {cwire}
Cw_odd0b odd0b vss {cwire}
Cw_odd1b odd1b vss {cwire}
Cw_odd2b odd2b vss {cwire}
Cw_odd3b odd3b vss {cwire}
Cw_even0 even0 vss {cwire}
Cw_even1 even1 vss {cwire}
Cw_even2 even2 vss {cwire}
Cw_even3 even3 vss {cwire}
Cw_even4 even4 vss {cwire}
Cw_even0b even0b vss {cwire}
Cw_even1b even1b vss {cwire}
Cw_even2b even2b vss {cwire}
Cw_even3b even3b vss {cwire}
Cw_even4b even4b vss {cwire}
Cw_unitodd0 unitodd0 vss {cwire}
Cw_unitodd1 unitodd1 vss {cwire}
Cw_unitodd2 unitodd2 vss {cwire}
Cw_unitodd3 unitodd3 vss {cwire}
Cw_uniteven0 uniteven0 vss {cwire}
Cw_uniteven1 uniteven1 vss {cwire}
Cw_uniteven2 uniteven2 vss {cwire}
Cw_uniteven3 uniteven3 vss {cwire}
Cw_headp headp vss {cwire}
Cw_headn headn vss {cwire}
Cw_bufp1 bufp1 vss {cwire}
Cw_bufp2 bufp2 vss {cwire}
Cw_bufn1 bufn1 vss {cwire}
Cw_bufn2 bufn2 vss {cwire}
Cw_bb3 bb3 vss {cwire}
Cw_bb2 bb2 vss {cwire}
Cw_bb1 bb1 vss {cwire}
Cw_bb0 bb0 vss {cwire}
Cw_bp3 bp3 vss {cwire}
Cw_bp2 bp2 vss {cwire}
Cw_bp1 bp1 vss {cwire}
Cw_bp0 bp0 vss {cwire}
Cw_sectiondrivep sectiondrivep vss {cwire}
Cw_sectiondriven sectiondriven vss {cwire}
Cw_sectionp sectionp vss {cwire}
Cw_sectionn sectionn vss {cwire}
Cw_restorep restorep vss {cwire}
Cw_restoren restoren vss {cwire}
Cw_bypassp bypassp vss {cwire}
Cw_bypassn bypassn vss {cwire}
Cw_matchp1 matchp1 vss {cwire}
Cw_matchn1 matchn1 vss {cwire}
Cw_matchp matchp vss {cwire}
Cw_matchn matchn vss {cwire}
Cw_startp startp vss {cwire}
Cw_startn startn vss {cwire}
Cw_drivep drivep vss {cwire}
Cw_driven driven vss {cwire}
.ends dline

.subckt dline_side start odd0 odd1 odd2 odd3 odd0b odd1b odd2b odd3b even0 even1 even2 even3 even4 even0b even1b even2b even3b even4b
+ unitodd0 unitodd1 unitodd2 unitodd3 uniteven0 uniteven1 uniteven2 uniteven3 crs0 crs0b drive out vdd vss

* PRE-CHAIN
* Twenty-two stages ahead of tap0 place the window for the 5T/8 hold, whose latency leaves
* the ff code about eleven codes below the top and the ss code about nineteen above code 0.
Xpre1 start pre1 vdd vss dline_inv nf=1
Xpre2 pre1 pre2 vdd vss dline_inv nf=1
Xpre3 pre2 pre3 vdd vss dline_inv nf=1
Xpre4 pre3 pre4 vdd vss dline_inv nf=1
Xpre5 pre4 pre5 vdd vss dline_inv nf=1
Xpre6 pre5 pre6 vdd vss dline_inv nf=1
Xpre7 pre6 pre7 vdd vss dline_inv nf=1
Xpre8 pre7 pre8 vdd vss dline_inv nf=1
Xpre9 pre8 pre9 vdd vss dline_inv nf=1
Xpre10 pre9 pre10 vdd vss dline_inv nf=1
Xpre11 pre10 pre11 vdd vss dline_inv nf=1
Xpre12 pre11 pre12 vdd vss dline_inv nf=1
Xpre13 pre12 pre13 vdd vss dline_inv nf=1
Xpre14 pre13 pre14 vdd vss dline_inv nf=1
Xpre15 pre14 pre15 vdd vss dline_inv nf=1
Xpre16 pre15 pre16 vdd vss dline_inv nf=1
Xpre17 pre16 pre17 vdd vss dline_inv nf=1
Xpre18 pre17 pre18 vdd vss dline_inv nf=1
Xpre19 pre18 pre19 vdd vss dline_inv nf=1
Xpre20 pre19 pre20 vdd vss dline_inv nf=1
Xpre21 pre20 pre21 vdd vss dline_inv nf=1
Xpre22 pre21 tap0 vdd vss dline_inv nf=1

* TAP CHAIN
* Two stages to a tap. Every tap drives one mux input and the next stage, every mid node the
* next stage and a fixed gate load that sets the tap. tap8 drives a dummy stage so that its
* load is the same.
Xt0a tap0 mid0 vdd vss dline_inv nf=1
Xt0b mid0 tap1 vdd vss dline_inv nf=1
Xt1a tap1 mid1 vdd vss dline_inv nf=1
Xt1b mid1 tap2 vdd vss dline_inv nf=1
Xt2a tap2 mid2 vdd vss dline_inv nf=1
Xt2b mid2 tap3 vdd vss dline_inv nf=1
Xt3a tap3 mid3 vdd vss dline_inv nf=1
Xt3b mid3 tap4 vdd vss dline_inv nf=1
Xt4a tap4 mid4 vdd vss dline_inv nf=1
Xt4b mid4 tap5 vdd vss dline_inv nf=1
Xt5a tap5 mid5 vdd vss dline_inv nf=1
Xt5b mid5 tap6 vdd vss dline_inv nf=1
Xt6a tap6 mid6 vdd vss dline_inv nf=1
Xt6b mid6 tap7 vdd vss dline_inv nf=1
Xt7a tap7 mid7 vdd vss dline_inv nf=1
Xt7b mid7 tap8 vdd vss dline_inv nf=1
Xt8a tap8 mid8 vdd vss dline_inv nf=1
Xload0 mid0 vdd vss dline_cap nf=4     $ about 22 ps a tap at tt
Xload1 mid1 vdd vss dline_cap nf=4
Xload2 mid2 vdd vss dline_cap nf=4
Xload3 mid3 vdd vss dline_cap nf=4
Xload4 mid4 vdd vss dline_cap nf=4
Xload5 mid5 vdd vss dline_cap nf=4
Xload6 mid6 vdd vss dline_cap nf=4
Xload7 mid7 vdd vss dline_cap nf=4
Xload8 mid8 vdd vss dline_cap nf=4

* EVEN AND ODD MUXES
Xeven0 tap0 even0 even0b evenmux vdd vss dline_tristate nf=2
Xeven1 tap2 even1 even1b evenmux vdd vss dline_tristate nf=2
Xeven2 tap4 even2 even2b evenmux vdd vss dline_tristate nf=2
Xeven3 tap6 even3 even3b evenmux vdd vss dline_tristate nf=2
Xeven4 tap8 even4 even4b evenmux vdd vss dline_tristate nf=2
Xodd0 tap1 odd0 odd0b oddmux vdd vss dline_tristate nf=2
Xodd1 tap3 odd1 odd1b oddmux vdd vss dline_tristate nf=2
Xodd2 tap5 odd2 odd2b oddmux vdd vss dline_tristate nf=2
Xodd3 tap7 odd3 odd3b oddmux vdd vss dline_tristate nf=2
Xodd_dummy vss vss vdd oddmux vdd vss dline_tristate nf=2     $ never on, matches the even mux's five
Xevenbuf evenmux evenunits vdd vss dline_inv nf=2     $ slow edges into the bank keep its steps even
Xoddbuf oddmux oddunits vdd vss dline_inv nf=2

* UNIT BANK
* Sixteen alike units on one node, each taking the even or the odd mux. dly bit k sets 2^k of
* them to the upper tap, so the weight of the upper tap is dly/16.
Xunit0 evenunits oddunits unitodd0 uniteven0 interp vdd vss dline_mux nf=1
Xunit1a evenunits oddunits unitodd1 uniteven1 interp vdd vss dline_mux nf=1
Xunit1b evenunits oddunits unitodd1 uniteven1 interp vdd vss dline_mux nf=1
Xunit2a evenunits oddunits unitodd2 uniteven2 interp vdd vss dline_mux nf=1
Xunit2b evenunits oddunits unitodd2 uniteven2 interp vdd vss dline_mux nf=1
Xunit2c evenunits oddunits unitodd2 uniteven2 interp vdd vss dline_mux nf=1
Xunit2d evenunits oddunits unitodd2 uniteven2 interp vdd vss dline_mux nf=1
Xunit3a evenunits oddunits unitodd3 uniteven3 interp vdd vss dline_mux nf=1
Xunit3b evenunits oddunits unitodd3 uniteven3 interp vdd vss dline_mux nf=1
Xunit3c evenunits oddunits unitodd3 uniteven3 interp vdd vss dline_mux nf=1
Xunit3d evenunits oddunits unitodd3 uniteven3 interp vdd vss dline_mux nf=1
Xunit3e evenunits oddunits unitodd3 uniteven3 interp vdd vss dline_mux nf=1
Xunit3f evenunits oddunits unitodd3 uniteven3 interp vdd vss dline_mux nf=1
Xunit3g evenunits oddunits unitodd3 uniteven3 interp vdd vss dline_mux nf=1
Xunit3h evenunits oddunits unitodd3 uniteven3 interp vdd vss dline_mux nf=1
Xunitlow evenunits oddunits crs0 crs0b interp vdd vss dline_mux nf=1

* OUTPUT
Xpredrive interp drive vdd vss dline_inv nf=3
Xdrive drive out vdd vss dline_inv nf=8    $ eight sampler inputs

* WIRE LOAD
Cw_pre1 pre1 vss {cwire}
Cw_pre2 pre2 vss {cwire}
Cw_pre3 pre3 vss {cwire}
Cw_pre4 pre4 vss {cwire}
Cw_pre5 pre5 vss {cwire}
Cw_pre6 pre6 vss {cwire}
Cw_pre7 pre7 vss {cwire}
Cw_pre8 pre8 vss {cwire}
Cw_pre9 pre9 vss {cwire}
Cw_pre10 pre10 vss {cwire}
Cw_pre11 pre11 vss {cwire}
Cw_pre12 pre12 vss {cwire}
Cw_pre13 pre13 vss {cwire}
Cw_pre14 pre14 vss {cwire}
Cw_pre15 pre15 vss {cwire}
Cw_pre16 pre16 vss {cwire}
Cw_pre17 pre17 vss {cwire}
Cw_pre18 pre18 vss {cwire}
Cw_pre19 pre19 vss {cwire}
Cw_pre20 pre20 vss {cwire}
Cw_pre21 pre21 vss {cwire}
Cw_tap0 tap0 vss {cwire}
Cw_tap1 tap1 vss {cwire}
Cw_tap2 tap2 vss {cwire}
Cw_tap3 tap3 vss {cwire}
Cw_tap4 tap4 vss {cwire}
Cw_tap5 tap5 vss {cwire}
Cw_tap6 tap6 vss {cwire}
Cw_tap7 tap7 vss {cwire}
Cw_tap8 tap8 vss {cwire}
Cw_mid0 mid0 vss {cwire}
Cw_mid1 mid1 vss {cwire}
Cw_mid2 mid2 vss {cwire}
Cw_mid3 mid3 vss {cwire}
Cw_mid4 mid4 vss {cwire}
Cw_mid5 mid5 vss {cwire}
Cw_mid6 mid6 vss {cwire}
Cw_mid7 mid7 vss {cwire}
Cw_mid8 mid8 vss {cwire}
Cw_evenmux evenmux vss {cwire}
Cw_oddmux oddmux vss {cwire}
Cw_evenunits evenunits vss {cwire}
Cw_oddunits oddunits vss {cwire}
Cw_interp interp vss {cwire}
.ends dline_side

.subckt dline_inv a y vdd vss nf=2
Np y a vdd vdd pmos_rvt l=20n nfin={nf}
Nn y a vss vss nmos_rvt l=20n nfin={nf}
.ends dline_inv

.subckt dline_nor a disable y vdd vss
Npd mid disable vdd vdd pmos_rvt l=20n nfin=4
Npa y a mid vdd pmos_rvt l=20n nfin=4
Nna y a vss vss nmos_rvt l=20n nfin=2
Nnd y disable vss vss nmos_rvt l=20n nfin=2
Cw_mid mid vss {cwire}
.ends dline_nor

* Sized as dline_nor, so that a and its load match on both sides.
.subckt dline_nand a enable y vdd vss
Npa y a vdd vdd pmos_rvt l=20n nfin=2
Npe y enable vdd vdd pmos_rvt l=20n nfin=2
Nna y a mid vss nmos_rvt l=20n nfin=4
Nne mid enable vss vss nmos_rvt l=20n nfin=4
Cw_mid mid vss {cwire}
.ends dline_nand

.subckt dline_nor2 a b y vdd vss
Npa mid a vdd vdd pmos_rvt l=20n nfin=2
Npb y b mid vdd pmos_rvt l=20n nfin=2
Nna y a vss vss nmos_rvt l=20n nfin=1
Nnb y b vss vss nmos_rvt l=20n nfin=1
Cw_mid mid vss {cwire}
.ends dline_nor2

.subckt dline_nand2 a b y vdd vss
Npa y a vdd vdd pmos_rvt l=20n nfin=1
Npb y b vdd vdd pmos_rvt l=20n nfin=1
Nna y a mid vss nmos_rvt l=20n nfin=2
Nnb mid b vss vss nmos_rvt l=20n nfin=2
Cw_mid mid vss {cwire}
.ends dline_nand2

* y is low when a and b are both high or c and d are.
.subckt dline_aoi22 a b c d y vdd vss
Npa upper a vdd vdd pmos_rvt l=20n nfin=2
Npb upper b vdd vdd pmos_rvt l=20n nfin=2
Npc y c upper vdd pmos_rvt l=20n nfin=2
Npd y d upper vdd pmos_rvt l=20n nfin=2
Nna y a left vss nmos_rvt l=20n nfin=2
Nnb left b vss vss nmos_rvt l=20n nfin=2
Nnc y c right vss nmos_rvt l=20n nfin=2
Nnd right d vss vss nmos_rvt l=20n nfin=2
Cw_upper upper vss {cwire}
Cw_left left vss {cwire}
Cw_right right vss {cwire}
.ends dline_aoi22

* Inverting tristate, on with en high. The enable devices sit next to the output, so an off
* stage shows the output the same drain load whatever its input does.
.subckt dline_tristate a en enb y vdd vss nf=2
Np1 xp a vdd vdd pmos_rvt l=20n nfin={nf}
Np2 y enb xp vdd pmos_rvt l=20n nfin={nf}
Nn2 y en xn vss nmos_rvt l=20n nfin={nf}
Nn1 xn a vss vss nmos_rvt l=20n nfin={nf}
Cw_xp xp vss {cwire}
Cw_xn xn vss {cwire}
.ends dline_tristate

* Inverting 2:1 mux of two tristate inverters, a when sel is low.
.subckt dline_mux a b sel selb y vdd vss nf=2
Xa a selb sel y vdd vss dline_tristate nf={nf}
Xb b sel selb y vdd vss dline_tristate nf={nf}
.ends dline_mux

* Fixed gate load of nf fins a side.
.subckt dline_cap node vdd vss nf=1
Nn vss node vss vss nmos_rvt l=20n nfin={nf}
Np vdd node vdd vdd pmos_rvt l=20n nfin={nf}
.ends dline_cap
