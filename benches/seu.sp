* sigtag seu: 150 fC strikes on every drain of one group that a strike can move
*
* Four copies of one match cell with its real loads (benches/seu_site.inc): state 0 (a = c = 0,
* b = d = 1) and state 1, each struck on group 1 or group 2. Each strike is a double exponential
* of 150 fC (5 ps rise, 150 ps fall) at 1 ns on every node with a drain in the struck group that
* the strike can move, of the sign that drives it toward the other rail: n+ drains only fall and
* p+ drains only rise. Group 1 holds the drains of Pa, Na, Pb, Nd, the access devices of a and d
* and the sl-enabled tristate (up1, match, down1); group 2 those of Nb, Pc, Nc, Pd, the access
* devices of b and c and the slb-enabled tristate (up2, match, down2). The key equals the stored
* bit, so each cell takes part in a matching search, and the write data is its complement.
* tools/seu_recovery.py counts upsets and the time until all four nodes are back within 10% of
* their rails.
.include spice/sigtag_sldrv.sp
.include spice/sigtag_bldrv.sp
.include spice/sigtag_matchtree.sp
.include benches/seu_site.inc

.param qstrike = 150f
.param ipeak = {qstrike / (150p - 5p)}

vsupply vdd 0 {vdd}
vhigh high 0 {vdd}

* state 0, key 0, write data 1
xs0g1 0 high vdd 0 seu_site
xs0g2 0 high vdd 0 seu_site
* state 1, key 1, write data 0
xs1g1 high 0 vdd 0 seu_site
xs1g2 high 0 vdd 0 seu_site

.ic v(xs0g1.xcell.a)=0 v(xs0g1.xcell.b)={vdd} v(xs0g1.xcell.c)=0 v(xs0g1.xcell.d)={vdd}
.ic v(xs0g2.xcell.a)=0 v(xs0g2.xcell.b)={vdd} v(xs0g2.xcell.c)=0 v(xs0g2.xcell.d)={vdd}
.ic v(xs1g1.xcell.a)={vdd} v(xs1g1.xcell.b)=0 v(xs1g1.xcell.c)={vdd} v(xs1g1.xcell.d)=0
.ic v(xs1g2.xcell.a)={vdd} v(xs1g2.xcell.b)=0 v(xs1g2.xcell.c)={vdd} v(xs1g2.xcell.d)=0

* state 0, group 1: a (p+ of Pa) rises, d (n+ of Nd and its access) falls, up1 rises, match falls
is0g1_a 0 xs0g1.xcell.a exp(0 {ipeak} 1n 5p 1n 150p)
is0g1_d xs0g1.xcell.d 0 exp(0 {ipeak} 1n 5p 1n 150p)
is0g1_up 0 xs0g1.xcell.up1 exp(0 {ipeak} 1n 5p 1n 150p)
is0g1_m xs0g1.match 0 exp(0 {ipeak} 1n 5p 1n 150p)
* state 0, group 2: b (n+ of Nb and its access) falls, c (p+ of Pc) rises, match and down2 fall
is0g2_b xs0g2.xcell.b 0 exp(0 {ipeak} 1n 5p 1n 150p)
is0g2_c 0 xs0g2.xcell.c exp(0 {ipeak} 1n 5p 1n 150p)
is0g2_m xs0g2.match 0 exp(0 {ipeak} 1n 5p 1n 150p)
is0g2_dn xs0g2.xcell.down2 0 exp(0 {ipeak} 1n 5p 1n 150p)
* state 1, group 1: a (n+ of Na and its access) falls, b (p+ of Pb) rises, match and down1 fall
is1g1_a xs1g1.xcell.a 0 exp(0 {ipeak} 1n 5p 1n 150p)
is1g1_b 0 xs1g1.xcell.b exp(0 {ipeak} 1n 5p 1n 150p)
is1g1_m xs1g1.match 0 exp(0 {ipeak} 1n 5p 1n 150p)
is1g1_dn xs1g1.xcell.down1 0 exp(0 {ipeak} 1n 5p 1n 150p)
* state 1, group 2: c (n+ of Nc and its access) falls, d (p+ of Pd) rises, up2 rises, match falls
is1g2_c xs1g2.xcell.c 0 exp(0 {ipeak} 1n 5p 1n 150p)
is1g2_d 0 xs1g2.xcell.d exp(0 {ipeak} 1n 5p 1n 150p)
is1g2_up 0 xs1g2.xcell.up2 exp(0 {ipeak} 1n 5p 1n 150p)
is1g2_m xs1g2.match 0 exp(0 {ipeak} 1n 5p 1n 150p)

.control
save v(vdd)
+ v(xs0g1.xcell.a) v(xs0g1.xcell.b) v(xs0g1.xcell.c) v(xs0g1.xcell.d)
+ v(xs0g2.xcell.a) v(xs0g2.xcell.b) v(xs0g2.xcell.c) v(xs0g2.xcell.d)
+ v(xs1g1.xcell.a) v(xs1g1.xcell.b) v(xs1g1.xcell.c) v(xs1g1.xcell.d)
+ v(xs1g2.xcell.a) v(xs1g2.xcell.b) v(xs1g2.xcell.c) v(xs1g2.xcell.d)
tran 1p 8n
set wr_singlescale
set wr_vecnames
let s0g1_a = v(xs0g1.xcell.a)
let s0g1_b = v(xs0g1.xcell.b)
let s0g1_c = v(xs0g1.xcell.c)
let s0g1_d = v(xs0g1.xcell.d)
let s0g2_a = v(xs0g2.xcell.a)
let s0g2_b = v(xs0g2.xcell.b)
let s0g2_c = v(xs0g2.xcell.c)
let s0g2_d = v(xs0g2.xcell.d)
let s1g1_a = v(xs1g1.xcell.a)
let s1g1_b = v(xs1g1.xcell.b)
let s1g1_c = v(xs1g1.xcell.c)
let s1g1_d = v(xs1g1.xcell.d)
let s1g2_a = v(xs1g2.xcell.a)
let s1g2_b = v(xs1g2.xcell.b)
let s1g2_c = v(xs1g2.xcell.c)
let s1g2_d = v(xs1g2.xcell.d)
wrdata seu.txt vdd s0g1_a s0g1_b s0g1_c s0g1_d s0g2_a s0g2_b s0g2_c s0g2_d s1g1_a s1g1_b s1g1_c s1g1_d s1g2_a s1g2_b s1g2_c s1g2_d
.endc
.end
