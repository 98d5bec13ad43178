# Design notes: sigtag_tile, the drawn 2 x 4 tile

The tile is the drawn unit of the array: two entries by four bits of sigtag_cell, 160 transistors
in all. It is drawn by one Magic Tcl script, layout/sigtag_tile.tcl, which `make layout` runs. The
script paints the tile, writes build/layout/sigtag_tile.mag and .gds, counts the errors of Magic's
full rules, extracts the tile and reads the extraction back to find which nodes of each cell have
drains in each group row. Those drain groups go to build/layout/sigtag_tile.nodes, with a short
report beside them. The LVS reference is spice/sigtag_tile.sp, and signoff/sigtag_tile.toml judges
the GDS. `make tile-png` draws doc/sigtag_tile.png from the GDS.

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

Bit 0 is the leftmost column, and each bit is 6.12 um wide. A bit has 13 metal2 columns. The bit
and search lines (bl, blb, sl, slb) run from the bottom to the top of the tile. The nodes a, b, d
and match of each cell run between the cell's two rows, entry 0 over row 1 and entry 1 over row 2,
so each entry has a column of its own for them. The node c stays in its group 2 row.

The word line runs on metal1 along the bottom of each row's wiring channel. wl0 of rows 0 and 2
and wl1 of rows 1 and 3 are joined by a metal2 column each at the left edge, where the decoder
sits. The match lines run on metal3 to the right edge, where the NAND4 of each entry sits, those of
entry 0 over row 0 and those of entry 1 over row 3. The vdd and vss rails are metal1 over the taps
at the row edges, joined by two metal2 straps at the right edge. Every row has its own taps, so the
tile is clean on its own.

## Inside a row

A row has its n devices along the vss side, its p devices along the vdd side and a wiring channel
between them. Devices that share a node share a diffusion strip:

| Strip | Group 1 | Group 2 |
|---|---|---|
| n, 1.0 um | bl, MXA, a | bl, MXC, c |
| n, 0.84 um | a, MNA, vss, MND, d | c, MNC, vss, MNB, b |
| n, 1.0 um | d, MXD, blb | b, MXB, blb |
| n, 0.42 um | match, MT1NE, down1, MT1ND, vss | match, MT2NE, down2, MT2ND, vss |
| p, 0.42 um | a, MPA, vdd, MPB, b | c, MPC, vdd, MPD, d |
| p, 1.68 um | match, MT1PE, up1, MT1PD, vdd | match, MT2PE, up2, MT2PD, vdd |

Every gate is contacted in the channel, every contacted node reaches the channel on local
interconnect, and each net gets one metal1 track from its terminals to its metal2 column. The
script packs those tracks onto four levels on the n side, of which the lowest is the word line, and
three on the p side. A contact sits 0.34 um from its gates so that the local interconnect passes
the gate contacts beside it. The series gates of the tristates have no contact between them and
are 0.48 um apart. The strip tables in the script name each gate's net, so a gate slip in the cell
is a one-word change there.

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

The tristate PMOS strips are 1.68 um wide since the glitch work on the cell (cell notes), twice
the first drawing's 0.84 um, and each row is 0.84 um taller for them. From `make layout` on
e4d6a5d, read back from the drawn layout, with the first drawing's figures (d93587d and 9035b44)
beside them:

| Figure | Entry 0 | Entry 1 | First drawing, entry 0 and entry 1 |
|---|---|---|---|
| Outline | 27.180 x 28.875 um | | 27.180 x 25.515 um |
| Area | 784.82 um2, equal to signoff's sigtag_tile.area_um2 | | 693.50 um2 |
| Diffusion spacing between the groups of a cell (3 um target) | 8.620 um | 8.630 um | 7.780 and 7.790 um |
| Drain spacing of a to c and of b to d, n+ | 18.370 um | 8.630 um | 15.850 and 7.790 um |
| Drain spacing of a to c and of b to d, p+ | 11.140 um | 17.020 um | 8.620 and 16.180 um |
| Magic drc(full) errors | 0 | | 0 |

Every cell of an entry gives the same figures. The two entries differ because their group rows are
drawn the other way up: in entry 0 the p+ strips of rows 0 and 2 face each other across row 1, and
in entry 1 the n+ strips of rows 1 and 3 face each other across row 2. Nodes a and c hold the
same level, as do b and d, so one strike can move both nodes of a pair only through drains of one
type, at least 7.79 um apart. A strike on one node of each level (a rising and b falling, say)
reaches an n+ and a p+ drain of the two groups, which the diffusion spacing bounds. The taller
rows moved the groups of a cell further apart, so every spacing grew.

