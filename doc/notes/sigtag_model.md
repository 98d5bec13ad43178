# Design notes: the timed model of the macro and its bench

rtl/sigtag_model.sv models the macro at its pins. A lookup is computed as the macro does it
(valid-gated match, lowest index, hit and multi_hit, registered on the gated clock), and every edge
is timed block by block:

    ematch rises  = key edge + max over the bits that came to match (sldrv(key edge) + xor_rise) + tree_rise
    ematch falls  = key edge + min over the bits that left the match (sldrv(key edge) + xor_fall) + tree_fall
    register inputs settle = last ematch or valid change + encoder
    search delay  = register inputs settle - key edge + setup

A capture edge that comes less than setup_ns after the register inputs moved loads X and counts a
setup violation. The model never turns an unknown into a definite result: a struck cell that has
not recovered, an entry written with bad timing and a pin that moves inside its window all end in
X on the outputs, and the bench counts them.

## Parameters

The model reads two files of one corner. Either can be given alone.

| Plusarg | Contents | Without it |
|---|---|---|
| +sigtag_params=FILE | the block scalars below, "NAME VALUE" a line | the model runs untimed (zero block delays, no energy) and says so once |
| +sigtag_boundary=FILE | the strike boundary of one cell (next section) and the capture window (A strike just before a capture, below) | a strike is a fatal error |

