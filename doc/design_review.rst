Design review
=============

The plan of sigtag was reviewed before design work, a second reading of the plan and the specification added four cases (R2-1 to R2-4), a third reading, after the first landing, added five on the parts then still to be built (R3-1 to R3-5), a fourth, after the whole specification stood, added eleven on the strike tolerance, the model and the steps beyond (R4-1 to R4-11), and a fifth, after the hardening landing, added eleven on the steps that keep a strike out of the registered result (R5-1 to R5-11), of which R5-1, R5-4 and R5-6 are covered here. Each finding is kept here with its failing case, its severity, the fix and the test or run that covers it. A finding whose covering bench has not yet run says so.

.. list-table::
   :header-rows: 1
   :widths: 8 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With a=c=0 and b=d=1, an access device of b placed in group 1 beside Nd puts n+ drains of both b and d in one group, so one strike pulls both low and the cell flips.
     - high
     - Access devices of a and d in group 1, of b and c in group 2.
     - seu strikes every net that a drain of the struck group can move, both states, both groups, with the struck cell inside the extracted tile and the nets read from the drawn drain groups: no upset at tt, ss, ff, sf and fs (.ci/run on a clean clone of 979be41). The layout fault access_b_in_group1 puts this slip into one cell of the tile and is caught by tile_seu.
   * - DR-2
     - A stale duplicate tag in a lower entry wins the lowest-index priority and hides the valid entry.
     - high
     - valid[15:0] gates ematch ahead of the priority and multi-hit logic.
     - macro searches tag 0040 with entry 2 invalid and entry 9 refilled and finds index 9, and one lookup hits entries 7 and 14 with one tag for multi_hit (17 of 17 lookups at every corner, tiles extracted, .ci/run on a clean clone of 979be41); the encoder check deck has the same case on the encoder alone, and encoder_sim checks it in Icarus on the source and the flow's netlist against the model's reference function (0 failures, same run).
   * - DR-3
     - A free-running 50 MHz clock into six flip-flops costs about 14 uW before any search.
     - medium
     - search pin and a kit integrated clock gate.
     - power runs clk at 50 MHz with random lookups once a microsecond: 6.890 uW at tt, tiles extracted, the flow's encoder netlist (.ci/run on a clean clone of 979be41), composed from a lookup window and an idle window; the full 8.5 us timeline (`make power-long`) agreed within 0.5% on the schematic.
   * - DR-4
     - The kit's sf is fast NMOS and slow PMOS, so the write row's skewed corner had fast access devices.
     - medium
     - Corners sf (1.62 V, -40 C) and fs (1.62 V, 105 C); write runs at ss and fs.
     - The limits file's corners; write runs 40 mismatch samples at ss and fs. `make crossings` ran each block's shortest bench at ss 105 C, ff 1.62 V and ff -40 C, and the function deck at ss 105 C (17 of 17 lookups): every block works and meets its rows there (schematic, figures in the design notes).
   * - DR-5
     - A single miss-to-hit case misses the falling-D setup and the slow stack positions, and the NOR4 of the kit is slow at ss.
     - medium
     - Sized NOR4 and buffer, setup budgeted, case set of both stored values, slow stack positions and index 0 to 15 and 15 to 0.
     - search case set in tests/cases/search.txt, with the register setup swept on the same flip-flop and the extracted tiles in the critical entry and column (.ci/run on a clean clone of 979be41), with the flow's encoder netlist: 1.767 ns at tt, 2.943 ns at ss, 1.309 ns at ff, 2.599 ns at sf and 2.213 ns at fs, all under 5 ns.
   * - DR-6
     - sl and slb from inverter chains of different depth enable both or neither tristate inverter of a column for one stage.
     - medium
     - Both lines from one stage, a transmission gate in the non-inverting branch.
     - The sldrv check deck measures the skew of sl against slb on the column's load: 12 and -14 ps at tt, 47 and -37 ps at ss, 44 and -47 ps at sf for a rising and a falling key (schematic, `signoff sim` runs). Both lines are then low, or at ff and fs both high for 3 to 6 ps, which turns on only the pull-up or only the pull-down halves of the tristates, so the cell draws no crowbar current; energy counts whatever remains, and search has both key directions in its case set.
   * - DR-7
     - Data changing as wen falls pulls the entry just written toward the next data before the far word line falls.
     - medium
     - A stated hold after wen falls that covers the far-end word-line fall; the 5 ns pulse applies at the far end.
     - macro writes back to back with data changing at the stated 2 ns hold (17 of 17 at every corner, .ci/run on a clean clone of 979be41); the decoder deck needs 0.55 ns of hold at ss; write drives its cell from the decoder at the end of a loaded word line.
   * - DR-8
     - The kit's cell SPICE has no junction areas and a Yosys netlist has no buffers or wires.
     - medium
     - Kit cells simulated from their extracted layouts; the flow's routed netlist, with each net's wire capacitance from its SPEF, replaces the Yosys one.
     - The configuration lists every kit cell with parasitics = "c", and make fails on a cell missing from it.
   * - DR-9
     - A 0.42/0.5 um PMOS gives about 8 uA at ss and recovers from a strike in about 2 ns.
     - medium
     - Each PMOS of the cell keeps at least 20 uA at ss and sf.
     - The resized cell's PMOS, 1.68 / 0.25 um, gives 86.1 uA at ss and 80.2 uA at sf (-40 C, 1.62 V, one .op per corner, cell notes); with the struck cell in the extracted tile seu recovers in 0.919 ns at sf and 0.903 ns at ss (.ci/run on a clean clone of 750960e). The first cut's 0.42 / 0.15 um PMOS recovered in 1.277 ns at sf (979be41).
   * - DR-10
     - Whole-macro runs of 10 to 35 minutes each put CI over its aim.
     - medium
     - Back-to-back writes, presets by .ic, no forced time step, one session per threshold search.
     - The setup sweep runs inside the search bench's one transient, ngspice solves with KLU, the generated decks start with uic from the presets and let the step grow to 10 ns between edges, the leakage deck goes straight to gmin stepping, and the power deck is composed from a lookup window and an idle window. In .ci/run on a clean clone of 979be41 (three runs side by side) the whole job took 52 minutes and 8,493 s of CPU, with the model, model_strike and share benches and four faults; each bench's time and each whole-macro deck's peak program size is in the README. That is still over the specification's aim of 30 minutes (pending row ci_wall_time).
   * - DR-11
     - Off current rises 1,400 to 3,600 times from tt 27 C to ff 105 C.
     - low
     - Leakage budgeted per off path at ff. The first cut left the stretch row unmet, and the off PMOS of the latch, tristate stacks, NAND4 and ematch driver now have a channel of 0.2 or 0.25 um.
     - leakage at tt: 5.498 nA; at ff 305.1 nA with random tags, key and wdata 0000 (tiles extracted, .ci/run on a clean clone of 750960e). The NOR4's series PMOS stay at L 0.15 um, so the stretch row is missed where every entry differs from the key in one bit alone while wdata stands against the stored bits (signoff/pending). The first cut gave 69.43 and 24,357 nA (979be41). benches/blocks/leakage_paths.sp gives each off path (cell notes).
   * - DR-12
     - Search lines and match nodes take more energy than the plan's budget.
     - low
     - Energy budget of 5 pJ, short match wires.
     - energy at tt: 5.93 pJ a lookup with the tiles extracted and the flow's encoder netlist (.ci/run on a clean clone of 979be41), against 4.79 pJ on the schematic because the tile's wiring is heavier than the estimates it replaced.
   * - R2-1
     - A key settled 5 ns before the edge that turns a single match into a double one needs the multi_hit path within the same 5 ns, and neither the flow's input delay nor a search bench that times only hit_index notices.
     - high
     - The search bench times every register input (hit, hit_index, multi_hit), with single-to-double and miss-to-double cases; the flow is to use an ematch input delay of 15 ns plus the measured key-to-ematch delay.
     - search case set (schematic, .ci/run on a clean clone of b2a0803): every register input settles within 1.174 ns of the key at tt, 1.998 ns at ss, 0.897 ns at ff, 1.639 ns at sf and 1.549 ns at fs; single-to-double takes 1.033, 1.625, 0.804, 1.399 and 1.326 ns and miss-to-double 0.961, 1.589, 0.734, 1.334 and 1.237 ns at those corners. The flow rule stands in the encoder_flow pending row.
   * - R2-2
     - All 16 bits of an entry turning from mismatch to match together turn on the whole NAND4 and NOR4 stacks in one ramp, slower than a one-bit flip.
     - medium
     - Cases in the search set with all 16 bits of entries 14 and 15 (ff00 and 00ff) flipping to match, covering both stored values.
     - search case set (schematic, .ci/run on a clean clone of b2a0803): the all-16-bit flips of entries 14 and 15 settle in 1.023 and 1.159 ns at tt, 1.344 and 1.757 ns at ss, 0.820 and 0.888 ns at ff, 1.420 and 1.553 ns at sf, 1.362 and 1.484 ns at fs; bit 0 alone takes 1.059, 1.745, 0.815, 1.441 and 1.385 ns. The all-bit flip of entry 15 is slower than bit 0 alone at every corner (by 12 ps at ss and 73 to 112 ps at the others), as the case foresaw; neither is the worst case of the set, which is the hit-to-miss lookup.
   * - R2-3
     - The tile's only configuration was of kind models, so a tile with a DRC or LVS fault could still feed extracted figures.
     - medium
     - A configuration of kind analog for the tile, with its schematic as LVS reference and zero DRC errors, whose extraction the benches use.
     - signoff/sigtag_tile.toml, of kind analog, judges the drawn tile alone with spice/sigtag_tile.sp as its LVS reference: zero errors in the kit's KLayout deck and in Magic's full rules, LVS matched (160 devices, 28 ports), and the strike row tile_seu on the extraction at tt, ss and ff (.ci/run on a clean clone of 979be41: SIGNOFF PASS, 0 upsets, worst recovery 1.238 ns at ss). The macro's configuration gives the tile its layout key, so every bench that holds the tile simulates that extraction.
   * - R2-4
     - With no address setup, a write to entry 4 right after entry 3 can pulse wl3 while the predecoded address is still moving.
     - medium
     - A minimum waddr setup before wen rises, from the slowest predecode less the fastest wen path, stated in the datasheet.
     - The decoder deck measures predecode minus wen path (0.11 ns at tt, 0.15 ns at ss and fs) and a peak under 1 mV on the old word line at the stated 1 ns setup; macro writes entry 4 right after entry 3 at that setup and later finds entry 3's new tag a5a5 at index 3 (macro run at tt, 16 of 16 lookups right).
   * - R3-1
     - The access device of b drawn in the group 1 row keeps the netlist, so DRC and LVS pass, and strike decks written by hand keep striking a and d alone, so every row passes although one strike flips the cell.
     - high
     - The layout script reads its extraction back and writes, for each cell and group row, the nets with a drain there and their diffusion type, and the least spacing between the cell's two groups (9.94 um in the resized tile, 7.78 um in the first drawing). tools/strike_decks.py writes the seu, glitch and tile_seu decks from that list. Every cell's a, b, c and d are labelled on metal in the tile's top cell.
     - The layout fault access_b_in_group1 draws that slip into cell xe0_b0 and is caught by tile_seu (.ci/run on a clean clone of 979be41); tests/test_drain_groups.py checks the reader and the decks on a correct list, a slipped list and garbled ones.
   * - R3-2
     - The power deck alone took 2,283 s, and five corners of the model bench, 80 write samples and faults that rerun whole rows cannot fit the CI budget or a 2-core machine.
     - high
     - The power and leakage decks were profiled (time points, rejected points, Newton iterations): idle clock edges cost about 23 time points each, and the leakage deck's operating point about 2 s an iteration. The generated decks let the step grow to 10 ns, the leakage deck goes straight to gmin stepping, the write deck steps at most 20 ps, and the power deck is composed from a window of its eight lookups and a window of idle clocking, with the full timeline kept as `make power-long`. Faults aim at the seu and tile_seu benches.
     - .ci/run on a clean clone of 979be41: 52 minutes and 8,493 s of CPU against the budget of 10,000 s, both configurations SIGNOFF PASS, faults 4 of 4, each bench's time printed by CI and listed in the README; the composed power deck (5.978 uW) agreed with the full timeline (5.950 uW) within 0.5% on the schematic.
   * - R3-3
     - The flow's ematch input delay taken from a measured figure that a fresh clone does not have gives the encoder 17.4 ns instead of about 2.4 ns.
     - medium
     - The flow's SDC types the arrival in from the budget.
     - flow/encoder/constraint.sdc types ematch in at 17.6 ns at most (15 ns plus the 2.6 ns slow-corner budget) and 2.1 ns at least (the 2 ns key hold plus the fastest search-line edge on record). encoder_flow: setup slack 0.97 ns and hold slack 0.47 ns over the slow and fast Liberty with a 5% derate, 0 routing violations; the search bench confirms the budget with 2.943 ns at ss, 2.599 ns at sf (.ci/run on a clean clone of 979be41).
   * - R3-4
     - A slip written into the xschem cell alone does not reach benches that simulate the tile's extraction, and Nb gated by a is invisible at rest.
     - medium
     - The seu and glitch sites hold the extracted tile with the struck cell inside it, at every corner. A circuit fault is one patch to both the xschem cell and the layout script.
     - The circuit fault nb_gated_by_a patches cells/sigtag_cell.sch and layout/sigtag_tile.tcl, keeps LVS matched and is caught by seu_no_flip (.ci/run on a clean clone of 979be41). The second slip of this kind, pc_gated_by_d, is caught by model_strike, whose bench of its own finds the patched cell flipping with nothing on the other group, so the model flips a 150 fC one-group case that must hold: 3 to 4 errors of 62 cases at each corner (.ci/run on a clean clone of 979be41).
   * - R3-5
     - write_cdl leaves the supply nets local unless the top has them as ports, so the flow's netlist would leave the encoder unpowered.
     - medium
     - The flow's netlist keeps vdd and vss as ports of the encoder's subcircuit, and a short check fails a netlist without them.
     - tools/encoder_netlist.py puts vdd and vss on the encoder's ports, ties every cell's VPWR and VPB to vdd and VGND and VNB to vss, and fails a netlist without them (tests/test_encoder_netlist.py). macro 17 of 17 at every corner and power 6.890 uW at tt with the flow's netlist (.ci/run on a clean clone of 979be41).
   * - R4-1
     - 150 fC on every movable drain of one group plus a simultaneous strike on one node of the other group flips the extracted cell at 6 fC at ss, sf and fs and 12 fC at tt and ff, while the model flipped a cell only where both charges reached one equal-charge threshold and the datasheet said a flip needs tens of fC on each group.
     - high
     - The strike boundary (least charge on each movable node of the second group that flips the cell, against 20, 50, 150 and 1000 fC on the first group) is bisected on one cell at every corner by the model_strike bench, and the model flips a cell at the interpolated boundary. The sharing margin is printed beside the group spacing, and a row of the project's own holds the extracted tile at a charge under its margin (3 fC first, 8 fC since the resize).
     - model_strike: 0 errors in 68 cases at every corner, among them the second node at its hold and flip charge with 50 and 150 fC on the first group, both groups first, and sharing margin 4.48 fC (sf) to 10.22 fC (ff) on the schematic cell (.ci/run on a clean clone of 750960e; 2.47 to 3.95 fC with the first cut, 979be41). share_no_flip: no upset on the extracted tile with 150 fC on one group and 8 fC on each movable node of the other, at every corner (same run). `make share` bisects the margin on the extracted tile: 10.35 fC (sf) to 21.59 fC (ff) on the tree of 2585e73 (cell notes).
   * - R4-2
     - After a write violation or during a strike's recovery the model registered a definite miss or a wrong index.
     - high
     - A disturbed cell or an X entry makes its entry's match line X, and a lookup that reads an unknown valid match line registers X on the outputs it could change and is counted as an unknown lookup.
     - tests/test_model.py in Icarus: a lookup during recovery registers X and is counted, an unknown line below a definite hit makes hit_index and multi_hit X but not hit; the model bench fails on any unknown lookup in its search and energy replays (0 at every corner, .ci/run on a clean clone of 979be41).
   * - R4-3
     - The model's energy was 7.93 pJ against 5.93 pJ on transistors at tt, from charging edges out of X, a 360 ns window divided by 16, every capture as one that moves five outputs and no tree switching; its leakage left out part of the array supply.
     - high
     - Energy from reset release, nothing for an edge out of X, the energy bench's own window, captures split into a clock part and a part per output that toggles, match-node and ematch toggles charged apart, and each periphery block's idle current from the timing deck. The array leakage adds the 16 match trees that share the array's supply in the leakage deck.
     - `make model-energy` at tt on 5b4a345: energy per lookup 6.662 pJ (model) against 5.928 pJ (energy bench), +12.4%; array leakage 65.11 nA against 69.43 nA (leakage bench), -6.2% (model notes).
   * - R4-4
     - The model accepted key changes inside the setup window, a 1 ns wen pulse and waddr moving while wen is high, and used the one-cell recovery at 150 fC for every charge.
     - medium
     - key, valid and search must be stable from 5 ns before to 2 ns after a capturing edge, a wen pulse must last 5 ns, and waddr and wdata must hold through it; a violation makes the affected outputs or every entry the word lines may have opened X. Recovery is interpolated over 50, 150 and 1000 fC from the extracted tile.
     - tests/test_model.py: each violation (key 1 ns before and after an edge, a 3 ns pulse, waddr 3 to 5 inside a pulse making exactly entries 1, 3, 5 and 7 X, wdata 1 ns after wen falls). model_strike prints recovery against charge on the extracted tile: 0.906, 1.180 ns at tt after 150 fC and 1 pC, 1.277 and 1.528 ns at sf (.ci/run on a clean clone of 979be41).
   * - R4-5
     - Stacked upright, the rails of two tiles sat 0.055 um apart, the column lines ended 0.235 um short of the next tile and the word lines 2.2 um short of the tile edge, so tiles did not abut into the array. Node c carried 24 to 38% less capacitance than a, b and d.
     - medium
     - The tile has an abutment box and tiles straight across and mirrored upward, sharing a rail at each horizontal edge. Word lines and rails reach both side edges, the column lines the top and bottom edges, and c runs on a metal2 column of its own in each entry.
     - `make layout` builds two 2 x 2 arrangements (shared vdd rail, shared vss rail) at the pitch read from the tile, and fails unless Magic's full DRC of each is zero and bl, blb, sl, slb, both word lines and the rails join across the edges, read back from Magic's extraction of a flat copy: zero errors and every join at 27.18 x 33.44 um on 2585e73. On scratch copies a straight stack gave 83 errors and a 0.1 um gap 214 (tile notes). c is within 7.4% of a, b and d in every cell of the extraction (same run).
   * - R4-6
     - The tile notes gave the layout fault one upset and 60 s of CPU where it has two upsets at each corner and 168 s, called a diffusion spacing a drain spacing, and CI took 9,190 s against a budget of 9,000 s with the Pc fault rerunning the whole model bench.
     - medium
     - Notes corrected from a run, the spacing named as the groups' diffusion spacing with the storage pairs' drain spacing read back beside it, and model_strike made a bench of its own at which the Pc fault aims.
     - Tile notes (a signoff run of the tile configuration on d1ada11: two upsets at tt, ss and ff, 23 to 26 s of CPU a corner). .ci/run on a clean clone of 979be41: 8,493 s of CPU against the budget of 10,000 s, model_strike 276 s over five corners and its fault rerun 305 s.
   * - R4-10
     - A tree split by group with a keeper holds an earlier hit and registers a false hit on the next lookup.
     - medium
     - The split tree was dropped. The glitch row was met instead by widening the tristate PMOS that recharge a struck match node, after a probe of the match node showed that its own return, not the tree, set the width at ss (0.888 of 1.011 ns). The tree's own drains are struck too. Compensating devices were not added, because the tree is not drawn yet and its strikes at 50 fC stay under 0.8 ns.
     - glitch at every corner on 4633d43: cell strikes 0, 0.466, 0, 0.572 and 0 ns at tt, ss, ff, sf and fs (`signoff sim`, cell notes), against 0.8 ns. Tree strikes at 50 and 150 fC in matching and one-bit missing searches; the project's own gating row tree_false_hit holds the 50 fC false hit to 0.8 ns, and the 150 fC false hit is a stretch row, unmet at tt, ss, sf and fs and listed in signoff/pending.
   * - R4-11
     - The boundary below 150 fC rested only on the equal-charge threshold, bisected upward from 10 fC, so at ss and sf it read "10 or less", and a 50 fC strike with a few fC on the other group was never compared.
     - medium
     - The second charge is bisected from 0.5 fC (0 fC tried where 0.5 fC flips), the first group is sampled at 20, 50, 150 and 1000 fC, and model_strike has 50 fC cases.
     - model_strike at every corner: every bracket under 1%; the least second charge is 2.09 fC at sf with 50 fC on the first group (.ci/run on a clean clone of 979be41).

   * - R5-1
     - Two entries match, and a strike drops the lower one's ematch across the edge: one register set takes the higher index with multi_hit 0, exactly a legal single hit.
     - high
     - The encoder samples each lookup on both edges of the clock pulse and reports the first sample only where the second agrees, so a lookup that one glitch disturbs reads as a miss, two-match lookups included.
     - Not yet struck: the capture decks hold no duplicate entry (signoff/pending, capture_two_match). The encoder bench's moving-line cases cover the logic (a line leaving a double hit between the edges reads as a miss).
   * - R5-4
     - The CPU left buys about 200 captures of about 11 s each, so a coarse grid can step over the band where captures go wrong.
     - high
     - One transient holds many lookups, one a clock cycle with one strike each, and `make capture-window` steps 0.25 ns across both sampling edges, recorded in the cell notes; CI strikes each cell target near both edges at every corner.
     - `make capture-window` (cell notes; the 0.1 ns steps or a bisection, 50 fC and the tree beyond tt are listed in signoff/pending as capture_window_grid) and the capture bench with the project's row capture_no_wrong in .ci/run.
   * - R5-6
     - On the extracted path at tt, 150 fC on group 1 of a cell of the hit entry 0.5 ns before the edge registered index 14 for 15; the datasheet did not state it.
     - high
     - The two-sample encoder above, at the cost of a key and valid hold of 1 ns after clk falls, a clk high time of at least 5 ns and outputs that settle after the falling edge. The registered check of the captured lines, the edge filter, compensation alone and a two-group match element were set aside (encoder notes), and the datasheet gives the outcomes and the window.
     - Before the change, one register set registered wrong results for 150 fC and 1 pC on all three cell targets at tt (encoder notes). After it, no capture was wrong in `make capture-window` or in the capture bench at any corner (cell notes, datasheet). The model takes both samples and the window of the sweep, and model_strike holds its wrong captures, and its right captures where the transistors registered a miss, at 0 at every corner (rows model_capture_no_wrong and model_capture_window, `.ci/run` on a clean clone of e59cbb1; model notes).
   * - R5-8
     - The function scenario pulsed wen for 6 ns against the stated 5 ns minimum, and the datasheet cited a key hold that no function bench ran.
     - high
     - The scenario's writes pulse wen for 5 ns with waddr and wdata set up 1 ns before it and changed 2 ns after it (back-to-back writes), and back-to-back lookups move the key 1 ns after each falling edge. The benches read the outputs at the datasheet's 4 ns after the fall, where they had read at 3 ns (encoder notes).
     - macro at every corner, 17 of 17 (`.ci/run` on a clean clone of e59cbb1).
   * - R5-10
     - Decks used measures without checking them, three comments were false, a deck was unused, and the model did not check search against the clock gate's setup.
     - low
     - The energy, power and leakage decks, and power_long (not run since), print measure_failures and no figure where a measure failed; the comments of the search-line driver, the transmission gate and the bit-line driver now agree with their code; benches/model/strike.sp and path_strike.sp are gone; a search falling within 5 ns before a rising edge makes the model's outputs X and counts a pin violation; the search-delay table names the run of each figure.
     - The decks' own failure checks (`.ci/run` on a clean clone of e59cbb1); tests/test_model.py. The seu site still loads ematch with 10 fF (signoff/pending, review_corrections).
   * - R5-11
     - Recovery and write were given as nominal figures alone.
     - medium
     - `make seu-mismatch` runs the seu deck with 10 fixed mismatch samples at ss and sf beside its nominal run; the datasheet gives each nominal figure with the sampled worst beside it.
     - `make seu-mismatch` on the tree of e59cbb1: worst 0.929 ns at ss and 0.947 ns at sf against nominal 0.903 and 0.919 ns (cell notes). The glitch at ss and 105 C is zero (`make crossings` on 2585e73).

The later steps of the plan carry R4-7 (the assembled array's own sign-off), R4-8 (deck memory before the masked entries) and R4-9 (page size written with every tag). None of them is covered yet.

The other findings of the fifth reading (R5-2, R5-3, R5-5, R5-7 and R5-9) are kept in the plan's review and are not yet covered here, with one partial exception. For R5-9, the reach check of the strike decks is no sharper. The glitch deck's storage-node strikes now show their reach in a second run at 150 fC against the full 10% bar (0afbfa9), but the 50 fC strikes on ematch in glitch_tree move it by only 120 to 170 mV and are held to 2% of the supply, a looser check that still fails a source on a misnamed node (microvolts) but not one whose named net moves through another strike. R5-7 (the boundary between its characterised first charges) stands in signoff/pending as model_boundary_offgrid. Each open part stands in signoff/pending.
