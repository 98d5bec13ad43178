* sigtag_sldrv: search-line driver, one per bit

.subckt sigtag_sldrv key sl slb vdd vss

* key buffer
xkey1 key key_b vdd vss sigtag_inv_4
xkey2 key_b key_buf vdd vss sigtag_inv_8

* Both lines leave key_buf after one stage. The always-on transmission gate gives sl about the
* delay that the inverter gives slb, so the two lines cross together.
xcomp key_buf slb vdd vss sigtag_inv_8
xtrue key_buf sl vdd vss vdd vss sigtag_tgate
.ends sigtag_sldrv
