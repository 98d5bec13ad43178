* sigtag_bldrv: bit-line write driver, one per bit

.subckt sigtag_bldrv wdata bl blb vdd vss

* true chain
xtrue1 wdata wdata_b vdd vss sigtag_inv_4
xtrue2 wdata_b bl vdd vss sigtag_inv_8

* complement chain
xcomp1 wdata comp1 vdd vss sigtag_inv_1
xcomp2 comp1 comp2 vdd vss sigtag_inv_4
xcomp3 comp2 blb vdd vss sigtag_inv_8
.ends sigtag_bldrv
