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
- The result (hit, hit_index[3:0], multi_hit) is sampled twice: six dfrtp_1 on the rising edge
  and six dfrtn_1 on the falling edge of the same gated clock, all with asynchronous reset and
  clocked through one dlclkp_1 integrated clock gate enabled by search (DR-3). The outputs give
  the rising sample where the two agree and a miss where they differ (next section).
- The register inputs hit_next, index_next[3:0] and multi_next are kept by name, so the search
  bench times every one of them (second review, case 1).

## Two samples a lookup

A one-group strike leaves the cell's state alone, but it pulls the cell's match node for up to
about 1.5 ns, and the glitch crosses the tree to ematch. With one register set, a glitch that
lies across the capturing edge is registered as it stands. We measured this on the extracted
path (entries 14 and 15 in their tiles, the flow's encoder of 11a2871 with one register set,
one capture a transient at tt, offsets of 2, 1.5, 1, 0.7, 0.5, 0.3 and 0.1 ns before the edge and
0.1 ns after it):

| Struck cell (either group) | 150 fC | 1 pC |
|---|---|---|
| a matching cell of the hit entry (entry 15, bit 15) | 1 miss and 1 wrong (index 14 or 12) of 8, from 1.0 to 0.7 ns before the edge | 1 or 2 misses and 1 or 2 wrong (index 4 or 9) of 8, from 1.5 to 0.7 ns before |
| the one mismatching cell of entry 14 in the hit lookup (a second, false match) | 3 or 4 wrong of 8 (index 14 with multi_hit, or index 15 with multi_hit), from 1.5 to 0.5 ns before | 4 or 5 wrong of 8, from 2.0 to 0.5 ns before |
| the one mismatching cell of entry 14 in a lookup that misses (a false hit) | 4 or 5 wrong of 8 (index 14, 12, 4 or 0), from 2.0 to 0.5 ns before | 5 wrong of 8 (index 14 or 8), from 2.0 to 0.5 ns before |

A wrong index is a wrong translation, which the TLB cannot see. Some are mixtures of bits
(index 4, 8, 9 or 12), but a false match on entry 14 is a clean ematch pulse that every register
sampling it sees alike.

The encoder therefore samples the result again on the falling edge of the same gated clock
pulse, and reports the rising sample only where both agree. A strike whose glitch is shorter
than the clock's high phase can reach one sample at most. Where it reaches one, the samples
differ and the lookup reads as a miss, which costs the TLB a page walk. Where the answer was a
miss anyway (a false hit on a missing lookup), the miss is the right answer. The same holds for
a glitch on the tree's own nets and for a lookup with two matching entries, since neither
sample can be wrong without the other one disagreeing.

The cost is six dfrtn_1 registers and a six-bit comparison after the registers, and three pin
rules:

- key and valid must hold until 1 ns after clk falls, where they held 2 ns after the rising
  edge before. The 1 ns keeps the flow from putting hold buffers of 1.3 ns (dlygate4sd3_1) into
  the logic that the rising sample shares, which the first constraint set did.
- clk must stay high for at least 5 ns, the separation of the two samples. The capture decks run
  at exactly that.
- The outputs settle after the falling edge, not the rising one, and after the next rising edge
  that captures a lookup they show the new first sample against the old second one, a miss for a
  new result. The TLB controller reads them at the next rising edge, as before.

The rising sample keeps the search path of one register set; the flow now has to fit it into
1.2 ns at ss (Constraints, below).

### Routes set aside

- Compensation alone. The tree's compensation devices were already in when the captures above
  were measured, so they are not enough.
- A registered check of the captured ematch lines (built first, the first of three attempts):
  16 more dfrtp_1 that hold the valid-qualified lines, and a hit reported only where the
  captured line at the captured index is high. The encoder bench passed it (4,084 checks, 0
  failures) and the flow closed (0.891 ns setup slack at slow). It turns a dropped single match
  into a miss, but a false match on entry 14 is high in the captured line as well as in the
  captured index, so every false-hit capture in the table stays wrong. It was dropped before any
  transistor run.
- Filtering the rising edge of ematch by a copy of itself delayed beyond the glitch width. The
  not-right window spans 1.5 ns at 1 pC and tt, so the filter would add at least that to the
  search row, about 3.3 + 1.5 = 4.8 ns at ss against the 5 ns limit, with no margin for the
  wider glitch at ss.
- A match element whose pull-up and pull-down each need a node of both groups: four devices a
  cell, 1,024 in the array (0.8 to 1 GB a whole-macro deck), and it does not stop strikes on its
  own drains.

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
delay to read (R3-3). The key, valid and search change after clk falls, so their delays count
from the falling edge.

