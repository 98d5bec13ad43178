# Design notes: sigtag_tile, the drawn 2 x 4 tile

The tile is the drawn unit of the array: two entries by four bits of sigtag_cell, 160 transistors
in all. It is drawn by one Magic Tcl script, layout/sigtag_tile.tcl, which `make layout` runs. The
script paints the tile, writes build/layout/sigtag_tile.mag and .gds, counts the errors of Magic's
full rules, extracts the tile and reads the extraction back to find which nodes of each cell have
drains in each group row and how much capacitance each storage node carries. Those drain groups go
to build/layout/sigtag_tile.nodes, with a short report beside them. `make layout` then runs
layout/sigtag_tile_2x2.tcl, which abuts four tiles at the array pitch and fails unless they are
clean and joined (below). The LVS reference is spice/sigtag_tile.sp, and signoff/sigtag_tile.toml
judges the GDS. `make tile-png` draws doc/sigtag_tile.png from the GDS.

## Floor plan

| Row, bottom to top | Holds | Drawn |
|---|---|---|
| 0 | group 1 of entry 0 | upright |
| 1 | group 1 of entry 1 | upside down |
| 2 | group 2 of entry 0 | upside down |
| 3 | group 2 of entry 1 | upright |

Every cell has its two groups two rows apart, with a row of the other entry between them, so a
single strike cannot reach the drains of both groups. Each group 2 row is the upside-down image
of its group 1 row, with a and c exchanged and b and d exchanged, so the devices of the two groups
sit in mirror places. Rows 0 and 1 share one n-well and vdd rail, and rows 2 and 3 share one p-tap
and vss rail. Rows 1 and 2 therefore meet with a p-tap facing an n-tap, and a 0.84 um gap keeps
them apart.

Bit 0 is the leftmost column, and each bit is 6.12 um wide. A bit has 14 metal2 columns on a
0.43 um pitch:

| Column | bl | c1 | d0 | c0 | b0 | d1 | a0 | b1 | a1 | blb | match0 | match1 | slb | sl |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| x from the bit's edge (um) | 0.23 | 0.66 | 1.09 | 1.52 | 1.95 | 2.38 | 2.81 | 3.24 | 3.67 | 4.10 | 4.53 | 4.96 | 5.39 | 5.82 |

The bit and search lines (bl, blb, sl, slb) run from the bottom edge of the tile to its top edge.
The nodes a, b, d and match of each cell run between the cell's two rows, entry 0 over row 1 and
entry 1 over row 2, so each entry has a column of its own for them (the digit in the table). The
node c has no terminal in its group 1 row, but its column runs there all the same, so that c
carries as much wire as a, b and d (Node capacitance, below).

The word line runs on metal1 along the bottom of each row's wiring channel, from the left edge of
the tile to its right edge. wl0 of rows 0 and 2 and wl1 of rows 1 and 3 are also joined by a
metal2 column each at the left edge, where the decoder sits. The match lines run on metal3 to the
right edge, those of entry 0 over row 0 and those of entry 1 over row 3. The vdd and vss rails are
metal1 over the taps at the row edges, also from edge to edge, and are joined by two metal2 straps
at the right edge. Every row has its own taps, so the tile is clean on its own.

## Tiling

The tile's abutment box runs from x = -1.4 um to the right edge and from the centre line of the
bottom vss rail to the centre line of the top vdd rail. The script stores it as the cell's
FIXED_BBOX, and the pitch is the size of that box:

| Direction | Pitch | Placement |
|---|---|---|
| across (bits) | 27.180 um | straight, every tile the same way round |
| upward (entries) | 33.440 um | mirrored, every second tile upside down |

