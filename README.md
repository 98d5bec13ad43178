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

No figure has been signed off yet. The blocks are first-cut schematics, the whole-macro benches are written, and no CI run of `signoff run signoff/sigtag.toml` has completed, so every row stands in signoff/pending.

| Row | Figure | Limit | tt | Other corners | Status | Source |
|---|---|---|---|---|---|---|
| function | macro.correct_searches | at least 16 | not run | not run | pending | schematic |
| function_typical | macro_full.correct_searches | at least 20 | not run | | pending | schematic |
| search_delay | search.delay_ns | at most 5 ns | not run | not run | pending | schematic |
| search_energy | energy.search_pj | at most 8 pJ | not run | | pending | schematic |
| average_power | power.average_uw | at most 10 uW | not run | | pending | schematic |
| retention_leakage | leakage.array_na | at most 200 nA | not run | | pending | schematic |
| leakage_hot (stretch) | leakage.array_na | at most 2000 nA at ff | | not run | pending | schematic |
| seu_no_flip | seu.upsets | 0 | no bench | no bench | pending | |
| seu_recovery | seu.recovery_ns | at most 2 ns | no bench | no bench | pending | |
| write_mismatch | write.time_ns | at most 5 ns, 40 samples | | no bench | pending | |
| strike_glitch (stretch) | glitch.width_ns | at most 0.8 ns | no bench | no bench | pending | |
| model_agreement | model.delay_error_pct | at most 15% | no model | | pending | |
| logic rows | encoder_sim, encoder_flow | | not built | | pending | |

## Running it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, xschem, Yosys and the SKY130 PDK under PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means every failing item is on the pending list.

On a fresh machine, these two commands set up and run the main job, and pass the tests:

```
.ci/run
make test
```

`.ci/run` installs pytest if it is missing, builds the leaf netlists, the encoder netlist and the bench stimulus with make, runs `signoff run` on every configuration in signoff/, prints signoff/pending and runs the tests. `make help` lists the other targets, among them `make bench-NAME CORNER=tt` for one bench at one corner.

## Layout of the tree

| Path | Contents |
|---|---|
| cells/ | xschem leaf cells: the match cell and the periphery gates |
| spice/ | hand-written SPICE above the leaves, and the generated array and top netlists |
| rtl/, synth/ | the encoder in SystemVerilog and its Yosys script |
| benches/ | ngspice decks, one per bench of the limits file |
| tools/ | stimulus generation and the bench measures, with tests in tests/ |
| tests/cases/ | the scenarios of the whole-macro benches |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| doc/ | the design review table and one design note per block |
