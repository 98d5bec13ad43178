* Entries 14 and 15 across all 16 bits as the four drawn tiles, with the loads they see in the macro.
* Shared by the model's timing and path decks.
*
* Each search line carries the enable gates of the other 14 entries (NMOS W 0.42 and PMOS W 2
* at L 0.2 each), lumped into one device of each type, and 46.8 fF of wire outside the tile. Word lines are
* held low and the bit lines hold wdata low, as between writes. Every match node goes to its entry's
* match tree, whose ematch carries its 50 um route (10 fF) to the encoder outside.
.subckt critical_rows key15 key14 key13 key12 key11 key10 key9 key8 key7 key6 key5 key4 key3 key2
+ key1 key0 ematch15 ematch14 vdd_col vdd_cell vdd_tree15 vdd_tree14 vdd_pins vss

* search-line drivers
xsldrv15 key15 sl15 slb15 vdd_col vss sigtag_sldrv
xsldrv14 key14 sl14 slb14 vdd_col vss sigtag_sldrv
xsldrv13 key13 sl13 slb13 vdd_col vss sigtag_sldrv
xsldrv12 key12 sl12 slb12 vdd_col vss sigtag_sldrv
xsldrv11 key11 sl11 slb11 vdd_col vss sigtag_sldrv
xsldrv10 key10 sl10 slb10 vdd_col vss sigtag_sldrv
xsldrv9 key9 sl9 slb9 vdd_col vss sigtag_sldrv
xsldrv8 key8 sl8 slb8 vdd_col vss sigtag_sldrv
xsldrv7 key7 sl7 slb7 vdd_col vss sigtag_sldrv
xsldrv6 key6 sl6 slb6 vdd_col vss sigtag_sldrv
xsldrv5 key5 sl5 slb5 vdd_col vss sigtag_sldrv
xsldrv4 key4 sl4 slb4 vdd_col vss sigtag_sldrv
xsldrv3 key3 sl3 slb3 vdd_col vss sigtag_sldrv
xsldrv2 key2 sl2 slb2 vdd_col vss sigtag_sldrv
xsldrv1 key1 sl1 slb1 vdd_col vss sigtag_sldrv
xsldrv0 key0 sl0 slb0 vdd_col vss sigtag_sldrv

* other 14 entries and the wire of each search line
xsl15_n vss sl15 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xsl15_p vdd_col sl15 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
csl15 sl15 vss 46.8f
xslb15_n vss slb15 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xslb15_p vdd_col slb15 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
cslb15 slb15 vss 46.8f
xsl14_n vss sl14 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xsl14_p vdd_col sl14 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
csl14 sl14 vss 46.8f
xslb14_n vss slb14 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xslb14_p vdd_col slb14 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
cslb14 slb14 vss 46.8f
xsl13_n vss sl13 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xsl13_p vdd_col sl13 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
csl13 sl13 vss 46.8f
xslb13_n vss slb13 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xslb13_p vdd_col slb13 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
cslb13 slb13 vss 46.8f
xsl12_n vss sl12 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xsl12_p vdd_col sl12 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
csl12 sl12 vss 46.8f
xslb12_n vss slb12 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xslb12_p vdd_col slb12 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
cslb12 slb12 vss 46.8f
xsl11_n vss sl11 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xsl11_p vdd_col sl11 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
csl11 sl11 vss 46.8f
xslb11_n vss slb11 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xslb11_p vdd_col slb11 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
cslb11 slb11 vss 46.8f
xsl10_n vss sl10 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xsl10_p vdd_col sl10 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
csl10 sl10 vss 46.8f
xslb10_n vss slb10 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xslb10_p vdd_col slb10 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
cslb10 slb10 vss 46.8f
xsl9_n vss sl9 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xsl9_p vdd_col sl9 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
csl9 sl9 vss 46.8f
xslb9_n vss slb9 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xslb9_p vdd_col slb9 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
cslb9 slb9 vss 46.8f
xsl8_n vss sl8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xsl8_p vdd_col sl8 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
csl8 sl8 vss 46.8f
xslb8_n vss slb8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xslb8_p vdd_col slb8 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
cslb8 slb8 vss 46.8f
xsl7_n vss sl7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xsl7_p vdd_col sl7 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
csl7 sl7 vss 46.8f
xslb7_n vss slb7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xslb7_p vdd_col slb7 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
cslb7 slb7 vss 46.8f
xsl6_n vss sl6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xsl6_p vdd_col sl6 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
csl6 sl6 vss 46.8f
xslb6_n vss slb6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xslb6_p vdd_col slb6 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
cslb6 slb6 vss 46.8f
xsl5_n vss sl5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xsl5_p vdd_col sl5 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
csl5 sl5 vss 46.8f
xslb5_n vss slb5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xslb5_p vdd_col slb5 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
cslb5 slb5 vss 46.8f
xsl4_n vss sl4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xsl4_p vdd_col sl4 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
csl4 sl4 vss 46.8f
xslb4_n vss slb4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xslb4_p vdd_col slb4 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
cslb4 slb4 vss 46.8f
xsl3_n vss sl3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xsl3_p vdd_col sl3 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
csl3 sl3 vss 46.8f
xslb3_n vss slb3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xslb3_p vdd_col slb3 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
cslb3 slb3 vss 46.8f
xsl2_n vss sl2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xsl2_p vdd_col sl2 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
csl2 sl2 vss 46.8f
xslb2_n vss slb2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xslb2_p vdd_col slb2 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
cslb2 slb2 vss 46.8f
xsl1_n vss sl1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xsl1_p vdd_col sl1 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
csl1 sl1 vss 46.8f
xslb1_n vss slb1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xslb1_p vdd_col slb1 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
cslb1 slb1 vss 46.8f
xsl0_n vss sl0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xsl0_p vdd_col sl0 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
csl0 sl0 vss 46.8f
xslb0_n vss slb0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
xslb0_p vdd_col slb0 vdd_col vdd_col sky130_fd_pr__pfet_01v8 L=0.2 W=28 ad=8.12 as=8.12 pd=64.12 ps=64.12
cslb0 slb0 vss 46.8f

