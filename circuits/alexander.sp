.subckt alexander s0 s1 s2 s3 s4 s5 s6 s7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 half up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd vss

* MODE
Nphalfn halfn half vdd vdd pmos_rvt l=20n nfin=1
Nhalfn halfn half vss vss nmos_rvt l=20n nfin=1
Nphalflocal half_local halfn vdd vdd pmos_rvt l=20n nfin=1
Nhalflocal half_local halfn vss vss nmos_rvt l=20n nfin=1

* LOCAL CLOCKS
* Each pair is retimed three phases after its own last sample: pair 0 on ck5, pair 1 on ck7,
* pair 2 on ck1 and pair 3 on ck3 of the next ring cycle. In half-speed mode pairs 0 and 2
* end two samples later, so they take ck7 and ck3. Each edge phase sees one inverter.
Npck1 ck1n ck1 vdd vdd pmos_rvt l=20n nfin=1
Nck1 ck1n ck1 vss vss nmos_rvt l=20n nfin=1
Npck3 ck3n ck3 vdd vdd pmos_rvt l=20n nfin=1
Nck3 ck3n ck3 vss vss nmos_rvt l=20n nfin=1
Npck5 ck5n ck5 vdd vdd pmos_rvt l=20n nfin=1
Nck5 ck5n ck5 vss vss nmos_rvt l=20n nfin=1
Npck7 ck7n ck7 vdd vdd pmos_rvt l=20n nfin=1
Nck7 ck7n ck7 vss vss nmos_rvt l=20n nfin=1
Xclock0 ck5n halfn ck7n half_local clock0 vdd vss alexander_aoi
Npclock1 clock1 ck7n vdd vdd pmos_rvt l=20n nfin=2
Nclock1 clock1 ck7n vss vss nmos_rvt l=20n nfin=2
Xclock2 ck1n halfn ck3n half_local clock2 vdd vss alexander_aoi
Npclock3 clock3 ck3n vdd vdd pmos_rvt l=20n nfin=2
Nclock3 clock3 ck3n vss vss nmos_rvt l=20n nfin=2

* SAMPLE POLARITIES
Nps0n s0n s0 vdd vdd pmos_rvt l=20n nfin=1
Ns0n s0n s0 vss vss nmos_rvt l=20n nfin=1
Nps1n s1n s1 vdd vdd pmos_rvt l=20n nfin=1
Ns1n s1n s1 vss vss nmos_rvt l=20n nfin=1
Nps2n s2n s2 vdd vdd pmos_rvt l=20n nfin=1
Ns2n s2n s2 vss vss nmos_rvt l=20n nfin=1
Nps3n s3n s3 vdd vdd pmos_rvt l=20n nfin=1
Ns3n s3n s3 vss vss nmos_rvt l=20n nfin=1
Nps4n s4n s4 vdd vdd pmos_rvt l=20n nfin=1
Ns4n s4n s4 vss vss nmos_rvt l=20n nfin=1
Nps5n s5n s5 vdd vdd pmos_rvt l=20n nfin=1
Ns5n s5n s5 vss vss nmos_rvt l=20n nfin=1
Nps6n s6n s6 vdd vdd pmos_rvt l=20n nfin=1
Ns6n s6n s6 vss vss nmos_rvt l=20n nfin=1
Nps7n s7n s7 vdd vdd pmos_rvt l=20n nfin=1
Ns7n s7n s7 vss vss nmos_rvt l=20n nfin=1

* HALF-SPEED SELECT
* Pairs 0 and 2 take their edge and next data bit two samples on.
Xedge0 s1 s1n s2 s2n half_local halfn edge0 edge0n vdd vss alexander_mux
Xnext0 s2 s2n s4 s4n half_local halfn next0 next0n vdd vss alexander_mux
Xedge2 s5 s5n s6 s6n half_local halfn edge2 edge2n vdd vss alexander_mux
Xnext2 s6 s6n s0 s0n half_local halfn next2 next2n vdd vss alexander_mux

