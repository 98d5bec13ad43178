# sigtag datasheet

sigtag is a radiation-hardened tag-match macro of 16 entries by 16 bits for the fully associative
TLB of a processor, on SKY130. It compares a 16-bit search key with all 16 stored tags at once and
registers whether a valid entry matched (hit), the lowest matching index (hit_index) and whether
more than one matched (multi_hit). Every bit is an STG DICE cell: a dual-interlocked latch whose
transistors are split into two groups placed several microns apart, so that the charge one
particle leaves in one group cannot flip the cell. The match element of each bit is a pair of
tristate inverters built into the same two groups. The macro runs from one supply of 1.62 to
1.98 V over -40 to 105 C, has no trim, and draws a few microwatts at 1 MHz of lookups.

## Use in a TLB

In a TLB we keep the virtual page tags in sigtag and the translations in an ordinary RAM of 16
words. On each lookup the TLB controller puts the virtual page number on key, raises search for
one cycle and reads hit and hit_index after the next rising clk edge. hit_index then addresses the
translation RAM, and a miss starts a page-table walk. The controller holds one valid flag per
entry and presents them on valid[15:0], so an entry that is invalid (after a flush, at power-up,
or while it is refilled) never hits. A refill writes the new tag into the victim entry with one
wen pulse while the controller holds that entry's valid low.

multi_hit should never be set in a correct TLB. The encoder still returns the lowest matching
index, so the macro behaves deterministically, and the controller can treat multi_hit as a
machine-check condition or flush the duplicates.

Tags are never read back. A struck cell that recovers needs no scrubbing. A flip needs charge on
both groups of one cell at once: with 150 fC on one group, at least 10 fC on one node of the other
at the slowest corner (the sharing margin, see Radiation hardening). The controller can repair a
flipped tag by rewriting the entry from its page tables. A strike can still disturb a lookup that
is being captured while the cell recovers, as the glitch figures below show.

## Function

| Operation | What the macro does |
|---|---|
| Lookup | key is compared with every entry. An entry matches when all 16 bits are equal and its valid flag is high. At the rising clk edge with search high, the registers take hit, the lowest matching index and multi_hit. With no match, hit and hit_index read 0. |
| Search low | clk is gated off the registers, which keep the last result. |
| Write | While wen is high, the word line of entry waddr is open and the entry takes wdata. |
| Reset | rst_n low clears hit, hit_index and multi_hit at once. The stored tags are not reset. |
| Power-up | The tags are undefined. The controller must hold valid low for every entry until it is written. |

The encoder captures a lookup only where search is high at a rising clk edge, through the kit's
integrated clock gate. The clock may therefore run free at 50 MHz while the registers draw
current only on lookups.

## Pins

| Pin | Direction | Description |
|---|---|---|
| key[15:0] | input | Search key, full CMOS levels |
| valid[15:0] | input | Entry valid flags, from the TLB controller |
| search | input | Lookup strobe: the rising clk edge that sees it high captures the result |
| clk | input | Clock, up to 50 MHz, may run free |
| rst_n | input | Asynchronous reset of the result registers, active low |
| wdata[15:0] | input | Write data |
| waddr[3:0] | input | Entry to write |
| wen | input | Write enable, active high |
| hit | output | Registered: at least one valid entry matched |
| hit_index[3:0] | output | Registered: lowest valid matching entry, 0 on a miss |
| multi_hit | output | Registered: two or more valid entries matched |
| vdd, vss | supply | 1.62 to 1.98 V |

## Timing

All times are at the pins, at every corner of the supply and temperature range.

| Parameter | Min | Max | Unit | Notes |
|---|---|---|---|---|
| clk period | 20 | | ns | 50 MHz |
| key setup to the capturing clk edge | 5 | | ns | the specification's search time; the slowest corner needs 3.310 ns (search bench, ss) |
| key hold after the capturing clk edge | 2 | | ns | as run in every transistor bench |
| search setup to the capturing clk edge | 5 | | ns | raised with the key in every bench |
| search hold after the capturing clk edge | 2 | | ns | |
| valid setup to the capturing clk edge | 5 | | ns | valid moves no earlier than key |
| waddr and wdata setup to wen rising | 1 | | ns | the decoder needs at most 0.17 ns (decoder check deck, ss) |
| waddr and wdata hold after wen falling | 2 | | ns | the decoder needs at most 0.68 ns (decoder check deck, ss at 105 C) |
| wen pulse width | 5 | | ns | the word line at the far end stays open for the pulse width within 0.04 ns |
| rst_n low after power-up | 4 | | ns | as run in every bench; rst_n is released 6 ns before the first clk edge |

