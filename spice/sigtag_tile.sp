* sigtag_tile: the drawn unit of the array, 2 entries by 4 bits of match cells
* LVS reference of layout/sigtag_tile.tcl; the cell comes from cells/sigtag_cell.sch.
.subckt sigtag_tile wl1 wl0 bl3 bl2 bl1 bl0 blb3 blb2 blb1 blb0 sl3 sl2 sl1 sl0 slb3 slb2 slb1 slb0
+ match_e1_b3 match_e1_b2 match_e1_b1 match_e1_b0 match_e0_b3 match_e0_b2 match_e0_b1 match_e0_b0 vdd vss

* entry 0
xe0_b3 wl0 bl3 blb3 sl3 slb3 match_e0_b3 vdd vss sigtag_cell
xe0_b2 wl0 bl2 blb2 sl2 slb2 match_e0_b2 vdd vss sigtag_cell
xe0_b1 wl0 bl1 blb1 sl1 slb1 match_e0_b1 vdd vss sigtag_cell
xe0_b0 wl0 bl0 blb0 sl0 slb0 match_e0_b0 vdd vss sigtag_cell

* entry 1
xe1_b3 wl1 bl3 blb3 sl3 slb3 match_e1_b3 vdd vss sigtag_cell
xe1_b2 wl1 bl2 blb2 sl2 slb2 match_e1_b2 vdd vss sigtag_cell
xe1_b1 wl1 bl1 blb1 sl1 slb1 match_e1_b1 vdd vss sigtag_cell
xe1_b0 wl1 bl0 blb0 sl0 slb0 match_e1_b0 vdd vss sigtag_cell

.ends sigtag_tile