* VOTES
Xup0 s0 s0n edge0 edge0n vote_up0 vdd vss alexander_xor
Xdn0 edge0 edge0n next0 next0n vote_dn0 vdd vss alexander_xor
Xup1 s2 s2n s3 s3n half_local vote_up1 vdd vss alexander_gated_xor
Xdn1 s3 s3n s4 s4n half_local vote_dn1 vdd vss alexander_gated_xor
Xup2 s4 s4n edge2 edge2n vote_up2 vdd vss alexander_xor
Xdn2 edge2 edge2n next2 next2n vote_dn2 vdd vss alexander_xor
Xup3 s6 s6n s7 s7n half_local vote_up3 vdd vss alexander_gated_xor
Xdn3 s7 s7n s0 s0n half_local vote_dn3 vdd vss alexander_gated_xor

* OUTPUT FLOPS
Xoutup0 vote_up0 clock0 up0 vdd vss alexander_flop
Xoutdn0 vote_dn0 clock0 dn0 vdd vss alexander_flop
Xoutup1 vote_up1 clock1 up1 vdd vss alexander_flop
Xoutdn1 vote_dn1 clock1 dn1 vdd vss alexander_flop
Xoutup2 vote_up2 clock2 up2 vdd vss alexander_flop
Xoutdn2 vote_dn2 clock2 dn2 vdd vss alexander_flop
Xoutup3 vote_up3 clock3 up3 vdd vss alexander_flop
Xoutdn3 vote_dn3 clock3 dn3 vdd vss alexander_flop

* WIRE LOAD
Cw_halfn halfn vss {cwire}
Cw_half_local half_local vss {cwire}
Cw_ck1n ck1n vss {cwire}
Cw_ck3n ck3n vss {cwire}
Cw_ck5n ck5n vss {cwire}
Cw_ck7n ck7n vss {cwire}
Cw_clock0 clock0 vss {cwire}
Cw_clock1 clock1 vss {cwire}
Cw_clock2 clock2 vss {cwire}
Cw_clock3 clock3 vss {cwire}
Cw_s0n s0n vss {cwire}
Cw_s1n s1n vss {cwire}
Cw_s2n s2n vss {cwire}
Cw_s3n s3n vss {cwire}
Cw_s4n s4n vss {cwire}
Cw_s5n s5n vss {cwire}
Cw_s6n s6n vss {cwire}
Cw_s7n s7n vss {cwire}
Cw_edge0 edge0 vss {cwire}
Cw_edge0n edge0n vss {cwire}
Cw_next0 next0 vss {cwire}
Cw_next0n next0n vss {cwire}
Cw_edge2 edge2 vss {cwire}
Cw_edge2n edge2n vss {cwire}
Cw_next2 next2 vss {cwire}
Cw_next2n next2n vss {cwire}
Cw_vote_up0 vote_up0 vss {cwire}
Cw_vote_up1 vote_up1 vss {cwire}
Cw_vote_up2 vote_up2 vss {cwire}
Cw_vote_up3 vote_up3 vss {cwire}
Cw_vote_dn0 vote_dn0 vss {cwire}
Cw_vote_dn1 vote_dn1 vss {cwire}
Cw_vote_dn2 vote_dn2 vss {cwire}
Cw_vote_dn3 vote_dn3 vss {cwire}
.ends alexander

