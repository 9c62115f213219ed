.subckt idac c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 en ibias ictl vdd vss

* REFERENCE
Nref ibias ibias vss vss nmos_rvt l=20n nfin=4
Nleg vbp ibias nleg vss nmos_rvt l=20n nfin=24
Nlegen nleg enable vss vss nmos_rvt l=20n nfin=16
Nmref vbp vbp vdd vdd pmos_lvt l=20n nfin=512       $ eight units, so vbp settles within 0.5 ns of a code step
Noff vbp enable vdd vdd pmos_rvt l=20n nfin=2

* ENABLE
* Turn-off is delayed by about 1 ns so that the ring, which stops on the next low phase of ph0
* after idle, is still biased when it gets there. Turn-on is immediate.
Nda1 enb1 en vdd vdd pmos_rvt l=20n nfin=1
Nda2 enb1 en vss vss nmos_rvt l=20n nfin=1
Rdelay enb1 enrc {100k*rscale}
Cdelay enrc vss {8f*cscale}
Ndb1 slow enrc vdd vdd pmos_rvt l=20n nfin=1
Ndb2 slow enrc vss vss nmos_rvt l=20n nfin=1
Ndc1 ndc en vdd vdd pmos_rvt l=20n nfin=2
Ndc2 enablen slow ndc vdd pmos_rvt l=20n nfin=2
Ndc3 enablen en vss vss nmos_rvt l=20n nfin=1
Ndc4 enablen slow vss vss nmos_rvt l=20n nfin=1
Ndd1 enable enablen vdd vdd pmos_rvt l=20n nfin=2
Ndd2 enable enablen vss vss nmos_rvt l=20n nfin=2

* FIXED PART
Nfix ictl vbp vdd vdd pmos_lvt l=20n nfin=512         $ eight units, code 0 end of the range

* ROW AND COLUMN DECODE
* k = c9..c6 selects unit k for the low bits; units below k are fully on.
Xinv9 c9 c9n vdd vss idac_inv
Xinv8 c8 c8n vdd vss idac_inv
Xinv7 c7 c7n vdd vss idac_inv
Xinv6 c6 c6n vdd vss idac_inv
Xrowgt0 c9n c8n rowgt0 vdd vss idac_nand
Xrowgt2 c9n c8n rowgt2 vdd vss idac_nor
Xroweq0 c9 c8 roweq0 vdd vss idac_nor
Xroweq1 c9 c8n roweq1 vdd vss idac_nor
Xroweq2 c9n c8 roweq2 vdd vss idac_nor
Xcolgt0 c7n c6n colgt0 vdd vss idac_nand
Xcolgt2 c7n c6n colgt2 vdd vss idac_nor
Xcoleq0 c7 c6 coleq0 vdd vss idac_nor
Xcoleq1 c7 c6n coleq1 vdd vss idac_nor
Xcoleq2 c7n c6 coleq2 vdd vss idac_nor

* UNITS
* Arguments: row above, row equal, column above, column equal.
Xunit0 rowgt0 roweq0 colgt0 coleq0 vbp ictl low5 low4 low3 low2 low1 low0 vdd vss idac_unit
Xunit1 rowgt0 roweq0 c7 coleq1 vbp ictl low5 low4 low3 low2 low1 low0 vdd vss idac_unit
Xunit2 rowgt0 roweq0 colgt2 coleq2 vbp ictl low5 low4 low3 low2 low1 low0 vdd vss idac_unit
Xunit3 rowgt0 roweq0 vss colgt2 vbp ictl low5 low4 low3 low2 low1 low0 vdd vss idac_unit
Xunit4 c9 roweq1 colgt0 coleq0 vbp ictl low5 low4 low3 low2 low1 low0 vdd vss idac_unit
Xunit5 c9 roweq1 c7 coleq1 vbp ictl low5 low4 low3 low2 low1 low0 vdd vss idac_unit
Xunit6 c9 roweq1 colgt2 coleq2 vbp ictl low5 low4 low3 low2 low1 low0 vdd vss idac_unit
Xunit7 c9 roweq1 vss colgt2 vbp ictl low5 low4 low3 low2 low1 low0 vdd vss idac_unit
Xunit8 rowgt2 roweq2 colgt0 coleq0 vbp ictl low5 low4 low3 low2 low1 low0 vdd vss idac_unit
Xunit9 rowgt2 roweq2 c7 coleq1 vbp ictl low5 low4 low3 low2 low1 low0 vdd vss idac_unit
Xunit10 rowgt2 roweq2 colgt2 coleq2 vbp ictl low5 low4 low3 low2 low1 low0 vdd vss idac_unit
Xunit11 rowgt2 roweq2 vss colgt2 vbp ictl low5 low4 low3 low2 low1 low0 vdd vss idac_unit
Xunit12 vss rowgt2 colgt0 coleq0 vbp ictl low5 low4 low3 low2 low1 low0 vdd vss idac_unit
Xunit13 vss rowgt2 c7 coleq1 vbp ictl low5 low4 low3 low2 low1 low0 vdd vss idac_unit
Xunit14 vss rowgt2 colgt2 coleq2 vbp ictl low5 low4 low3 low2 low1 low0 vdd vss idac_unit
Xunit15 vss rowgt2 vss colgt2 vbp ictl low5 low4 low3 low2 low1 low0 vdd vss idac_unit

