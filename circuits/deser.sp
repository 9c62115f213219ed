.subckt deser s0 s1 s2 s3 s4 s5 s6 s7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 clk1g cal_pat vdd vss

* LOCAL CLOCKS
Npck2a ck2n ck2 vdd vdd pmos_rvt l=20n nfin=1
Nck2a ck2n ck2 vss vss nmos_rvt l=20n nfin=1
Npck2b ck2l ck2n vdd vdd pmos_rvt l=20n nfin=4     $ ten flops
Nck2b ck2l ck2n vss vss nmos_rvt l=20n nfin=4
Npck5a ck5n ck5 vdd vdd pmos_rvt l=20n nfin=1
Nck5a ck5n ck5 vss vss nmos_rvt l=20n nfin=1
Npck5b ck5l ck5n vdd vdd pmos_rvt l=20n nfin=2     $ three flops and four gates
Nck5b ck5l ck5n vss vss nmos_rvt l=20n nfin=2

* DIVIDE BY FOUR
* A two-flop Johnson counter has no unused state, so it needs no reset and
* divides correctly from any power-up state.
Xdiv1 count2n ck2l count1 vdd vss deser_flop
Xdiv2 count1 ck2l count2 vdd vss deser_flop
Npcount1n count1n count1 vdd vdd pmos_rvt l=20n nfin=1
Ncount1n count1n count1 vss vss nmos_rvt l=20n nfin=1
Npcount2n count2n count2 vdd vdd pmos_rvt l=20n nfin=1
Ncount2n count2n count2 vss vss nmos_rvt l=20n nfin=1
Npclk1ga clk1gn count2 vdd vdd pmos_rvt l=20n nfin=2
Nclk1ga clk1gn count2 vss vss nmos_rvt l=20n nfin=2
Npclk1gb clk1g clk1gn vdd vdd pmos_rvt l=20n nfin=6     $ port and cal_pat flop
Nclk1gb clk1g clk1gn vss vss nmos_rvt l=20n nfin=6

* DIVIDE BY TWO
Xcal caln clk1g calq vdd vss deser_flop
Npcaln caln calq vdd vdd pmos_rvt l=20n nfin=1
Ncaln caln calq vss vss nmos_rvt l=20n nfin=1
Npcalbuf cal_pat caln vdd vdd pmos_rvt l=20n nfin=2
Ncalbuf cal_pat caln vss vss nmos_rvt l=20n nfin=2

* EARLY SAMPLES ON CK5
* s0 to s2 would change before ck2 of the next cycle, so they are held here first.
Xearly0 s0 ck5l early0 vdd vss deser_flop
Xearly1 s1 ck5l early1 vdd vss deser_flop
Xearly2 s2 ck5l early2 vdd vss deser_flop

* ALL SAMPLES ON CK2
Xalign0 early0 ck2l align0 vdd vss deser_flop
Xalign1 early1 ck2l align1 vdd vss deser_flop
Xalign2 early2 ck2l align2 vdd vss deser_flop
Xalign3 s3 ck2l align3 vdd vss deser_flop
Xalign4 s4 ck2l align4 vdd vss deser_flop
Xalign5 s5 ck2l align5 vdd vss deser_flop
Xalign6 s6 ck2l align6 vdd vss deser_flop
Xalign7 s7 ck2l align7 vdd vss deser_flop

* WORD CLOCKS
* ck5 gated by the counter state, one group a ring cycle. The state changes
* about 60 ps clear of either ck5 edge, so the gated clocks make no runt.
Npgate0a gate0n ck5l vdd vdd pmos_rvt l=20n nfin=1
Npgate0b gate0n count1 vdd vdd pmos_rvt l=20n nfin=1
Npgate0c gate0n count2 vdd vdd pmos_rvt l=20n nfin=1
Ngate0a gate0n ck5l gate0x vss nmos_rvt l=20n nfin=2
Ngate0b gate0x count1 gate0y vss nmos_rvt l=20n nfin=2
Ngate0c gate0y count2 vss vss nmos_rvt l=20n nfin=2
Npwordclk0 wordclk0 gate0n vdd vdd pmos_rvt l=20n nfin=3     $ eight flops
Nwordclk0 wordclk0 gate0n vss vss nmos_rvt l=20n nfin=3
Npgate1a gate1n ck5l vdd vdd pmos_rvt l=20n nfin=1
Npgate1b gate1n count1n vdd vdd pmos_rvt l=20n nfin=1
Npgate1c gate1n count2 vdd vdd pmos_rvt l=20n nfin=1
Ngate1a gate1n ck5l gate1x vss nmos_rvt l=20n nfin=2
Ngate1b gate1x count1n gate1y vss nmos_rvt l=20n nfin=2
Ngate1c gate1y count2 vss vss nmos_rvt l=20n nfin=2
Npwordclk1 wordclk1 gate1n vdd vdd pmos_rvt l=20n nfin=3     $ eight flops
Nwordclk1 wordclk1 gate1n vss vss nmos_rvt l=20n nfin=3
Npgate2a gate2n ck5l vdd vdd pmos_rvt l=20n nfin=1
Npgate2b gate2n count1n vdd vdd pmos_rvt l=20n nfin=1
Npgate2c gate2n count2n vdd vdd pmos_rvt l=20n nfin=1
Ngate2a gate2n ck5l gate2x vss nmos_rvt l=20n nfin=2
Ngate2b gate2x count1n gate2y vss nmos_rvt l=20n nfin=2
Ngate2c gate2y count2n vss vss nmos_rvt l=20n nfin=2
Npwordclk2 wordclk2 gate2n vdd vdd pmos_rvt l=20n nfin=3     $ eight flops
Nwordclk2 wordclk2 gate2n vss vss nmos_rvt l=20n nfin=3
Npgate3a gate3n ck5l vdd vdd pmos_rvt l=20n nfin=1
Npgate3b gate3n count1 vdd vdd pmos_rvt l=20n nfin=1
Npgate3c gate3n count2n vdd vdd pmos_rvt l=20n nfin=1
Ngate3a gate3n ck5l gate3x vss nmos_rvt l=20n nfin=2
Ngate3b gate3x count1 gate3y vss nmos_rvt l=20n nfin=2
Ngate3c gate3y count2n vss vss nmos_rvt l=20n nfin=2
Npwordclk3 wordclk3 gate3n vdd vdd pmos_rvt l=20n nfin=3     $ eight flops
Nwordclk3 wordclk3 gate3n vss vss nmos_rvt l=20n nfin=3

