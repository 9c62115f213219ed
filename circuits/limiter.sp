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
* settle is high for about 20 ns after idle falls, if idle lasted long enough to charge late.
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

* Idle parks both stages high, so no stage rests at its trip point.
Npark_p bp idleb vdd vdd pmos_rvt l=20n nfin=1
Npark_n bn idleb vdd vdd pmos_rvt l=20n nfin=1

* WAKE COMMON-MODE RESTORE
* After a long idle ap and an sit about 0.15 V above the trip point at wake. During settle two
* matched sinks pull both down until their mean, taken through resistors so that the data do not
* bias it, matches a replica of one side. The data's balance on the couplings is left alone.
Nref_p vtrip vtrip vdd vdd pmos_lvt l=20n nfin=2       $ one side of the first stage, its foot and park
Nref_n vtrip vtrip reffoot vss nmos_lvt l=20n nfin=2
Nref_foot reffoot idleb vss vss nmos_lvt l=20n nfin=4
Nref_park vtrip idleb vdd vdd pmos_rvt l=20n nfin=1
Nsense_p ap settle tapp vss nmos_rvt l=20n nfin=1      $ rvt, to keep leakage off ap while mid is held low
Nsense_n an settle tapn vss nmos_rvt l=20n nfin=1
Rsense_p tapp mid {100k*rscale}                       $ 60 ns on the difference, far above a PRBS7 period
Rsense_n tapn mid {100k*rscale}
Ncm_in cmleft mid cmtail vss nmos_slvt l=20n nfin=2
Ncm_ref cmout vtrip cmtail vss nmos_slvt l=20n nfin=2
Ncm_tail cmtail settle vss vss nmos_rvt l=20n nfin=2
Ncm_loadl cmleft cmleft vdd vdd pmos_rvt l=20n nfin=2
Ncm_loadr cmout cmleft vdd vdd pmos_rvt l=20n nfin=2
* Between wakes the sense node is held low and the mirror off, so no node is left to leakage.
Nmid_off mid settleb vss vss nmos_rvt l=20n nfin=1
Ncm_up cmleft settle vdd vdd pmos_rvt l=20n nfin=1
Ncm_off cmout settleb vss vss nmos_rvt l=20n nfin=1
* rvt, so that the amplifier's low level of about 0.15 V leaves the sinks off
Nsink_p ap cmout vss vss nmos_rvt l=20n nfin=4         $ takes 0.15 V off both couplings in 2 ns at ss
Nsink_n an cmout vss vss nmos_rvt l=20n nfin=4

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
Cw_vtrip vtrip vss {cwire}
Cw_reffoot reffoot vss {cwire}
Cw_tapp tapp vss {cwire}
Cw_tapn tapn vss {cwire}
Cw_mid mid vss {cwire}
Cw_cmleft cmleft vss {cwire}
Cw_cmtail cmtail vss {cwire}
Cw_cmout cmout vss {cwire}
Cw_cp cp vss {cwire}
Cw_cn cn vss {cwire}
Cw_selp selp vss {cwire}
Cw_seln seln vss {cwire}
Cw_dummy dummy vss {cwire}
.ends limiter