The macro writes back to back: a write may follow a write at once, and a lookup may follow a write
as soon as the write's hold is over (the function bench writes entry 4 right after entry 3 and
then finds entry 3's new tag).

## Figures

Every figure below comes from one run of `.ci/run` on a clean clone of commit 979be41, in which
`signoff run` judged the transistor benches, the model benches and the encoder's flow against the
specification. Its Source column says what each figure rests on:

- extracted: the transistor bench simulates the drawn tile from its extraction where the figure
  is made (the critical entries 14 and 15, bits 0 to 3 of every entry, and the struck cell), with
  the rest of the array as the schematic with estimated wire loads;
- schematic: the transistor bench simulates the schematic alone;
- model: the timed model, with parameters characterised at the same corner in the same run.

Every bench simulates the encoder from the flow's routed netlist with the kit cells extracted from
their layouts.

### Specification rows

| Figure | Limit | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|---|
| lookups right after back-to-back writes (function) | at least 16 of 17 | 17 | 17 | 17 | 17 | 17 | extracted |
| lookups of all 16 entries at 50 MHz (function_typical) | at least 20 | 20 | | | | | extracted |
| search delay, key to register inputs plus setup (ns) | at most 5 | 1.767 | 2.943 | 1.309 | 2.599 | 2.213 | extracted |
| search energy, 16 random keys with one hit (pJ a lookup) | at most 8 | 5.928 | | | | | extracted |
| average power, 1 MHz lookups, clk at 50 MHz (uW) | at most 10 | 6.890 | | | | | extracted |
| array retention leakage (nA) | at most 200 at tt | 69.43 | | 24,357 | | | extracted |
| upsets after 150 fC on one group | 0 | 0 | 0 | 0 | 0 | 0 | extracted |
| recovery after 150 fC on one group (ns) | at most 2 | 0.906 | 1.215 | 0.739 | 1.277 | 0.878 | extracted |
| write time, worst of 40 mismatch samples (ns) | at most 5 | | 0.296 | | | 0.219 | schematic |
| glitch at the entry's match output after 50 fC (ns, stretch) | at most 0.8 | 0.523 | 1.011 | 0 | 0.931 | 0.630 | extracted |
| model search delay against the extracted path (%) | at most 15 | 1.52 | | | | | model and extracted |
| model strike cases that behave otherwise, of 68 | 0 | 0 | 0 | 0 | 0 | 0 | model |
| upsets after 150 fC on one group and 3 fC on one node of the other (the project's own row) | 0 | 0 | 0 | 0 | 0 | 0 | extracted |
| encoder setup slack at 50 MHz, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.97 | | | | | flow |
| encoder hold slack (ns) | at least 0 | 0.47 | | | | | flow |
| encoder detailed-routing violations | 0 | 0 | | | | | flow |
| encoder bench failures and unknown outputs after reset | 0 | 0 and 0 | | | | | Icarus, source and flow netlist |

The leakage at ff (105 C) is the specification's stretch figure of 2,000 nA and is not met. The
kit's off current rises about 3,600 times from tt to ff, and no leakage design work has been done
yet. The glitch width is a stretch figure too, met at tt, ff and fs and missed at ss and sf. A
glitch at the match output reaches the registers only where it overlaps the setup and hold
window of a capturing edge.

The drawn tile alone (its own sign-off in the same run): zero DRC errors in the kit's KLayout
deck and in Magic's full rules, LVS matched (160 devices, 28 ports), and no upset of its 32 cells
under 150 fC on either group at tt, ss and ff. It measures 27.18 x 25.515 um (693.50 um2). The
diffusions of a cell's two groups lie at least 7.78 um apart, and the drains of each storage pair
(a and c, b and d) at least 7.79 um (n+) and 8.62 um (p+).

### Model figures

The model bench characterises the blocks at tt in CI, where its row is; at the other corners it
runs with `make bench-model CORNER=ss` and the like. At tt, in the same run:

| Figure | Model | Transistors |
|---|---|---|
| search delay, worst of the path deck's lookups (ns) | 1.766 | 1.740 (extracted path of entries 14 and 15) |
| search delay over the search case set (ns) | 1.766 | 1.767 (search bench) |
| energy a lookup over the energy case set (pJ) | 6.662 | 5.928 (energy bench) |
| array leakage, 256 cells and 16 match trees (nA) | 65.11 | 69.43 (leakage bench) |
| idle current of the whole macro (nA) | 137.7 | not run |
| energy of one write (pJ) | 3.81 | |

The model counts energy from the release of rst_n over the energy bench's own window (25 to
345 ns), and divides it by the same 16 lookups. It charges a search-line toggle with a column's
energy, a match-node toggle with its tree's share and an ematch toggle with the rest of the tree
and the encoder's logic behind it, a capture with its clock part and a part for each registered
output that moves, and an idle clock edge with the gated clock's own energy. An edge out of an
unknown value costs nothing. Its leakage adds the idle current of every periphery block, each
read from the model bench's timing deck. The 12.4% by which its energy exceeds the transistors'
is not yet traced; the leakage bench senses the array's own supply (cells and trees) and the
model reads 6.2% below it.

