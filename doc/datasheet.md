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
one cycle, holds key until just after clk falls and reads hit and hit_index at the next rising clk
edge. hit_index then addresses the translation RAM, and a miss starts a page-table walk. The controller holds one valid flag per
entry and presents them on valid[15:0], so an entry that is invalid (after a flush, at power-up,
or while it is refilled) never hits. A refill writes the new tag into the victim entry with one
wen pulse while the controller holds that entry's valid low.

multi_hit should never be set in a correct TLB. The encoder still returns the lowest matching
index, so the macro behaves deterministically, and the controller can treat multi_hit as a
machine-check condition or flush the duplicates.

Tags are never read back. A struck cell that recovers needs no scrubbing. A flip needs charge on
both groups of one cell at once: with 150 fC on one group, 10.35 fC on one node of the other at
sf on the drawn tile (the sharing margin, see Radiation hardening; the schematic cell without its
wiring flips at 4.48 fC). The controller can repair a
flipped tag by rewriting the entry from its page tables. A strike that hits a cell or a match
tree while a lookup is being captured can cost that lookup a miss, and so a page-table walk; in
the capture decks it never gave a wrong result, for lookups with at most one matching entry
(Strikes during a lookup, below).

## Function

| Operation | What the macro does |
|---|---|
| Lookup | key is compared with every entry. An entry matches when all 16 bits are equal and its valid flag is high. At the rising clk edge with search high, the registers take hit, the lowest matching index and multi_hit, and at the following falling edge they take them again. The outputs give the result where both samples agree and a miss (all outputs 0) where they differ. With no match, hit and hit_index read 0. |
| Search low | clk is gated off the registers, which keep the last result. |
| Write | While wen is high, the word line of entry waddr is open and the entry takes wdata. |
| Reset | rst_n low clears hit, hit_index and multi_hit at once. The stored tags are not reset. |
| Power-up | The tags are undefined. The controller must hold valid low for every entry until it is written. |

The encoder captures a lookup only where search is high at a rising clk edge, through the kit's
integrated clock gate, which passes that whole clock pulse to both register sets. The clock may
therefore run free at 50 MHz while the registers draw current only on lookups. The second sample
is what keeps a strike out of the result: a glitch shorter than the clock's high time can spoil
one sample at most, and the disagreement reads as a miss.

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
| hit | output | From the registers: at least one valid entry matched |
| hit_index[3:0] | output | From the registers: lowest valid matching entry, 0 on a miss |
| multi_hit | output | From the registers: two or more valid entries matched |
| vdd, vss | supply | 1.62 to 1.98 V |

## Timing

All times are at the pins, at every corner of the supply and temperature range.

| Parameter | Min | Max | Unit | Notes |
|---|---|---|---|---|
| clk period | 20 | | ns | 50 MHz |
| clk high time | 5 | | ns | the separation of the two samples; the capture bench runs at this minimum |
| key setup to the capturing clk edge | 5 | | ns | the specification's search time; the slowest corner needs 3.234 ns (search bench, ss, extracted tiles, CI run on e59cbb1) |
| key and valid hold after the falling clk edge that follows the capturing edge | 1 | | ns | the capture bench and the function bench (back-to-back lookups) change the key at this minimum |
| search setup to the capturing clk edge | 5 | | ns | raised with the key in every bench |
| search low before a rising clk edge that does not capture | 5 | | ns | search falling later leaves it open whether the clock gate passes the edge; the model registers X there |
| search hold after the capturing clk edge | 2 | | ns | |
| valid setup to the capturing clk edge | 5 | | ns | valid moves no earlier than key |
| hit, hit_index, multi_hit valid after clk falls | | 4 | ns | 3.11 ns at the slow corner (OpenSTA on the routed encoder, slow Liberty, 5% derate); on transistors the outputs settled 3.54 ns after the fall at ss and 3.19 ns at sf in one nominal run each (macro bench, CI run on df91384, extracted tiles, the rest schematic); the function benches read them at 4 ns |
| hit, hit_index, multi_hit held after the next rising clk edge | 0.6 | | ns | 0.61 ns at the fast corner, same source; after a capturing edge they show a miss until the next falling edge unless the new result equals the old one |
| waddr and wdata setup to wen rising | 1 | | ns | the decoder needs at most 0.17 ns (decoder check deck, schematic, ss at 105 C, `make crossings` on 2585e73) |
| waddr and wdata hold after wen falling | 2 | | ns | the decoder needs at most 0.68 ns (decoder check deck, schematic, ss at 105 C, `make crossings` on 2585e73) |
| wen pulse width | 5 | | ns | the word line at the far end stays open for the pulse width within 0.04 ns; the function bench writes with this pulse, its address and data set up 1 ns before it and changed 2 ns after it |
| rst_n low after power-up | 4 | | ns | as run in every bench; rst_n is released 6 ns before the first clk edge |
| rst_n release after a rising clk edge | 2 | 5 | ns | clear of both sampling edges, as the encoder's constraints time it; the benches release it before the first edge, with clk low |