The 16 x 16 array is therefore 4 tiles of 108.72 um across and 8 tiles of 267.52 um upward, with
no wire drawn between them. Mirrored upward, two tiles share their vdd rail at one edge and their
vss rail at the next, with the n-wells and taps of the two rails overlapping exactly. Across,
the word lines, rails and n-wells meet end to end. A straight stack upward does not work, because
it puts a vss rail onto a vdd rail. The rails and the n-well stick out of the box by half a rail
(0.33 um below, 0.385 um above), so the drawn outline is 27.180 x 34.155 um while the area in the
array is 908.90 um2 per tile.

Each tile's match lines end at its right edge on metal3, at least 5.76 um short of the first
match line of the next tile at the same height, so they stay apart. Abutted tiles leave no room between them for
the NAND4 of each 4-bit group, so the periphery has to pick the match lines up from above. That is
not drawn yet.

The row height follows the widest strip of each side, so the vertical pitch follows the devices.
The tiling was first drawn with the cell of e4d6a5d at a pitch of 27.180 x 28.160 um. The resized
cell of 2585e73 (cell notes) has 2.0 um strips on both sides, which makes each row 1.64 um taller
and the pitch 27.180 x 33.440 um, and the 2 x 2 check reads the new pitch from the abutment box.
The wire-load estimates of the benches (tools/gen_netlists.py and the strike and one-cell sites)
now use that pitch: 6.795 um a bit and 16.72 um an entry, where they had 6 and 12 um.

### The 2 x 2 check

layout/sigtag_tile_2x2.tcl reads the abutment box from build/layout/sigtag_tile.mag and places
four tiles at the pitch, twice: once with the upright tiles below the mirrored ones (the vdd rail
is shared) and once above them (the vss rail is shared), since the array has both edges. For each
arrangement it counts the errors of Magic's drc(full) over the whole hierarchy and then extracts a
flat copy, in which Magic names every label after its tile (t01.bl0 for bl0 of the tile in row 0,
column 1). The joins are read from the extraction's equivalent names. Before the copy is
extracted its taps are erased, because Magic's extraction joins every p-tap through the substrate
and every n-tap through a shared n-well, which would join the rails whether their metal touched or
not.

The check fails (and so does `make layout`) unless every arrangement has zero DRC errors and:

- bl, blb, sl and slb of every bit join between the tiles below and above each other,
- wl0, wl1, vdd and vss join between the tiles side by side,
- the shared rail (vdd or vss) joins between the tiles below and above each other,
- no node holds two labelled nets, and no net of a cell (xe*, match_*) reaches another tile.

From `make layout` on 5362f6d, and again on 2585e73 with the resized cell, both arrangements give
zero errors and complete joins. As a check
of the check, on scratch copies a straight stack gave 83 DRC errors, vss not joined upward and a
node holding vdd and vss, and a 0.1 um gap upward gave 214 errors and none of the column lines
joined.

## Inside a row

A row has its n devices along the vss side, its p devices along the vdd side and a wiring channel
between them. Devices that share a node share a diffusion strip. Each strip is one line of the
strip tables in the script, `{x0 width length items...}`: its left edge, its width and its channel
length in um, then its nodes and gates in turn, with the sizes of cells/sigtag_cell.sch:

| Strip | W (um) | L (um) | Group 1 | Group 2 |
|---|---|---|---|---|
| n | 2.0 | 0.15 | bl, MXA, a | bl, MXC, c |
| n | 1.68 | 0.15 | a, MNA, vss, MND, d | c, MNC, vss, MNB, b |
| n | 2.0 | 0.15 | d, MXD, blb | b, MXB, blb |
| n | 0.42 | 0.15 | match, MT1NE, down1, MT1ND, vss | match, MT2NE, down2, MT2ND, vss |
| p | 1.68 | 0.25 | a, MPA, vdd, MPB, b | c, MPC, vdd, MPD, d |
| p | 2.0 | 0.2 | match, MT1PE, up1, MT1PD, vdd | match, MT2PE, up2, MT2PD, vdd |

