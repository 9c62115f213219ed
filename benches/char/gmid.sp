gm/ID characterisation, ASAP7 rvt and lvt at l=20n, one fin
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7
.temp 25

* SWEEP
* vgs is the gate-source magnitude for every device; pmos devices see it negated.
Vgs gn 0 0
Egp gp 0 gn 0 -1
Vhalfn dh 0 {vdd/2}
Vhalfp dhp 0 {-vdd/2}
Vfulln df 0 {vdd}
Vfullp dfp 0 {-vdd}

* HALF SUPPLY DRAIN
Nnr dh gn 0 0 nmos_rvt l=20n nfin=1
Npr dhp gp 0 0 pmos_rvt l=20n nfin=1
Nnl dh gn 0 0 nmos_lvt l=20n nfin=1
Npl dhp gp 0 0 pmos_lvt l=20n nfin=1

* FULL SUPPLY DRAIN
Nnrf df gn 0 0 nmos_rvt l=20n nfin=1
Nprf dfp gp 0 0 pmos_rvt l=20n nfin=1
Nnlf df gn 0 0 nmos_lvt l=20n nfin=1
Nplf dfp gp 0 0 pmos_lvt l=20n nfin=1

.dc Vgs 0 {vdd} 2m

.control
set wr_singlescale
set wr_vecnames
save @nnr[ids] @nnr[gm] @nnr[cgg] @nnr[vdssat] @nnr[vth]
save @npr[ids] @npr[gm] @npr[cgg] @npr[vdssat] @npr[vth]
save @nnl[ids] @nnl[gm] @nnl[cgg] @nnl[vdssat] @nnl[vth]
save @npl[ids] @npl[gm] @npl[cgg] @npl[vdssat] @npl[vth]
save @nnrf[ids] @nprf[ids] @nnlf[ids] @nplf[ids]
run
wrdata gmid.txt @nnr[ids] @nnr[gm] @nnr[cgg] @nnr[vdssat] @nnr[vth] @npr[ids] @npr[gm] @npr[cgg] @npr[vdssat] @npr[vth] @nnl[ids] @nnl[gm] @nnl[cgg] @nnl[vdssat] @nnl[vth] @npl[ids] @npl[gm] @npl[cgg] @npl[vdssat] @npl[vth] @nnrf[ids] @nprf[ids] @nnlf[ids] @nplf[ids]
.endc
.end