* LOW BITS
* Each unit gates its own parts onto ictl with the low bits, so no off switch of an unselected
* unit leaks into a shared bus. At a carry the selected unit's parts move from their bit
* switches to their full switches of the same size, and its terminator part is the step.
Xinv5 c5 c5n vdd vss idac_inv
Xinv4 c4 c4n vdd vss idac_inv
Xinv3 c3 c3n vdd vss idac_inv
Xinv2 c2 c2n vdd vss idac_inv
Xinv1 c1 c1n vdd vss idac_inv
Xinv0 c0 c0n vdd vss idac_inv
Xlow5 c5n low5 vdd vss idac_inv
Xlow4 c4n low4 vdd vss idac_inv
Xlow3 c3n low3 vdd vss idac_inv
Xlow2 c2n low2 vdd vss idac_inv
Xlow1 c1n low1 vdd vss idac_inv
Xlow0 c0n low0 vdd vss idac_inv

* WIRE LOAD
Cw_nleg nleg vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_enb1 enb1 vss {cwire}
Cw_enrc enrc vss {cwire}
Cw_slow slow vss {cwire}
Cw_ndc ndc vss {cwire}
Cw_enablen enablen vss {cwire}
Cw_enable enable vss {cwire}
Cw_c9n c9n vss {cwire}
Cw_c8n c8n vss {cwire}
Cw_c7n c7n vss {cwire}
Cw_c6n c6n vss {cwire}
Cw_c5n c5n vss {cwire}
Cw_c4n c4n vss {cwire}
Cw_c3n c3n vss {cwire}
Cw_c2n c2n vss {cwire}
Cw_c1n c1n vss {cwire}
Cw_c0n c0n vss {cwire}
Cw_rowgt0 rowgt0 vss {cwire}
Cw_rowgt2 rowgt2 vss {cwire}
Cw_roweq0 roweq0 vss {cwire}
Cw_roweq1 roweq1 vss {cwire}
Cw_roweq2 roweq2 vss {cwire}
Cw_colgt0 colgt0 vss {cwire}
Cw_colgt2 colgt2 vss {cwire}
Cw_coleq0 coleq0 vss {cwire}
Cw_coleq1 coleq1 vss {cwire}
Cw_coleq2 coleq2 vss {cwire}
Cw_low5 low5 vss {cwire}
Cw_low4 low4 vss {cwire}
Cw_low3 low3 vss {cwire}
Cw_low2 low2 vss {cwire}
Cw_low1 low1 vss {cwire}
Cw_low0 low0 vss {cwire}
.ends idac

* One unit of 64 LSB in six binary parts and a terminator, all fully on when the unit is
* below k, the parts alone through the bit switches when the unit is k.
.subckt idac_unit above equal colabove colequal vbp ictl low5 low4 low3 low2 low1 low0 vdd vss

