.subckt clkbuf in out vdd vss
Np1 mid in vdd vdd pmos_rvt l=20n nfin=3               $ trip point near mid-swing of the ring phase, for duty cycle
Nn1 mid in vss vss nmos_rvt l=20n nfin=3
Np2 out mid vdd vdd pmos_rvt l=20n nfin=6              $ about 14 fins of sampler and flop clock
Nn2 out mid vss vss nmos_rvt l=20n nfin=6
Cw_mid mid vss {cwire}
.ends clkbuf
