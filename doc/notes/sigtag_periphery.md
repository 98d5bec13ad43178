# Design notes: the periphery (decoder, bit-line and search-line drivers, match tree)

Hand-written SPICE over the leaf gates of cells/: spice/sigtag_decoder.sp, spice/sigtag_bldrv.sp,
spice/sigtag_sldrv.sp and spice/sigtag_matchtree.sp. The estimated wire loads of the array and
their assumptions are written at the head of spice/sigtag_array.sp.

## Leaf gates and their sizes

| Cell | NMOS / PMOS W (um), L 0.15 unless given | Why |
|---|---|---|
| sigtag_inv_1 | 0.42 / 0.84 | address complements, first buffer stage of the match tree |
| sigtag_inv_4 | 1.68 / 3.36 | predecode lines, key and wen first stages |
| sigtag_ematch_inv | 1.68 / 5.4 at L 0.2 | ematch driver of the match tree. Its PMOS is off in every entry that misses, and at L 0.15 it leaked 0.29 uA a tree at ff and 105 C. At L 0.2 it is 1.6 times as wide for the drive of the inv_4 it replaced |
| sigtag_inv_8 | 3.36 / 6.72 | word lines, bit lines and search lines (about 70 to 135 fF each) |
| sigtag_nand2 | see schematic | predecode |
| sigtag_nand3 | see schematic | word-line gate; wen takes the input next to the output as it arrives last |
| sigtag_nand4 | 1.26 series NMOS, 1.05 PMOS at L 0.2 | one per four match nodes; NMOS 1.5 x for the four-high stack. The four PMOS are off in every group that matches, so they take L 0.2 for hot leakage, at 1.25 times the width |
| sigtag_nor4 | 0.42 NMOS, 3.36 series PMOS | four series PMOS at 8 x the NMOS, so the match rise is not the slow edge of the tree (DR-5) |
| sigtag_tgate | 1.68 / 5.04 | non-inverting branch of the search-line driver, sized so that sl crosses with slb (DR-6) |

## Blocks

- Decoder: waddr[1:0] and waddr[3:2] predecoded by NAND2 and inv_4 into two groups of four
  lines, each carrying 38.4 fF of wire (the first estimate, at 6 um a bit); one NAND3 per word line with wen on its fast input and
  an inv_8 driving the word line.
- Bit-line driver: bl = wdata through inv_4 and inv_8, blb = !wdata through inv_1, inv_4 and
  inv_8, so both lines end on an inv_8.
- Search-line driver: the key is buffered by inv_4 and inv_8; slb comes from an inv_8 and sl
  from an always-on transmission gate off the same node, so the two lines move together (DR-6).
- Match tree: four NAND4 (farthest cell of each group on the input next to the output), the
  group outputs on 5.4 to 21.7 fF of wire into one NOR4 whose slow input (next to vdd) takes the
  group of bits 3..0, then inv_1 and the ematch inverter to ematch. A flip of bit 0 alone runs through both
  slow positions; the search case set has it, and a flip of bit 15 (the longest wires).

## Figures (schematic, first cut)

Decoder check deck (benches/blocks/decoder.sp, in the sign-off configuration as bench decoder,
with its own stand-in word-line load), run with `signoff sim ... decoder --corner C`:

| Corner | word line rise | word line fall | hold needed | predecode minus wen path | peak on the old word line |
|---|---|---|---|---|---|
| tt | 0.295 ns | 0.332 ns | 0.392 ns | 0.106 ns | 0.49 mV |
| ss | 0.435 ns | 0.481 ns | 0.550 ns | 0.153 ns | 0.32 mV |
| fs | 0.365 ns | 0.389 ns | 0.467 ns | 0.145 ns | 0.64 mV |

