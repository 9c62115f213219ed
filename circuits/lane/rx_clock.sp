.subckt rx_clock ictl vbp hold idle band3 band2 band1 band0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 stopped vdd vss
xring ictl vbp hold idle band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 stopped vdd vss ring
xcb0 ph0 ck0 vdd vss clkbuf
xcb1 ph1 ck1 vdd vss clkbuf
xcb2 ph2 ck2 vdd vss clkbuf
xcb3 ph3 ck3 vdd vss clkbuf
xcb4 ph4 ck4 vdd vss clkbuf
xcb5 ph5 ck5 vdd vss clkbuf
xcb6 ph6 ck6 vdd vss clkbuf
xcb7 ph7 ck7 vdd vss clkbuf

* WIRE LOADS
Cw_ph0 ph0 vss {cwire}
Cw_ph1 ph1 vss {cwire}
Cw_ph2 ph2 vss {cwire}
Cw_ph3 ph3 vss {cwire}
Cw_ph4 ph4 vss {cwire}
Cw_ph5 ph5 vss {cwire}
Cw_ph6 ph6 vss {cwire}
Cw_ph7 ph7 vss {cwire}
Cw_ck0 ck0 vss {cwire}
Cw_ck1 ck1 vss {cwire}
Cw_ck2 ck2 vss {cwire}
Cw_ck3 ck3 vss {cwire}
Cw_ck4 ck4 vss {cwire}
Cw_ck5 ck5 vss {cwire}
Cw_ck6 ck6 vss {cwire}
Cw_ck7 ck7 vss {cwire}
.ends rx_clock
