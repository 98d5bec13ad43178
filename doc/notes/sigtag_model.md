# Design notes: the timed model of the macro and its bench

rtl/sigtag_model.sv models the macro at its pins. A lookup is computed as the macro does it
(valid-gated match, lowest index, hit and multi_hit, registered on the gated clock), and every edge
is timed block by block:

    ematch rises  = key edge + max over the bits that came to match (sldrv(key edge) + xor_rise) + tree_rise
    ematch falls  = key edge + min over the bits that left the match (sldrv(key edge) + xor_fall) + tree_fall
    register inputs settle = last ematch or valid change + encoder
    search delay  = register inputs settle - key edge + setup

A capture edge that comes less than setup after the register inputs moved loads X and counts a
setup violation. A write takes wdata into the entry at the rising edge of wen and loads X where
waddr or wdata moves less than 1 ns before wen rises, while wen is high, or less than 2 ns after
it falls. Energy is counted per key bit toggle (column_pj), per ematch toggle, per captured or
idle clock edge and per write, and the array leakage (256 cells) is added over time.

strike() takes the charges on nodes a, b, c and d of one cell. Each charge moves its node through
the group whose drain can move it (a through group 1, c through group 2, b and d through group 1
or 2 by the level they hold). Two nodes struck in different groups flip the cell where the pair's
critical charge is reached on both; one group flips it only at or above its own critical charge,
which the clean cell does not have up to 1500 fC. Otherwise the cell reads X for its recovery
time and then holds its value again.

## Bench

The command bench model (tools/model_bench.py) runs at every corner in signoff's run folder:

| Step | What runs | Output |
|---|---|---|
| benches/model/timing.sp | block delays, energies and leakage on transistors: the critical rows (extracted tiles of entries 14 and 15) with their drivers, trees and the flow's encoder, a write site and two held cells | sldrv, xor, tree, encoder and setup delays; column, ematch, capture, idle clock and write energies; cell leakage |
| benches/model/strike.sp | one schematic cell with lumped loads, both states side by side; 150 fC on each group, then bisection of the flip charge of each group and each node pair between 10 and 1500 fC (seven steps) | recovery after 150 fC, flip and hold charges |
| the model in Icarus | the search case set, the energy case set and the strike cases | search delay, energy per lookup, strike_errors |
| benches/model/path.sp (tt) | entries 14 and 15 as extracted tiles with all 16 search-line drivers, both trees, the flow's encoder and its register setup sweep, over the nine lookups of tests/cases/model_path.txt | each lookup's delay (tools/path_delay.py), and delay_error_pct against the model on the same lookups |

The strike cases are taken from the transistor runs and from the specification. A 150 fC strike on
one group must recover. A node pair struck on both groups must flip at the least charge that
flipped the transistor cell, hold at the largest charge that it held, and do at 1.5 times the
flip charge what the transistor cell did there. strike_errors counts the cases in which the model
does otherwise.

## Results

From `.ci/run` on a clean clone of 2ea61bf (the flow's encoder netlist, tiles and kit cells
extracted, the cell of the strike deck and the leaf gates schematic):

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| sldrv rise / fall (ns) | 0.178 / 0.170 | 0.284 / 0.257 | 0.141 / 0.139 | 0.261 / 0.245 | 0.212 / 0.195 |
| xor rise / fall (ns) | 0.238 / 0.197 | 0.380 / 0.303 | 0.179 / 0.156 | 0.401 / 0.193 | 0.238 / 0.316 |
| tree rise / fall (ns) | 0.403 / 0.557 | 0.672 / 0.890 | 0.288 / 0.409 | 0.525 / 0.746 | 0.554 / 0.683 |
| encoder (ns) | 0.732 | 1.338 | 0.530 | 1.210 | 0.864 |
| setup (ns) | 0.102 | 0.194 | 0.063 | 0.243 | 0.116 |
| model search delay (ns) | 1.766 | 3.009 | 1.299 | 2.653 | 2.191 |
| transistor search delay, search bench (ns) | 1.767 | 2.943 | 1.309 | 2.599 | 2.213 |
| strike cases, errors | 28, 0 | 24, 0 | 28, 0 | 24, 0 | 28, 0 |

At tt the path deck and the model agree on the worst of the nine lookups within 1.52% (1.740 ns
against 1.766 ns). The model takes the slowest input position of the tree and the slowest encoder
case for every lookup, so lookup by lookup it reads up to 42% high, most where all 16 inputs of a
tree fall together (key ff00 after 00ff). The slowest encoder case is the return from a double
hit (entries 15 and 0) to the single hit at 15. No lookup of the path deck meets it, and leaving
it out would move the model's worst lookup 23% above the path on the earlier Yosys netlist (a run
of the timing deck without it, on that netlist). It stays in, because the model must time every
lookup of the macro, not only those of the path deck.

The Pc-gated-by-d fault (tests/faults/circuit_pc_gated_by_d.patch) makes the one-group flip
charge of state 0, group 1 fall to 14.8 to 29.9 fC over the corners (strike deck on the patched
cell, cell notes), so the model flips the cell under a 150 fC one-group strike and model_strike
fails. The fault's CI run had not finished when this note was written.

## Design failures

- The first CI run with the model (clean clone of 3394410) failed the model bench at ss: the timing
  deck read the register inputs only up to 2.45 ns after each key edge, and with the flow's
  encoder (1.34 ns from ematch at ss) they settle about 2.8 ns after the key. The deck counted 16
  failed measures and the bench failed, as it must. Fix: the inputs are read until 2.2 ns after
  ematch, short of the next ematch edge and of the ematch0 cases at 84 ns. A first try without
  the 84 ns bound read 2.12 ns at ss, the ematch0 case's own response, and was dropped.
- In the same run signoff refused the fault pc_gated_by_d, because model_strike already failed
  without it.

## Run time

The model bench took 735 s of CPU over its five corners in that run: the timing deck 100 to 162 s a
corner, the strike deck about 4 s, the path deck 79 s at tt, and the model well under a second.