The word line now carries the cell's 2.0 um access gates, 64 of them, and 43.5 fF of wire at
the drawn bit pitch of 6.795 um. The deck's load was updated to match, and `signoff sim ...
decoder --corner C` on 2585e73 gives a word line rise of 0.350 ns and fall of 0.384 ns at tt, with
0.482 ns of hold needed, and 0.517 ns, 0.543 ns and 0.650 ns at ss. The address setup needed
stays 0.106 ns at tt and 0.153 ns at ss.

So the write address needs at least 0.16 ns of setup before wen rises at these corners; the
stated setup is 1 ns, and the deck's writes to entries 3, 4, 3 and 12 at that setup leave the
previous word line under 1 mV. The stated hold of waddr and wdata after wen falls is 2 ns,
against 0.55 ns needed at ss (0.65 ns with the resized cell). The macro bench writes at both.

### Search-line driver skew

The check deck benches/blocks/sldrv.sp (bench sldrv, no row) drives one search-line driver from
a kit buf_2 and loads each line as in the macro: the enable gates of the column's 16 cells (NMOS
W 0.42 and PMOS W 2.0 at L 0.2 each, lumped into one device of each type) and 53.5 fF of wire
(268 um at the drawn entry pitch of 16.72 um). The skew is the time sl crosses half supply minus
the time slb does, for a rising and a falling key. The delays are from the key pin (the buf_2
output). Figures from `signoff sim signoff/sigtag.toml sldrv --corner C` on 2585e73, schematic,
about 3 s of CPU each, with those of the first cut's load (PMOS W 0.84 at L 0.15 and 38.4 fF) in
brackets:

| Corner | sl rise | slb fall | skew, key rising | sl fall | slb rise | skew, key falling |
|---|---|---|---|---|---|---|
| tt | 0.233 ns (0.168) | 0.193 ns (0.156) | 40.1 ps (12.2) | 0.179 ns (0.146) | 0.208 ns (0.160) | -28.7 ps (-13.6) |
| ss | 0.361 ns (0.264) | 0.264 ns (0.216) | 96.9 ps (47.4) | 0.244 ns (0.203) | 0.312 ns (0.240) | -67.8 ps (-36.7) |
| ff | 0.180 ns (0.131) | 0.170 ns (0.134) | 10.4 ps (-3.3) | 0.148 ns (0.118) | 0.170 ns (0.129) | -22.1 ps (-11.4) |
| sf | 0.329 ns (0.241) | 0.245 ns (0.197) | 84.3 ps (44.0) | 0.212 ns (0.178) | 0.294 ns (0.225) | -82.7 ps (-47.3) |
| fs | 0.265 ns (0.195) | 0.250 ns (0.200) | 14.8 ps (-5.6) | 0.228 ns (0.182) | 0.235 ns (0.183) | -7.2 ps (-1.0) |

The transmission gate was not resized for the heavier lines. Its PMOS carries most of the rising
edge of sl, so the skew on a rising key grew most at ss and sf, to 97 ps. A larger gate would
pull it back, at the cost of more energy in every search.

A positive skew on a rising key, or a negative one on a falling key, means that both lines are
low for that time. In the cell each line gates the enable NMOS of one tristate and the enable
PMOS of the other, so with both lines low only the two pull-up halves are on and every match node
of the column is pulled toward a match. With both lines high (ff and fs with the first load, rising
key, 3 to 6 ps; no longer with the present load) only the pull-down halves are on and the match nodes are pulled toward a miss. Neither state
connects vdd to vss through a cell, so the skew costs no crowbar current, only a short wrong pull
on the match nodes, which the search bench's settle time already contains. The rise of sl leans on
the transmission gate's PMOS, so it comes late where the PMOS is slow (ss and sf) and early where
it is fast (ff and fs).

## Failures met and their fixes

- The transmission gate's symbol gave en and enb as inout pins while its schematic has them as
  inputs; xschem wrote the netlist but exited with code 10, and make, and with it CI, stopped
  there. Fix: the symbol's pin directions follow the schematic.
- The first whole-macro runs, six side by side, were killed by the kernel (ngspice exit code -9):
  each run holds 6 to 7 GB (resident size seen with ps; the leakage run's log reports a 5.0 GB
  program). The likely cause, not confirmed, is a copy of the kit's model parameters for each
  transistor instance. Fix: at most three whole-macro runs at once (`signoff run -j 3` in CI).
- The generated .tran card had no maximum step, so ngspice capped its step at the 0.1 ns print
  step through every quiet stretch (DR-10). Fix: a 1 ns maximum step; the source corners and the
  error control still set the step at every edge.
- The search bench's measure refused its waves because wrdata's 'all' writes the time scale a
  second time. Fix: the wave reader checks that the repeated time column equals the first and
  drops it (a test covers both the accepted and the refused case). The tt figure was read from
  that run's waves after the fix.
- The leakage deck's first tt run measured the array current (-69.4 nA from 300 to 600 ns) but
  printed no figure: its .meas stood outside the control section, where `let` cannot read the
  result, so ngspice stopped with an error. Fix: the measure runs inside the control section.
- The search run at sf had not finished after its 90 minutes and was stopped, while the same
  deck took about 33 minutes at tt, 28 at fs and an hour at ss. The run's log ended in the
  transient, with no error. The cause was the solver (next item): with KLU the same deck ran in
  452 s at sf.
- The whole CI did not finish within two hours. Two causes. First, ngspice solved the matrix
  with Sparse 1.3: in copies of the macro deck cut to 40 ns at tt, Sparse's operating point had
  not ended after 5 minutes where KLU's took 127 s and its 40 ns of transient 52 s, and the whole
  macro deck took 1473 s with Sparse and 541 s with KLU. Second, in the power and search decks
  the operating point failed its first Newton run and fell back to dynamic gmin stepping, about
  ten minutes at tt. Fix: `options = "klu"` in
  the configuration, and the generated .tran card starts with uic from the presets (every cell
  node), all other nodes at 0 V. A transient operating point (ngspice's optran) was tried first
  and dropped: it ignored .ic and left 528 of the 1,024 preset nodes on the other side. A 30 ns
  power run at tt with uic kept every preset (largest difference at the end under 1 uV); the
  cold start moved one stored node by 0.82 V for about 60 ps, which the DICE cell restored.
- The power and energy figures depended on the pattern of time steps. After the uic start the
  supply current of a trapezoidal run alternates in sign from one time point to the next (about
  20 uA either way in the idle stretches of the power deck at tt, around a mean near 1 uA), and
  ngspice's `meas integ` switches to Simpson's rules wherever three steps in a row are equal,
  which weights the alternation unevenly. On the waves of the power deck (schematic, tt, the
  deck that signoff wrote for 06d85ce with its supply current written out) it read the first
  microsecond 1.9% low. Over a 200 ns window of a 600 ns cut of that deck it read 2.5% low with
  the default options and 10% high with trtol 14, while the trapezoidal sums of the two runs
  agreed within 0.3%. Over the whole 8 us window the errors happened to cancel (5.926 uW against
  5.922 uW for the trapezoidal sum). Fix: both decks take their charge from integ(), the
  trapezoidal sum, in which the alternation cancels. On the waves of the energy deck (the same
  kind of run) the energy figure reads 4.789 pJ instead of 4.758 pJ.
- The leakage deck spent 364 of its 412 s of CPU in the operating point (schematic, tt, the deck
  that signoff wrote for 06d85ce with `rusage all` added): 194 Newton iterations of about 1.9 s
  each, against 0.02 s for an iteration of the transient. The likely cost, read from ngspice's
  source and not profiled, is that in the operating point it clears the matrix row of every .ic
  node in every iteration, looking up each column of that row in turn, and the deck has 1,024
  preset nodes: an operating point of the same deck without the presets took 0.02 s an
  iteration. The direct Newton run also failed after its 100 iterations before dynamic gmin
  stepping found the solution. Fix: noopiter goes straight to gmin
  stepping, and gminfactor 100 takes it down in 79 iterations. Starting from the presets with uic
  instead, as the generated decks do, was tried and dropped. The stack nodes between two off
  transistors then start at 0 V and settle over microseconds, so the array current still read
  87 nA from 300 to 600 ns and 83 nA from 500 to 550 ns, against 69.44 nA. Presetting the nodes
  with .nodeset in place of .ic was dropped too, because the gmin steps after the first no longer
  hold them and 124 of the 256 cells lost their preset.

## Time-step convergence of the search figures

The search delay is read from half-supply crossings of the key pins and the register inputs,
taken from the time points that ngspice keeps. Under the sign-off settings (the generated card
`.tran 0.1n 305n 0 1n uic` with ngspice's default trapezoidal integration) those points lie about
0.2 ns apart around the edges, and the registered outputs ring point by point after each edge
(hit_index3 swings between 1.65 and 1.99 V from 171 to 181 ns at tt). `make converge` reruns the
search bench at tt from a copy of the configuration under build/converge, with gear integration
and a maximum step of 0.04 ns, five times finer than those points, and compares the figures. We
allow 20 ps between the two. Runs at tt, schematic:

| Settings | settle_ns | setup_ns | delay_ns | Time points | CPU |
|---|---|---|---|---|---|
| sign-off (trapezoidal, 1 ns maximum step) | 1.174 | 0.100 | 1.274 | 1,419 | 340 s |
| gear, 0.04 ns maximum step (`make converge`) | 1.138 | 0.102 | 1.241 | 8,164 | 912 s |
| gear, the sign-off card (run by hand from a copy of the configuration) | 1.134 | 0.102 | 1.236 | 1,696 | 396 s |
| trapezoidal, 0.04 ns maximum step (run by hand) | stopped at 300 ns | | | | 1,128 s |

The setup part agrees within 2 ps. The settle time does not. Under the sign-off settings the
14 lookups settle from 5 ps earlier to 47 ps later than under gear, and the worst one (key 80ff)
36 ps later, so search.delay_ns comes out 33 ps high. That is more than the 20 ps we allow,
although on the safe side and under 1% of the 5 ns limit. The error is in the waveforms, not in
reading them. Resampled at the sign-off run's time points, the fine run's waves still give
1.134 ns for the worst lookup. It comes from the trapezoidal integration. Gear on the sign-off
card agrees with the fine run within 5 ps and shows no ringing (hit_index3 between 1.80 and
1.83 V over the same window). The trapezoidal run at the finer step gave no figure at all,
because ngspice stopped at 300 ns with "Timestep too small" on a source branch of the setup sweep.

The search deck therefore integrates with gear (`.option method=gear` in benches/search.sp), which
on the sign-off card agreed with the fine run within 5 ps for about 16% more CPU. The other decks
keep the trapezoidal default, since their figures are charges, counts and currents. A finer
maximum step under the trapezoidal rule is no way out, since that run did not finish.

These runs were made on the schematic with the 1 ns maximum step of the card at the time. The
sign-off card now lets the step grow to 10 ns between edges (run times below), and the search
deck now holds the extracted tiles. The convergence comparison was not repeated on that deck.

## Crossing runs

Beyond the five sign-off corners, the specification's ranges (1.62 to 1.98 V, -40 to 105 C)
allow three more crossings of process, supply and temperature. `make crossings` runs each
block's shortest bench once at each of them, outside CI: ss at 105 C and 1.62 V (slow and hot),
ff at 1.62 V and 105 C (fast and hot at low supply) and ff at -40 C and 1.98 V (fast and cold,
the hold side of the decoder). Slow and cold is the sign-off ss corner itself. The decoder runs
its check deck, the bit-line driver the write bench (nominal sample, no mismatch), the
search-line driver the sldrv deck and the match tree the glitch bench. All figures are from one
run of `make crossings` on the tree of 2585e73 (the resized cell and tree), on the schematic with
estimated wire loads at the drawn pitch, except the glitch deck, whose struck cell sits in the
extracted tile:

| Bench | Figure | ss, 105 C, 1.62 V | ff, 105 C, 1.62 V | ff, -40 C, 1.98 V | Limit | Result |
|---|---|---|---|---|---|---|
| decoder | word line rise from wen | 0.497 ns | 0.378 ns | 0.254 ns | | |
| decoder | word line fall from wen | 0.536 ns | 0.398 ns | 0.291 ns | | |
| decoder | word line width for a 5 ns wen pulse | 5.039 ns | 5.020 ns | 5.037 ns | | |
| decoder | hold needed after wen falls | 0.677 ns | 0.510 ns | 0.364 ns | 2 ns stated hold | met |
| decoder | setup needed (predecode minus wen path) | 0.169 ns | 0.103 ns | 0.075 ns | 1 ns stated setup | met |
| decoder | peak on the old word line | 0.40 mV | 0.50 mV | 0.38 mV | | |
| write (bit-line driver and cell) | write time | 0.332 ns | 0.249 ns | 0.153 ns | 5 ns | met |
| sldrv | skew, key rising | 48.4 ps | 23.6 ps | 29.3 ps | | |
| sldrv | skew, key falling | -21.0 ps | -24.6 ps | -27.2 ps | | |
| glitch | width at ematch, 50 fC on a cell net | 0 | 0 | 0 | 0.8 ns (stretch) | met |
| glitch | width at ematch, 50 fC on a net of the match tree, matching search | 0.405 ns | 0.108 ns | 0 | 0.8 ns (the project's stretch row) | met |
| glitch | the same in a one-bit miss | 0.455 ns | 0.231 ns | 0 | 0.8 ns (the project's gating row) | met |

The whole macro's function deck (bench macro, 17 lookups) also ran once at ss and 105 C, with
every block on transistors together and the critical tiles extracted. All 17 lookups came out
right, against the function row's minimum of 16 (547 s of CPU). The 150 fC tree strikes are in
the cell notes.

Every block works at every crossing, and none misses a limit there. The skew of the search-line
driver stays within the range of the sign-off corners, with both lines low together on either
key edge. The wire loads are capacitors estimated from the pitch, not kit passives, so the
crossing of passives against transistors does not apply as such. There is no kit resistor or
capacitor in the macro whose own corner could move against that of the transistors.

CPU time of each crossing run in the same `make crossings` run: decoder 55 to 72 s, write 5 to
7 s, sldrv about 3 s, glitch 67 to 117 s, encoder_check 83 to 94 s.

## Measured run times (DR-10)

Wall times of each run in `.ci/run` on a clean clone of b2a0803 (`signoff run -j 3`, so three
runs side by side on this 8-core machine), read from the times of each run's command file and
log; ngspice with KLU and, for the generated decks, uic from the presets:

| Bench | Simulated time | tt | Other corners |
|---|---|---|---|
| macro | 425 ns | 391 s | ss 377 s, ff 358 s, sf 463 s, fs 334 s |
| macro_full | 585 ns | 523 s | |
| search | 305 ns, with the 54-copy setup sweep | 335 s | ss 321 s, ff 320 s, sf 452 s, fs 304 s |
| energy | 365 ns | 228 s | |
| power | 8,505 ns | 2385 s | |
| leakage (array and drivers, no encoder; operating point, then 600 ns) | 600 ns | 537 s | ff 602 s |
| seu (four struck cells) | 8 ns | 14 s | |
| glitch | | 19 s | |
| write, one sample | | 6 s | 40 samples at ss and at fs |

Before KLU and uic the same decks took 1473 s (macro), 2273 s (macro_full), 1996 s (search), 1527 s
(energy) and 5942 s (power) at tt, and the search deck at sf passed 90 minutes.

### Where the time goes

The counts below come from ngspice's `rusage all`, added to the decks that signoff wrote for
06d85ce and run alone at tt on the schematic. Every whole-macro run first spends about 40 s of
CPU expanding the kit's device subcircuits, which give each transistor its own copy of every
model bin (1.2 million lines in the power deck), and parsing them. Then it pays for every time
point.

| Deck | Time points (rejected) | Newton iterations | Operating point | CPU |
|---|---|---|---|---|
| power, 8,505 ns | 20,871 (928) | 81,082 | none (uic) | 2,288 s |
| leakage, 600 ns | 608 (0) | 1,214, and 194 in the operating point | 364 s | 412 s |
| macro, 425 ns | 2,556 (409) | 11,346 | none (uic) | 334 s |
| search, 305 ns | 1,619 (199) | 7,376 | none (uic) | 293 s |
| energy, 365 ns | 1,574 (176) | 6,834 | none (uic) | 212 s |

In the power deck the matrix load took 1,730 s, factoring 201 s and solving 39 s, so a Newton
iteration cost about 0.028 s and a time point about four iterations. Every microsecond of the
deck holds about 2,340 time points whatever its key, and a lookup adds only about 40 of them. The
deck is paid for by its 850 idle clock edges, about 23 time points each. About 8 of those fall
within 0.2 ns of the edge, because each corner of the clock source is a breakpoint after which
ngspice cuts the step to a tenth. About 6 more come while the step doubles back from a few ps,
and about 9 were held at the 1 ns maximum step of the generated .tran card until the next edge.

Nothing moves in the leakage deck. Its transient stepped at the 1 ns print step, which ngspice
takes as the maximum step when none is given, and its operating point cost 1.9 s an iteration
(see the failures above). The write deck is small, but it printed every 5 ps, which again capped
the step: 2,420 time points and 7.7 s of the 8.9 s of one sample at ss.

### Options tried

Most options were tried on a 600 ns cut of the power deck (24 idle cycles, one lookup and five
idle cycles), on the schematic at tt, with the decks of 06d85ce. The CPU times moved by about
15% with the load that other runs put on the machine, so the iteration counts are the better
guide. Charges are trapezoidal sums over the same windows.

| Option | Time points (rejected) | Newton iterations | CPU | Effect on the charges |
|---|---|---|---|---|
| none (trapezoidal, trtol 7, bypass on, 1 ns maximum step) | 1,524 (71) | 5,978 | 191 s | |
| bypass=0 | 1,524 (71) | 5,978 | 229 s | none |
| method=gear | 1,696 (135) | 5,947 | 242 s | idle 3.7% lower, lookup 1.2% lower |
| 4 ns or 10 ns maximum step | 1,231 (71) | 5,098 | 171 to 184 s | idle 1.7% higher, lookup the same |
| trtol=14 | 1,388 (8) | 5,621 | 178 s | lookup 0.4% lower, idle 1.7% higher |
| reltol=2e-3 | 1,388 (8) | 5,497 | 196 s | as trtol 14 |
| abstol=1e-11 | 1,524 (71) | 5,949 | 221 s | none |
| vntol=1e-5 | 1,524 (71) | 5,943 | 200 s | none |

Device bypass is on by default in ngspice and stays on. On the whole decks at tt, trtol 14 took
the macro deck from 11,346 Newton iterations to 9,591 (16 of 16 lookups still right), but it
moved the search delay from 1.274 ns to 1.322 ns, beyond its 20 ps tolerance, so it was not
kept. A 4 ns maximum step took the macro deck to 11,057 iterations, and a 10 ns one took the
search deck to 7,169 with the delay unchanged. itl4=30 left the macro deck's count as it was,
so its 409 rejected time points all come from the truncation error. KLU has no setting in
ngspice beyond its choice, and factoring and solving take about 10% of a run. reltol, abstol and
vntol stay at the ngspice defaults.

For the leakage deck, at tt on the schematic:

| Operating point | Iterations in it | CPU | array_na | Cells that kept their preset |
|---|---|---|---|---|
| as before (.ic, direct Newton run, then dynamic gmin stepping) | 194 | 412 s | 69.44 nA | 256 |
| none, uic from the presets | 0 | 50 s | 87.1 nA, still falling | |
| .nodeset in place of .ic | 205 | 481 s | 84.86 nA | 132 |
| noopiter | 93 | 182 s | 69.44 nA | 256 |
| noopiter, 10 ns maximum step | 93 | 147 s | 69.42 nA | 256 |
| noopiter, gminfactor 100, 10 ns maximum step (kept) | 79 | 175 s on a busier machine | 69.42 nA | 256 |

### What was changed

- The generated .tran card caps the step at 10 ns in place of 1 ns. Between clock edges the
  step tops out near 4 ns anyway, so the cap no longer binds.
- The leakage deck goes straight to gmin stepping (noopiter, gminfactor 100) and lets its step
  grow to 10 ns after the operating point. The .ic presets stay, for the reasons above.
- The power and energy decks take their charge as a trapezoidal sum from integ() in place of
  `meas integ` (failures above).
- The write deck lets its step grow to 20 ps, and tools/write_time.py interpolates the moment a
  node enters its band between two samples. Against the 5 ps steps the worst of 8 samples at ss
  moved by 2 ps at most, where the old measure on 20 ps steps would have moved it by 13 ps.
- The power deck is composed from two windows, and the full timeline is kept as
  benches/power_long.sp, run by `make power-long`.

The composed power deck runs the eight random lookups of tests/cases/power.txt three cycles apart,
after the same 24 idle cycles as the full timeline, and then 20 idle cycles. It adds to the
charge of the lookup window the idle charge per cycle times the 376 idle cycles that it leaves
out (`tools/stimulus.py --pack 3 20`). In the full timeline of 06d85ce (schematic, tt, its
supply current written out) each microsecond took 1,596 to 3,401 fC in the three cycles of its
lookup and 845 to 851 fC in its 47 idle cycles, 22.5 fC in the first of them falling to 17.7 fC
in the last. A composed run with the same options (the 1 ns maximum step) came within 0.1% of
the sum of those lookup cycles. Its idle cycles, which follow the last lookup closely, took 2%
more than the long run's average, so it read 5.950 uW against 5.922 uW, 0.5% high. With the
options of this change the two are again 0.5% apart.

| Power run (schematic, tt) | average_uw | CPU |
|---|---|---|
| full timeline, decks of 06d85ce, `meas integ` (the CI figure) | 5.926 uW | 2,288 s |
| the same waves, trapezoidal sum | 5.922 uW | |
| full timeline, this change (`make power-long`) | 5.950 uW | 1,826 s |
| composed, this change (bench power in CI) | 5.978 uW | 381 s |

### Run times after the change

CPU times at tt on the schematic. Before means ngspice runs of the decks that signoff wrote for
06d85ce, and after means `signoff sim ... --corner tt` runs of this change, timed with
/usr/bin/time. Rows marked wall give the first landing's CI times instead.

| Bench | CPU before | CPU after | Figure before | Figure after |
|---|---|---|---|---|
| macro | 334 s | 304 s | 16 searches | 16 searches |
| macro_full | 523 s (wall) | 476 s | 20 searches | 20 searches |
| search | 293 s | 295 s | 1.274 ns | 1.274 ns |
| energy | 212 s | 201 s | 4.758 pJ | 4.789 pJ |
| power | 2,288 s | 381 s | 5.926 uW | 5.978 uW |
| leakage | 412 s | 138 s | 69.44 nA | 69.42 nA |
| leakage at ff | 602 s (wall) | 102 s | 24,362 nA | 24,362 nA |
| write, 80 samples at ss and fs | about 620 s (62 s for 8 at ss) | 212 s | ss 0.294 ns, fs 0.215 ns | ss 0.296 ns, fs 0.219 ns |
| seu | 14 s (wall) | 14 s | | |
| glitch | 19 s (wall) | 20 s | | |

Estimated CPU of the benches in one `.ci/run`, with the other corners of macro and search scaled
from the first landing by their tt ratio of Newton iterations (0.975 and 0.97):

| Bench | Runs | First landing | Estimate now |
|---|---|---|---|
| macro | 5 corners | 1,923 s | 1,800 s |
| macro_full | tt | 523 s | 476 s |
| search | 5 corners | 1,732 s | 1,650 s |
| energy | tt | 228 s | 201 s |
| power | tt | 2,385 s | 381 s |
| leakage | tt and ff | 1,139 s | 240 s |
| write | 40 samples at ss, 40 at fs | about 620 s | 212 s |
| seu and glitch | 5 corners each | 165 s | 165 s |
| encoder_sim | once | 10 s | 10 s |
| all benches | | about 8,700 s | about 5,140 s |

The macro and search decks now take 3,450 of the 5,140 s, and only the options above touch
them. With three runs side by side the benches alone come to about 30 minutes of wall time, and
the longest single run is macro_full at about 8 minutes.