Every gate is contacted in the channel, every contacted node reaches the channel on local
interconnect, and each net gets one metal1 track from its terminals to its metal2 column. The
script packs those tracks onto four levels on the n side, of which the lowest is the word line, and
three on the p side. At L = 0.15 um a contact sits 0.34 um from its gates so that the local
interconnect passes the gate contacts beside it, and the series gates of the tristates, which have
no contact between them, are 0.48 um apart. A longer gate moves its neighbours out by half the
extra length on each side, so these gaps stay as they are and the strip grows instead. The poly
stem from a gate to its contact is as wide as the gate, since a 0.15 um stem under a longer gate
leaves a notch that poly.2 flags. The strip tables name each gate's net, so a gate slip in the
cell is a one-word change there.

A resize is an edit of the strip tables. The rows follow the widest strip, but the left edges are
typed, and the n strips sit 0.27 um apart (the diffusion spacing), so a longer NMOS needs the
strips to its right moved along. The p strips have room: on a scratch copy of 05ec3d7 we drew
every PMOS at L = 0.25 um, the tristate PMOS at W = 3.4 um, and both together, and Magic's
drc(full) gave zero errors on each (and the 2 x 2 check passed on the last). The NMOS at 0.25 um
were not tried.

The drain areas come out larger than the schematic's estimates because of the 0.34 um contact
offset. The access device of a, for example, has ad = 0.41 um2 in the extraction against 0.29 um2
in the schematic.

## Labels and net names

Every port is labelled on metal in the top cell (metal2 for wl, bl, blb, sl, slb, vdd and vss,
metal3 for match). Each cell's a, b, c and d are labelled on their metal2 columns as, for example,
xe0_b0_a. The internal tristate nodes (up1, down1, up2, down2) have no metal, so their labels sit on
the diffusion, where the read-back finds them.

We ran `signoff extract signoff/sigtag_tile.toml sigtag_tile` with the labels renamed on a copy.
While LVS matches, signoff names every net after the schematic, and xe0_b0/a becomes xe0_b0_a
whatever the label says. Once LVS fails, a labelled net takes its label's text with every other
character than a letter, digit or underscore turned into an underscore, and an unlabelled net
becomes net@x_y. The labels therefore carry the schematic's flat names. A line of
build/extracted/sigtag_tile.spice reads:

    X49 xe0_b0_a wl0 bl0 vss sky130_fd_pr__nfet_01v8 ad=0.41 pd=2.82 as=0.41 ps=2.82 w=1 l=0.15

signoff turns a deck's probe v(xtile.xe0_b0.a) into v(xtile.xe0_b0_a) only where the tile is an
instance at the top of the deck. A path through another subcircuit, such as
v(xs0g1.xtile.xe0_b0.a) in a strike site or the .ic presets of the array's tiles, is passed on
unchanged, and ngspice then stops on a node that does not exist. The strike decks and the
stimulus presets therefore write the extracted name (xs0g1.xtile.xe0_b0_a) themselves, and those
decks run on the extraction only.

Note that the labels on n diffusion (down1 and down2) do not survive signoff's own reading of the
GDS. These nets lose their names only where LVS fails.

## Drain groups

After drawing, the script reads back build/layout/sigtag_tile.ext and .mag, never its own tables.
Each device record gives the model, the corner of the gate and the source and drain nets. The
position gives the row, hence the entry and group, and the bit.

Two spacings are read from the diffusion rectangles of the saved layout. The diffusion spacing of a
cell is the least spacing between any source or drain diffusions of its two groups. It includes
the match net, which has drains in both groups, so it is not the spacing that a strike must bridge
to move two storage nodes. The drain spacing of a storage pair is the least spacing between the
drains of a and c, or of b and d, of one diffusion type. Since the channels are drawn as nmos and
pmos paint, every diffusion rectangle lies in one source or drain, and the script asks Magic
(getnode) for its net. The file has one record a line:

    # Generated by layout/sigtag_tile.tcl from the drawn geometry; do not edit
    area_um2 784.82
    diffusion_spacing xe0_b0 8.620
    drain_spacing xe0_b0 ac n 18.370
    drain xe0_b0 1 a n

