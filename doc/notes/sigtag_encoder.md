# Design notes: sigtag_encoder, the registered hit encoder

SystemVerilog: rtl/sigtag_encoder.sv. Synthesis: synth/encoder.sh and synth/sigtag_encoder.tcl
(Yosys onto sky130_fd_sc_hd, tt Liberty), written as kit-cell SPICE in the kit's port order by
synth/json_to_spice.py into build/encoder/ (never committed). `make encoder` also checks that every
kit cell of the netlist has a [[cell]] entry with parasitics = "c" in signoff/sigtag.toml, so the
benches simulate each kit cell extracted from its layout (DR-8).

## Structure and why

- ematch & valid first, so a stale duplicate in a lower entry cannot win the priority (DR-2).
- Lowest-index priority in groups of four: each group gives any, multi and a two-bit index; the
  lowest group with a hit picks the upper index bits. multi_hit is any group's multi or hits in
  two groups.
- Six dfrtp_1 registers (hit, hit_index[3:0], multi_hit) with asynchronous reset, clocked
  through one dlclkp_1 integrated clock gate enabled by search (DR-3).
- The register inputs hit_next, index_next[3:0] and multi_next are kept by name, so the search
  bench times every one of them (second review, case 1).
- abc runs the classic mapper with sizing at a 300 ps target: at ss the default script gave
  2.1 to 2.4 ns from ematch to D in OpenSTA, the named script about 1.15 ns. These figures are
  the ones the script's comment records from the first cut's synthesis trials; they were not
  rerun for this note.

Result of `make encoder` here: 83 cells, 767 um2 by the tt Liberty, 150 um2 of it the six
registers.

## Figures (kit cells from their extracted layouts)

| Deck | Corner | Figure |
|---|---|---|
| benches/blocks/encoder_check.sp (bench encoder_check) | tt | failures 0 over 12 checks: reset, hits, a valid entry behind an invalid duplicate at a lower index, multi-hits, search low holding the outputs, and reset again |

The specification's own encoder rows (the self-checking bench against the model, the Icarus reset
test and the stock OpenROAD flow) are not built yet; they stand in signoff/pending under
encoder_sim and encoder_flow.

## Crossing runs

`make crossings` runs the encoder check deck once, outside CI, at the three crossings of process,
supply and temperature that the specification's ranges allow beyond the sign-off corners. One
run of it gave (kit cells from their extracted layouts):

| Crossing | failures (of 12 checks) | CPU |
|---|---|---|
| ss, 105 C, 1.62 V (slow and hot) | 0 | 89 s |
| ff, 105 C, 1.62 V (fast and hot at low supply) | 0 | 51 s |
| ff, -40 C, 1.98 V (fast and cold) | 0 | 66 s |

Note that the deck changes its inputs on the falling clock edge, 10 ns after each capturing edge,
so at fast and cold it shows that the encoder works but not how much hold margin its registers
have. In the macro the key holds 2 ns after the capturing edge. That case runs in the function
deck at the sign-off corners, and at ss and 105 C among the crossings, but was not run at ff and
-40 C. The encoder has no kit passives, so the crossing of passives against transistors does not
apply to it.

## Bench (encoder_sim)

benches/encoder_sim/run.sh compiles two Icarus benches on the SystemVerilog source and on the
Yosys netlist of kit cells (build/encoder/sigtag_encoder.v, the kit's functional models with unit
delays), and sums their figures. sigtag_encoder_tb drives 2,042 cycles at 50 MHz (directed
cases, among them a stale duplicate at entry 2 behind a valid entry 9, a valid duplicate, lines
without valid flags and cycles with search low, then 2,000 random cycles from seed 7) and checks
hit, hit_index and multi_hit after each rising edge against sigtag_model_pkg::lookup, the
reference function of the macro's model. sigtag_encoder_reset_tb holds rst_n low from power-up
with every other input unknown and the clock running, and counts unknown output bits at six
checks. Figures (`signoff sim signoff/sigtag.toml encoder_sim`, about 1 s, and the same in
.ci/run on a clean clone of d39b56a): 0 failures in 4,084 checks, 0 unknown bits in 12 reset
checks.

Two edits of a copy of the source, run by hand and not kept, show that each bench can fail:
without the valid gating the first bench counts 580 failures, and with the asynchronous reset
taken out of the register process the reset test counts 6 unknown bits. The planted logic fault
of the specification is still to come (pending row fault_logic).

## Failures met and their fixes

- The default abc script gave an ematch-to-D path of 2.1 to 2.4 ns at ss (as the script's
  comment records), too much of the 5 ns search budget; fixed by naming a depth-driven script
  with sizing (above).

## Register setup in the search bench

The search bench sweeps the D lead of 50 dfrtp_1 copies on the same clock edge and takes the
setup as the smallest lead from which clock-to-Q stays within 10% of that of the longest lead.
It gave 0.574 ns at tt and 0.188 ns at ss (search runs at tt and ss).

Failure, found by reading each copy's clock-to-Q in the tt run's waves: the sweep gives each
clock buffer six copies, and its 50 copies left two on the last buffer. Those two, which hold the
longest leads, saw a faster clock edge and switched 0.384 ns after it, where every other falling
copy took 0.451 ns. The measure took the longest lead as its reference, so every other copy
counted as more than 10% slow and the setup came out as the longest lead, 0.574 ns. Read from
the same waves, the copies on equally loaded buffers need about 0.06 ns (D rising) and 0.10 ns
(D falling) at tt. Fix: the generator fills the last buffer with four unmeasured copies, so every
buffer drives six, and a test checks that every buffer has the same load.

The setup figure of 0.100 ns at tt comes from a run with the sign-off settings, under
trapezoidal integration. Rerun with gear integration and a five times finer maximum step (`make
converge`) it gives 0.102 ns, so it has converged. The settle part of the search delay has not, as the periphery
notes show in their section on time-step convergence.