From `signoff extract signoff/sigtag_tile.toml sigtag_tile` on e4d6a5d, the capacitance of the
nodes of xe0_b0 in the extracted layout, summed over every capacitor of the extraction on the
node, is 6.22 fF on a, 6.98 fF on b, 3.56 fF on c, 6.94 fF on d and 8.90 fF on match (5.84, 6.53,
3.58, 6.54 and 8.25 fF in the first drawing, on d93587d). b and d, which both cross to the other
group, see the same wire, and the taller rows lengthened it. a carries the extra run to MT2PD in
group 2, which c has no counterpart for.

## DRC and LVS

| Command | Result | CPU time |
|---|---|---|
| `make layout` (from an empty build/layout) | Magic drc(full): 0 errors | 12.9 s |
| `signoff run signoff/sigtag_tile.toml --only drc,lvs` | drc passed with no violation in the kit's KLayout deck (sky130A_mr.drc with its FEOL, BEOL and off-grid rules) nor in Magic's full rules, and lvs passed with 160 devices and 28 ports matched | 5.8 s |
| `signoff extract signoff/sigtag_tile.toml sigtag_tile` | match, build/extracted/sigtag_tile.spice written | 2.0 s |
| `make tile-png` | doc/sigtag_tile.png, 94 kB | 0.2 s |

## Strikes on the tile

tools/strike_decks.py writes the tile_seu deck from the drain list: four copies of the extracted
tile alone (state 0 or 1, struck on group 1 or group 2), its lines driven by inverters of the
inv_8 size and loaded with the other 14 entries, 12 bits and each match node's NAND4 input. The
eight cells of a copy are struck one after another, 4 ns apart, each with 150 fC on every storage
node that a drain of the struck group can move. tools/seu_recovery.py judges every cell in its own
window, after tools/strike_check.py has seen every struck net move. The same list drives the seu and glitch decks of the macro's configuration, whose sites
hold the extracted tile with the struck cell (entry 15, bit 15) inside it.

From `signoff run -j 1 signoff/sigtag_tile.toml` on d1ada11 (extracted tile): SIGNOFF PASS, zero
DRC errors, LVS matched, and the figures below. The whole run took 173 s of CPU (167 s user, 6 s
system, by /usr/bin/time) and 2 min 52 s of wall time.

| Corner | tile_seu upsets, worst recovery | CPU | Layout fault: upsets | Layout fault: CPU |
|---|---|---|---|---|
| tt | 0 of 32, 0.919 ns | 23.5 s | 2 | 23.3 s |
| ss | 0 of 32, 1.238 ns | 31.6 s | 2 | 26.2 s |
| ff | 0 of 32, 0.747 ns | 21.3 s | 2 | 23.5 s |

The CPU of each deck is ngspice's own (rusage) in its run folder under build/signoff/sigtag_tile.
The planted layout fault (below) is caught at every corner with two upsets, both in state 0 and
both in xe0_b0. A group 1 strike now pulls b down together with d through b's access device, and
a group 2 strike pulls d down together with b through d's access device, which the patch moved
into the group 2 row. In state 1, b and d are low and their n+ drains cannot move them, so the
cell holds.

## Planted faults

Both are patches under tests/faults/, applied with `patch -p1` on a copy of the tree and
checked there with the commands above.

| Patch | Slip | DRC, LVS | Drain list of xe0_b0 |
|---|---|---|---|
| layout_access_b_in_group1.patch | the access devices of b and d of xe0_b0 trade rows, which puts b's access device in the group 1 row (DR-1) | clean, clean | group 1 gains b n, group 2 gains d n |
| circuit_nb_gated_by_a.patch | Nb gated by a instead of c, in cells/sigtag_cell.sch and in the script (R3-4) | clean, clean | unchanged |

With the layout slip, the read-back gives xe0_b0 a b to d n+ drain spacing of 0.270 um (the
access device of b now shares its row with Nd), while every other spacing stays as drawn
(`make layout` on a copy of 9035b44 with the patch applied). The circuit slip changes gates only,
and the same check on it gives the spacings of the correct tile.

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