tools/drain_groups.py reads the file for the strike decks. It fails on a record that it does not
know, and on a cell that lacks any of its four drain spacings (ac and bd, n+ and p+).

Every cell gives the same list, which is what the schematic implies for the placement of the
devices:

| Group | n+ drains | p+ drains |
|---|---|---|
| 1 | a (MNA, MXA), d (MND, MXD), match (MT1NE), down1 (MT1NE, MT1ND) | a (MPA), b (MPB), match (MT1PE), up1 (MT1PE, MT1PD) |
| 2 | c (MNC, MXC), b (MNB, MXB), match (MT2NE), down2 (MT2NE, MT2ND) | c (MPC), d (MPD), match (MT2PE), up2 (MT2PE, MT2PD) |

## Figures

From `make layout` on 2585e73 (the resized cell), read back from the drawn layout, with the
drawing of 5362f6d (the cell of e4d6a5d, first abutting) beside them:

| Figure | Entry 0 | Entry 1 | 5362f6d, entry 0 and entry 1 |
|---|---|---|---|
| Outline | 27.180 x 34.155 um | | 27.180 x 28.875 um |
| Pitch in the array | 27.180 x 33.440 um | | 27.180 x 28.160 um |
| Area | 928.33 um2, equal to signoff's sigtag_tile.area_um2 | | 784.82 um2 |
| Diffusion spacing between the groups of a cell (3 um target) | 9.940 um | 9.950 um | 8.620 and 8.630 um |
| Drain spacing of a to c and of b to d, n+ | 20.330 um | 9.950 um | 18.370 and 8.630 um |
| Drain spacing of a to c and of b to d, p+ | 10.580 um | 20.340 um | 11.140 and 17.020 um |
| Magic drc(full) errors | 0 | | 0 |

Every cell of an entry gives the same spacings. The two entries differ because their group rows
are drawn the other way up: in entry 0 the p+ strips of rows 0 and 2 face each other across row
1, and in entry 1 the n+ strips of rows 1 and 3 face each other across row 2. Nodes a and c hold
the same level, as do b and d, so one strike can move both nodes of a pair only through drains of
one type, at least 9.95 um apart. A strike on one node of each level (a rising and b falling, say)
reaches an n+ and a p+ drain of the two groups, which the diffusion spacing bounds. The taller
rows of the resized cell moved the groups further apart.

### Node capacitance

The report gives each storage node's capacitance as the sum of every capacitor of Magic's
extraction on the net (to substrate and coupling alike), read from build/layout/sigtag_tile.ext.
`signoff extract signoff/sigtag_tile.toml sigtag_tile` on 5362f6d gives the same sums within
0.01 fF. The limit is that c is within 10% of each of a, b and d.

| Cell | a (fF) | b (fF) | c (fF) | d (fF) | c against a, b and d, worst |
|---|---|---|---|---|---|
| xe0_b0 | 7.26 | 7.81 | 7.80 | 8.26 | 7.4% |
| xe0_b1 | 7.29 | 7.82 | 7.81 | 8.31 | 7.2% |
| xe0_b2 | 7.32 | 7.84 | 7.82 | 8.33 | 6.8% |
| xe0_b3 | 7.37 | 7.86 | 7.81 | 8.36 | 6.6% |
| xe1_b0 | 8.45 | 8.10 | 7.90 | 7.65 | 6.5% |
| xe1_b1 | 8.49 | 8.16 | 8.02 | 7.71 | 5.5% |
| xe1_b2 | 8.52 | 8.21 | 8.08 | 7.77 | 5.2% |
| xe1_b3 | 8.55 | 8.25 | 8.14 | 7.82 | 4.8% |

These are from `make layout` on 2585e73. The cell of 5362f6d gave 6.40 to 7.52 fF with c at worst
8.0% off (xe0_b0), with the same reach.