## Search delay

The search delay runs from the key pin to the last move of the encoder's register inputs, plus
the register setup. The model times every lookup as the sum of its blocks, each characterised on
its own transistor bench with its real load at the corner (the model bench's block deck):
the search-line driver for the key edge, the tristate XOR of the cell, the match tree (NAND4,
NOR4 and buffer) and the encoder. A miss-to-hit lookup takes the rising edges of the XOR and the
tree, and a hit-to-miss lookup the falling ones. The tt row is from the run named above. The model
bench ran at every corner only in the earlier CI run on 2ea61bf, whose block decks and model gave
the same tt figures, so the other rows are from that run.

| Corner | search-line driver, key rise / fall | XOR, match rise / fall | tree, ematch rise / fall | encoder | setup | model search delay | transistor search delay |
|---|---|---|---|---|---|---|---|
| tt | 0.178 / 0.170 | 0.238 / 0.197 | 0.403 / 0.557 | 0.732 | 0.102 | 1.766 | 1.767 |
| ss | 0.284 / 0.257 | 0.380 / 0.303 | 0.672 / 0.890 | 1.338 | 0.194 | 3.009 | 2.943 |
| ff | 0.141 / 0.139 | 0.179 / 0.156 | 0.288 / 0.409 | 0.530 | 0.063 | 1.299 | 1.309 |
| sf | 0.261 / 0.245 | 0.401 / 0.193 | 0.525 / 0.746 | 1.210 | 0.243 | 2.653 | 2.599 |
| fs | 0.212 / 0.195 | 0.238 / 0.316 | 0.554 / 0.683 | 0.864 | 0.116 | 2.191 | 2.213 |

The model uses the worst block figure for every lookup, so it overestimates the faster lookups.
At tt the model bench also simulates the extracted transistor path of entries 14 and 15 over
nine lookups of the search case set. The worst lookup takes 1.740 ns there and 1.766 ns
in the model, 1.52% apart (the specification allows 15%). Lookup by lookup the model reads 1.5%
to 42% above the transistors. The largest gap is the key ff00 after 00ff, where all 16 inputs of
entry 15's tree fall together and the tree switches faster than for the one slowest input that
the model charges.

## Radiation hardening

A particle strike is modelled as a double-exponential current (5 ps rise, 150 ps fall) on every
struck drain, toward the other rail. A strike on one group of a cell can move only one node of
each pair that holds the same level, and the other group restores it. With 150 fC on both
movable drains of one group no cell flips at any corner, and all four nodes are back within 10%
of their rails in at most 1.277 ns (sf, seu bench, extracted tile). Nodes a and c hold the stored
bit, b and d its complement. Group 1 can move a and one of b and d, group 2 c and the
other, depending on which drain of each node sits at the level that a strike can pull.

The figures of this section come from the model_strike bench in the run named above, except the
extracted tile's sharing margin, which `make share` bisects outside CI. Recovery grows with the
charge on the struck group. Each figure is the worst of both stored values and both groups, with
the struck cell inside the extracted tile (the bench's recovery deck). No case flipped:

| Corner | 50 fC | 150 fC | 1 pC |
|---|---|---|---|
| tt | 0.730 ns | 0.906 ns | 1.180 ns |
| ss | 1.065 ns | 1.215 ns | 1.477 ns |
| ff | 0.549 ns | 0.739 ns | 1.019 ns |
| sf | 1.128 ns | 1.277 ns | 1.528 ns |
| fs | 0.717 ns | 0.878 ns | 1.157 ns |

### Strike boundary

A cell flips only when both groups collect charge at once, and the charge that the second group
needs is small. The table gives, for 20, 50, 150 and 1000 fC on both movable drains of the first
group, the least charge on one movable node of the other group, at the same moment, that flips
the cell. It comes from the model_strike bench's bisection on one schematic cell with its real
loads (12 runs a search, brackets under 1%; a finer time step moved the figures by -3.7% to
+2.5% at tt, cell notes). "none" means no flip up to 300 fC.

| Corner | stored bit | first group (nodes) | second node | 20 fC | 50 fC | 150 fC | 1 pC |
|---|---|---|---|---|---|---|---|
| tt | 0 | 1 (a, d) | c | 5.34 | 4.08 | 4.31 | 3.76 |
| tt | 0 | 1 (a, d) | b | 13.7 | 4.40 | 3.67 | 3.69 |
| tt | 0 | 2 (c, b) | a | 5.97 | 4.74 | 4.98 | 4.37 |
| tt | 0 | 2 (c, b) | d | 13.6 | 4.29 | 3.74 | 3.78 |
| tt | 1 | 1 (a, b) | c | 13.6 | 4.42 | 3.76 | 3.81 |
| tt | 1 | 1 (a, b) | d | 6.08 | 4.74 | 4.92 | 4.31 |
| tt | 1 | 2 (c, d) | a | 13.8 | 4.40 | 3.74 | 3.78 |
| tt | 1 | 2 (c, d) | b | 5.17 | 4.05 | 4.29 | 3.74 |
| ss | 0 | 1 (a, d) | c | 2.75 | 2.47 | 2.77 | 2.72 |
| ss | 0 | 1 (a, d) | b | 6.20 | 3.04 | 3.00 | 3.00 |
| ss | 0 | 2 (c, b) | a | 3.34 | 3.04 | 3.30 | 3.26 |
| ss | 0 | 2 (c, b) | d | 5.82 | 2.98 | 2.97 | 2.95 |
| ss | 1 | 1 (a, b) | c | 6.12 | 3.10 | 3.08 | 3.08 |
| ss | 1 | 1 (a, b) | d | 3.28 | 2.98 | 3.22 | 3.16 |
| ss | 1 | 2 (c, d) | a | 5.93 | 3.00 | 2.98 | 2.97 |
| ss | 1 | 2 (c, d) | b | 2.80 | 2.54 | 2.80 | 2.77 |
| ff | 0 | 1 (a, d) | c | 32.7 | 4.31 | 3.95 | 3.81 |
| ff | 0 | 1 (a, d) | b | 23.5 | 9.36 | 4.05 | 3.71 |
| ff | 0 | 2 (c, b) | a | 31.9 | 5.01 | 4.83 | 4.45 |
| ff | 0 | 2 (c, b) | d | 23.7 | 9.02 | 4.29 | 3.93 |
| ff | 1 | 1 (a, b) | c | 23.3 | 9.30 | 4.21 | 3.90 |
| ff | 1 | 1 (a, b) | d | 33.3 | 4.98 | 4.62 | 4.29 |
| ff | 1 | 2 (c, d) | a | 24.0 | 9.25 | 4.23 | 3.86 |
| ff | 1 | 2 (c, d) | b | 31.1 | 4.29 | 4.08 | 3.76 |
| sf | 0 | 1 (a, d) | c | 2.37 | 2.09 | 2.47 | 2.44 |
| sf | 0 | 1 (a, d) | b | 6.40 | 3.30 | 3.20 | 3.20 |
| sf | 0 | 2 (c, b) | a | 2.89 | 2.59 | 2.95 | 2.91 |
| sf | 0 | 2 (c, b) | d | 6.05 | 3.24 | 3.18 | 3.16 |
| sf | 1 | 1 (a, b) | c | 6.36 | 3.38 | 3.30 | 3.28 |
| sf | 1 | 1 (a, b) | d | 2.82 | 2.52 | 2.86 | 2.82 |
| sf | 1 | 2 (c, d) | a | 6.12 | 3.28 | 3.20 | 3.18 |
| sf | 1 | 2 (c, d) | b | 2.41 | 2.12 | 2.51 | 2.47 |
| fs | 0 | 1 (a, d) | c | 4.89 | 4.16 | 4.23 | 3.81 |
| fs | 0 | 1 (a, d) | b | 9.66 | 3.28 | 3.10 | 3.10 |
| fs | 0 | 2 (c, b) | a | 5.54 | 4.83 | 4.89 | 4.48 |
| fs | 0 | 2 (c, b) | d | 9.48 | 3.40 | 3.28 | 3.24 |
| fs | 1 | 1 (a, b) | c | 9.48 | 3.36 | 3.24 | 3.22 |
| fs | 1 | 1 (a, b) | d | 5.61 | 4.80 | 4.83 | 4.37 |
| fs | 1 | 2 (c, d) | a | 9.78 | 3.38 | 3.22 | 3.20 |
| fs | 1 | 2 (c, d) | b | 4.80 | 4.13 | 4.21 | 3.81 |

Above 50 fC on the first group the boundary is nearly flat: the first group has already pulled
its nodes across, and the second group decides the outcome with a few fC. At 20 fC the first
group's nodes are only partly moved, so the second needs more, most at ff.

The same strike with equal charge on one node of each group (no other drain struck) needs far
more:

| Corner | stored bit | pair 1 | pair 2 | pair 3 | pair 4 |
|---|---|---|---|---|---|
| tt | 0 | a, c: 79.3 | a, b: 15.2 | d, c: 15.1 | d, b: 21.0 |
| tt | 1 | a, c: 21.0 | a, d: 15.4 | b, c: 15.1 | b, d: 79.3 |
| ss | 0 | a, c: 68.4 | a, b: 9.17 | d, c: 9.02 | d, b: 15.7 |
| ss | 1 | a, c: 15.7 | a, d: 9.09 | b, c: 9.09 | b, d: 68.4 |
| ff | 0 | a, c: 89.9 | a, b: 22.9 | d, c: 23.1 | d, b: 29.2 |
| ff | 1 | a, c: 29.2 | a, d: 23.2 | b, c: 22.7 | b, d: 89.9 |
| sf | 0 | a, c: 81.2 | a, b: 9.17 | d, c: 9.02 | d, b: 14.3 |
| sf | 1 | a, c: 14.3 | a, d: 9.09 | b, c: 9.09 | b, d: 81.2 |
| fs | 0 | a, c: 55.4 | a, b: 12.8 | d, c: 12.8 | d, b: 19.6 |
| fs | 1 | a, c: 19.6 | a, d: 13.0 | b, c: 12.7 | b, d: 55.4 |

The model flips a cell where the second group's charge reaches the boundary, interpolated between
these first charges, or where both nodes of a pair reach its equal-charge figure, and the
model_strike bench checks 68 such cases a corner on both sides of every figure with 50 and 150 fC
on the first group, both groups first, both stored values, and a second strike 0.3 ns into the
recovery of the first (model notes).

### Sharing margin

The sharing margin is the least charge on one node of the other group that flips the cell while
the struck group carries 150 fC, the seu bench's charge. On the extracted tile, whose nodes carry
their drawn wiring, it is higher than on the schematic cell (`make share`, a bisection
with the struck cell inside the tile, on d1ada11, cell notes):

| Corner | one cell, 150 fC first (fC) | one cell, 1 pC first (fC) | extracted tile, 150 fC first (fC) |
|---|---|---|---|
| tt | 3.67 | 3.69 | 7.09 |
| ss | 2.77 | 2.72 | 4.96 |
| ff | 3.95 | 3.71 | 8.10 |
| sf | 2.47 | 2.44 | 4.25 |
| fs | 3.10 | 3.10 | 5.93 |

The two groups of a cell lie at least 7.78 um apart, diffusion to diffusion (entry 0 of the tile;
7.79 um in entry 1), and the drains of the storage pairs a and c, and b and d, at least 7.79 um
(n+) and 8.62 um (p+), as the layout script reads them back from the drawn geometry.

In practice a particle that leaves 150 fC on the drains of one group still flips the
cell if the drains of the other group, 7.8 um away, collect more than 4.25 fC at sf (8.10 fC at
ff) on one node at the same moment. How much of a track's charge spreads over that distance
depends on the particle, its angle and the substrate, which none of these benches model, so the
tolerance of a real strike is known only where its charge at the far group can be bounded below
the margin. A row of the project's own, share_no_flip, holds the extracted tile at 3 fC on the
second group at every corner so that a later change cannot lower the margin unnoticed.

## Plots

![Lookup](sigtag_lookup.png)

One lookup of the search bench at tt (bit 0 alone moves entry 15 from miss to hit), with the
extracted tiles. Drawn by `make plots` (tools/plots.py) from the run named above.

![Strike](sigtag_strike.png)

150 fC on both movable drains of group 1, at tt and at sf (the slowest recovery; dashed, the 2 ns
limit), seu bench on
the extracted tile. Drawn by `make plots` (tools/plots.py) from the run named above.

![Tile](sigtag_tile.png)

The drawn tile of 2 entries by 4 bits (27.18 x 25.515 um). Drawn by `make tile-png`
(layout/tile_png.py) from the tile's GDS.
