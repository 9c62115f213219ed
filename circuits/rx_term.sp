.subckt rx_term pad_p pad_n vcm vdd vss

* TERMINATION
Rterm_p pad_p vcm {50*rscale}
Rterm_n pad_n vcm {50*rscale}

* COMMON-MODE DIVIDER
* 0.75 vdd for the CTLE input pair. It stays on in idle at 17.5 uA.
Rtop vdd vcm {10k*rscale}
Rbottom vcm vss {30k*rscale}
Cdecouple vcm vss {2p*cscale}
.ends rx_term
