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
* 16 Gb/s eye, and the data take the plain inverter beside it.
* The held stage sits with one output low and the other high, so its two inputs load the sides
* unevenly. Its inputs come from gates with half, so that the unequal load stays off the data
* path. At full rate the p input rests low and the n input high, which is the state the hold
* sets. With both inputs low the stage's drivers and loads conducted from its held-high output to
* its held-low one through the floating source rails, 113 uA at tt in active and idle alike.
Xsection_drivep bufp1 halfb sectiondrivep vdd vss dline_nor
Xsection_driven bufn1 half sectiondriven vdd vss dline_nand
Xsection sectiondrivep sectiondriven sectionp sectionn halfb half ictl vbp bp3 bp2 bp1 bp0 bb3 bb2 bb1 bb0 vdd vss ring_stage
Xsection_loadp sectionp vdd vss vdd vss dline_load nf=9
Xsection_loadn sectionn vdd vss vdd vss dline_load nf=9
Xrestorep sectionp restorep vdd vss dline_inv nf=2
Xrestoren sectionn restoren vdd vss dline_inv nf=2
Xbypassp bufp2 bypassp vdd vss dline_inv nf=2
Xbypassn bufn2 bypassn vdd vss dline_inv nf=2
Xselectp bypassp restorep half halfb startp vdd vss dline_mux
Xselectn bypassn restoren half halfb startn vdd vss dline_mux

* CHAINS
Xp startp crs0 crs0b crs1 crs1b crs2 crs2b dly0 dly0b dly1 dly1b dly2 dly2b dly3 dly3b drivep outp vdd vss dline_side
Xn startn crs0 crs0b crs1 crs1b crs2 crs2b dly0 dly0b dly1 dly1b dly2 dly2b dly3 dly3b driven outn vdd vss dline_side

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
Cw_startp startp vss {cwire}
Cw_startn startn vss {cwire}
Cw_drivep drivep vss {cwire}
Cw_driven driven vss {cwire}
.ends dline

.subckt dline_side start crs0 crs0b crs1 crs1b crs2 crs2b dly0 dly0b dly1 dly1b dly2 dly2b dly3 dly3b drive out vdd vss

* PRE-CHAIN
* Eight inverters ahead of tap0 put the trained codes mid-window with the retuned hold.
Xpre1 start pre1 vdd vss dline_inv nf=1
Xpre2 pre1 pre2 vdd vss dline_inv nf=1
Xpre3 pre2 pre3 vdd vss dline_inv nf=1
Xpre4 pre3 pre4 vdd vss dline_inv nf=1
Xpre5 pre4 pre5 vdd vss dline_inv nf=1
Xpre6 pre5 pre6 vdd vss dline_inv nf=1
Xpre7 pre6 pre7 vdd vss dline_inv nf=1
Xpre8 pre7 tap0 vdd vss dline_inv nf=1

* TAP CHAIN
* Single-fin stages, two to a tap of about 17 ps. Each tap node carries a mux input and each
* mid node a dummy gate, so that every tap sees the same load.
Xt0 tap0 mid0 vdd vss dline_inv nf=1
Xm0 mid0 tap1 vdd vss dline_inv nf=1
Xdummy_mid0 mid0 vdd vss vdd vss dline_load nf=1
Xt1 tap1 mid1 vdd vss dline_inv nf=1
Xm1 mid1 tap2 vdd vss dline_inv nf=1
Xdummy_mid1 mid1 vdd vss vdd vss dline_load nf=1
Xt2 tap2 mid2 vdd vss dline_inv nf=1
Xm2 mid2 tap3 vdd vss dline_inv nf=1
Xdummy_mid2 mid2 vdd vss vdd vss dline_load nf=1
Xt3 tap3 mid3 vdd vss dline_inv nf=1
Xm3 mid3 tap4 vdd vss dline_inv nf=1
Xdummy_mid3 mid3 vdd vss vdd vss dline_load nf=1
Xt4 tap4 mid4 vdd vss dline_inv nf=1
Xm4 mid4 tap5 vdd vss dline_inv nf=1
Xdummy_mid4 mid4 vdd vss vdd vss dline_load nf=1
Xt5 tap5 mid5 vdd vss dline_inv nf=1
Xm5 mid5 tap6 vdd vss dline_inv nf=1
Xdummy_mid5 mid5 vdd vss vdd vss dline_load nf=1
Xt6 tap6 mid6 vdd vss dline_inv nf=1
Xm6 mid6 tap7 vdd vss dline_inv nf=1
Xdummy_mid6 mid6 vdd vss vdd vss dline_load nf=1
Xt7 tap7 mid7 vdd vss dline_inv nf=1      $ dummy, keeps tap7 loaded like the others

