* sigtag_sldrv: search-line driver, one per bit
*
* Each search line carries 16 tristate enable gates (NMOS 0.42 um and PMOS 0.84 um) and 192 um of
* wire, about 68 fF in all. sl and slb leave one node, key_buf, after the same number of stages, so
* every key edge moves both lines together (DR-6). They are not exact complements during an edge:
* both are low together for 12 to 47 ps (below), less than a stage.

.subckt sigtag_sldrv key sl slb vdd vss

* key buffer: the key pin's kit buffer drives an inv_4 (fanout about 4 from a buf_2), which drives
* the inv_8 and the transmission gate (fanout about 4 again)
xkey1 key key_b vdd vss sigtag_inv_4
xkey2 key_b key_buf vdd vss sigtag_inv_8

* slb: an inv_8 into about 68 fF
xcomp key_buf slb vdd vss sigtag_inv_8
* sl: an always-on transmission gate (NMOS 1.68 um, PMOS 5.04 um), sized to pass key_buf with about the
* delay of the inverting stage. Skew of sl behind slb at half supply, schematic (sldrv bench): 12 ps
* for a rising key and -14 ps for a falling one at tt, 47 and -37 ps at ss. Both lines are then low
* together for that long. Only the pull-up halves of the tristates are on meanwhile, so nothing
* crowbars, but every match node of the column is pulled toward a match.
xtrue key_buf sl vdd vss vdd vss sigtag_tgate
.ends sigtag_sldrv