In e4d6a5d, c stayed in its group 2 row and carried 3.56 fF at xe0_b0 against 6.22, 6.98 and 6.94
fF on a, b and d. c now has a column of its own in each entry, which runs down past the via of a
in the group 1 row by a set reach (cReach in the script, -1.45 um for entry 0 and 2.6 um for
entry 1). The reach is the knob: one um of it is about 0.25 fF. Most of each node's capacitance is
coupling to the neighbouring columns, so the order of the columns matters as much. c1 sits next to
bl, which runs the full height, and c0 between d0 and b0.

The balance holds for the drawn sizes only. With the tristate PMOS at 3.4 um the worst cell went
to 11.7% on a scratch copy, while the sizes of 2585e73 stayed within 7.4% with the reach
unchanged. The report flags a cell outside 10% but does
not fail the build, because the planted circuit faults move a gate between c and a (and push c
up to 15% off) and must still build.

## DRC and LVS

| Command (on 5362f6d unless noted) | Result | CPU time |
|---|---|---|
| `make netlists layout` (from an empty build/, on 0695e2a) | netlists written, the old drawing's report | 13.9 s |
| `make layout` (tile and 2 x 2 check) | Magic drc(full): 0 errors on the tile and on both 2 x 2 arrangements, joins complete | 14.8 s, of which 2.9 s the 2 x 2 check |
| `make layout` on the resized cell (tree of 2585e73) | Magic drc(full): 0 errors on the tile and on both 2 x 2 arrangements, joins complete | 30.5 s |
| `signoff extract signoff/sigtag_tile.toml sigtag_tile` | match, build/extracted/sigtag_tile.spice written | 2.0 s |
| `signoff run signoff/sigtag_tile.toml --only drc,lvs` | drc passed with no violation in the kit's KLayout deck nor in Magic's full rules, and lvs passed | 7.1 s |
| the tile script on scratch copies of 05ec3d7: PMOS at L 0.25 um, tristate PMOS at W 3.4 um, both | 0 drc(full) errors each | 10.8, 19.3 and 16.5 s |
| `make tile-png` | doc/sigtag_tile.png, 128 kB | 0.4 s |
| `python3 -m pytest -q tests` | 234 passed | 13.9 s |

The CPU times are user and system time from /usr/bin/time.

## Strikes on the tile

tools/strike_decks.py writes the tile_seu deck from the drain list: four copies of the extracted
tile alone (state 0 or 1, struck on group 1 or group 2), its lines driven by inverters of the
inv_8 size and loaded with the other 14 entries, 12 bits and each match node's NAND4 input. The
eight cells of a copy are struck one after another, 4 ns apart, each with 150 fC on every storage
node that a drain of the struck group can move. tools/seu_recovery.py judges every cell in its own
window, after tools/strike_check.py has seen every struck net move. The same list drives the seu
and glitch decks of the macro's configuration, whose sites hold the extracted tile with the struck
cell (entry 15, bit 15) inside it.

From `signoff run -j 3 signoff/sigtag_tile.toml` on the tree of 2585e73 (the resized cell,
extracted tile): SIGNOFF PASS, zero DRC errors, LVS matched, the layout fault caught, and the
figures below, with those of 5362f6d (the first abutting drawing, same cell as e4d6a5d) beside
them:

| Corner | tile_seu upsets, worst recovery | CPU | Layout fault: upsets | 5362f6d: worst recovery |
|---|---|---|---|---|
| tt | 0 of 32, 0.696 ns | 30.2 s | 2 | 0.968 ns |
| ss | 0 of 32, 0.924 ns | 30.1 s | 2 | 1.323 ns |
| ff | 0 of 32, 0.579 ns | 23.5 s | 2 | 0.782 ns |