* TAP MUX
Xsel0 tap0 tap1 crs0 crs0b first0 vdd vss dline_mux
Xsel1 tap2 tap3 crs0 crs0b first1 vdd vss dline_mux
Xsel2 tap4 tap5 crs0 crs0b first2 vdd vss dline_mux
Xsel3 tap6 tap7 crs0 crs0b first3 vdd vss dline_mux
Xsel4 first0 first1 crs1 crs1b second0 vdd vss dline_mux
Xsel5 first2 first3 crs1 crs1b second1 vdd vss dline_mux
Xsel6 second0 second1 crs2 crs2b third vdd vss dline_mux

* FINE SECTION
* Every bit is split about evenly between finea and fineb, so that each bit sees the same mix
* of the two nodes and the binary ratios hold at every corner.
Xfinea third finea vdd vss dline_inv nf=2     $ sets about 0.36 ps a load fin
Xload0a finea dly0 dly0b vdd vss dline_load nf=3
Xload1a finea dly1 dly1b vdd vss dline_load nf=5
Xload2a finea dly2 dly2b vdd vss dline_load nf=11
Xload3a finea dly3 dly3b vdd vss dline_load nf=22
Xfineb finea fineb vdd vss dline_inv nf=2
Xload0b fineb dly0 dly0b vdd vss dline_load nf=2
Xload1b fineb dly1 dly1b vdd vss dline_load nf=6
Xload2b fineb dly2 dly2b vdd vss dline_load nf=11
Xload3b fineb dly3 dly3b vdd vss dline_load nf=23

* OUTPUT
Xpredrive fineb drive vdd vss dline_inv nf=3
Xdrive drive out vdd vss dline_inv nf=8    $ eight sampler inputs

* WIRE LOAD
Cw_pre1 pre1 vss {cwire}
Cw_pre2 pre2 vss {cwire}
Cw_pre3 pre3 vss {cwire}
Cw_pre4 pre4 vss {cwire}
Cw_pre5 pre5 vss {cwire}
Cw_pre6 pre6 vss {cwire}
Cw_pre7 pre7 vss {cwire}
Cw_tap0 tap0 vss {cwire}
Cw_tap1 tap1 vss {cwire}
Cw_tap2 tap2 vss {cwire}
Cw_tap3 tap3 vss {cwire}
Cw_tap4 tap4 vss {cwire}
Cw_tap5 tap5 vss {cwire}
Cw_tap6 tap6 vss {cwire}
Cw_tap7 tap7 vss {cwire}
Cw_mid0 mid0 vss {cwire}
Cw_mid1 mid1 vss {cwire}
Cw_mid2 mid2 vss {cwire}
Cw_mid3 mid3 vss {cwire}
Cw_mid4 mid4 vss {cwire}
Cw_mid5 mid5 vss {cwire}
Cw_mid6 mid6 vss {cwire}
Cw_mid7 mid7 vss {cwire}
Cw_first0 first0 vss {cwire}
Cw_first1 first1 vss {cwire}
Cw_first2 first2 vss {cwire}
Cw_first3 first3 vss {cwire}
Cw_second0 second0 vss {cwire}
Cw_second1 second1 vss {cwire}
Cw_third third vss {cwire}
Cw_finea finea vss {cwire}
Cw_fineb fineb vss {cwire}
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

* Inverting 2:1 mux of two tristate inverters, a when sel is low.
.subckt dline_mux a b sel selb y vdd vss
Npa1 xpa a vdd vdd pmos_rvt l=20n nfin=2
Npa2 y sel xpa vdd pmos_rvt l=20n nfin=2
Nna2 y selb xna vss nmos_rvt l=20n nfin=2
Nna1 xna a vss vss nmos_rvt l=20n nfin=2
Npb1 xpb b vdd vdd pmos_rvt l=20n nfin=2
Npb2 y selb xpb vdd pmos_rvt l=20n nfin=2
Nnb2 y sel xnb vss nmos_rvt l=20n nfin=2
Nnb1 xnb b vss vss nmos_rvt l=20n nfin=2
Cw_xpa xpa vss {cwire}
Cw_xna xna vss {cwire}
Cw_xpb xpb vss {cwire}
Cw_xnb xnb vss {cwire}
.ends dline_mux

* Gate load switched by its channel terminals: the load appears with en high.
.subckt dline_load node en enb vdd vss nf=1
Nln enb node enb vss nmos_rvt l=20n nfin={nf}
Nlp en node en vdd pmos_rvt l=20n nfin={nf}
.ends dline_load
