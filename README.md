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

Nothing is signed off yet. Every figure below is from the schematic (first-cut transistors and
estimated wire loads; kit cells of the encoder extracted from their layouts), or for the encoder's
logic rows from Icarus, and comes from one run of `.ci/run` on a clean clone of commit d39b56a on
this 8-core machine, which ran `signoff run -j 3 signoff/sigtag.toml`: it ended in SIGNOFF OPEN
(its spec check took 3776 s), and the whole of `.ci/run`, build and tests included, took 63
minutes. An earlier run on b2a0803, without encoder_sim, gave the same transistor figures in 64
minutes. The open items are the rows whose parts are not built yet. A row that is not met, or not
built, stands in signoff/pending with its reason.

| Row | Figure | Limit | tt | Other corners | Status | Source |
|---|---|---|---|---|---|---|
| function | macro.correct_searches | at least 16 | 16 | 16 at ss, ff, sf and fs | met | schematic |
| function_typical | macro_full.correct_searches | at least 20 (tt) | 20 | | met | schematic |
| search_delay | search.delay_ns | at most 5 ns | 1.274 ns (1.174 settle + 0.100 setup) | ss 2.211, ff 0.960, sf 1.880, fs 1.642 ns | met on the schematic; the extracted core is not built (pending) | schematic |
| search_energy | energy.search_pj | at most 8 pJ (tt) | 4.758 pJ | | met | schematic |
| average_power | power.average_uw | at most 10 uW (tt) | 5.926 uW | | met | schematic |
| retention_leakage | leakage.array_na | at most 200 nA (tt) | 69.44 nA | | met | schematic |
| leakage_hot (stretch) | leakage.array_na | at most 2000 nA (ff) | | ff 24,362 nA | unmet, listed | schematic |
| seu_no_flip | seu.upsets | 0 | 0 | 0 at ss, ff, sf and fs | met | schematic |
| seu_recovery | seu.recovery_ns | at most 2 ns | 0.640 ns | ss 0.789, ff 0.555, sf 0.811, fs 0.645 ns | met | schematic |
| write_mismatch | write.time_ns, 40 samples | at most 5 ns (ss, fs) | | ss 0.294 ns, fs 0.215 ns (worst of 40) | met | schematic |
| strike_glitch (stretch) | glitch.width_ns | at most 0.8 ns | 0.448 ns | ss 0.909, ff 0, sf 0.835, fs 0.556 ns | unmet at ss and sf, listed | schematic |
| model_agreement | model.delay_error_pct | at most 15% (tt) | no model | | pending | |
| logic_bench, logic_reset | encoder_sim.failures, encoder_sim.reset_unknowns | 0, 0 (once) | 0 failures in 4,084 checks, 0 unknowns in 12 reset checks | | met | Icarus on the source and the Yosys netlist |
| logic_setup_slack, logic_hold_slack, logic_routing | encoder_flow | (tt) | not built | | pending | |

Two check decks without a row of their own sit in the same configuration, and `signoff run`
does not run them, since no row names them: decoder (word-line timing, the address setup the
decoder needs, and the hold) and encoder_check (the synthesised encoder on extracted kit cells,
12 checks, 0 failures at tt, `signoff sim` run). Their figures are in the design notes under
doc/notes/, and `make bench-decoder` or `make bench-encoder_check` runs them.

The stated write timing at the pins: waddr and wdata settle at least 1 ns before wen rises and
hold at least 2 ns after it falls. The decoder needs 0.11 ns of address setup at tt and 0.15 ns
at ss and fs, and 0.55 ns of hold at ss (decoder check deck, `signoff sim` runs).

## Running it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, xschem, Yosys, Icarus Verilog and the SKY130 PDK under PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means every failing item is on the pending list.

On a fresh machine, these two commands set up and run the main job, and pass the tests:

```
.ci/run
make test
```

`.ci/run` installs pytest if it is missing, builds the leaf netlists, the encoder netlist and the bench stimulus with make, runs `signoff run -j 3` on every configuration in signoff/, prints signoff/pending and runs the tests. Three runs go side by side because a whole-macro run holds 6 to 7 GB (resident size seen with ps). In the CI run above a whole-macro run took 4 to 9 minutes at one corner and the power deck 38 minutes (2283 s); the whole of `.ci/run` took 63 minutes. `make help` lists the other targets, among them `make bench-NAME CORNER=tt` for one bench at one corner.

## Layout of the tree

| Path | Contents |
|---|---|
| cells/ | xschem leaf cells: the match cell and the periphery gates |
| spice/ | hand-written SPICE above the leaves, and the generated array and top netlists |
| rtl/, synth/ | the encoder in SystemVerilog, the reference function of the macro's model, and the encoder's Yosys script |
| benches/ | ngspice decks, one per bench of the limits file; benches/blocks/ holds the decoder and encoder check decks, and benches/encoder_sim/ the encoder's Icarus benches |
| tools/ | stimulus generation and the bench measures, with tests in tests/ |
| tests/cases/ | the scenarios of the whole-macro benches |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| doc/ | the design review table, and doc/notes/ with one design note per block |