* DECODE
Npon1 pon above vdd vdd pmos_rvt l=20n nfin=1
Npon2 onb equal pon vdd pmos_rvt l=20n nfin=1
Npon3 onb colabove pon vdd pmos_rvt l=20n nfin=1
Nnon1 onb above vss vss nmos_rvt l=20n nfin=1
Nnon2 onb equal non vss nmos_rvt l=20n nfin=1
Nnon3 non colabove vss vss nmos_rvt l=20n nfin=1
Npsel1 selb equal vdd vdd pmos_rvt l=20n nfin=1
Npsel2 selb colequal vdd vdd pmos_rvt l=20n nfin=1
Nnsel1 selb equal nsel vss nmos_rvt l=20n nfin=1
Nnsel2 nsel colequal vss vss nmos_rvt l=20n nfin=1
Npsel3 sel selb vdd vdd pmos_rvt l=20n nfin=1
Nnsel3 sel selb vss vss nmos_rvt l=20n nfin=1
Xgate5 sel low5 bitb5 vdd vss idac_nand
Xgate4 sel low4 bitb4 vdd vss idac_nand
Xgate3 sel low3 bitb3 vdd vss idac_nand
Xgate2 sel low2 bitb2 vdd vss idac_nand
Xgate1 sel low1 bitb1 vdd vss idac_nand
Xgate0 sel low0 bitb0 vdd vss idac_nand

* SOURCES
Nsrc5 part5 vbp vdd vdd pmos_lvt l=20n nfin=32
Nsrc4 part4 vbp vdd vdd pmos_lvt l=20n nfin=16
Nsrc3 part3 vbp vdd vdd pmos_lvt l=20n nfin=8
Nsrc2 part2 vbp vdd vdd pmos_lvt l=20n nfin=4
Nsrc1 part1 vbp vdd vdd pmos_lvt l=20n nfin=2
Nsrc0 part0 vbp vdd vdd pmos_lvt l=20n nfin=1
Nsrct partt vbp vdd vdd pmos_lvt l=20n nfin=1

* ON
Nfull5 ictl onb part5 vdd pmos_lvt l=20n nfin=8
Nfull4 ictl onb part4 vdd pmos_lvt l=20n nfin=4
Nfull3 ictl onb part3 vdd pmos_lvt l=20n nfin=2
Nfull2 ictl onb part2 vdd pmos_lvt l=20n nfin=1
Nfull1 ictl onb part1 vdd pmos_lvt l=20n nfin=1
Nfull0 ictl onb part0 vdd pmos_lvt l=20n nfin=1
Nfullt ictl onb partt vdd pmos_lvt l=20n nfin=1

* SELECTED
Nbit5 ictl bitb5 part5 vdd pmos_lvt l=20n nfin=8
Nbit4 ictl bitb4 part4 vdd pmos_lvt l=20n nfin=4
Nbit3 ictl bitb3 part3 vdd pmos_lvt l=20n nfin=2
Nbit2 ictl bitb2 part2 vdd pmos_lvt l=20n nfin=1
Nbit1 ictl bitb1 part1 vdd pmos_lvt l=20n nfin=1
Nbit0 ictl bitb0 part0 vdd pmos_lvt l=20n nfin=1

* WIRE LOAD
Cw_pon pon vss {cwire}
Cw_onb onb vss {cwire}
Cw_non non vss {cwire}
Cw_selb selb vss {cwire}
Cw_nsel nsel vss {cwire}
Cw_sel sel vss {cwire}
Cw_bitb5 bitb5 vss {cwire}
Cw_bitb4 bitb4 vss {cwire}
Cw_bitb3 bitb3 vss {cwire}
Cw_bitb2 bitb2 vss {cwire}
Cw_bitb1 bitb1 vss {cwire}
Cw_bitb0 bitb0 vss {cwire}
Cw_part5 part5 vss {cwire}
Cw_part4 part4 vss {cwire}
Cw_part3 part3 vss {cwire}
Cw_part2 part2 vss {cwire}
Cw_part1 part1 vss {cwire}
Cw_part0 part0 vss {cwire}
Cw_partt partt vss {cwire}
.ends idac_unit

.subckt idac_inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=1
Nn y a vss vss nmos_rvt l=20n nfin=1
.ends idac_inv

.subckt idac_nand a b y vdd vss
Npa y a vdd vdd pmos_rvt l=20n nfin=1
Npb y b vdd vdd pmos_rvt l=20n nfin=1
Nna y a mid vss nmos_rvt l=20n nfin=1
Nnb mid b vss vss nmos_rvt l=20n nfin=1
Cw_mid mid vss {cwire}
.ends idac_nand

.subckt idac_nor a b y vdd vss
Npa mid a vdd vdd pmos_rvt l=20n nfin=1
Npb y b mid vdd pmos_rvt l=20n nfin=1
Nna y a vss vss nmos_rvt l=20n nfin=1
Nnb y b vss vss nmos_rvt l=20n nfin=1
Cw_mid mid vss {cwire}
.ends idac_nor
