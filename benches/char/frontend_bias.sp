Bias reference: start-up from a supply ramp, idle and wake, ASAP7 typical
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../../circuits/bias.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.temp 25

* SUPPLY RAMP AND IDLE PULSE
Vsupply vdd 0 pwl(0 0 2n {vdd})
Vidle idle 0 pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0)

* REFERENCE AND LOADS
Xbias idle i_ctle i_cp i_idac vdd 0 bias
Vsense_ctle i_ctle ctle_diode 0
Nctle_diode ctle_diode ctle_diode 0 0 nmos_lvt l=20n nfin=2
Ncp_diode i_cp i_cp 0 0 nmos_lvt l=20n nfin=2
Nidac_diode i_idac i_idac 0 0 nmos_lvt l=20n nfin=2

.control
tran 10p 30n
meas tran start_ua find i(vsense_ctle) at=9n
meas tran idle_na find i(vsense_ctle) at=19n
meas tran wake_ua find i(vsense_ctle) at=29n
let supply_current = -i(vsupply)
meas tran idle_supply avg supply_current from=15n to=20n
let i_ctle_ua = start_ua * 1e6
let idle_supply_na = idle_supply * 1e9
let wake_ctle_ua = wake_ua * 1e6
echo "i_ctle_ua = $&i_ctle_ua"
echo "idle_supply_na = $&idle_supply_na"
echo "wake_ctle_ua = $&wake_ctle_ua"
.endc
.end
