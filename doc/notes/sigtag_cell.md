# Design notes: sigtag_cell, the STG DICE match cell

Schematic: cells/sigtag_cell.sch (20 devices, every one with its size reason and junction areas
beside it). Benches: seu, write and glitch, each on one cell with the loads it sees in the macro
(benches/seu_site.inc for seu and glitch, the write deck's own site for write).

## Sizes and why

| Devices | W / L (um) | Why |
|---|---|---|
| Pa, Pb, Pc, Pd | 0.42 / 0.15 | Minimum width. Each must keep at least 20 uA at ss and sf to pull a struck n+ node back up (DR-9): at Vgs = Vds = -1.62 V and -40 C a single 0.42 um device gives 33.2 uA at ss and 30.8 uA at sf (one ngspice .op per corner on the kit's sky130.lib.spice, run while writing this note). |
| Na, Nb, Nc, Nd | 0.84 / 0.15 | Twice the PMOS, so the NMOS side wins the contention after a strike at fs. |
| access of a, b, c, d | 1.0 / 0.15 | Wide for the write ratio against the minimum PMOS at fs; a in group 1 with d, b and c in group 2 (DR-1). |
| tristate data and enable PMOS | 0.84 / 0.15 | Two in series; twice the NMOS. |
| tristate data and enable NMOS | 0.42 / 0.15 | Minimum, so each search line carries light gates. |

Group 1 holds Nd, Pa, Na, Pb, the access devices of a and d and the sl-enabled tristate; group 2
holds Nb, Pc, Nc, Pd, the access devices of b and c and the slb-enabled tristate. The tristate
data gates are split across each node pair: a strike on the other group turns the conducting data
device off.

## Figures (schematic, first cut)

From `signoff sim signoff/sigtag.toml BENCH --corner C`, run for this note:

| Bench | Corner | Figure | Limit |
|---|---|---|---|
| seu | tt | upsets 0, recovery 0.64 ns | 0, 2 ns |
| seu | ss | upsets 0, recovery 0.789 ns | |
| seu | sf | upsets 0, recovery 0.811 ns | |
| seu | fs | upsets 0, recovery 0.645 ns | |
| seu | ff | upsets 0, recovery 0.555 ns | |
| write, 40 samples | tt | 0.159 to 0.173 ns | 5 ns (row at ss and fs) |
| write, 40 samples | fs | 0.200 to 0.215 ns | 5 ns |
| write, 40 samples | ss | 0.266 to 0.294 ns | 5 ns |
| glitch | tt | 0.448 ns | 0.8 ns (stretch) |
| glitch | ss | 0.909 ns | |
| glitch | sf | 0.835 ns | |
| glitch | fs | 0.556 ns | |
| glitch | ff | 0 ns (ematch never falls through half supply) | |

In the seu runs every struck node moves rail to rail (at ff, for example, the struck n+ node of
state 0 group 1 falls to -0.55 V and its p+ partner rises to 2.45 V) and the other group restores
it. The strikes hit every node with a drain in the struck group at once, 150 fC each.

Measured CPU time: seu about 17 s a corner (four struck cells in one run), write about 10 s a
sample, glitch about 20 s a corner.

### Time-step convergence

The seu deck steps at most 1 ps and the write deck at most 5 ps, with ngspice's default
trapezoidal integration. `make converge` reruns both from a copy of the configuration under
build/converge with gear integration and a maximum step five times finer (0.2 ps and 1 ps), and
compares the figures with those of the sign-off settings. Both agree well within the 20 ps that
we allow (schematic, one run each):

| Figure | Corner | Sign-off settings | Gear, five times finer step | CPU, sign-off / fine |
|---|---|---|---|---|
| seu.recovery_ns | tt | 0.640 ns | 0.640 ns | 19 s / 77 s |
| write.time_ns (nominal, no mismatch) | ss | 0.271 ns | 0.274 ns | 9 s / 29 s |

## Crossing runs

Beyond the five sign-off corners, the specification's ranges (1.62 to 1.98 V, -40 to 105 C)
allow three more crossings of process, supply and temperature, and `make crossings` runs the
cell's short benches once at each, outside CI: ss at 105 C and 1.62 V (slow and hot), ff at
1.62 V and 105 C (fast and hot at low supply) and ff at -40 C and 1.98 V (fast and cold). Slow
and cold is the sign-off ss corner itself. The write bench runs its nominal sample there, without
mismatch. Every figure below is from one run of `make crossings`, on the schematic:

| Bench | Figure | ss, 105 C, 1.62 V | ff, 105 C, 1.62 V | ff, -40 C, 1.98 V | Limit | Result |
|---|---|---|---|---|---|---|
| seu | upsets | 0 | 0 | 0 | 0 | met |
| seu | recovery | 0.747 ns | 0.628 ns | 0.557 ns | 2 ns | met |
| write | time | 0.253 ns | 0.166 ns | 0.109 ns | 5 ns | met |
| glitch | width at ematch | 0.729 ns | 0.496 ns | 0.094 ns | 0.8 ns (stretch) | met |

The cell works at every crossing. The glitch row, which misses at ss and sf (both at -40 C), meets
at ss and 105 C, most likely because the PMOS that restore the struck match node are faster hot
than cold near 1.6 V. The wire loads in these benches are capacitors estimated from the pitch, not
kit passives, so the crossing of passives against transistors does not apply as such. There is no
kit resistor or capacitor in the macro whose own corner could move against that of the
transistors.

## Failures met and their fixes

- None in the storage: the seu and write decks passed at every corner they ran at, first time.
- The stretch row strike_glitch is missed at ss and sf. Attempt 1 (the first cut above): 0.909 ns
  at ss and 0.835 ns at sf against 0.8 ns. Cause: in the fs run's waves, only the strike on
  the match node itself moves ematch (strikes on a, b, c and d leave it at its rail, because the
  DICE holds and the tristate data gates are split across the node pairs). The match node is
  restored by the enabled tristate's two series 0.84 um PMOS, which are slow at low supply and
  cold, and the NAND4 and NOR4 pass the dip on. Ways to try in the next attempts: wider tristate PMOS
  (more search-line load), or a match tree that filters a pulse shorter than its own delay. The
  row is a stretch row and gates nothing; it stays listed until three attempts are recorded.