| Ports | Min | Max | Reason |
|---|---|---|---|
| ematch[15:0] | 1.1 ns after the fall | 8.8 ns after the fall | max: the key settles 5 ns before the rising edge, then 3.8 ns: the slow-corner key-to-ematch budget of 2.6 ns (key buffer and search-line driver 0.7, tristate XOR 0.5, NAND4 0.5, NOR4 and buffer 0.9) and 1.2 ns that the encoder gives up (below); min: the key hold of 1 ns after the fall plus the fastest ff figure on record, sl falling 0.118 ns after the key in the sldrv check deck (schematic), with the rest of the tree taken as zero |
| valid[15:0] | 1.0 ns after the fall | 5.0 ns after the fall | kept to the key's window |
| search | at the fall | 5.0 ns after the fall | only the clock gate's latch reads it, and the latch closes at the rising edge |
| rst_n | 2.0 ns after the rise | 5.0 ns after the rise | released clear of both sampling edges |
| hit, hit_index[3:0], multi_hit | 0 ns | 6.0 ns | read by the controller at the next rising edge, so the outputs must settle within 4 ns of the fall; its hold is taken as zero |

So every rising-sample input must settle within 1.2 ns of ematch at ss, less setup and the
derate, and the clock gate's search input has 5 ns. With 2.4 ns, as the typed-in budget alone
gives, the two-sample netlist took 1.85 ns at slow from ematch[0] to multi_rise, and at tt the
lookup whose lowest hit falls (a double hit on entries 0 and 15 back to 15 alone) took 1.08 ns
in the model bench's timing deck against 0.72 ns with one register set, which put the model's
search delay 18.95% above the extracted path against the 15% row. The tighter arrival makes the
flow size that logic up: on the final netlist the timing deck's encoder figure is 0.859 ns at tt,
the model's search delay 2.167 ns against 1.966 ns on the extracted path (10.24%), and the search
bench gave 3.222 ns at ss on the netlist before the clock-tree change below (`signoff sim
signoff/sigtag.toml model --corner tt` and `search --corner ss`). Every input is driven by a buf_2 and every
output carries 10 fF (an inv_2 input and its wire, rounded up), as in the encoder check deck. The
derate is 5%, early and late (set_timing_derate -early 0.95 -late 1.05), and the flow carries it
through every stage's SDC.

The first constraint set let the key move right at the fall (ematch min 0.1 ns after it). The
flow then met the falling registers' hold with 1.3 ns dlygate4sd3_1 buffers in logic that the
rising registers share, and the rising sample's setup slack at slow fell from 0.98 to 0.26 ns.
The key hold of 1 ns after the fall removed them.

### Results

One run of `make encoder` on the two-sample source (flow/encoder/run.sh):

| Figure | slow (ss, 100 C, 1.60 V) | fast (ff, -40 C, 1.95 V) |
|---|---|---|
| worst setup slack | 0.032 ns | 0.890 ns |
| worst hold slack | 0.593 ns | 0.608 ns |
| ematch[0] to the rising sample (multi_rise) | 1.52 ns | |
| outputs after the falling edge | 3.11 ns | |
| outputs after a rising edge, least | | 0.61 ns |

The slow setup paths are the rising sample's, against the 1.2 ns that the ematch arrival leaves;
from ematch[0] the path runs through and2_4, nand3_4, o2111ai_4, nor4_2 and o31ai_2 to
multi_rise, 1.52 ns where the first two-sample run took 1.85 ns. The outputs settle 3.11 ns after
the falling edge against the 4 ns that the output delay leaves. The figures per corner come from
OpenSTA on the final database and SPEF with one corner at a time (flow/encoder/netlist.tcl writes
them to build/encoder/corner_slack.txt; the path figures are from report_checks on the same
files). The flow's own report (6_finish.rpt) gives the worst of both corners, which is what the
bench encoder_flow reads.

The clock tree is four clkbuf_2 (CTS_BUF_LIST, with the clustering opened up in config.mk).
The stock tree of three clkbuf_8, which one register set had too, put the energy bench at
8.048 pJ against the 8 pJ row (`signoff sim ... energy --corner tt` on the two-sample netlist),
and the small buffers bring it to 7.812 pJ (same bench, in a copy of the tree with the new
netlist alone). The netlist has 104 cells (12 registers, the clock gate, the clock tree and the
logic) where one register set had 65. A run of the flow takes about 2 minutes of CPU. Before the two samples, five
runs took 68 to 89 s of CPU, global and detailed routing about 20 s each.

## Netlist for the transistor benches

flow/encoder/netlist.tcl loads the final database, ties VPWR and VPB to VDD and VGND and VNB to
VSS with add_global_connection and global_connect, and writes the netlist with write_cdl, which
takes each cell's port order from the kit's cell SPICE (-masters). tools/encoder_netlist.py then
writes build/encoder/sigtag_encoder.spice:

