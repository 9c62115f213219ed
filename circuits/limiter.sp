.subckt limiter inp inn cal cal_pat idle outp outn vdd vss

* CONTROL INVERTERS
Nidle_p idleb idle vdd vdd pmos_rvt l=20n nfin=1
Nidle_n idleb idle vss vss nmos_rvt l=20n nfin=1

* PATTERN SELECT
* Idle takes the mux to the stopped pattern as calibration does, so outp and outn rest
* complementary. With the parked data both outputs sat high, and every cross-coupled pair in the
* delay line fought its driver.
Nsel_p1 select_stack cal vdd vdd pmos_rvt l=20n nfin=2
Nsel_p2 datasel idle select_stack vdd pmos_rvt l=20n nfin=2
Nsel_n1 datasel cal vss vss nmos_rvt l=20n nfin=1
Nsel_n2 datasel idle vss vss nmos_rvt l=20n nfin=1
Npatsel_p patsel datasel vdd vdd pmos_rvt l=20n nfin=1
Npatsel_n patsel datasel vss vss nmos_rvt l=20n nfin=1

* WAKE PULSE
* settle is high for about 20 ns after idle falls. It shorts each feedback resistor so that
* the coupling capacitors recharge to the trip point in nanoseconds instead of the open-loop
* time constant of 250 ns.
Rwake idle late {150k*rscale}
Cwake late vss {200f*cscale}
Nlate_p lateb late vdd vdd pmos_rvt l=20n nfin=1
Nlate_n lateb late vss vss nmos_rvt l=20n nfin=1
Nsettle_p1 settle_stack idle vdd vdd pmos_rvt l=20n nfin=2
Nsettle_p2 settle lateb settle_stack vdd pmos_rvt l=20n nfin=2
Nsettle_n1 settle idle vss vss nmos_rvt l=20n nfin=1
Nsettle_n2 settle lateb vss vss nmos_rvt l=20n nfin=1
Nsettleb_p settleb settle vdd vdd pmos_rvt l=20n nfin=1
Nsettleb_n settleb settle vss vss nmos_rvt l=20n nfin=1

* PATTERN BUFFERS
* A pass gate stands in for the second inverter so that both polarities see one stage.
* Its fins were trimmed for under 1.5 ps of skew between outp and outn in calibration.
Npatb_p patb cal_pat vdd vdd pmos_rvt l=20n nfin=2
Npatb_n patb cal_pat vss vss nmos_rvt l=20n nfin=2
Npat_p pat vss cal_pat vdd pmos_rvt l=20n nfin=2
Npat_n pat vdd cal_pat vss nmos_rvt l=20n nfin=1

* INPUT COUPLING
* 250 ns keeps baseline wander over PRBS7 runs under 1 ps. At 10 ns the wander gave 4 to 7 ps.
Ccouple_p inp ap {500f*cscale}
Ccouple_n inn an {500f*cscale}
Rfeedback_p ap bp {500k*rscale}
Rfeedback_n an bn {500k*rscale}

* SELF-BIASED STAGE
* lvt for 9 uA a side at the trip point, which sets the bandwidth
Nfirst_pp bp ap vdd vdd pmos_lvt l=20n nfin=2
Nfirst_pn bp ap foot vss nmos_lvt l=20n nfin=2
Nfirst_np bn an vdd vdd pmos_lvt l=20n nfin=2
Nfirst_nn bn an foot vss nmos_lvt l=20n nfin=2
Nfoot foot idleb vss vss nmos_lvt l=20n nfin=8    $ twice both pull-downs
Nshort_pn ap settle bp vss nmos_rvt l=20n nfin=2
Nshort_pp ap settleb bp vdd pmos_rvt l=20n nfin=2
Nshort_nn an settle bn vss nmos_rvt l=20n nfin=2
Nshort_np an settleb bn vdd pmos_rvt l=20n nfin=2

* Idle parks both stages high, so no stage rests at its trip point.
Npark_p bp idleb vdd vdd pmos_rvt l=20n nfin=1
Npark_n bn idleb vdd vdd pmos_rvt l=20n nfin=1

* SECOND STAGE
* Fan-out of three into the data pass gates and drivers
Nsecond_pp cp bp vdd vdd pmos_rvt l=20n nfin=3
Nsecond_pn cp bp vss vss nmos_rvt l=20n nfin=3
Nsecond_np cn bn vdd vdd pmos_rvt l=20n nfin=3
Nsecond_nn cn bn vss vss nmos_rvt l=20n nfin=3

* DATA OR PATTERN MUX
Ndata_pn selp datasel cn vss nmos_rvt l=20n nfin=4   $ matches the driver input
Ndata_pp selp patsel cn vdd pmos_rvt l=20n nfin=4
Ndata_nn seln datasel cp vss nmos_rvt l=20n nfin=4
Ndata_np seln patsel cp vdd pmos_rvt l=20n nfin=4
Nmux_pn selp patsel patb vss nmos_rvt l=20n nfin=1   $ 1 GHz pattern, small to spare the data node
Nmux_pp selp datasel patb vdd pmos_rvt l=20n nfin=1
Nmux_nn seln patsel pat vss nmos_rvt l=20n nfin=1
Nmux_np seln datasel pat vdd pmos_rvt l=20n nfin=1

* OUTPUT DRIVERS
* 3.4 ps rise into the delay line and edge detector inputs
Ndrive_pp outp selp vdd vdd pmos_rvt l=20n nfin=4
Ndrive_pn outp selp vss vss nmos_rvt l=20n nfin=4
Ndrive_np outn seln vdd vdd pmos_rvt l=20n nfin=4
Ndrive_nn outn seln vss vss nmos_rvt l=20n nfin=4

* Matches the edge detector input that only outp drives.
Ndummy_p dummy outn vdd vdd pmos_rvt l=20n nfin=2
Ndummy_n dummy outn vss vss nmos_rvt l=20n nfin=2

* WIRE LOAD
Cw_idleb idleb vss {cwire}
Cw_select_stack select_stack vss {cwire}
Cw_datasel datasel vss {cwire}
Cw_patsel patsel vss {cwire}
Cw_late late vss {cwire}
Cw_lateb lateb vss {cwire}
Cw_settle_stack settle_stack vss {cwire}
Cw_settle settle vss {cwire}
Cw_settleb settleb vss {cwire}
Cw_patb patb vss {cwire}
Cw_pat pat vss {cwire}
Cw_ap ap vss {cwire}
Cw_an an vss {cwire}
Cw_bp bp vss {cwire}
Cw_bn bn vss {cwire}
Cw_foot foot vss {cwire}
Cw_cp cp vss {cwire}
Cw_cn cn vss {cwire}
Cw_selp selp vss {cwire}
Cw_seln seln vss {cwire}
Cw_dummy dummy vss {cwire}
.ends limiter
