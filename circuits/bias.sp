.subckt bias stopped i_ctle i_cp i_idac vdd vss

* SHUTDOWN CONTROL
* stopped comes from the ring once its stop has reached the last stage, so idle never takes
* ictl away from a ring that is still running.
Nstop_p stoppedb stopped vdd vdd pmos_rvt l=20n nfin=1
Nstop_n stoppedb stopped vss vss nmos_rvt l=20n nfin=1

* BETA MULTIPLIER
* Weak inversion, so the 10 uA core current is PTAT over Rref. The temperature rise
* and the resistor spread partly cancel at the slow corner.
Nunit vgn vgn vss vss nmos_lvt l=20n nfin=4
Nwide vgp vgn source vss nmos_lvt l=20n nfin=32    $ ratio 8
Rref source vss {8k*rscale}
Nmirror_n vgn vgp vdd vdd pmos_lvt l=20n nfin=4
Nmirror_p vgp vgp vdd vdd pmos_lvt l=20n nfin=4

* OUTPUTS
* Twice the core width for 20 uA each
Nout_ctle i_ctle vgp vdd vdd pmos_lvt l=20n nfin=8
Nout_cp i_cp vgp vdd vdd pmos_lvt l=20n nfin=8
Nout_idac i_idac vgp vdd vdd pmos_lvt l=20n nfin=8

* SHUTDOWN
Noff_n vgn stopped vss vss nmos_rvt l=20n nfin=2
Noff_p vgp stoppedb vdd vdd pmos_rvt l=20n nfin=2

* START-UP
* The sense inverter is skewed so that a running vgn (0.31 V) pulls it low.
* The kick path is cut while stopped, so the start-up branch only leaks there.
Nsense_p1 sense vgn stack vdd pmos_rvt l=20n nfin=1
Nsense_p2 stack vgn vdd vdd pmos_rvt l=20n nfin=1
Nsense_n sense vgn vss vss nmos_lvt l=20n nfin=4
Nkick vgp sense kick vss nmos_rvt l=20n nfin=1
Nkick_enable kick stoppedb vss vss nmos_rvt l=20n nfin=1

* WIRE LOAD
Cw_stoppedb stoppedb vss {cwire}
Cw_vgn vgn vss {cwire}
Cw_vgp vgp vss {cwire}
Cw_source source vss {cwire}
Cw_sense sense vss {cwire}
Cw_stack stack vss {cwire}
Cw_kick kick vss {cwire}
.ends bias
