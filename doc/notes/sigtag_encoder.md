# Design notes: sigtag_encoder, the registered hit encoder

The encoder is written in SystemVerilog (rtl/sigtag_encoder.sv) and implemented by the stock
OpenROAD flow (ORFS, platform sky130hd) from flow/encoder/run.sh into build/flow. `make encoder`
runs the flow and turns its final netlist into kit-cell SPICE in build/encoder, which the
transistor benches include. Nothing under build/ is committed. Every kit cell of that netlist
needs a [[cell]] entry with parasitics = "c" in signoff/sigtag.toml, and make fails on a cell
without one, so the benches simulate each kit cell extracted from its layout (DR-8).

## Structure and why

- ematch & valid first, so a stale duplicate in a lower entry cannot win the priority (DR-2).
- Lowest-index priority in groups of four: each group gives any, multi and a two-bit index; the
  lowest group with a hit picks the upper index bits. multi_hit is any group's multi or hits in
  two groups.
- Six dfrtp_1 registers (hit, hit_index[3:0], multi_hit) with asynchronous reset, clocked
  through one dlclkp_1 integrated clock gate enabled by search (DR-3).
- The register inputs hit_next, index_next[3:0] and multi_next are kept by name, so the search
  bench times every one of them (second review, case 1).

## The flow

The flow synthesises the source itself (Yosys through its slang front end), then floorplans,
places, builds the clock tree, routes and writes the final database, its SPEF and its reports.
It stops at the finish stage because its LVS target fails as installed. The settings that differ
from the platform's defaults are in flow/encoder/config.mk:

| Setting | Value | Why |
|---|---|---|
| CORNERS | slow fast | the stock flow repairs only the corner it loads |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60.lib | slowest kit view at or below the 1.62 V supply limit |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib | fastest kit view, for hold |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | repair aims past zero |
| DONT_BUFFER_PORTS | 1 | see below |
| CORE_UTILIZATION, PLACE_DENSITY | 30%, 0.6 | a small block with room for the router |
| NUM_CORES | 1 | one thread for every OpenROAD step |

The encoder sits inside the macro beside the match trees, so port buffers would only lengthen the
key-to-register path that the search row bounds. The flow's buffer_ports also picked
clkdlybuf4s15_1, a delay cell of about 0.5 ns at ss, for all 40 ports, which put 0.5 ns into every
ematch path. We turned port buffering off.

### Constraints

flow/encoder/constraint.sdc clocks clk at 20 ns and times the ports against it. The ematch
arrival is typed in, because benches share no results and a fresh clone has no measured tree
delay to read (R3-3).

| Ports | Min | Max | Reason |
|---|---|---|---|
| ematch[15:0] | 2.1 ns | 17.6 ns | max: the key settles 5 ns before the capturing edge, then the slow-corner key-to-ematch budget of 2.6 ns (key buffer and search-line driver 0.7, tristate XOR 0.5, NAND4 0.5, NOR4 and buffer 0.9); min: the key hold of 2 ns plus the fastest ff figure on record, sl falling 0.118 ns after the key in the sldrv check deck (schematic), with the rest of the tree taken as zero |
| valid[15:0], search, rst_n | 2.0 ns | 15.0 ns | inputs from the TLB controller, kept to the key's window: settled 5 ns before the edge and held 2 ns after it |
| hit, hit_index[3:0], multi_hit | 0 ns | 10.0 ns | half the period is left to the controller, whose hold is taken as zero |

So every register input must settle within 2.4 ns of ematch at ss, less setup and the derate,
and the clock gate's search input has 5 ns. Every input is driven by a buf_2 and every output
carries 10 fF (an inv_2 input and its wire, rounded up), as in the encoder check deck. The derate
is 5%, early and late (set_timing_derate -early 0.95 -late 1.05), and the flow carries it through
every stage's SDC.

### Results

One run of `make encoder` on a clean build folder (flow/encoder/run.sh):

| Figure | slow (ss, 100 C, 1.60 V) | fast (ff, -40 C, 1.95 V) |
|---|---|---|
| worst setup slack | 0.969 ns | 2.053 ns |
| worst hold slack | 0.654 ns | 0.472 ns |

The slow setup path runs from ematch[10] through a22oi_1, nand2_1, a221oi_2 and o221ai_2 to the D
pin of hit_index[0], 1.83 ns in all, against a clock that reaches the registers 0.71 ns late
through the clock gate and the tree. The fast hold path is the output hit_index[1]. The figures
per corner come from OpenSTA on the final database and SPEF with one corner at a time
(flow/encoder/netlist.tcl writes them to build/encoder/corner_slack.txt). The flow's own report
(6_finish.rpt) gives the worst of both corners, 0.97 ns setup and 0.47 ns hold, which is what the
bench encoder_flow reads.