* word lines low, bit lines low
xwl15_drv vdd_pins wl15 vdd_pins vss sigtag_inv_8
xwl14_drv vdd_pins wl14 vdd_pins vss sigtag_inv_8
xdata_pin vss vss vss vdd_pins vdd_pins wdata sky130_fd_sc_hd__buf_2
xbldrv15 wdata bl15 blb15 vdd_pins vss sigtag_bldrv
xbldrv14 wdata bl14 blb14 vdd_pins vss sigtag_bldrv
xbldrv13 wdata bl13 blb13 vdd_pins vss sigtag_bldrv
xbldrv12 wdata bl12 blb12 vdd_pins vss sigtag_bldrv
xbldrv11 wdata bl11 blb11 vdd_pins vss sigtag_bldrv
xbldrv10 wdata bl10 blb10 vdd_pins vss sigtag_bldrv
xbldrv9 wdata bl9 blb9 vdd_pins vss sigtag_bldrv
xbldrv8 wdata bl8 blb8 vdd_pins vss sigtag_bldrv
xbldrv7 wdata bl7 blb7 vdd_pins vss sigtag_bldrv
xbldrv6 wdata bl6 blb6 vdd_pins vss sigtag_bldrv
xbldrv5 wdata bl5 blb5 vdd_pins vss sigtag_bldrv
xbldrv4 wdata bl4 blb4 vdd_pins vss sigtag_bldrv
xbldrv3 wdata bl3 blb3 vdd_pins vss sigtag_bldrv
xbldrv2 wdata bl2 blb2 vdd_pins vss sigtag_bldrv
xbldrv1 wdata bl1 blb1 vdd_pins vss sigtag_bldrv
xbldrv0 wdata bl0 blb0 vdd_pins vss sigtag_bldrv

* drawn tiles, entry 15 on the tile's row 1
xtile_e14_b0 wl15 wl14 bl3 bl2 bl1 bl0 blb3 blb2 blb1 blb0 sl3 sl2 sl1 sl0 slb3 slb2 slb1 slb0
+ match_e15_b3 match_e15_b2 match_e15_b1 match_e15_b0 match_e14_b3 match_e14_b2 match_e14_b1
+ match_e14_b0 vdd_cell vss sigtag_tile
xtile_e14_b4 wl15 wl14 bl7 bl6 bl5 bl4 blb7 blb6 blb5 blb4 sl7 sl6 sl5 sl4 slb7 slb6 slb5 slb4
+ match_e15_b7 match_e15_b6 match_e15_b5 match_e15_b4 match_e14_b7 match_e14_b6 match_e14_b5
+ match_e14_b4 vdd_cell vss sigtag_tile
xtile_e14_b8 wl15 wl14 bl11 bl10 bl9 bl8 blb11 blb10 blb9 blb8 sl11 sl10 sl9 sl8 slb11 slb10 slb9
+ slb8 match_e15_b11 match_e15_b10 match_e15_b9 match_e15_b8 match_e14_b11 match_e14_b10
+ match_e14_b9 match_e14_b8 vdd_cell vss sigtag_tile
xtile_e14_b12 wl15 wl14 bl15 bl14 bl13 bl12 blb15 blb14 blb13 blb12 sl15 sl14 sl13 sl12 slb15
+ slb14 slb13 slb12 match_e15_b15 match_e15_b14 match_e15_b13 match_e15_b12 match_e14_b15
+ match_e14_b14 match_e14_b13 match_e14_b12 vdd_cell vss sigtag_tile

* match trees, each on its own supply so that a tree whose ematch stays put can be read alone
xtree_e15 match_e15_b15 match_e15_b14 match_e15_b13 match_e15_b12 match_e15_b11 match_e15_b10 match_e15_b9 match_e15_b8
+ match_e15_b7 match_e15_b6 match_e15_b5 match_e15_b4 match_e15_b3 match_e15_b2 match_e15_b1 match_e15_b0 ematch15 vdd_tree15 vss sigtag_matchtree
cematch_e15 ematch15 vss 10f
xtree_e14 match_e14_b15 match_e14_b14 match_e14_b13 match_e14_b12 match_e14_b11 match_e14_b10 match_e14_b9 match_e14_b8
+ match_e14_b7 match_e14_b6 match_e14_b5 match_e14_b4 match_e14_b3 match_e14_b2 match_e14_b1 match_e14_b0 ematch14 vdd_tree14 vss sigtag_matchtree
cematch_e14 ematch14 vss 10f
.ends critical_rows
