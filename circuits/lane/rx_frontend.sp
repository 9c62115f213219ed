.subckt rx_frontend rxp rxn idle stopped cal cal_pat cop con dp dn i_cp i_idac vdd vss
xterm rxp rxn vcm vdd vss rx_term
xbias stopped i_ctle i_cp i_idac vdd vss bias
xctle rxp rxn cop con i_ctle idle vdd vss ctle
xlim cop con cal cal_pat idle dp dn vdd vss limiter

* WIRE LOADS
Cw_vcm vcm vss {cwire}
Cw_i_ctle i_ctle vss {cwire}
.ends rx_frontend
