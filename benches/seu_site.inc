* The far corner of the array (entries 14 and 15, bits 15 to 12) as one drawn tile with the loads
* it sees in the macro. Shared by the seu and glitch decks. The cell under test is xtile.xe1_b3
* (entry 15, bit 15); the other seven cells of the tile hold the same bit and see the same key and
* write data through their own search-line and bit-line drivers, so the whole tile takes part in
* a matching search. The tile is simulated from its extraction wherever the configuration gives
* it a layout, so its own wires come from there.
*
* Loads of the other 14 entries on each column line and of the other 12 bits on each word line,
* lumped into one device of the summed width (gate and junction areas scale with width), and the
* estimated wire outside the tile (0.2 fF per um):
*   bit line: 28 off access drains (two a cell, W 2 each) and 234 um of wire (46.8 fF)
*   word line: 12 x 4 access gates (W 2 each) and 2 x 81.5 um of wire (32.6 fF), held low by the
*     decoder's inv_8
*   search line: 14 tristate enable gates, NMOS W 0.42 and PMOS W 2 (L 0.2), and 46.8 fF of wire
*   match nodes: each entry's real match tree, its other 12 inputs held high (matching)
.subckt seu_site key_src wdata_src vdd vss

xkey_pin key_src vss vss vdd vdd key sky130_fd_sc_hd__buf_2
xwdata_pin wdata_src vss vss vdd vdd wdata sky130_fd_sc_hd__buf_2
xwl_drv1 vdd wl1 vdd vss sigtag_inv_8
xwl_drv0 vdd wl0 vdd vss sigtag_inv_8
xsldrv3 key sl3 slb3 vdd vss sigtag_sldrv
xsldrv2 key sl2 slb2 vdd vss sigtag_sldrv
xsldrv1 key sl1 slb1 vdd vss sigtag_sldrv
xsldrv0 key sl0 slb0 vdd vss sigtag_sldrv
xbldrv3 wdata bl3 blb3 vdd vss sigtag_bldrv
xbldrv2 wdata bl2 blb2 vdd vss sigtag_bldrv
xbldrv1 wdata bl1 blb1 vdd vss sigtag_bldrv
xbldrv0 wdata bl0 blb0 vdd vss sigtag_bldrv

xtile wl1 wl0 bl3 bl2 bl1 bl0 blb3 blb2 blb1 blb0 sl3 sl2 sl1 sl0 slb3 slb2 slb1 slb0
+ match_e1_b3 match_e1_b2 match_e1_b1 match_e1_b0 match_e0_b3 match_e0_b2 match_e0_b1 match_e0_b0
+ vdd vss sigtag_tile

* word lines
xwl1_load vss wl1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=96 ad=27.84 as=27.84 pd=219.84 ps=219.84
xwl0_load vss wl0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=96 ad=27.84 as=27.84 pd=219.84 ps=219.84
cwl1 wl1 vss 32.6f
cwl0 wl0 vss 32.6f

* column lines of bits 15 to 12
xbl3_load bl3 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=56 ad=16.24 as=16.24 pd=128.24 ps=128.24
xbl2_load bl2 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=56 ad=16.24 as=16.24 pd=128.24 ps=128.24
xbl1_load bl1 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=56 ad=16.24 as=16.24 pd=128.24 ps=128.24
xbl0_load bl0 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=56 ad=16.24 as=16.24 pd=128.24 ps=128.24
xblb3_load blb3 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=56 ad=16.24 as=16.24 pd=128.24 ps=128.24
xblb2_load blb2 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=56 ad=16.24 as=16.24 pd=128.24 ps=128.24
xblb1_load blb1 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=56 ad=16.24 as=16.24 pd=128.24 ps=128.24
xblb0_load blb0 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=56 ad=16.24 as=16.24 pd=128.24 ps=128.24
xsl3_n vss sl3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xsl2_n vss sl2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xsl1_n vss sl1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xsl0_n vss sl0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xsl3_p vdd sl3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
xsl2_p vdd sl2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
xsl1_p vdd sl1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
xsl0_p vdd sl0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
xslb3_n vss slb3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xslb2_n vss slb2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xslb1_n vss slb1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xslb0_n vss slb0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xslb3_p vdd slb3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
xslb2_p vdd slb2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
xslb1_p vdd slb1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
xslb0_p vdd slb0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
cbl3 bl3 vss 46.8f
cbl2 bl2 vss 46.8f
cbl1 bl1 vss 46.8f
cbl0 bl0 vss 46.8f
cblb3 blb3 vss 46.8f
cblb2 blb2 vss 46.8f
cblb1 blb1 vss 46.8f
cblb0 blb0 vss 46.8f
csl3 sl3 vss 46.8f
csl2 sl2 vss 46.8f
csl1 sl1 vss 46.8f
csl0 sl0 vss 46.8f
cslb3 slb3 vss 46.8f
cslb2 slb2 vss 46.8f
cslb1 slb1 vss 46.8f
cslb0 slb0 vss 46.8f

* match trees of entries 15 and 14; the tile's bits 15 to 12 feed each tree's first NAND4
xtree1 match_e1_b3 match_e1_b2 match_e1_b1 match_e1_b0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd ematch vdd vss sigtag_matchtree
xtree0 match_e0_b3 match_e0_b2 match_e0_b1 match_e0_b0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd ematch_e0 vdd vss sigtag_matchtree
cematch ematch vss 10f
cematch_e0 ematch_e0 vss 10f
.ends seu_site
