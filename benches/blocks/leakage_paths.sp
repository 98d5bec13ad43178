sigtag leakage paths: one cell in each state and one match tree in each input pattern, each on its own supply

.include spice/sigtag_matchtree.sp

* Four cells, stored bit s and key bit k, as the leakage bench holds them: word line low, write
* data 0 (bl low, blb high). A cell whose key differs from its bit drives match low, so the PMOS
* stacks of both tristates hold the supply.
.subckt cell_site key_level key_b vdd vss high
xcell vss vss high key_level key_b match vdd vss sigtag_cell
* the match node's NAND4 input, on the other supply so that only the cell is sensed
xgroup match high high high group_b high vss sigtag_nand4
.ends cell_site

vground vss 0 0
vhigh high 0 {vdd}

vs0k0 vdd_s0k0 0 {vdd}
vs0k1 vdd_s0k1 0 {vdd}
vs1k0 vdd_s1k0 0 {vdd}
vs1k1 vdd_s1k1 0 {vdd}
xs0k0 vss high vdd_s0k0 vss high cell_site
xs0k1 high vss vdd_s0k1 vss high cell_site
xs1k0 vss high vdd_s1k0 vss high cell_site
xs1k1 high vss vdd_s1k1 vss high cell_site
.ic v(xs0k0.xcell.a)=0 v(xs0k0.xcell.c)=0 v(xs0k0.xcell.b)={vdd} v(xs0k0.xcell.d)={vdd}
.ic v(xs0k1.xcell.a)=0 v(xs0k1.xcell.c)=0 v(xs0k1.xcell.b)={vdd} v(xs0k1.xcell.d)={vdd}
.ic v(xs1k0.xcell.a)={vdd} v(xs1k0.xcell.c)={vdd} v(xs1k0.xcell.b)=0 v(xs1k0.xcell.d)=0
.ic v(xs1k1.xcell.a)={vdd} v(xs1k1.xcell.c)={vdd} v(xs1k1.xcell.b)=0 v(xs1k1.xcell.d)=0

* Trees: every group missing one bit (the usual idle state), one group missing (its NOR4 holds one
* off PMOS), and a hit (every NAND4 output low). Each ematch drives a kit inverter as in the encoder.
vmiss vdd_miss 0 {vdd}
vone vdd_one 0 {vdd}
vhit vdd_hit 0 {vdd}
xmiss vss high high high vss high high high vss high high high vss high high high ematch_miss
+ vdd_miss vss sigtag_matchtree
xone high high high high high high high high high high high high vss high high high ematch_one
+ vdd_one vss sigtag_matchtree
xhit high high high high high high high high high high high high high high high high ematch_hit
+ vdd_hit vss sigtag_matchtree
xload_miss ematch_miss vss vss high high load_miss sky130_fd_sc_hd__inv_2
xload_one ematch_one vss vss high high load_one sky130_fd_sc_hd__inv_2
xload_hit ematch_hit vss vss high high load_hit sky130_fd_sc_hd__inv_2

.control
save v(vdd_s0k0) i(vs0k0) i(vs0k1) i(vs1k0) i(vs1k1) i(vmiss) i(vone) i(vhit)
+ v(xs0k0.xcell.a) v(xs1k0.xcell.a) v(ematch_miss) v(ematch_hit)

* Idle current from a transient after the presets settle, never from the operating point alone.
tran 0.1n 30n
let failures = 0

* the cells must still hold their presets
meas tran a_s0 find v(xs0k0.xcell.a) at=30n
meas tran a_s1 find v(xs1k0.xcell.a) at=30n
meas tran em_miss find v(ematch_miss) at=30n
meas tran em_hit find v(ematch_hit) at=30n
let half = v(vdd_s0k0)[0] / 2
if a_s0 > half
  let failures = failures + 1
end
if a_s1 < half
  let failures = failures + 1
end
if em_miss > half
  let failures = failures + 1
end
if em_hit < half
  let failures = failures + 1
end

* supply current over the last 10 ns, in nA drawn
* a measure that fails keeps the -1 set before it
foreach name s0k0 s0k1 s1k0 s1k1 miss one hit
  let i_$name = -1
  meas tran i_$name avg i(v$name) from=20n to=30n
  let value = i_$name
  if value = -1
    let failures = failures + 1
  end
end
let cell_match_na = -(i_s0k0 + i_s1k1) / 2 * 1e9
let cell_miss_na = -(i_s0k1 + i_s1k0) / 2 * 1e9
let tree_miss_na = -i_miss * 1e9
let tree_one_na = -i_one * 1e9
let tree_hit_na = -i_hit * 1e9
echo "failures = $&failures"
echo "cell_match_na = $&cell_match_na"
echo "cell_miss_na = $&cell_miss_na"
echo "tree_miss_na = $&tree_miss_na"
echo "tree_one_group_na = $&tree_one_na"
echo "tree_hit_na = $&tree_hit_na"
rusage all > rusage.txt
.endc
.end
