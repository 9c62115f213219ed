.subckt ctle inp inn outp outn ibias idle vdd vss

* INPUT PAIR
* lvt and gm/ID near 8 at 0.75 mA a side leave the tail 0.1 V at the slow corner.
Ninp outn inp sp vss nmos_lvt l=20n nfin=64
Ninn outp inn sn vss nmos_lvt l=20n nfin=64

* LOADS
Rload_p vdd outp {250*rscale}                   $ 0.51 V output common mode
Rload_n vdd outn {250*rscale}

* DEGENERATION
* Zero near 2 GHz, 3.4 dB of peaking at 8 GHz.
Rdegen sp sn {375*rscale}
Cdegen sp sn {200f*cscale}

* TAIL MIRROR
* 1:50 a side by fins, about 1:37 in current with the tails at 0.1 V.
Ndiode ibias ibias vss vss nmos_lvt l=20n nfin=2
Ntail_p sp ibias vss vss nmos_lvt l=20n nfin=100
Ntail_n sn ibias vss vss nmos_lvt l=20n nfin=100
Noff ibias idle vss vss nmos_rvt l=20n nfin=1   $ holds the tail off in idle

* WIRE LOAD
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
.ends ctle
