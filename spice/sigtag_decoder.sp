* sigtag_decoder: 4-to-16 write word-line decoder

.subckt sigtag_decoder waddr3 waddr2 waddr1 waddr0 wen wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8
+ wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 vdd vss

* address complements: inv_1, each drives two NAND2 inputs
xaddr_inv0 waddr0 waddr0_b vdd vss sigtag_inv_1
xaddr_inv1 waddr1 waddr1_b vdd vss sigtag_inv_1
xaddr_inv2 waddr2 waddr2_b vdd vss sigtag_inv_1
xaddr_inv3 waddr3 waddr3_b vdd vss sigtag_inv_1

* predecode, low pair and high pair: NAND2 then inv_4, which drives four NAND3 inputs and 192 um of wire
xpre_low0_nand waddr1_b waddr0_b pre_low0_b vdd vss sigtag_nand2
xpre_low0_inv pre_low0_b pre_low0 vdd vss sigtag_inv_4
xpre_low1_nand waddr1_b waddr0 pre_low1_b vdd vss sigtag_nand2
xpre_low1_inv pre_low1_b pre_low1 vdd vss sigtag_inv_4
xpre_low2_nand waddr1 waddr0_b pre_low2_b vdd vss sigtag_nand2
xpre_low2_inv pre_low2_b pre_low2 vdd vss sigtag_inv_4
xpre_low3_nand waddr1 waddr0 pre_low3_b vdd vss sigtag_nand2
xpre_low3_inv pre_low3_b pre_low3 vdd vss sigtag_inv_4

xpre_high0_nand waddr3_b waddr2_b pre_high0_b vdd vss sigtag_nand2
xpre_high0_inv pre_high0_b pre_high0 vdd vss sigtag_inv_4
xpre_high1_nand waddr3_b waddr2 pre_high1_b vdd vss sigtag_nand2
xpre_high1_inv pre_high1_b pre_high1 vdd vss sigtag_inv_4
xpre_high2_nand waddr3 waddr2_b pre_high2_b vdd vss sigtag_nand2
xpre_high2_inv pre_high2_b pre_high2 vdd vss sigtag_inv_4
xpre_high3_nand waddr3 waddr2 pre_high3_b vdd vss sigtag_nand2
xpre_high3_inv pre_high3_b pre_high3 vdd vss sigtag_inv_4

* wen buffer: inv_4 then inv_8, which drives the wen input of 16 NAND3 and 192 um of wire
xwen1 wen wen_b vdd vss sigtag_inv_4
xwen2 wen_b wen_buf vdd vss sigtag_inv_8

* Each predecode line and the buffered wen run the 192 um height of the array beside the word
* line drivers, so they carry the same 38.4 fF estimate as a bit line.
cpre_low0 pre_low0 vss 38.4f
cpre_low1 pre_low1 vss 38.4f
cpre_low2 pre_low2 vss 38.4f
cpre_low3 pre_low3 vss 38.4f
cpre_high0 pre_high0 vss 38.4f
cpre_high1 pre_high1 vss 38.4f
cpre_high2 pre_high2 vss 38.4f
cpre_high3 pre_high3 vss 38.4f
cwen_buf wen_buf vss 38.4f

* word lines; wen takes the NAND3 input next to the output because it arrives last. The inv_8
* drives a word line of 64 access gates and 2 x 96 um of wire, about 135 fF (word line 0.29 ns
* after wen at tt in the decoder check deck).
xword0_nand wen_buf pre_high0 pre_low0 word0_b vdd vss sigtag_nand3
xword0_drv word0_b wl0 vdd vss sigtag_inv_8
xword1_nand wen_buf pre_high0 pre_low1 word1_b vdd vss sigtag_nand3
xword1_drv word1_b wl1 vdd vss sigtag_inv_8
xword2_nand wen_buf pre_high0 pre_low2 word2_b vdd vss sigtag_nand3
xword2_drv word2_b wl2 vdd vss sigtag_inv_8
xword3_nand wen_buf pre_high0 pre_low3 word3_b vdd vss sigtag_nand3
xword3_drv word3_b wl3 vdd vss sigtag_inv_8
xword4_nand wen_buf pre_high1 pre_low0 word4_b vdd vss sigtag_nand3
xword4_drv word4_b wl4 vdd vss sigtag_inv_8
xword5_nand wen_buf pre_high1 pre_low1 word5_b vdd vss sigtag_nand3
xword5_drv word5_b wl5 vdd vss sigtag_inv_8
xword6_nand wen_buf pre_high1 pre_low2 word6_b vdd vss sigtag_nand3
xword6_drv word6_b wl6 vdd vss sigtag_inv_8
xword7_nand wen_buf pre_high1 pre_low3 word7_b vdd vss sigtag_nand3
xword7_drv word7_b wl7 vdd vss sigtag_inv_8
xword8_nand wen_buf pre_high2 pre_low0 word8_b vdd vss sigtag_nand3
xword8_drv word8_b wl8 vdd vss sigtag_inv_8
xword9_nand wen_buf pre_high2 pre_low1 word9_b vdd vss sigtag_nand3
xword9_drv word9_b wl9 vdd vss sigtag_inv_8
xword10_nand wen_buf pre_high2 pre_low2 word10_b vdd vss sigtag_nand3
xword10_drv word10_b wl10 vdd vss sigtag_inv_8
xword11_nand wen_buf pre_high2 pre_low3 word11_b vdd vss sigtag_nand3
xword11_drv word11_b wl11 vdd vss sigtag_inv_8
xword12_nand wen_buf pre_high3 pre_low0 word12_b vdd vss sigtag_nand3
xword12_drv word12_b wl12 vdd vss sigtag_inv_8
xword13_nand wen_buf pre_high3 pre_low1 word13_b vdd vss sigtag_nand3
xword13_drv word13_b wl13 vdd vss sigtag_inv_8
xword14_nand wen_buf pre_high3 pre_low2 word14_b vdd vss sigtag_nand3
xword14_drv word14_b wl14 vdd vss sigtag_inv_8
xword15_nand wen_buf pre_high3 pre_low3 word15_b vdd vss sigtag_nand3
xword15_drv word15_b wl15 vdd vss sigtag_inv_8
.ends sigtag_decoder