* WORD GROUPS
* Group c holds ring cycle c of the word, ck(2k) sample in d[4c+k].
Xd0 align0 wordclk0 d0 vdd vss deser_flop
Xd1 align2 wordclk0 d1 vdd vss deser_flop
Xd2 align4 wordclk0 d2 vdd vss deser_flop
Xd3 align6 wordclk0 d3 vdd vss deser_flop
Xe0 align1 wordclk0 e0 vdd vss deser_flop
Xe1 align3 wordclk0 e1 vdd vss deser_flop
Xe2 align5 wordclk0 e2 vdd vss deser_flop
Xe3 align7 wordclk0 e3 vdd vss deser_flop
Xd4 align0 wordclk1 d4 vdd vss deser_flop
Xd5 align2 wordclk1 d5 vdd vss deser_flop
Xd6 align4 wordclk1 d6 vdd vss deser_flop
Xd7 align6 wordclk1 d7 vdd vss deser_flop
Xe4 align1 wordclk1 e4 vdd vss deser_flop
Xe5 align3 wordclk1 e5 vdd vss deser_flop
Xe6 align5 wordclk1 e6 vdd vss deser_flop
Xe7 align7 wordclk1 e7 vdd vss deser_flop
Xd8 align0 wordclk2 d8 vdd vss deser_flop
Xd9 align2 wordclk2 d9 vdd vss deser_flop
Xd10 align4 wordclk2 d10 vdd vss deser_flop
Xd11 align6 wordclk2 d11 vdd vss deser_flop
Xe8 align1 wordclk2 e8 vdd vss deser_flop
Xe9 align3 wordclk2 e9 vdd vss deser_flop
Xe10 align5 wordclk2 e10 vdd vss deser_flop
Xe11 align7 wordclk2 e11 vdd vss deser_flop
Xd12 align0 wordclk3 d12 vdd vss deser_flop
Xd13 align2 wordclk3 d13 vdd vss deser_flop
Xd14 align4 wordclk3 d14 vdd vss deser_flop
Xd15 align6 wordclk3 d15 vdd vss deser_flop
Xe12 align1 wordclk3 e12 vdd vss deser_flop
Xe13 align3 wordclk3 e13 vdd vss deser_flop
Xe14 align5 wordclk3 e14 vdd vss deser_flop
Xe15 align7 wordclk3 e15 vdd vss deser_flop

* WIRE LOAD
Cw_ck2n ck2n vss {cwire}
Cw_ck5n ck5n vss {cwire}
Cw_ck5l ck5l vss {cwire}
Cw_count1 count1 vss {cwire}
Cw_count2 count2 vss {cwire}
Cw_count1n count1n vss {cwire}
Cw_count2n count2n vss {cwire}
Cw_clk1gn clk1gn vss {cwire}
Cw_caln caln vss {cwire}
Cw_calq calq vss {cwire}
Cw_ck2l ck2l vss {3*cwire}     $ fan-out of ten
Cw_early0 early0 vss {cwire}
Cw_early1 early1 vss {cwire}
Cw_early2 early2 vss {cwire}
Cw_align0 align0 vss {2*cwire}     $ fan-out of four
Cw_align1 align1 vss {2*cwire}     $ fan-out of four
Cw_align2 align2 vss {2*cwire}     $ fan-out of four
Cw_align3 align3 vss {2*cwire}     $ fan-out of four
Cw_align4 align4 vss {2*cwire}     $ fan-out of four
Cw_align5 align5 vss {2*cwire}     $ fan-out of four
Cw_align6 align6 vss {2*cwire}     $ fan-out of four
Cw_align7 align7 vss {2*cwire}     $ fan-out of four
Cw_gate0n gate0n vss {cwire}
Cw_gate0x gate0x vss {cwire}
Cw_gate0y gate0y vss {cwire}
Cw_wordclk0 wordclk0 vss {2*cwire}     $ fan-out of eight
Cw_gate1n gate1n vss {cwire}
Cw_gate1x gate1x vss {cwire}
Cw_gate1y gate1y vss {cwire}
Cw_wordclk1 wordclk1 vss {2*cwire}     $ fan-out of eight
Cw_gate2n gate2n vss {cwire}
Cw_gate2x gate2x vss {cwire}
Cw_gate2y gate2y vss {cwire}
Cw_wordclk2 wordclk2 vss {2*cwire}     $ fan-out of eight
Cw_gate3n gate3n vss {cwire}
Cw_gate3x gate3x vss {cwire}
Cw_gate3y gate3y vss {cwire}
Cw_wordclk3 wordclk3 vss {2*cwire}     $ fan-out of eight
.ends deser

* TSPC flop, positive edge
.subckt deser_flop d clk q vdd vss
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
.ends deser_flop
