* sigtag_matchtree: one entry's match tree, ematch high when all 16 cell match nodes are high
*
* Four NAND4 of four cell match nodes each, a NOR4 of the four group outputs and a two-stage
* buffer to the encoder (DR-5). Input positions:
*   NAND4: the nearest cell of each group (bits 12, 8, 4, 0, 1.4 fF of match wire) takes input d,
*     the slow position next to vss; the farthest cell (bits 15, 11, 7, 3, 5.4 fF) takes input a,
*     next to the output, because its node arrives last.
*   NOR4: the group output with the longest wire (bits 15..12, 21.7 fF) takes input d, next to the
*     output; the group of bits 3..0 (5.4 fF) takes input a, the slow position at vdd.
* So a flip of bit 0 alone runs through both slow positions, and the search case set has it.

.subckt sigtag_matchtree match15 match14 match13 match12 match11 match10 match9 match8 match7 match6
+ match5 match4 match3 match2 match1 match0 ematch vdd vss

* group NAND4s, low when their four bits match
xgroup3 match15 match14 match13 match12 group3_b vdd vss sigtag_nand4
xgroup2 match11 match10 match9 match8 group2_b vdd vss sigtag_nand4
xgroup1 match7 match6 match5 match4 group1_b vdd vss sigtag_nand4
xgroup0 match3 match2 match1 match0 group0_b vdd vss sigtag_nand4

* Group outputs run along the entry row to the NOR4 at the encoder end: 109, 82, 54 and 27 um at
* 0.2 fF per um.
cgroup3 group3_b vss 21.7f
cgroup2 group2_b vss 16.3f
cgroup1 group1_b vss 10.9f
cgroup0 group0_b vss 5.4f

* NOR4 with its four series PMOS at 3.36 um each (leaf cell), high when every group matches
xall group0_b group1_b group2_b group3_b all_match vdd vss sigtag_nor4

* Buffer: a small first stage keeps the NOR4's load light (its series PMOS are its weak side), and
* the ematch inverter drives the 50 um ematch route and the encoder's input gates.
xbuf1 all_match all_match_b vdd vss sigtag_inv_1
xbuf2 all_match_b ematch vdd vss sigtag_ematch_inv
.ends sigtag_matchtree