Detailed routing ends with 0 violations, after 14, 14 and 40 in its earlier iterations. The die
is 46.3 x 46.3 um with 65 logic cells, 25 taps and 183 fill cells, and 662 um2 of standard cells
by the flow's count, 150 um2 of it the six registers. Five runs of the flow took 68 to 89 s of
CPU (user and system, /usr/bin/time in run.sh), the most with other runs beside it. Global and
detailed routing take about 20 s each of that.

## Netlist for the transistor benches

flow/encoder/netlist.tcl loads the final database, ties VPWR and VPB to VDD and VGND and VNB to
VSS with add_global_connection and global_connect, and writes the netlist with write_cdl, which
takes each cell's port order from the kit's cell SPICE (-masters). tools/encoder_netlist.py then
writes build/encoder/sigtag_encoder.spice:

- The subcircuit keeps the ports and order of the earlier netlist (buses MSB first, then vdd and
  vss). write_cdl leaves supply nets local unless the top has them as ports, which would leave
  every cell unpowered in the benches (R3-5), so the script names them vdd and vss, puts them on
  the port list and checks that every cell's VPWR and VPB sit on vdd and VGND and VNB on vss.
- Bus bits become NAMEN, so the D pins of the six registers sit on hit_next, index_next3 to
  index_next0 and multi_next, the nets that the search bench probes.
- The 25 tap cells (tapvpwrvgnd_1) are dropped, because the kit's SPICE gives them no device.
  write_cdl leaves the 183 fill cells out by default, and they hold no device either. The script
  drops only cells without devices, so a decap cell, which holds two transistors, would stay. The
  flow placed none.