* TSPC flop, positive edge
.subckt alexander_flop d clk q vdd vss
Npd p1 d vdd vdd pmos_rvt l=20n nfin=1
Npclk1 x clk p1 vdd pmos_rvt l=20n nfin=1
Nd x d vss vss nmos_rvt l=20n nfin=1
Npclk2 y clk vdd vdd pmos_rvt l=20n nfin=1
Nx y x n2 vss nmos_rvt l=20n nfin=2           $ fast fall of y limits the qb glitch
Nclk2 n2 clk vss vss nmos_rvt l=20n nfin=2
Npy qb y vdd vdd pmos_rvt l=20n nfin=1
Nclk3 qb clk n3 vss nmos_rvt l=20n nfin=1
Ny n3 y vss vss nmos_rvt l=20n nfin=1
Npq q qb vdd vdd pmos_rvt l=20n nfin=1
Nq q qb vss vss nmos_rvt l=20n nfin=1
Cw_p1 p1 vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_qb qb vss {cwire}
Cw_n3 n3 vss {cwire}
.ends alexander_flop

* y = sel ? b : a, both polarities
.subckt alexander_mux a an b bn sel seln y yn vdd vss
Nta y seln a vss nmos_rvt l=20n nfin=1
Npta y sel a vdd pmos_rvt l=20n nfin=1
Ntb y sel b vss nmos_rvt l=20n nfin=1
Nptb y seln b vdd pmos_rvt l=20n nfin=1
Ntan yn seln an vss nmos_rvt l=20n nfin=1
Nptan yn sel an vdd pmos_rvt l=20n nfin=1
Ntbn yn sel bn vss nmos_rvt l=20n nfin=1
Nptbn yn seln bn vdd pmos_rvt l=20n nfin=1
.ends alexander_mux

* static XOR from both polarities of each input
.subckt alexander_xor a an b bn y vdd vss
Npa pa an vdd vdd pmos_rvt l=20n nfin=2
Npb y b pa vdd pmos_rvt l=20n nfin=2
Npan pb a vdd vdd pmos_rvt l=20n nfin=2
Npbn y bn pb vdd pmos_rvt l=20n nfin=2
Na y a na vss nmos_rvt l=20n nfin=2
Nb na b vss vss nmos_rvt l=20n nfin=2
Nan y an nb vss nmos_rvt l=20n nfin=2
Nbn nb bn vss vss nmos_rvt l=20n nfin=2
Cw_pa pa vss {cwire}
Cw_pb pb vss {cwire}
Cw_na na vss {cwire}
Cw_nb nb vss {cwire}
.ends alexander_xor

* XOR held low while off is high
.subckt alexander_gated_xor a an b bn off y vdd vss
Npoff pe off vdd vdd pmos_rvt l=20n nfin=2
Npa pa an pe vdd pmos_rvt l=20n nfin=2
Npb y b pa vdd pmos_rvt l=20n nfin=2
Npan pb a pe vdd pmos_rvt l=20n nfin=2
Npbn y bn pb vdd pmos_rvt l=20n nfin=2
Na y a na vss nmos_rvt l=20n nfin=2
Nb na b vss vss nmos_rvt l=20n nfin=2
Nan y an nb vss nmos_rvt l=20n nfin=2
Nbn nb bn vss vss nmos_rvt l=20n nfin=2
Noff y off vss vss nmos_rvt l=20n nfin=1
Cw_pe pe vss {cwire}
Cw_pa pa vss {cwire}
Cw_pb pb vss {cwire}
Cw_na na vss {cwire}
Cw_nb nb vss {cwire}
.ends alexander_gated_xor

* y = not (a and b or c and d), sized to clock two flops
.subckt alexander_aoi a b c d y vdd vss
Npa top a vdd vdd pmos_rvt l=20n nfin=2
Npb top b vdd vdd pmos_rvt l=20n nfin=2
Npc y c top vdd pmos_rvt l=20n nfin=2
Npd y d top vdd pmos_rvt l=20n nfin=2
Nna y a nab vss nmos_rvt l=20n nfin=2
Nnb nab b vss vss nmos_rvt l=20n nfin=2
Nnc y c ncd vss nmos_rvt l=20n nfin=2
Nnd ncd d vss vss nmos_rvt l=20n nfin=2
Cw_top top vss {cwire}
Cw_nab nab vss {cwire}
Cw_ncd ncd vss {cwire}
.ends alexander_aoi
