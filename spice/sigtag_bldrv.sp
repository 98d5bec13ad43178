* sigtag_bldrv: bit-line write driver, one per bit
*
* Each bit line carries 32 access drains (two a cell, W 1 um) and 192 um of wire, about 75 fF.
* Both lines end on an inv_8, whose 3.36 um pull-down takes a stored 1 down through the 1 um
* access devices against the 0.42 um cell PMOS (the write ratio at fs, DR-4; the PMOS stays strong for
* strike recovery, DR-9). The access devices are
* off outside a write, so the lines may follow wdata at all times.

.subckt sigtag_bldrv wdata bl blb vdd vss

* true chain: bl = wdata in two stages, fanout about 4 each from the pin's kit buffer
xtrue1 wdata wdata_b vdd vss sigtag_inv_4
xtrue2 wdata_b bl vdd vss sigtag_inv_8

* complement chain: blb = !wdata in three stages; the inv_1 keeps the load on wdata small
xcomp1 wdata comp1 vdd vss sigtag_inv_1
xcomp2 comp1 comp2 vdd vss sigtag_inv_4
xcomp3 comp2 blb vdd vss sigtag_inv_8
.ends sigtag_bldrv