- Each routed net gets its wire capacitance as one capacitor to vss (cwire_NET). The value is the
  net's total in the flow's SPEF (6_final.spef, OpenRCX with the platform's rcx_patterns.rules),
  ground and coupling together. The 100 nets carry 213 fF in all, from 0.76 fF (index_next3) to
  6.7 fF (an a22oi_4 output with fanout 3).

The same script checks the written file again: the subcircuit must end in vdd vss, every supply
pin must be on its supply, each of the six net names must be on a dfrtp_1 D pin, and there must
be six registers and one clock gate. The build fails on any miss, and tests/test_encoder_netlist.py
shows each miss failing. The flow's final Verilog is copied to build/encoder/sigtag_encoder.v for
encoder_sim.

Against the Yosys netlist that the benches used before, the flow's netlist has 65 cells instead
of 83, mapped by the flow's own abc script (the &nf mapper) instead of the classic mapper with
sizing. It adds a clock tree of three clkbuf_8 after the clock gate and the wire capacitance. The
logic from ematch to D is slower at ss (1.83 ns in OpenSTA on the slowest path, where the earlier
script gave about 1.15 ns), which the clock tree's 0.71 ns partly covers.

## Figures with the flow's netlist

Every run simulates the kit cells extracted from their layouts. The macro runs have the
schematic array with the extracted tiles in the critical entry and column. Each run is `signoff
sim signoff/sigtag.toml BENCH --corner C` on the netlist of this change:

| Bench | Corner | Before (Yosys netlist) | With the flow's netlist | CPU |
|---|---|---|---|---|
| encoder_check | tt | 0 failures of 12 checks | 0 failures of 12 checks | 45 s |
| encoder_check | ss | | 0 failures of 12 checks | 53 s |
| macro | tt | 17 of 17 lookups correct | 17 of 17 lookups correct | 408 s, 2,769 time points |
| search | tt | 1.439 ns (1.336 settle + 0.102 setup) | 1.767 ns (1.664 settle + 0.102 setup) | 430 s, 2,330 time points |
| search | ss | 2.324 ns | 2.943 ns (2.749 settle + 0.194 setup) | 459 s, 2,476 time points |
| search | ff | 1.102 ns | 1.309 ns (1.246 settle + 0.063 setup) | 391 s, 2,206 time points |
| search | sf | 2.027 ns | 2.599 ns (2.355 settle + 0.243 setup) | 528 s, 2,488 time points |
| search | fs | 1.867 ns | 2.213 ns (2.097 settle + 0.116 setup) | 382 s, 2,131 time points |
| power | tt | 6.618 uW | 6.890 uW | 416 s, 3,272 time points |

The CPU column is the user time of the whole command for encoder_check (extraction of the kit
cells included) and ngspice's own record for the macro decks. The earlier figures are the ones
in .ci/run on a clean clone of 0dda7a8.

The search delay grows by 0.21 ns (ff) to 0.62 ns (ss), about what OpenSTA predicts for the
slower mapping (1.83 ns from ematch to D at ss against about 1.15 ns). The worst corner is ss at
2.943 ns, well within the 5 ns row, so the transistors confirm the budget that the SDC types in.
Note that the encoder now takes more than the 1.1 ns that the plan's search budget gives valid
gating and the encoder at ss. The SDC still closes because it grants the encoder all of the
2.4 ns that the other stages leave.

The macro bench and the power bench show that the encoder is powered through its vdd and vss
ports (R3-5). All 17 lookups come out right, and the average power rises by 0.27 uW. Most of that
is the 1.35 fF of wire on clk, which switches every cycle (C V^2 f gives 0.22 uW at 1.8 V and
50 MHz). The clock tree and the other wires switch only on a lookup, once a microsecond.

## Crossing runs

`make crossings` runs the encoder check deck once, outside CI, at the three crossings of process,
supply and temperature that the specification's ranges allow beyond the sign-off corners. These
runs were made on the Yosys netlist, before the flow, and have not been repeated on the flow's
netlist. One run gave (kit cells from their extracted layouts):

| Crossing | failures (of 12 checks) | CPU |
|---|---|---|
| ss, 105 C, 1.62 V (slow and hot) | 0 | 89 s |
| ff, 105 C, 1.62 V (fast and hot at low supply) | 0 | 51 s |
| ff, -40 C, 1.98 V (fast and cold) | 0 | 66 s |

Note that the deck changes its inputs on the falling clock edge, 10 ns after each capturing edge,
so at fast and cold it shows that the encoder works but not how much hold margin its registers
have. In the macro the key holds 2 ns after the capturing edge. That case runs in the function
deck at the sign-off corners, and at ss and 105 C among the crossings, but was not run at ff and
-40 C. The flow's hold slack at ff covers it in OpenSTA. The encoder has no kit passives, so the
crossing of passives against transistors does not apply to it.

## Bench (encoder_sim)

benches/encoder_sim/run.sh compiles two Icarus benches on the SystemVerilog source and on the
flow's final netlist (build/encoder/sigtag_encoder.v, the kit's functional models with unit
delays), and sums their figures. sigtag_encoder_tb drives 2,042 cycles at 50 MHz (directed
cases, among them a stale duplicate at entry 2 behind a valid entry 9, a valid duplicate, lines
without valid flags and cycles with search low, then 2,000 random cycles from seed 7) and checks
hit, hit_index and multi_hit after each rising edge against sigtag_model_pkg::lookup, the
reference function of the macro's model. sigtag_encoder_reset_tb holds rst_n low from power-up
with every other input unknown and the clock running, and counts unknown output bits at six
checks. Figures (`signoff sim signoff/sigtag.toml encoder_sim` on the flow's netlist, about 1 s):
0 failures in 4,084 checks, 0 unknown bits in 12 reset checks.

Two edits of a copy of the source, run by hand and not kept, show that each bench can fail:
without the valid gating the first bench counts 580 failures, and with the asynchronous reset
taken out of the register process the reset test counts 6 unknown bits.

## Bench (encoder_flow)

tools/flow_report.py reads the flow's own files in build/flow and prints setup_slack_ns (the
"worst slack max" line of 6_finish.rpt), hold_slack_ns (the least slack among the paths of its
report_checks -path_delay min section) and route_violations (the last violation count of
detailed routing in 5_2_route.log, which must also report that routing completed). It also
requires the final report's log to show both the slow and the fast Liberty read. A missing file,
section or line leaves that figure unprinted and the bench fails. The bench reads what `make
encoder` left, so it takes well under a second. `signoff sim signoff/sigtag.toml encoder_flow`
gives setup_slack_ns = 0.97, hold_slack_ns = 0.47 and route_violations = 0, which meet
logic_setup_slack, logic_hold_slack and logic_routing.

## Planted fault

tests/faults/logic_multi_pair_dropped.patch leaves the term group_any[0] & group_any[1] out of the
multi-hit OR. A lookup whose only two valid hits lie in entries 0 to 7, one in each group of four,
then no longer raises multi_hit. Its [[fault]] entry expects logic_bench to fail and has no build,
because encoder_sim compiles the patched source itself. Applied with patch -p1 to a scratch copy of
rtl/ and benches/ beside the clean flow netlist, run.sh counted 52 failures on the source (the
first was ematch 0084 with valid 50b7: entries 2 and 7, multi_hit 0 instead of 1) and none on the
clean netlist, so the bench prints failures = 52.

## Failures met and their fixes

- The earlier Yosys script needed a named depth-driven abc script, since the default one gave 2.1
  to 2.4 ns from ematch to D at ss. The flow's own synthesis gives 1.83 ns, which now fits
  because the SDC types in the arrival and the clock tree adds latency at the registers.
- buffer_ports put clkdlybuf4s15_1 on every port (above); fixed with DONT_BUFFER_PORTS.
- OpenSTA's worst_slack_scene returns seconds, so the first per-corner report printed 0.000 ns
  everywhere; netlist.tcl now scales it to ns.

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
converge`) it gives 0.102 ns, so it has converged. The settle part of the search delay has not,
as the periphery notes show in their section on time-step convergence.