The CPU of each deck is ngspice's own (rusage) in its run folder under build/signoff/sigtag_tile.
The resized latch recovers faster (cell notes). On 5362f6d the recovery had grown by about
0.05 ns at every corner against the drawing of d1ada11 (0.919, 1.238 and 0.747 ns), when c gained
about 3.4 fF of wire. The planted layout fault (below)
is caught at every corner with two upsets, both in state 0 and both in xe0_b0. A group 1 strike
pulls b down together with d through b's access device, and a group 2 strike pulls d down
together with b through d's access device, which the patch moved into the group 2 row. In state
1, b and d are low and their n+ drains cannot move them, so the cell holds.

## Planted faults

All three are patches under tests/faults/, applied with `patch -p1` on a copy of the tree and
checked there with the commands above. Their hunks were regenerated for the strip tables with a
channel length, and each applies with `patch -p1 --dry-run` on 5362f6d. The circuit patches were
regenerated again for the resized strip tables of 2585e73.

| Patch | Slip | DRC, LVS | Drain list of xe0_b0 |
|---|---|---|---|
| layout_access_b_in_group1.patch | the access devices of b and d of xe0_b0 trade rows, which puts b's access device in the group 1 row (DR-1) | clean, clean | group 1 gains b n, group 2 gains d n |
| circuit_nb_gated_by_a.patch | Nb gated by a instead of c, in cells/sigtag_cell.sch and in the script (R3-4) | clean, match | unchanged |
| circuit_pc_gated_by_d.patch | Pc gated by d instead of b, in the schematic and in the script | clean, match | unchanged |

With the layout slip, `make layout` on a copy of 5362f6d gives xe0_b0 a b to d n+ drain spacing of
0.270 um (the access device of b now shares its row with Nd), while every other spacing stays as
drawn, and the 2 x 2 check still passes. The circuit slips change gates only. On copies with
either circuit patch, `make netlists layout` gave zero errors and a passing 2 x 2 check, and
`signoff extract` matched. The faults of the macro's configuration that use the circuit patches
were not run.

The layout slip trades b's access device with d's rather than with a's, because d's access device
reaches blb as b's does. Traded with a's, it would have to reach blb from the place of bl's
contact, which the straight columns do not allow.

## Failures met and their fixes

- Magic's poly.2 flagged 16 places where the contact pads of two series gates, 0.42 um apart, sat
  on neighbouring levels only 0.165 um apart on the diagonal. The series gates are now 0.48 um
  apart and the bit 6.12 um wide.
- The first order of the metal2 columns needed four p levels in the group 2 rows of entry 1. We
  tried column orders against the track packing and kept one with which the correct tile, both
  planted faults and a Pc-gated-by-d variant all fit in four n and three p levels.
- The psdm implant that Magic adds around the bottom p-tap reached 0.09 um below the drawn outline,
  so signoff's area was larger than the script's. The rails are now 0.66 um wide and cover it.
- Labels placed on a via were moved by Magic to the via layer. They now sit on the column next to
  the via.
- Packing 14 metal2 columns on a 0.44 um pitch left the metal1 track to sl of one bit 0.06 um
  from the track to bl of the next, and met1.2 flagged 6 places. The pitch is now 0.43 um.
- With c's column in the first free place (bl, c0, c1, d0, ...) c came out 10% above a in entry 0
  and 15% below a in entry 1. Of four column orders tried, the one with c1 next to bl came
  closest, and the reach of each entry's c column took it the rest of the way.
- At L = 0.25 um the 0.15 um poly stem under the gate left a notch, and poly.2 flagged 40 places
  on the p strips. The stem is now as wide as the gate.
- The abutment box, converted with `cif scale out` before the first `gds write`, came out 200
  times too large. The script now sets the box in microns and reads it back in internal units.
- `getcell` with an orientation did not place the mirrored tile at the box. The 2 x 2 check
  writes its arrangements as .mag files with the transforms instead.
- The first 2 x 2 check read merges from a hierarchical extraction, where every vss is joined
  through the substrate, so the vss join could not fail. It now extracts a flat copy without taps.
- A hard limit of 10% on c failed the build of every planted fault, so the balance is reported
  and flagged but does not stop `make layout`.
