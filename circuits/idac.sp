.subckt idac c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 en ibias ictl vdd vss

* REFERENCE
Nref ibias ibias vss vss nmos_rvt l=20n nfin=2
Nlegu vbpu ibias nlu vss nmos_rvt l=20n nfin=3
Nlegue nlu enable vss vss nmos_rvt l=20n nfin=4
Nlegl vbpl ibias nll vss nmos_rvt l=20n nfin=1
Nlegle nll enable vss vss nmos_rvt l=20n nfin=2
Ndiou vbpu vbpu vdd vdd pmos_rvt l=20n nfin=5          $ 6 uA a fin for the fixed part and c9 to c5
Ndiol vbpl vbpl vdd vdd pmos_rvt l=20n nfin=53         $ 1/32 of that density for c4 to c0
Noffu vbpu enable vdd vdd pmos_rvt l=20n nfin=1
Noffl vbpl enable vdd vdd pmos_rvt l=20n nfin=1

* ENABLE
* Turn-off is delayed by about 1 ns so that the ring, which stops on the next low phase of ph0
* after idle, is still biased when it gets there. Turn-on is immediate.
Nda1 enb1 en vdd vdd pmos_rvt l=20n nfin=1
Nda2 enb1 en vss vss nmos_rvt l=20n nfin=1
Rdelay enb1 enrc {100k*rscale}
Cdelay enrc vss {8f*cscale}
Ndb1 slow enrc vdd vdd pmos_rvt l=20n nfin=1
Ndb2 slow enrc vss vss nmos_rvt l=20n nfin=1
Ndc1 ndc en vdd vdd pmos_rvt l=20n nfin=2
Ndc2 enablen slow ndc vdd pmos_rvt l=20n nfin=2
Ndc3 enablen en vss vss nmos_rvt l=20n nfin=1
Ndc4 enablen slow vss vss nmos_rvt l=20n nfin=1
Ndd1 enable enablen vdd vdd pmos_rvt l=20n nfin=2
Ndd2 enable enablen vss vss nmos_rvt l=20n nfin=2

* FIXED PART
Nfix nfx vbpu vdd vdd pmos_rvt l=20n nfin=53           $ code 0 end of the range
Nfixs ictl vss nfx vdd pmos_rvt l=20n nfin=53

* BINARY CELLS
Ninp9 cb9 c9 vdd vdd pmos_rvt l=20n nfin=1
Ninn9 cb9 c9 vss vss nmos_rvt l=20n nfin=1
Nsrc9 ns9 vbpu vdd vdd pmos_rvt l=20n nfin=16
Nsw9 ictl cb9 ns9 vdd pmos_rvt l=20n nfin=16
Ninp8 cb8 c8 vdd vdd pmos_rvt l=20n nfin=1
Ninn8 cb8 c8 vss vss nmos_rvt l=20n nfin=1
Nsrc8 ns8 vbpu vdd vdd pmos_rvt l=20n nfin=8
Nsw8 ictl cb8 ns8 vdd pmos_rvt l=20n nfin=8
Ninp7 cb7 c7 vdd vdd pmos_rvt l=20n nfin=1
Ninn7 cb7 c7 vss vss nmos_rvt l=20n nfin=1
Nsrc7 ns7 vbpu vdd vdd pmos_rvt l=20n nfin=4
Nsw7 ictl cb7 ns7 vdd pmos_rvt l=20n nfin=4
Ninp6 cb6 c6 vdd vdd pmos_rvt l=20n nfin=1
Ninn6 cb6 c6 vss vss nmos_rvt l=20n nfin=1
Nsrc6 ns6 vbpu vdd vdd pmos_rvt l=20n nfin=2
Nsw6 ictl cb6 ns6 vdd pmos_rvt l=20n nfin=2
Ninp5 cb5 c5 vdd vdd pmos_rvt l=20n nfin=1
Ninn5 cb5 c5 vss vss nmos_rvt l=20n nfin=1
Nsrc5 ns5 vbpu vdd vdd pmos_rvt l=20n nfin=1
Nsw5 ictl cb5 ns5 vdd pmos_rvt l=20n nfin=1
Ninp4 cb4 c4 vdd vdd pmos_rvt l=20n nfin=1
Ninn4 cb4 c4 vss vss nmos_rvt l=20n nfin=1
Nsrc4 ns4 vbpl vdd vdd pmos_rvt l=20n nfin=16
Nsw4 ictl cb4 ns4 vdd pmos_rvt l=20n nfin=16
Ninp3 cb3 c3 vdd vdd pmos_rvt l=20n nfin=1
Ninn3 cb3 c3 vss vss nmos_rvt l=20n nfin=1
Nsrc3 ns3 vbpl vdd vdd pmos_rvt l=20n nfin=8
Nsw3 ictl cb3 ns3 vdd pmos_rvt l=20n nfin=8
Ninp2 cb2 c2 vdd vdd pmos_rvt l=20n nfin=1
Ninn2 cb2 c2 vss vss nmos_rvt l=20n nfin=1
Nsrc2 ns2 vbpl vdd vdd pmos_rvt l=20n nfin=4
Nsw2 ictl cb2 ns2 vdd pmos_rvt l=20n nfin=4
Ninp1 cb1 c1 vdd vdd pmos_rvt l=20n nfin=1
Ninn1 cb1 c1 vss vss nmos_rvt l=20n nfin=1
Nsrc1 ns1 vbpl vdd vdd pmos_rvt l=20n nfin=2
Nsw1 ictl cb1 ns1 vdd pmos_rvt l=20n nfin=2
Ninp0 cb0 c0 vdd vdd pmos_rvt l=20n nfin=1
Ninn0 cb0 c0 vss vss nmos_rvt l=20n nfin=1
Nsrc0 ns0 vbpl vdd vdd pmos_rvt l=20n nfin=1
Nsw0 ictl cb0 ns0 vdd pmos_rvt l=20n nfin=1

* WIRE LOAD
Cw_vbpu vbpu vss {cwire}
Cw_vbpl vbpl vss {cwire}
Cw_nlu nlu vss {cwire}
Cw_nll nll vss {cwire}
Cw_enb1 enb1 vss {cwire}
Cw_enrc enrc vss {cwire}
Cw_slow slow vss {cwire}
Cw_ndc ndc vss {cwire}
Cw_enablen enablen vss {cwire}
Cw_enable enable vss {cwire}
Cw_nfx nfx vss {cwire}
Cw_cb0 cb0 vss {cwire}
Cw_cb1 cb1 vss {cwire}
Cw_cb2 cb2 vss {cwire}
Cw_cb3 cb3 vss {cwire}
Cw_cb4 cb4 vss {cwire}
Cw_cb5 cb5 vss {cwire}
Cw_cb6 cb6 vss {cwire}
Cw_cb7 cb7 vss {cwire}
Cw_cb8 cb8 vss {cwire}
Cw_cb9 cb9 vss {cwire}
Cw_ns0 ns0 vss {cwire}
Cw_ns1 ns1 vss {cwire}
Cw_ns2 ns2 vss {cwire}
Cw_ns3 ns3 vss {cwire}
Cw_ns4 ns4 vss {cwire}
Cw_ns5 ns5 vss {cwire}
Cw_ns6 ns6 vss {cwire}
Cw_ns7 ns7 vss {cwire}
Cw_ns8 ns8 vss {cwire}
Cw_ns9 ns9 vss {cwire}
.ends idac