The macro writes back to back: a write may follow a write at once, and a lookup may follow a write
as soon as the write's hold is over (the function bench writes entry 4 right after entry 3 and
then finds entry 3's new tag).

## Figures

The figures below come from one run of `.ci/run` on a clean clone of commit e59cbb1, in which
`signoff run` judged the transistor benches, the model benches and the encoder's flow against the
specification, except where a section or a row names another run (the search-delay table's older
block figures, `make capture-window`, `make seu-mismatch`, `make crossings` and the like). The
Source column says what each figure rests on:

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
| search delay, key to register inputs plus setup (ns) | at most 5 | 1.967 | 3.234 | 1.479 | 2.804 | 2.470 | extracted |
| search energy, 16 random keys of which 15 miss and one hits (pJ a lookup) | at most 8 | 7.812 | | | | | extracted |
| average power, 1 MHz lookups of random keys that miss, clk at 50 MHz (uW) | at most 10 | 8.412 | | | | | extracted |
| array retention leakage, random tags, key and wdata 0000 (nA) | at most 200 at tt, 2,000 at ff (stretch) | 5.498 | | 305.1 | | | extracted |
| upsets after 150 fC on one group | 0 | 0 | 0 | 0 | 0 | 0 | extracted |
| recovery after 150 fC on one group (ns) | at most 2 | 0.687 | 0.903 | 0.574 | 0.919 | 0.709 | extracted |
| write time, worst of 40 mismatch samples (ns) | at most 5 | | 0.366 | | | 0.303 | schematic |
| glitch at the entry's match output after 50 fC on a net of the cell of entry 15, bit 15 (ns, stretch) | at most 0.8 | 0 | 0.466 | 0 | 0.572 | 0 | extracted |
| model search delay against the extracted path (%) | at most 15 | 10.24 | | | | | model and extracted |
| model strike cases that behave otherwise, of 68 | 0 | 0 | 0 | 0 | 0 | 0 | model |
| upsets after 150 fC on one group and 8 fC on one node of the other (the project's own row) | 0 | 0 | 0 | 0 | 0 | 0 | extracted |
| false hit at ematch after 50 fC on a net of the match tree in a one-bit miss (ns, the project's own row) | at most 0.8 | 0.122 | 0.555 | 0 | 0.547 | 0.349 | schematic tree |
| encoder setup slack at 50 MHz, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.03 | | | | | flow |
| encoder hold slack (ns) | at least 0 | 0.59 | | | | | flow |
| encoder detailed-routing violations | 0 | 0 | | | | | flow |
| encoder bench failures and unknown outputs after reset | 0 | 0 and 0 | | | | | Icarus, source and flow netlist |
| wrong captures under 1 pC and 150 fC on either group of three cells, of 12 struck (the project's own row) | 0 | 0 | 0 | 0 | 0 | 0 | extracted path |
| the model's wrong captures, and its right captures where the transistors registered a miss (the project's own rows) | 0 and 0 | 0 and 0 of 432 | 0 and 0 of 216 | 0 and 0 of 108 | 0 and 0 of 216 | 0 and 0 of 108 | model |

Lookups that each hit one entry take more than 8 pJ a lookup at tt. With lookups that each hit
one entry, the macro can draw more than 10 uW at 1 MHz.

Recovery and write time are nominal figures beside the worst of samples under the kit's mismatch.
The seu deck recovers in 0.903 ns at ss and 0.919 ns at sf nominally, and in up to 0.929 and
0.947 ns over 10 mismatch samples (`make seu-mismatch` on the tree of e59cbb1, extracted tile;
cell notes). The write takes 0.353 ns at ss and 0.294 ns at fs nominally (`signoff sim
signoff/sigtag.toml write --samples 0` on the same tree, schematic), and the row above gives the
worst of its 40 samples.

The glitch width is met. The leakage at ff meets 2 uA with random contents, and misses it where
every entry differs from the key in one bit alone while wdata stands against the stored bits: the
NOR4's series PMOS, at L 0.15 um, then sits off with the supply across it. A glitch at the match
output reaches the registers only where it overlaps the setup and hold window of a capturing edge
(Glitches at ematch, below).

The drawn tile alone (its own sign-off in the same run): zero DRC errors in the kit's KLayout
deck and in Magic's full rules, LVS matched (160 devices, 28 ports), and no upset of its 32 cells
under 150 fC on either group at tt, ss and ff. It measures 27.18 x 34.155 um (928.33 um2) and tiles
at 27.18 x 33.44 um, straight across and mirrored upward, which a 2 x 2 arrangement checks for
DRC and joined lines. The diffusions of a cell's two groups lie at least 9.94 um apart, and the
drains of each storage pair (a and c, b and d) at least 9.95 um (n+) and 10.58 um (p+).

### Model figures

The model bench characterises the blocks at tt in CI, where its row is; at the other corners it
runs with `make bench-model CORNER=ss` and the like. At tt, in the same run:

| Figure | Model | Transistors |
|---|---|---|
| search delay, worst of the path deck's lookups (ns) | 2.167 | 1.966 (extracted path of entries 14 and 15) |
| search delay over the search case set (ns) | 2.167 | 1.967 (search bench) |
| energy a lookup over the energy case set (pJ) | 9.298 | 7.812 (energy bench) |
| array leakage, 256 cells and 16 match trees (nA) | 5.420 | 5.498 (leakage bench) |
| idle current of the whole macro (nA) | 85.16 | not run |
| energy of one write (pJ) | 5.88 | |

The model counts energy from the release of rst_n over the energy bench's own window (25 to
345 ns), and divides it by the same 16 lookups. It charges a search-line toggle with a column's
energy, a match-node toggle with its tree's share and an ematch toggle with the rest of the tree
and the encoder's logic behind it, a capture with its clock part and a part for each registered
output that moves, and an idle clock edge with the gated clock's own energy. An edge out of an
unknown value costs nothing. Its leakage adds the idle current of every periphery block, each
read from the model bench's timing deck. The 19.0% by which its energy exceeds the transistors'
is not yet traced (17.2% on 750960e, with one register set, and 12.4% with the first cut's cell);
the leakage bench senses the array's own supply (cells and trees) and the model reads 1.4% below
it.

## Search delay

The search delay runs from the key pin to the last move of the encoder's register inputs, plus
the register setup. The model times every lookup as the sum of its blocks, each characterised on
its own transistor bench with its real load at the corner (the model bench's block deck):
the search-line driver for the key edge, the tristate XOR of the cell, the match tree (NAND4,
NOR4 and buffer) and the encoder. A miss-to-hit lookup takes the rising edges of the XOR and the
tree, and a hit-to-miss lookup the falling ones. The columns come from three runs:

- the transistor search delay at every corner, and every figure of the tt row: the CI run on
  e59cbb1 named above (search bench; the model bench's block deck and the model at tt);
- the block figures and the model search delay at ff and fs: `signoff sim signoff/sigtag.toml
  model --corner C` on the tree of 750960e, with the encoder of one register set;
- the block figures at ss and sf: the timing deck of the same bench on the same tree. At ss and sf
  the model stops before it runs (a negative idle current in its timing deck, listed in
  signoff/pending as model_cold_idle).

The rows at ff, fs, ss and sf therefore mix an older encoder into the block and model columns;
the two-sample encoder takes about 0.13 ns more at tt (0.859 against 0.733 ns).

| Corner | search-line driver, key rise / fall | XOR, match rise / fall | tree, ematch rise / fall | encoder | setup | model search delay | transistor search delay |
|---|---|---|---|---|---|---|---|
| tt | 0.242 / 0.219 | 0.222 / 0.266 | 0.434 / 0.698 | 0.859 | 0.102 | 2.167 | 1.967 |
| ff | 0.187 / 0.179 | 0.158 / 0.213 | 0.309 / 0.513 | 0.530 | 0.063 | 1.506 (750960e) | 1.479 |
| fs | 0.277 / 0.246 | 0.259 / 0.430 | 0.600 / 0.866 | 0.864 | 0.116 | 2.553 (750960e) | 2.470 |
| ss | 0.383 / 0.335 | 0.323 / 0.406 | 0.694 / 1.150 | 1.335 | 0.194 | not run | 3.234 |
| sf | 0.350 / 0.317 | 0.309 / 0.257 | 0.556 / 0.996 | 1.221 | 0.243 | not run | 2.804 |

The model uses the worst block figure for every lookup, so it overestimates the faster lookups.
At tt the model bench also simulates the extracted transistor path of entries 14 and 15 over
nine lookups of the search case set. The worst lookup takes 1.966 ns there and 2.167 ns in the
model, 10.24% apart (the specification allows 15%; CI run on e59cbb1). Lookup by lookup the model
reads 7.0% to 46.6% above the transistors. The largest gap is the key ff00 after 00ff, where all
16 inputs of entry 15's tree fall together and the tree switches faster than for the one slowest
input that the model charges.

## Radiation hardening

A particle strike is modelled as a double-exponential current (5 ps rise, 150 ps fall) on every
struck drain, toward the other rail. A strike on one group of a cell can move only one node of
each pair that holds the same level, and the other group restores it. With 150 fC on both
movable drains of one group no cell flips at any corner, and all four nodes are back within 10%
of their rails in at most 0.919 ns (sf, seu bench, extracted tile). That is a nominal figure: the
seu bench runs without mismatch, and on the first cut ten mismatch samples at sf recovered up to
6% later than its nominal run (design review R5-11); the resized cell has not been sampled. Nodes a and c hold the stored
bit, b and d its complement. Group 1 can move a and one of b and d, group 2 c and the
other, depending on which drain of each node sits at the level that a strike can pull.

The figures of this section come from the model_strike bench in the run named above, except the
extracted tile's sharing margin, which `make share` bisects outside CI. Recovery grows with the
charge on the struck group. Each figure is the worst of both stored values and both groups, with
the struck cell inside the extracted tile (the bench's recovery deck). No case flipped:

| Corner | 50 fC | 150 fC | 1 pC |
|---|---|---|---|
| tt | 0.414 ns | 0.687 ns | 0.945 ns |
| ss | 0.614 ns | 0.903 ns | 1.154 ns |
| ff | 0.338 ns | 0.574 ns | 0.840 ns |
| sf | 0.656 ns | 0.919 ns | 1.163 ns |
| fs | 0.463 ns | 0.709 ns | 0.980 ns |

### Strike boundary

A cell flips only when both groups collect charge at once, and the charge that the second group
needs is small. The table gives, for 20, 50, 150 and 1000 fC on both movable drains of the first
group, the least charge on one movable node of the other group, at the same moment, that flips
the cell. It comes from the model_strike bench's bisection on one schematic cell with its real
loads (12 runs a search, brackets under 1%; a finer time step moved the figures by -3.7% to
+2.5% at tt, cell notes). "none" means no flip up to 300 fC.

| Corner | stored bit | first group (nodes) | second node | 20 fC | 50 fC | 150 fC | 1 pC |
|---|---|---|---|---|---|---|---|
| tt | 0 | 1 (a, d) | c | 95.0 | 10.8 | 8.42 | 9.42 |
| tt | 0 | 1 (a, d) | b | 38.9 | 29.6 | 9.07 | 9.13 |
| tt | 0 | 2 (c, b) | a | 92.7 | 13.5 | 11.3 | 12.2 |
| tt | 0 | 2 (c, b) | d | 39.9 | 30.1 | 10.0 | 10.2 |
| tt | 1 | 1 (a, b) | c | 37.9 | 29.2 | 9.13 | 9.25 |
| tt | 1 | 1 (a, b) | d | 96.8 | 13.7 | 11.0 | 11.7 |
| tt | 1 | 2 (c, d) | a | 40.6 | 30.5 | 10.1 | 10.2 |
| tt | 1 | 2 (c, d) | b | 90.4 | 10.5 | 8.58 | 9.60 |
| ss | 0 | 1 (a, d) | c | 29.2 | 5.79 | 5.17 | 5.97 |
| ss | 0 | 1 (a, d) | b | 21.6 | 14.0 | 7.20 | 7.29 |
| ss | 0 | 2 (c, b) | a | 26.4 | 7.67 | 7.11 | 7.71 |
| ss | 0 | 2 (c, b) | d | 22.2 | 12.8 | 7.76 | 7.86 |
| ss | 1 | 1 (a, b) | c | 21.4 | 13.6 | 7.25 | 7.34 |
| ss | 1 | 1 (a, b) | d | 30.1 | 7.48 | 6.81 | 7.43 |
| ss | 1 | 2 (c, d) | a | 22.4 | 13.3 | 7.76 | 7.86 |
| ss | 1 | 2 (c, d) | b | 25.4 | 5.90 | 5.40 | 6.16 |
| ff | 0 | 1 (a, d) | c | 155 | 49.6 | 10.3 | 10.2 |
| ff | 0 | 1 (a, d) | b | 59.5 | 47.8 | 12.1 | 10.6 |
| ff | 0 | 2 (c, b) | a | 154 | 43.0 | 13.3 | 13.0 |
| ff | 0 | 2 (c, b) | d | 62.1 | 49.9 | 13.1 | 12.2 |
| ff | 1 | 1 (a, b) | c | 58.0 | 47.2 | 11.9 | 10.9 |
| ff | 1 | 1 (a, b) | d | 159 | 51.9 | 13.3 | 12.5 |
| ff | 1 | 2 (c, d) | a | 63.7 | 50.6 | 13.2 | 11.9 |
| ff | 1 | 2 (c, d) | b | 149 | 40.9 | 10.2 | 10.2 |
| sf | 0 | 1 (a, d) | c | 33.7 | 5.17 | 4.48 | 5.54 |
| sf | 0 | 1 (a, d) | b | 21.9 | 14.7 | 7.52 | 7.57 |
| sf | 0 | 2 (c, b) | a | 29.0 | 6.94 | 6.32 | 7.25 |
| sf | 0 | 2 (c, b) | d | 22.7 | 13.5 | 8.21 | 8.26 |
| sf | 1 | 1 (a, b) | c | 21.6 | 14.3 | 7.57 | 7.67 |
| sf | 1 | 1 (a, b) | d | 34.5 | 6.81 | 6.05 | 6.89 |
| sf | 1 | 2 (c, d) | a | 22.9 | 13.9 | 8.21 | 8.26 |
| sf | 1 | 2 (c, d) | b | 28.3 | 5.27 | 4.65 | 5.72 |
| fs | 0 | 1 (a, d) | c | 54.2 | 10.3 | 9.07 | 9.60 |
| fs | 0 | 1 (a, d) | b | 31.7 | 20.1 | 7.86 | 8.06 |
| fs | 0 | 2 (c, b) | a | 52.8 | 13.1 | 11.9 | 12.2 |
| fs | 0 | 2 (c, b) | d | 32.3 | 19.7 | 8.80 | 8.96 |
| fs | 1 | 1 (a, b) | c | 30.5 | 19.4 | 7.91 | 8.11 |
| fs | 1 | 1 (a, b) | d | 56.2 | 13.0 | 11.7 | 11.9 |
| fs | 1 | 2 (c, d) | a | 33.5 | 20.4 | 8.80 | 8.96 |
| fs | 1 | 2 (c, d) | b | 50.6 | 10.3 | 9.30 | 9.66 |

Above 50 fC on the first group the boundary is nearly flat: the first group has already pulled
its nodes across, and the second group decides the outcome with 4.5 to 13 fC. At 20 fC the first
group's nodes are only partly moved, so the second needs more, most at ff.

The same strike with equal charge on one node of each group (no other drain struck) needs far
more:

| Corner | stored bit | pair 1 | pair 2 | pair 3 | pair 4 |
|---|---|---|---|---|---|
| tt | 0 | a, c: 176 | a, b: 34.1 | d, c: 34.9 | d, b: 52.0 |
| tt | 1 | a, c: 52.0 | a, d: 35.2 | b, c: 33.6 | b, d: 176 |
| ss | 0 | a, c: 157 | a, b: 21.3 | d, c: 21.8 | d, b: 39.2 |
| ss | 1 | a, c: 39.5 | a, d: 22.0 | b, c: 21.2 | b, d: 157 |
| ff | 0 | a, c: 192 | a, b: 48.5 | d, c: 50.0 | d, b: 66.8 |
| ff | 1 | a, c: 66.3 | a, d: 50.4 | b, c: 47.7 | b, d: 192 |
| sf | 0 | a, c: 175 | a, b: 21.5 | d, c: 22.2 | d, b: 36.9 |
| sf | 1 | a, c: 37.2 | a, d: 22.3 | b, c: 21.3 | b, d: 175 |
| fs | 0 | a, c: 128 | a, b: 28.0 | d, c: 28.5 | d, b: 46.6 |
| fs | 1 | a, c: 46.6 | a, d: 28.9 | b, c: 27.4 | b, d: 128 |

The model flips a cell where the second group's charge reaches the boundary, interpolated between
these first charges, or where both nodes of a pair reach its equal-charge figure, and the
model_strike bench checks 68 such cases a corner on both sides of every figure with 50 and 150 fC
on the first group, both groups first, both stored values, and a second strike 0.3 ns into the
recovery of the first (model notes).

### Sharing margin

The sharing margin is the least charge on one node of the other group that flips the cell while
the struck group carries 150 fC, the seu bench's charge. On the extracted tile, whose nodes carry
their drawn wiring, it is higher than on the schematic cell (`make share`, a bisection
with the struck cell inside the tile, on the tree of 2585e73, cell notes). The first cut gave
4.25 fC at sf and 8.10 fC at ff on the tile; the latch and access devices are now twice as wide:

| Corner | one cell, 150 fC first (fC) | one cell, 1 pC first (fC) | extracted tile, 150 fC first (fC) |
|---|---|---|---|
| tt | 8.42 | 9.13 | 16.90 |
| ss | 5.17 | 5.97 | 11.31 |
| ff | 10.22 | 10.22 | 21.59 |
| sf | 4.48 | 5.54 | 10.35 |
| fs | 7.86 | 8.06 | 14.46 |

The two groups of a cell lie at least 9.94 um apart, diffusion to diffusion (entry 0 of the tile;
9.95 um in entry 1), and the drains of the storage pairs a and c, and b and d, at least 9.95 um
(n+) and 10.58 um (p+), as the layout script reads them back from the drawn geometry.

In practice a particle that leaves 150 fC on the drains of one group still flips the
cell if the drains of the other group, 9.9 um away, collect more than 10.35 fC at sf (21.59 fC
at ff) on one node at the same moment. How much of a track's charge spreads over that distance
depends on the particle, its angle and the substrate, which none of these benches model, so the
tolerance of a real strike is known only where its charge at the far group can be bounded below
the margin. A row of the project's own, share_no_flip, holds the extracted tile at 8 fC on the
second group at every corner so that a later change cannot lower the margin unnoticed.

### Glitches at ematch

A strike that the cell survives can still move its match node, and a strike on the match tree
moves ematch directly. The width below is the time ematch spends on the wrong side of half
supply, from the glitch bench (50 fC on each movable net of the struck cell, in the extracted
tile, during a matching search) and the glitch_tree bench (50 and 150 fC on each movable net of
the schematic tree, in a matching search and in a search that misses one bit), in the run named
above (ns):

| Strike | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 50 fC on a net of the cell of entry 15, bit 15, matching search | 0 | 0.466 | 0 | 0.572 | 0 |
| 50 fC on the tree, matching search | 0 | 0.518 | 0 | 0.463 | 0.291 |
| 150 fC on the tree, matching search | 0.524 | 0.757 | 0.365 | 0.671 | 0.773 |
| 50 fC on the tree, one-bit miss (a false hit) | 0.122 | 0.555 | 0 | 0.547 | 0.349 |
| 150 fC on the tree, one-bit miss (a false hit) | 0.922 | 1.516 | 0.618 | 1.456 | 0.969 |

A cell of bits 3 to 0, whose group enters the NOR4 at its slow input, gives a wider glitch.

A glitch lost in a matching search would make the lookup a miss, and a false hit in a missing
search a wrong index, if it lay across a sampling edge alone. The two samples turn both into a
miss (Strikes during a lookup, below). The 150 fC false hit is the longest, 1.516 ns at ss, from a
NAND4 output held high by one PMOS in a one-bit miss. It misses the project's stretch bar of
0.8 ns and is listed as open.

### Strikes during a lookup

A strike that reaches the match lines while a lookup is being sampled can change what one
register set takes. The encoder takes every lookup twice, on the rising and on the falling edge
of the clock pulse, and reports it only where both samples agree. A glitch shorter than the clock
high time reaches one sample at most, so the worst a strike on one group of a cell can do is a
miss, which costs a page-table walk. Where the lookup should have missed anyway, the disagreement
gives the right answer.

The capture decks strike the extracted path of entries 14 and 15 in a clock of 5 ns high time,
the least the macro allows, with the key moving 1 ns after each falling edge, and read what the
outputs show after the falling edge (cell notes). Strikes of 150 fC and 1 pC on either group of a
matching cell of the hit entry, or of the one cell that makes entry 14 miss (a false second match
in a hit, and a false hit in a miss), give these captures in `make capture-window`, 0.25 ns
steps from 3 ns before the rising edge to 0.5 ns after it and from 2 ns after it to 0.5 ns after
the falling edge, with four offsets more (a strike at each offset, one lookup each):

| Corner | Charge | Cell targets | Struck captures | Right | Miss | Wrong | Not right, ns before the rising edge | ns before the falling edge |
|---|---|---|---|---|---|---|---|---|
| tt | 150 fC | 6 | 204 | 168 | 36 | 0 | 1.75 to 0.5 | 1.5 to 0.25 |
| tt | 1 pC | 6 | 204 | 159 | 45 | 0 | 2 to 0.5 | 1.75 to 0.25 |
| ss | 1 pC | 6 | 204 | 138 | 66 | 0 | 3 to 0.75 | 2.75 to 0.25 |
| sf | 1 pC | 6 | 204 | 143 | 61 | 0 | 2.5 to 0.5 | 2.25 to 0.25 |
| ff | 1 pC | 3 (group 1) | 102 | 86 | 16 | 0 | 1.25 to 0.25 | 1.25 to 0.25 |
| fs | 1 pC | 3 (group 1) | 102 | 79 | 23 | 0 | 2 to 0.5 | 2 to 0.5 |

The two windows of one lookup never overlap: at ss the first ends 0.75 ns before the rising edge
and the second begins 2.75 ns before the falling edge, 2.25 ns after the rising one. A false hit
on a missing lookup never gave a capture that was not right, since the sample without it says
miss. Strikes of 1 pC on the tree's nets (ematch and the NAND4 output of bits 12 to 15, entries
14 and 15, tt) gave 103 right captures, 33 misses and none wrong in 136.

Before the second sample, the same strikes on the same path registered wrong results (a wrong
index, a false hit, a false multi_hit) from 2 ns to 0.5 ns before the edge at tt (encoder notes).
The runs, their CPU and the netlist each ran on are in the cell notes. Group 2 at ff and fs,
150 fC beyond tt, 50 fC and a lookup of two matching entries have not been struck yet.

The model takes the window from these runs. A strike on a cell that lands more than `to` and less
than `from` ns before a sampling edge makes the struck entry's match line X in that sample, and
the model's encoder compares its two samples as the transistors' does, so such a lookup registers
X (or a miss), never a definite wrong result. `from` is the first offset of the sweep before the
earliest miss at the corner, where every capture was right, and `to` the first after the latest
miss: 2.25 and 0 ns at tt, 4.0 and 0 at ss, 2.75 and 0 at sf, 1.5 and 0 at ff, 2.25 and 0.25 at
fs (benches/model/capture_window.txt, read off the table of the cell notes). The model_strike
bench strikes the model as the sweep struck the transistors, at every offset and for every
target and charge that the sweep ran at the corner, and holds at 0 both the model's wrong
captures and its right captures where the transistors registered a miss. It runs the model
without block delays, since it has no parameter file; a delay only moves when a recovering
line turns definite again, and every definite sample of an unflipped cell is the unstruck result.
Where the transistors registered the right result, the model registers X or a miss for some
offsets next to the window (captures that it leaves open; figures in the model notes).

## Plots

![Lookup](sigtag_lookup.png)

One lookup of the search bench at tt (bit 0 alone moves entry 15 from miss to hit), with the
extracted tiles. Drawn by `make plots` (tools/plots.py) from the run named above.

![Strike](sigtag_strike.png)

150 fC on both movable drains of group 1, at tt and at sf (the slowest recovery; dashed, the 2 ns
limit), seu bench on
the extracted tile. Drawn by `make plots` (tools/plots.py) from the run named above.

![Tile](sigtag_tile.png)

The drawn tile of 2 entries by 4 bits (27.18 x 34.155 um). Drawn by `make tile-png`
(layout/tile_png.py) from the tile's GDS.