- The subcircuit keeps the ports and order of the earlier netlist (buses MSB first, then vdd and
  vss). write_cdl leaves supply nets local unless the top has them as ports, which would leave
  every cell unpowered in the benches (R3-5), so the script names them vdd and vss, puts them on
  the port list and checks that every cell's VPWR and VPB sit on vdd and VGND and VNB on vss.
- Bus bits become NAMEN, so the D pins of the six rising-sample registers sit on hit_next, index_next3 to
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
be six dfrtp_1, six dfrtn_1 and one clock gate. The dfrtn_1 are only counted, because the flow
may buffer their D pins for hold. The build fails on any miss, and tests/test_encoder_netlist.py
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

These crossing runs changed the inputs on the falling edge, 10 ns after each capturing edge, with
one register set. The deck now changes them 3 ns after the falling edge, which takes the second
sample, and checks the outputs 2 ns after it (0 failures of 12 checks at tt, `signoff sim` on the
two-sample netlist); the crossings have not been repeated on it. The key's hold of 1 ns after the
fall runs in the capture deck at every sign-off corner, and the flow's hold slack at ff covers it
in OpenSTA. The encoder has no kit passives, so the crossing of passives against transistors does
not apply to it.

## Bench (encoder_sim)

benches/encoder_sim/run.sh compiles two Icarus benches on the SystemVerilog source and on the
flow's final netlist (build/encoder/sigtag_encoder.v, the kit's functional models with unit
delays), and sums their figures. sigtag_encoder_tb drives 2,048 cycles at 50 MHz (directed
cases, among them a stale duplicate at entry 2 behind a valid entry 9, a valid duplicate, lines
without valid flags, cycles with search low and six cases whose lines move between the two
edges, then 2,000 random cycles from seed 7, one in eight with a line that moves between the
edges). It keeps the two samples as the registers should, from sigtag_model_pkg::lookup, the
reference function of the macro's model, and checks hit, hit_index and multi_hit 2 ns after each
rising and each falling edge. sigtag_encoder_reset_tb holds rst_n low from power-up with every
other input unknown and the clock running, and counts unknown output bits at eleven checks, after
each edge. Figures (`bash benches/encoder_sim/run.sh` on the flow's netlist, about 1 s): 0
failures in 8,192 checks, 0 unknown bits in 22 reset checks.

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
clean netlist, so the bench prints failures = 52. On the two-sample source the same run counts
78 failures, the first again ematch 0084 with valid 50b7.

## Failures met and their fixes

- The earlier Yosys script needed a named depth-driven abc script, since the default one gave 2.1
  to 2.4 ns from ematch to D at ss. The flow's own synthesis gives 1.83 ns, which now fits
  because the SDC types in the arrival and the clock tree adds latency at the registers.
- buffer_ports put clkdlybuf4s15_1 on every port (above); fixed with DONT_BUFFER_PORTS.
- OpenSTA's worst_slack_scene returns seconds, so the first per-corner report printed 0.000 ns
  everywhere; netlist.tcl now scales it to ns.
- Two samples, first constraint set: with the key free to move right at the fall, the flow met
  the falling registers' hold with 1.3 ns dlygate4sd3_1 buffers in shared logic, and the rising
  sample's setup slack at slow fell to 0.26 ns. Fixed by the key's 1 ns hold after the fall.
- Output registers on the falling edge that take the comparison of the rising sample with
  hit_next and the rest: the placer buffered hit_next (place19, buf_2) in front of the rising
  register's D pin, so the search bench would no longer time the D pin, and the netlist check
  failed. We went back to comparing the two register sets after the registers.
- Output latches, open while the gated clock is low, so the outputs move once a lookup: detailed
  routing stalled at 7 violations through 16 stubborn-tile iterations, and the run was stopped.
  The outputs stay combinational from the two register sets.
- The stock clock tree (three clkbuf_8) put the energy bench at 8.048 pJ against 8 pJ. Fixed with
  clkbuf_2 alone (7.812 pJ, Results above).
- With the typed-in ematch budget alone the lookup whose lowest hit falls took 1.08 ns in the
  encoder at tt, and the model's search delay read 18.95% above the extracted path against 15%.
  Fixed by the ematch arrival of 8.8 ns (Constraints above).
- The function benches read the outputs 3 ns after the falling edge, while the datasheet has
  them valid within 4 ns. On transistors the outputs settle up to 3.54 ns after the fall at ss and
  3.19 ns at sf (macro bench, CI run on df91384, the time of the last move by more than 10% of the
  supply), so the macro bench registered only 8 of its 17 lookups at ss and sf, every hit caught
  between the rails. The benches now read the outputs at the datasheet's 4 ns after the fall
  (tools/stimulus.py, OUTPUT_VALID_NS).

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
