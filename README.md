# sigtag

sigtag is a radiation-hardened tag-match macro of 16 entries by 16 bits for the fully associative TLB of a processor, on SKY130. Each bit is an STG DICE cell, a dual-interlocked latch whose transistors are split into two spaced groups so that the charge collected by one group cannot flip it, with a tristate-inverter XOR match element built into the same groups. A lookup compares the key with all 16 entries at once, and a clock-gated encoder registers hit, the lowest valid matching index and multi_hit. The analog blocks are nfet_01v8 and pfet_01v8 transistors, and the encoder is sky130_fd_sc_hd logic synthesised from SystemVerilog.

```
            key[15:0]                     wdata[15:0]
               |                               |
     +---------v----------+          +---------v---------+
     | search-line drivers|          | bit-line drivers  |
     +---------+----------+          +---------+---------+
               | sl, slb                       | bl, blb
waddr[3:0] +---v-------------------------------v---+      +-------------+      +-------------+
wen ------>| word-line | 16 x 16 STG DICE match    |----->| 16 match    |----->| hit encoder |--> hit
           | decoder   | cells                     |match | trees       |ematch| (clock-gated|--> hit_index[3:0]
           +-----------+---------------------------+      +-------------+      |  registers) |--> multi_hit
                             wl[15:0]                          valid[15:0] --->|             |
                                                         clk, search, rst_n -->+-------------+
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit e59cbb1 on this
8-core machine, with an empty HOME. `signoff run -j 3 signoff/sigtag.toml` ended in SIGNOFF PASS
(spec 22 of 22, faults 3 of 3), and `signoff run signoff/sigtag_tile.toml` in SIGNOFF PASS (its
fault caught). The whole of `.ci/run`, build and 310 tests included, took 81 minutes and 13,320 s
of CPU (user 13,015 s, system 305 s), over the budget of 10,000 s (signoff/pending,
ci_cpu_budget). The same CI on a clean clone of df91384, the two-sample encoder before the fixes of
e59cbb1, took 74 minutes and 12,125 s and failed the function row at ss and sf (8 of 17, below).
Between those two runs one bench's CPU moved by up to 58% (leakage 414 and 655 s, power 572 and
676 s, macro 2,978 and 3,199 s), with three whole-macro runs side by side. The last landing took
8,277 s (0afbfa9), and earlier ones 8,263 to 9,307 s. The datasheet (doc/datasheet.md) gives the
same figures for a user of the macro.

A later `.ci/run` on a clean clone of 0fbbac1, which adds to e59cbb1 the model timing deck's
check on failed measures (72efd73), documents and the benches' time-outs, ran on a machine of
2 GHz cores. Its signoff table gave the same worst figure in every row of the macro as the table
above, and it ended in SIGNOFF PASS on both configurations with 310 tests passed, in 102 minutes and 16,712 s of CPU (user 16,466 s, system
247 s). The whole-macro runs took 12,157 s of it (search 4,627, macro 4,303, macro_full 1,105,
leakage 946, power 718, energy 458). The run before it on the same machine, of 9213c22, took 134
minutes and 22,087 s and failed retention_leakage, because the leakage run at tt passed its
10-minute time-out beside two other whole-macro runs (it takes 575 s alone there). The
whole-macro benches' time-outs are now about four times their slowest run on that machine.

In this landing the encoder samples each lookup on both edges of its gated clock and registers a
miss where the two samples differ. In the capture decks a strike of 150 fC or 1 pC on one group
of a cell during a lookup cost at most a miss and never gave a wrong result, at every corner
(`make capture-window` and the capture bench on the extracted path of entries 14 and 15; cell
notes, encoder notes). The model takes both samples too, with the capture window that the
sweep measured, and is checked against the transistors' captures at every corner (model notes).
The outputs now move after the falling clock edge and are valid 4 ns after it; the benches read
them there. The first CI run read them 3 ns after the fall, where they still moved at ss and sf
(up to 3.54 ns), and that is the function failure of df91384 (encoder notes). The function
scenario now writes with the least wen pulse, 5 ns, and moves the key 1 ns after each fall.

The macro's transistor benches simulate the drawn tile from its extraction wherever the array
holds it: entries 14 and 15 across all bits and bits 0 to 3 down all entries (11 tiles), which
carry the search bench's worst lookups, and the strike sites of the seu and glitch benches, where
the struck cell sits inside a tile. The rest of the array is the schematic with estimated wire
loads. The encoder is the OpenROAD flow's routed netlist with its wire capacitance, on kit cells
extracted from their layouts. signoff's own table labels every row of a configuration of kind
models "on the schematic", although each run's netlist holds the extracted tile. The Source column
below says what each figure rests on, and the margin is that of the worst corner against the
limit. Every figure but write_mismatch's is one nominal run without mismatch.

| Row | Figure | Limit | tt | Other corners | Margin | Source |
|---|---|---|---|---|---|---|
| function | macro.correct_searches | at least 16 | 17 of 17 | 17 of 17 at ss, ff, sf and fs | every lookup right | schematic, tiles extracted |
| function_typical | macro_full.correct_searches | at least 20 (tt) | 20 | | every lookup right | schematic, tiles extracted |
| search_delay | search.delay_ns | at most 5 ns | 1.967 ns | ss 3.234, ff 1.479, sf 2.804, fs 2.470 ns | 1.766 ns (35%) at ss | extracted tiles in the critical entry and column |
| search_energy | energy.search_pj, search energy, 16 random keys of which 15 miss and one hits (pJ a lookup) | at most 8 pJ (tt) | 7.812 pJ | | 0.188 pJ (2.3%) | schematic, tiles extracted |
| average_power | power.average_uw, average power, 1 MHz lookups of random keys that miss, clk at 50 MHz (uW) | at most 10 uW (tt) | 8.412 uW | | 1.588 uW (16%) | schematic, tiles extracted |
| retention_leakage | leakage.array_na, array retention leakage, random tags, key and wdata 0000 (nA) | at most 200 nA (tt) | 5.498 nA | | 194.5 nA (97%) | schematic, tiles extracted |
| leakage_hot (stretch) | leakage.array_na, array retention leakage, random tags, key and wdata 0000 (nA) | at most 2000 nA (ff) | | ff 305.1 nA | 1,695 nA (85%) in this state. The leakage at ff meets 2 uA with random contents, and misses it where every entry differs from the key in one bit alone while wdata stands against the stored bits: the NOR4's series PMOS, at L 0.15 um, then sits off with the supply across it (signoff/pending, stretch_leakage_hot) | schematic, tiles extracted |
| seu_no_flip | seu.upsets | 0 | 0 | 0 at ss, ff, sf and fs | none flips; the sharing margin is 10.35 fC at sf (cell notes) | extracted tile |
| seu_recovery | seu.recovery_ns | at most 2 ns | 0.687 ns | ss 0.903, ff 0.574, sf 0.919, fs 0.709 ns | 1.081 ns (54%) at sf | extracted tile |
| write_mismatch | write.time_ns, 40 samples | at most 5 ns (ss, fs) | | ss 0.366 ns, fs 0.303 ns (worst of 40) | 4.634 ns (93%) at ss | schematic |
| strike_glitch (stretch) | glitch.width_ns | at most 0.8 ns | 0 | ss 0.466, ff 0, sf 0.572, fs 0 ns | 0.228 ns (29%) at sf, met; a cell of bits 3 to 0, whose group enters the NOR4 at its slow input, gives a wider glitch | extracted tile, 50 fC on a net of the cell of entry 15, bit 15, matching search |
| model_agreement | model.delay_error_pct | at most 15% (tt) | 10.24% (model 2.167 ns, path 1.966 ns) | | 4.76 points | model against the extracted path of entries 14 and 15 |
| model_strike | model_strike.strike_errors | 0 | 0 of 68 cases | 0 of 68 at ss, ff, sf and fs | none | model, with the strike boundary of one schematic cell and the recovery of the extracted tile |
| share_no_flip (the project's own) | share.upsets | 0 | 0 | 0 at ss, ff, sf and fs | 8 fC held; the least charge that flips is 10.35 fC (sf) | extracted tile, 150 fC on one group and 8 fC on one node of the other |
| tree_false_hit (the project's own) | glitch_tree.tree_miss_width_ns | at most 0.8 ns | 0.122 ns | ss 0.555, ff 0, sf 0.547, fs 0.349 ns | 0.245 ns (31%) at ss | schematic tree, 50 fC on a net of the tree in a one-bit miss |
| tree_glitch (the project's own, stretch) | glitch_tree.tree_width_ns | at most 0.8 ns | 0 | ss 0.518, ff 0, sf 0.463, fs 0.291 ns | met | schematic tree, 50 fC in a matching search |
| tree_glitch_150fc (the project's own, stretch) | glitch_tree.tree_width_150fc_ns | at most 0.8 ns | 0.524 ns | ss 0.757, ff 0.365, sf 0.671, fs 0.773 ns | met | schematic tree, 150 fC in a matching search |
| tree_false_hit_150fc (the project's own, stretch) | glitch_tree.tree_miss_width_150fc_ns | at most 0.8 ns | 0.922 ns | ss 1.516, ff 0.618, sf 1.456, fs 0.969 ns | unmet at tt, ss, sf and fs, listed | schematic tree, 150 fC in a one-bit miss |
| logic_bench, logic_reset | encoder_sim.failures, encoder_sim.reset_unknowns | 0, 0 (once) | 0 failures, 0 unknowns | | none | Icarus on the source and the flow's netlist |
| logic_setup_slack, logic_hold_slack | encoder_flow | at least 0 (tt) | 0.03 ns, 0.59 ns | | as the slacks | flow, slow and fast Liberty with 5% derate |
| logic_routing | encoder_flow.route_violations | 0 (tt) | 0 | | none | flow |
| capture_no_wrong (the project's own) | capture.wrong_cells | 0 | 0 of 12 struck captures (4 right, 8 misses) | 0 of 12 at ss, sf and fs (4 right, 8 misses) and ff (6 right, 6 misses) | none | the extracted search path of entries 14 and 15 with the flow's encoder, 1 pC and 150 fC on each group of three cells |
| model_capture_no_wrong, model_capture_window, model_capture_references (the project's own) | model_strike.capture_model_wrong, _optimistic, _missed_references | 0, 0, 0 | 0, 0, 0 of 432 captures | 0, 0, 0 at ss, ff, sf and fs (216, 108, 216 and 108 captures) | none | model, struck as `make capture-window` struck the transistors |

Lookups that each hit one entry take more than 8 pJ a lookup at tt. With lookups that each hit one
entry, the macro can draw more than 10 uW at 1 MHz.

The energy row has the least margin among the transistor rows, and the encoder's setup slack among
all. The tristate PMOS that recharge a struck match node hang their enable gates on the search
lines, and with the longer channels that hot leakage needs they cost about 0.09 pJ per toggling key
bit more than the first cut, and the taller tile's longer lines about 0.06 pJ more (cell notes); the
encoder's second register set added about 0.2 pJ (7.614 pJ on 0afbfa9; encoder notes). The first
cut gave 5.928 pJ (979be41). The setup slack of 0.03 ns is that of the rising sample at the slow
Liberty corner, with the ematch inputs typed in to arrive 8.8 ns after the falling clock edge,
which leaves the encoder 1.2 ns (encoder notes).

The drawn tile, judged alone in signoff/sigtag_tile.toml, and built by `make layout`:

| Item | Figure | Source |
|---|---|---|
| DRC | zero errors in the kit's KLayout deck and in Magic's full rules | layout |
| LVS | matched against spice/sigtag_tile.sp (160 devices, 28 ports) | layout |
| seu_no_flip (tile_seu) | 0 upsets of 32 struck cells at tt, ss and ff, worst recovery 0.696, 0.924 and 0.579 ns | extracted tile |
| area (reported, not bound) | 928.33 um2 (27.18 x 34.155 um outline) | layout |
| tiling pitch | 27.18 um across (straight), 33.44 um upward (mirrored) | layout |
| 2 x 2 abutment check (make) | zero Magic drc(full) errors and every column line, word line and rail joined, with the vdd rail shared and with the vss rail shared | layout, read back from Magic's extraction |
| node c against a, b and d | within 7.4% in every cell (7.26 to 8.55 fF) | extracted layout |
| least diffusion spacing between a cell's two groups | 9.940 um (entry 0), 9.950 um (entry 1) | layout, read back by the layout script |
| least drain spacing of the storage pairs a-c and b-d | n+ 20.330 um and p+ 10.580 um (entry 0), n+ 9.950 um and p+ 20.340 um (entry 1) | layout, read back by the layout script |

The planted faults, each a patch under tests/faults/ that signoff applies to a copy:

| Fault | Slip | Caught by |
|---|---|---|
| nb_gated_by_a | Nb gated by a instead of c, in the cell's schematic and the layout script alike | seu_no_flip (1 or 2 upsets at every corner) |
| pc_gated_by_d | Pc gated by d instead of b, in the cell's schematic and the layout script alike; one group then flips the cell with nothing on the other | model_strike (3 or 4 errors at every corner) |
| logic_multi_pair_dropped | the term for hits in groups 0 and 1 left out of the encoder's multi-hit OR | logic_bench (encoder_sim, 78 failures) |
| access_b_in_group1 | the access device of b drawn in the group 1 row of one cell | the tile's seu_no_flip (2 upsets at tt, ss and ff), through the drain groups that the layout script reads back |

The flow's encoder netlist made the search 0.2 to 0.6 ns slower than the Yosys netlist used
before (1.439 ns at tt and 2.324 ns at ss in the run on 0dda7a8), because the flow's own mapping is
slower from ematch to the register inputs (1.83 ns at the slow corner in OpenSTA, against about
1.15 ns) and adds a clock tree (encoder notes). The resized cell added 0.2 to 0.4 ns more (2.943 ns
at ss before, 3.310 ns on 0afbfa9), through the larger match nodes and the heavier search lines.
The two-sample encoder's netlist reads 3.234 ns at ss.

Run time of each bench in that run, as each ngspice run recorded it (`rusage`; one thread with a
core of its own, so about its CPU time; the model and model_strike benches record their wall
time), and the largest "Maximum ngspice program size" of its runs. A whole-macro deck's resident
size seen with ps runs about 1 GB above its program size, so three side by side stay under the
machine's 23.5 GiB.

| Bench | Runs | CPU | Peak program size |
|---|---|---|---|
| search | 5 | 3,756 s | 7,166 MB |
| macro | 5 | 3,199 s | 5,970 MB |
| capture | 5 | 1,309 s (234 to 281 s a corner) | 1,896 MB |
| macro_full | 1 | 844 s | 5,970 MB |
| power | 1 | 676 s | 5,970 MB |
| leakage | 2 | 655 s | 5,023 MB |
| energy | 1 | 359 s | 5,970 MB |
| model | 1 (tt) | 357 s (timing deck 215 s, path deck 140 s) | |
| model_strike | 5 | 321 s (boundary deck 25 to 30 s and recovery deck 29 to 41 s a corner; the model's runs take the rest) | |
| write | 80 | 319 s | |
| share | 5 | 265 s | 2,289 MB |
| glitch | 5 | 106 s | |
| seu | 5 | 95 s | 1,159 MB |
| tile_seu | 3 | 83 s | |
| glitch_tree | 5 | 45 s | |

The fifteen whole-macro runs (search, macro, macro_full, power, leakage, energy) take 9,489 s of
it, against 6,821 s on 0afbfa9. The encoder's second register set and its clock tree added
292 MB to each deck's program size: at most 7,166 MB (search). The largest resident size of any
process of the run was 7.33 GB (/usr/bin/time), so three side by side stay within 22 GB. The fault
stage took 362 s of wall time for the macro (pc_gated_by_d reruns model_strike at five corners,
nb_gated_by_a reruns seu) and 63 s for the tile. The model bench runs at tt alone, since its only
row is there; at ff and fs `signoff sim ... model` gives the block figures of the datasheet, and at
ss and sf it stops on a negative idle current (signoff/pending, model_cold_idle).

The rest went to the fault runs, signoff's own checks (DRC, LVS, extraction) and the build, the
encoder's flow among it (about 75 s). The power bench is composed from a window of its eight
lookups and a window of idle clocking; `make power-long` runs the full 8.5 us timeline, which
gave 5.950 uW against 5.978 uW for the composed deck on the schematic before the tiles
(periphery notes).

Five check decks without a row of their own sit in the macro's configuration, and `signoff run`
does not run them, since no row names them: decoder (word-line timing, the address setup the
decoder needs, and the hold), sldrv (the skew of sl against slb), encoder_check (the
encoder netlist on extracted kit cells), share_margin (the sharing margin search of
`make share`) and leakage_paths (the idle current of one cell in each state and one match tree
in each input pattern). Their figures are in the design notes under doc/notes/, and
`make bench-NAME` runs them.

The stated write timing at the pins: waddr and wdata settle at least 1 ns before wen rises and
hold at least 2 ns after it falls. The decoder needs 0.11 ns of address setup at tt and 0.15 ns
at ss, and 0.65 ns of hold at ss and 0.68 ns at ss and 105 C, with the resized cell's access gates
on the word line (decoder check deck, `signoff sim` and `make crossings` runs on 2585e73).

## Running it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, xschem, Magic, Netgen, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts under FLOW_HOME, Icarus Verilog and the SKY130 PDK under PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means every failing item is on the pending list.

On a fresh machine, these two commands set up and run the main job, and pass the tests:

```
.ci/run
make test
```

`.ci/run` installs pytest if it is missing, builds the leaf netlists, the encoder netlist, the drawn tile with its drain groups, the strike decks and the bench stimulus with make, runs `signoff run -j 3` on every configuration in signoff/ (the macro and the tile), prints signoff/pending and the run time of each bench, runs the tests and prints its own wall and CPU time. Three runs go side by side because a whole-macro run holds 6 to 7 GB (resident size seen with ps).

`make help` lists the other targets. Those kept outside CI, each with its figures in the design notes:

| Target | What it runs |
|---|---|
| `make bench-NAME CORNER=tt` | one bench at one corner through `signoff sim` |
| `make power-long` | the power bench over its full 8.5 us timeline, the reference of the composed CI deck |
| `make converge` | search, write and seu with gear integration and a five times finer step, against the sign-off settings |
| `make crossings` | each block's shortest bench at ss 105 C, ff 1.62 V and ff -40 C (seu, write, decoder, sldrv, glitch, glitch_tree, encoder_check), and the function deck at ss 105 C |
| `make tile-png` | doc/sigtag_tile.png from the drawn tile's GDS, with KLayout's Python |
| `make model-energy` | the model bench, the energy bench and the leakage bench at tt, and the model's error on energy per lookup and array leakage |
| `make share` | the sharing margin on the extracted tile, bisected at every corner (the share_margin deck) |
| `make capture-window` | strikes on the extracted search path at 0.25 ns steps across both sampling edges of a lookup, each capture judged right, a miss or wrong (`make -j5`; cell notes) |
| `make seu-mismatch` | the seu deck at ss and sf, nominal and with 10 fixed samples of the kit's mismatch (cell notes, Recovery under mismatch) |
| `make plots PLOT_BUILD=DIR` | the datasheet's lookup and strike plots from the runs under DIR (a CI clone's build folder); it installs matplotlib into a virtual environment under build/ |

## Layout of the tree

| Path | Contents |
|---|---|
| cells/ | xschem leaf cells: the match cell and the periphery gates |
| spice/ | hand-written SPICE above the leaves, the tile's LVS reference, and the generated array and top netlists |
| layout/ | the Magic Tcl script of the 2 x 4 tile, which also reads its drain groups and node capacitances back from the drawn geometry, the script of its 2 x 2 abutment check, and the tile's picture script |
| rtl/ | the encoder in SystemVerilog, the macro's timed model (rtl/sigtag_model.sv) and its reference function of a lookup |
| flow/encoder/ | the encoder's settings, constraints and scripts for the stock OpenROAD flow, which `make encoder` runs into build/flow |
| benches/ | ngspice decks, one per bench of the limits file; benches/blocks/ holds the decoder, search-line driver, encoder and leakage-path check decks, benches/encoder_sim/ the encoder's Icarus benches, and benches/model/ the model bench's block decks and its Icarus bench. The seu, share, glitch, glitch_tree and tile_seu decks are generated into build/strikes/ by tools/strike_decks.py |
| tools/ | stimulus and strike-deck generation and the bench measures, with tests in tests/ |
| tests/cases/ | the scenarios of the whole-macro benches |
| tests/faults/ | the patches of the planted faults |
| signoff/ | the two configurations (macro and tile), the copies of the locked limits and the pending list |
| doc/ | the datasheet with its plots, the design review table, the tile's picture, and doc/notes/ with one design note per block and one on the model |