| Name | Unit | Meaning |
|---|---|---|
| sldrv_rise_ns, sldrv_fall_ns | ns | key pin to search line |
| xor_rise_ns, xor_fall_ns | ns | search line to match node (the cell's tristate XOR output) |
| tree_rise_ns, tree_fall_ns | ns | match node to ematch |
| encoder_ns | ns | ematch or valid to the register inputs |
| setup_ns | ns | register setup |
| column_pj | pJ | one search-line toggle |
| match_pj | pJ | tree energy of one match node toggle, the entry's ematch not moving |
| ematch_pj | pJ | the extra for a toggle of ematch |
| capture_clock_pj | pJ | a capture that moves no output |
| capture_output_pj | pJ | the extra for each registered output that toggles |
| idle_clock_pj | pJ | a rising clk with search low |
| write_pj | pJ | one write |
| cell_leakage_na | nA | one cell |
| sldrv_leakage_na, bldrv_leakage_na | nA | the drivers of one column |
| tree_leakage_na | nA | the tree of one entry |
| decoder_leakage_na, encoder_leakage_na | nA | the whole block |
| vdd | V | supply |

tools/model_cases.py writes the parameter file from the block decks' figures and refuses to write
it with one missing. A missing, unknown, repeated or unreadable item in either file stops the
model with a fatal error, and so does a file that cannot be opened. Blank lines and lines starting
with # are skipped.

The boundary file holds, for each state S (a = c = S) and group, the charges that flip the cell.
Charges are in fC and times in ns.

| Line | Meaning |
|---|---|
| equal S X Y HOLD FLIP | X, a movable node of group 1, and Y, one of group 2, struck with the same charge |
| boundary S G FIRST NODE HOLD FLIP | every movable node of group G struck with FIRST (20, 50, 150 and 1000 fC), and NODE of the other group at the same moment with a second charge |
| recovery S G CHARGE NS | every movable node of group G struck with CHARGE (50, 150 and 1000 fC) alone, and the time until all four nodes are back within 10% of their rails |

FLIP is -1 where nothing up to the top of the search flipped, and HOLD is -1 where even the
lowest charge tried flipped. The movable nodes are a and d in group 1 and c and b in group 2 for
state 0, and a and b in group 1 and c and d in group 2 for state 1. Every line must be there
exactly once, with its node movable by the right group and its hold below its flip.

## Strikes

strike(entry, bit, qa, qb, qc, qd) takes simultaneous charges on the four nodes of one cell.
Each group's first charge Q is the smaller of the charges on its two movable nodes in the state
the cell holds, because the boundary was measured with both of them struck. The cell flips where
either of these is true:

- For a group taken as the first, a movable node of the other group carries at least
  B(S, group, Q, node). B is the boundary's FLIP interpolated linearly in Q between the
  characterised first charges and held at the end points, so a first charge above 1 pC uses the
  1 pC figure. A FLIP of -1 never flips. Between a -1 point and a finite one, B takes the
  finite figure at that point's own first charge and is never reached elsewhere.
- Both nodes of an equal pair carry at least that pair's FLIP.

Both groups are tried as the first, but a group whose first charge is below 20 fC (the lowest
characterised first charge) is not taken as the first. A strike on one movable node of a group
alone is left to the equal pairs, since nothing between the equal-charge thresholds and the
two-node boundary was characterised. Held down from 20 fC, the boundary would
read a few fC on one node as 20 fC on both nodes of that group, and the cell would flip where the
characterisation saw it hold. For example, with 150 fC on a and d, 5 fC on c and a 10 fC boundary
at 20 fC for group 2, the cell holds. Such a group still counts as the second group, and in the
equal pairs.

A cell that does not flip is disturbed until it recovers. Its recovery time is R(S, group, Q),
with Q the largest charge on the group's movable nodes, interpolated over the recovery charges in
the same way, and the longer of the two groups' times
where both were struck. A second strike on a disturbed cell is judged on the same boundary with
the larger of the old and new charge on each node, so the earlier first-group charge still
counts. It either flips the cell or extends its recovery, and never leaves a lasting X. A strike
on a cell that holds X leaves it X. strikes and flips are counted. A recovery timer's delay is
rounded to the model's 1 ps precision, so it clears the cell from half a step before its time.

As an example, take 100 fC on group 1 of a cell in state 0 with recovery points of 0.8 ns at
50 fC and 1.2 ns at 150 fC. The cell is disturbed for 1.0 ns, and a strike on c 0.97 ns later is
judged together with the 100 fC on a and d.

## Unknown results

A disturbed cell, or any cell of an entry that holds X, makes that entry's match line X at once
and for as long as it lasts. The X skips the block delays, because a delayed X could land after a
definite value that was scheduled earlier. After recovery the line is definite again at once.

A lookup registers from the valid entries (an entry with an X valid flag counts as unknown):

| Output | 1 or index | X | 0 |
|---|---|---|---|
| hit | a definite hit exists | no definite hit, an unknown entry | otherwise |
| hit_index | the lowest definite hit, with no unknown entry below it | otherwise, where any entry hits or is unknown | no hit and no unknown entry |
| multi_hit | two definite hits | definite and unknown entries add up to two or more | fewer than two together |

The outputs move at the falling edge that follows a capture, as the encoder's do. Between the next
capturing rising edge and its falling edge the encoder's outputs compare the new first sample
with the old second one (a miss for a new result), while the model holds the last result there.

Every capture that registers an X on any output, whatever the cause, is counted as an unknown
lookup. The encoder's bench uses the same function (sigtag_model_pkg::lookup) on definite inputs.

## Pin timing

| Pins | Rule | A violation |
|---|---|---|
| key, valid | stable from 5 ns before a capturing clk edge (a rising clk with search high) until 1 ns after the following falling edge, which takes the second sample; a write counts as a change | all three outputs X at the falling edge (or at once, after it), one pin_violations count |
| search | stable from 5 ns before to 2 ns after a capturing clk edge | all three outputs X, one pin_violations count |
| search | low for 5 ns before a rising clk edge that does not capture (the clock gate's setup) | the edge may capture: all three outputs X at the fall, one pin_violations count |
| wen | pulse at least 5 ns wide | the addressed entry X |
| waddr | set up 1 ns before wen rises and held until 2 ns after it falls | every entry that agrees with the old and the new address on the bits that did not change |
| wdata | set up 1 ns before wen rises and held until 2 ns after it falls | the addressed entry X |

Every write violation counts once in write_violations. For a moving address we X each entry that
a word line may have opened: waddr moving from 3 to 5 while wen is high opens 1, 3, 5 and 7. A
change exactly at a limit (key 5.000 ns before the edge) is legal. The register setup check on
the internal path (setup_violations, above) is separate from the pin checks.

## Energy and leakage

Nothing is counted before rst_n first rises, and an edge out of X or into X costs nothing. The
event energies are:

| Event | Energy |
|---|---|
| search-line toggle | column_pj |
| match node toggle | match_pj |
| ematch toggle | ematch_pj on top of its match node toggles |
| rising clk with search high | capture_clock_pj + capture_output_pj for each of hit, hit_index[3:0] and multi_hit that toggles |
| rising clk with search low | idle_clock_pj |
| wen pulse | write_pj |

The idle current is 256 cells, 16 columns of search-line and bit-line drivers, 16 trees, the
decoder and the encoder:

    leakage_na = 256 cell + 16 (sldrv + bldrv + tree) + decoder + encoder

It is drawn at vdd from the reset release on. With +energy_from_ns=T1 +energy_to_ns=T2 the bench
prints energy_window_pj, the event energy between T1 and T2 plus the leakage over the same span.
The energy per lookup is left to the bench that runs the model, which knows the lookup count of
its window.

## A strike just before a capture

The encoder takes each lookup on the rising and on the falling edge of its gated clock and
reports the first sample where both agree, a miss where they differ (encoder notes). The model
does the same with both of its samples, in four-valued logic:

    agree     = first == second          (X where an X in either leaves it open)
    hit       = first.hit & agree
    hit_index = first.index & agree
    multi_hit = first.multi & agree

A first sample with an X and a definite second one thus gives X on each output that is 1 in the
first and 0 on the others: the right result or a miss, left open. Two definite samples that
differ (a cell flipped between the edges) give a miss, as on transistors.

A strike's glitch reaches the registers through the tree and the encoder, and the register's own
setup and hold widen the span of strikes that change a sample beyond the cell's recovery. The
model takes that span from the transistors: the boundary file carries one line

    capture_window FROM TO

and a strike on a cell of an entry that lands more than TO and less than FROM ns before a
sampling edge makes that entry's match line X in that sample, whether the cell flips or not
(tools/model_strike.py writes it from benches/model/capture_window.txt). An entry in the
window changes each output that its line could change to X (sigtag_model_pkg::lookup on the
lines with that entry X), and nothing else. The cell's own recovery X acts as before.

benches/model/capture_window.txt holds, for every cell target, corner and charge that
`make capture-window` ran, the strikes that registered a miss, in ns before each edge, and the
run's count of misses, which the two spans must add up to (cell notes, Captures under a strike;
the tree targets are left out, since the model strikes cells). FROM is the offset of the sweep
just before the earliest miss at the corner, where every capture was right, and TO the one just
after the latest: 2.25 and 0 ns at tt, 4.0 and 0 at ss (the window of e14_b15_g2 begins at the
sweep's first offset, 3 ns, and the next one before it is 4 ns), 2.75 and 0 at sf, 1.5 and 0 at
ff, 2.25 and 0.25 at fs. At ff and fs only group 1 was swept, so the window there rests on group 1
alone (pending capture_window_grid).

The model_strike bench then strikes the model as the sweep struck the transistors: the entries
as tests/cases/capture_window.txt presets them, the two reference lookups before each target and
charge, and one
lookup a strike at each of the 34 offsets of the sweep, in the same clock (12 ns period, 5 ns
high, the key moving 1 ns after each fall) with the outputs read 4.5 ns after the fall. Each
capture is judged against what the transistors registered at that offset:

| Figure | Counts | Row |
|---|---|---|
| capture_model_wrong | definite captures that are neither right nor a miss | model_capture_no_wrong, at most 0 |
| capture_model_optimistic | right captures where the transistors registered a miss | model_capture_window, at most 0 |
| capture_model_missed_references | reference lookups that are not right | model_capture_references, at most 0 |
| capture_model_open | X or a miss where the transistors registered the right result | printed |
| capture_model_unknown | captures with an X | printed |

This bench has no parameter file, so the model runs without block delays there. A delay moves
only the moment a recovering line turns definite again, and every definite sample of a cell
that did not flip is the unstruck result, so delays can turn a right capture into X but cannot
make a definite wrong one. tests/test_model.py checks the timed model on single strikes around
both edges, and tests/test_model_strike.py runs the check on the tt window with a planted model
that ignores the window (tests/faults/model_no_capture_window.patch), which it catches.

In the CI run on e59cbb1 (`.ci/run` on a clean clone):

| Corner | Window (from, to), ns | Captures | Wrong | Optimistic | Open | With an X |
|---|---|---|---|---|---|---|
| tt | 2.25, 0 | 432 | 0 | 0 | 79 | 160 |
| ss | 4.0, 0 | 216 | 0 | 0 | 58 | 124 |
| ff | 1.5, 0 | 108 | 0 | 0 | 9 | 25 |
| sf | 2.75, 0 | 216 | 0 | 0 | 39 | 100 |
| fs | 2.25, 0.25 | 108 | 0 | 0 | 17 | 40 |

Each corner's count holds its reference lookups (two before each target and charge), which were
all right. The captures left open lie next to the window: the window is the widest of the
corner's targets and charges, and the cell's recovery X adds to it. At ss the window begins at
4 ns because the sweep has no offset between 3 and 4 ns before the edge.

Before the second sample, the path deck at tt (since replaced by the capture decks) registered
index 14 for 15 with 150 fC 0.5 ns before the edge, where the model then registered the right
hit: its register inputs turned X only encoder_ns after the strike, after the edge. That case
now lies inside the window (0.5 ns before the edge, against 2.25 to 0 ns at tt).

## Testbench

benches/model/sigtag_model_tb.sv replays an events file (+events=FILE) and runs strike cases
(+strikes=FILE). An events file holds these lines, in time order after the presets:

| Line | Meaning |
|---|---|
| preset ENTRY TAG | the entry's contents at time 0 |
| pins TIME KEY VALID WDATA WADDR SEARCH CLK RST_N WEN | every input from TIME on (hex buses, x allowed) |
| expect TIME HIT INDEX MULTI | the registered outputs at TIME |
| strike TIME ENTRY BIT QA QB QC QD | a strike on one cell |
| observe TIME LABEL | print the outputs at TIME as "observe LABEL hit H index IIII multi M" |

tools/model_cases.py writes the presets, pins and expectations from a macro scenario. A lookup
that registers X fails its expectation, so it counts in lookup_failures as well as in
unknown_lookups. The replay prints:

| Figure | Meaning |
|---|---|
| lookups, lookup_failures | expectations checked and missed |
| unknown_lookups | captures that registered an X |
| pin_violations, setup_violations, write_violations | as above |
| window_samples | samples that the capture window made X |
| search_delay_ns | worst register-input settle time after the key, plus setup |
| energy_window_pj | only with both window plusargs |
| leakage_na | idle current |

A strike case is one line:

    strike NAME STATE QA QB QC QD DELAY_NS QA2 QB2 QC2 QD2 flip|hold

Bit 0 of entry 0 is set to STATE and struck with QA to QD, then DELAY_NS later with QA2 to QD2
(all zero for no second strike). After the longest recovery in the boundary file the cell is read
through a lookup of its tag with only entry 0 valid. The case fails where the cell did other than
expected, read back X or is still disturbed. The bench prints strike_cases, strike_errors,
strikes and flips.

The replays of tests/cases/search.txt, energy.txt and model_path.txt keep every pin rule with the
stimulus timing of tools/stimulus.py (0 pin and write violations, tests/test_model.py).

## Bench

The command bench model (tools/model_bench.py) runs at every corner in signoff's run folder:

| Step | What runs | Output |
|---|---|---|
| benches/model/timing.sp | block delays, energies and idle currents on transistors: the critical rows (extracted tiles of entries 14 and 15, each tree on its own supply) with their drivers, trees and the flow's encoder, a write site with the decoder and bit-line driver on their own supplies, and two held cells | sldrv, xor, tree, encoder and setup delays; column, match, ematch, capture clock, capture output, idle clock and write energies; idle current of the cell, search-line driver, bit-line driver, tree, decoder and encoder |
| the model in Icarus | the search case set, and the energy case set over the energy bench's own window (25 to 345 ns, read from its stimulus) | search delay, energy per lookup, idle currents |
| benches/model/path.sp (tt) | entries 14 and 15 as extracted tiles with all 16 search-line drivers, both trees, the flow's encoder and its register setup sweep, over the nine lookups of tests/cases/model_path.txt | each lookup's delay (tools/path_delay.py), and delay_error_pct against the model on the same lookups |

Any lookup failure, unknown lookup, pin, setup or write violation in the search and energy
replays fails the bench.

The strike side has a bench of its own, model_strike (tools/model_strike.py). It characterises
the strike boundary on one cell and the recovery against charge on the extracted tile, writes the
boundary file and runs the model's strike cases (cell notes, strike boundary).

Where each energy comes from in the timing deck:

| Parameter | Window | Supply |
|---|---|---|
| column_pj | bit 0 flips and returns (3.9 to 8.9 ns), half of it | search-line drivers and lumped gates, plus eight times the tiles' supply |
| match_pj | same window, half of it | entry 14's tree, whose match node toggles while its ematch stays low |
| ematch_pj | same window, half of it, less match_pj | entry 15's tree and the encoder, which follow ematch15 |
| capture_clock_pj | a capture with search high that moves nothing (156 to 176 ns) | encoder |
| capture_output_pj | the capture of the hit at 15 (119 to 134 ns), less capture_clock_pj, over its five rising outputs | encoder |
| idle_clock_pj | a clock edge with search low (134 to 152 ns) | encoder |

The tree's idle current is read from entry 14's tree, whose inputs hold still. The encoder's is
read from 107 to 113 ns and still carries some settling from its inputs at 96 ns (18.7 nA there
against 29.7 nA from 100 ns at tt), so it reads high. It adds 6 fJ to a lookup of the energy case
set.

## Energy and leakage against the transistors

`make model-energy` runs the model bench, the energy bench and the leakage bench at tt and prints
the model's error on both. On commit 5b4a345 (the tiles extracted, the rest schematic):

| Figure | Model | Transistors | Error |
|---|---|---|---|
| energy per lookup, energy case set (pJ) | 6.662 | 5.928 | +12.4% |
| array leakage, 256 cells and 16 trees (nA) | 65.11 | 69.43 | -6.2% |

The leakage bench senses the array's own supply, which holds the cells and the 16 match trees,
so the model's array figure adds 16 trees to its 256 cells. The model's whole idle current, with
the drivers, decoder and encoder, is 137.7 nA at tt. The cell's idle current on the one-cell deck
(0.222 nA) matches that of a cell of the drawn tile in the same state (0.222 nA, a run of the
timing deck with one held tile added, at tt).

## Results

From `.ci/run` on a clean clone of 979be41 (the flow's encoder netlist, tiles and kit cells
extracted, the held cells and the leaf gates schematic), at tt: search delay 1.766 ns over the
search case set, 1.766 ns against 1.740 ns on the path deck (1.52%), energy 6.662 pJ a lookup,
array leakage 65.11 nA, whole idle current 137.7 nA. The model bench runs at tt alone in CI now,
since its only row is there. The table below is from the run on 2ea61bf, in which it ran at every
corner; its tt column equals that of 979be41 to the digits shown.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| sldrv rise / fall (ns) | 0.178 / 0.170 | 0.284 / 0.257 | 0.141 / 0.139 | 0.261 / 0.245 | 0.212 / 0.195 |
| xor rise / fall (ns) | 0.238 / 0.197 | 0.380 / 0.303 | 0.179 / 0.156 | 0.401 / 0.193 | 0.238 / 0.316 |
| tree rise / fall (ns) | 0.403 / 0.557 | 0.672 / 0.890 | 0.288 / 0.409 | 0.525 / 0.746 | 0.554 / 0.683 |
| encoder (ns) | 0.732 | 1.338 | 0.530 | 1.210 | 0.864 |
| setup (ns) | 0.102 | 0.194 | 0.063 | 0.243 | 0.116 |
| model search delay (ns) | 1.766 | 3.009 | 1.299 | 2.653 | 2.191 |
| transistor search delay, search bench (ns) | 1.767 | 2.943 | 1.309 | 2.599 | 2.213 |


At tt the path deck and the model agree on the worst of the nine lookups within 1.52% (1.740 ns
against 1.766 ns). The model takes the slowest input position of the tree and the slowest encoder
case for every lookup, so lookup by lookup it reads up to 42% high, most where all 16 inputs of a
tree fall together (key ff00 after 00ff). The slowest encoder case is the return from a double
hit (entries 15 and 0) to the single hit at 15. No lookup of the path deck meets it, and leaving
it out would move the model's worst lookup 23% above the path on the earlier Yosys netlist (a run
of the timing deck without it, on that netlist). It stays in, because the model must time every
lookup of the macro, not only those of the path deck.

The Pc-gated-by-d fault (tests/faults/circuit_pc_gated_by_d.patch) now aims at the model_strike
bench. The patched cell flips with 150 fC on group 1 of state 0 and nothing on the other group,
so the boundary there is 0 fC and the model flips a one-group case that must hold: 3 to 4 errors
of 62 cases at each corner in the fault stage of that run (cell notes, strike boundary).

## Design failures

- The first model_strike runs (cell notes, strike boundary) found 14 to 24 strike errors a
  corner, from two faults of the model. A recovery timer whose delay was rounded down to the 1 ps
  step woke a fraction of a step early and never cleared the cell, so the next case began on a
  disturbed cell. And the first charge of a group was its largest node charge, so 78.7 fC on a
  and c in state 0 at tt, which holds on transistors, was read as a two-node strike on group 1 and
  flipped. Fix: the timer clears the cell from half a step early, and the first charge is the
  smaller of the group's two node charges. Each has a known-answer test.

- The first CI run with the model (clean clone of 3394410) failed the model bench at ss: the timing
  deck read the register inputs only up to 2.45 ns after each key edge, and with the flow's
  encoder (1.34 ns from ematch at ss) they settle about 2.8 ns after the key. The deck counted 16
  failed measures and the bench failed, as it must. Fix: the inputs are read until 2.2 ns after
  ematch, short of the next ematch edge and of the ematch0 cases at 84 ns. A first try without
  the 84 ns bound read 2.12 ns at ss, the ematch0 case's own response, and was dropped.
- In the same run signoff refused the fault pc_gated_by_d, because model_strike already failed
  without it.
- With the resized cell and the search lines at the drawn pitch (tree of 750960e), `signoff sim
  signoff/sigtag.toml model --corner ss` and `--corner sf` stop before the model runs: the timing
  deck reads the search-line drivers' idle current as -0.044 nA a driver at ss, and the model
  refuses a negative block figure. The window is 107 to 113 ns, 17 ns after the last key edge, and
  at -40 C the true leakage is a few pA, so what is left of the heavier lines' settling current
  outweighs it. ff and fs ran. The model bench runs at tt alone in CI, where the figure is
  positive, so no row is affected, and the datasheet gives the block delays of the timing deck at
  ss and sf without the model's total. Not fixed yet: a later or longer quiet window in the
  timing deck would have to be checked against make model-energy at tt. Listed as model_cold_idle
  in signoff/pending.

## Run time

The model bench took 239 s at tt in the run on 979be41: the timing deck 141 s, the path deck
97 s and the model under a second. The timing deck's run is 176 ns long now, 21 ns more than
before, for the capture that moves nothing. In the run on 2ea61bf the bench took 735 s
over five corners, with the strike deck that model_strike has since taken over.
- Found by reading the timing deck at a review: its capture check measured each output's level
  into one vector per loop pass, so a measure that failed would have kept the previous output's
  level and passed. No run showed it; the levels now start on the failing side (-1 for a level
  that must be high, 1e30 for one that must be low) before each measure.
- The model's capture window remembers the last eight strikes of each entry; a ninth strike on one
  entry within the window's span would drop the first from it. No bench strikes one entry so often.
