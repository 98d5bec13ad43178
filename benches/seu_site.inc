* One match cell in the far column of the far entry, with the loads it sees in the macro.
* Shared by the seu and glitch decks. The cell under test is xcell; its key and write data come in
* through kit buffers and the macro's own search-line and bit-line drivers.
*
* Loads of the other 15 cells, lumped into one device of the summed width (gate and junction
* areas scale with width):
*   bit line: 15 off access drains (W 1 each) and 192 um of wire (38.4 fF)
*   word line: 15 x 4 access gates (W 1 each) and 2 x 96 um of wire (38.4 fF), held low by the
*     decoder's inv_8
*   search line: 15 tristate enable gates, NMOS W 0.42 and PMOS W 0.84, and 38.4 fF of wire
*   match node: its entry's real match tree, the other 15 match inputs held high (matching)
.subckt seu_site key_src wdata_src vdd vss

xkey_pin key_src vss vss vdd vdd key sky130_fd_sc_hd__buf_2
xwdata_pin wdata_src vss vss vdd vdd wdata sky130_fd_sc_hd__buf_2
xsldrv key sl slb vdd vss sigtag_sldrv
xbldrv wdata bl blb vdd vss sigtag_bldrv
xwl_drv vdd wl vdd vss sigtag_inv_8

xcell wl bl blb sl slb match vdd vss sigtag_cell

* bit lines
xbl_load bl vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=15 ad=4.35 as=4.35 pd=38.7 ps=38.7
xblb_load blb vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=15 ad=4.35 as=4.35 pd=38.7 ps=38.7
cbl bl vss 38.4f
cblb blb vss 38.4f
* word line
xwl_load vss wl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=60 ad=17.4 as=17.4 pd=154.8 ps=154.8
cwl wl vss 38.4f
* search lines
xsl_n vss sl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
xsl_p vdd sl vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12.6 ad=3.654 as=3.654 pd=33.9 ps=33.9
xslb_n vss slb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
xslb_p vdd slb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12.6 ad=3.654 as=3.654 pd=33.9 ps=33.9
csl sl vss 38.4f
cslb slb vss 38.4f
* match node: the cell is bit 15, at the far end of its group's match wire
cmatch match vss 4.8f
xtree match vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd ematch vdd vss sigtag_matchtree
cematch ematch vss 10f
.ends seu_site
