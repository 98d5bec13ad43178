* sigtag glitch: 50 fC on each node of a matching cell in turn, glitch width at its entry's ematch
*
* Two copies of one match cell with its real loads and its entry's match tree
* (benches/seu_site.inc), in state 0 and state 1, each searched with a key equal to its bit so
* that ematch is high. Nodes a, b, c, d and match are struck in turn, 5 ns apart from 1 ns, each
* by a 50 fC double exponential (5 ps rise, 150 ps fall) of the sign that drives it toward the
* other rail. tools/glitch_width.py prints width_ns, the longest time ematch spends below half
* supply.
.include spice/sigtag_sldrv.sp
.include spice/sigtag_bldrv.sp
.include spice/sigtag_matchtree.sp
.include benches/seu_site.inc

.param qstrike = 50f
.param ipeak = {qstrike / (150p - 5p)}

vsupply vdd 0 {vdd}
vhigh high 0 {vdd}

* state 0, key 0, write data 1; state 1, key 1, write data 0
xs0 0 high vdd 0 seu_site
xs1 high 0 vdd 0 seu_site
.ic v(xs0.xcell.a)=0 v(xs0.xcell.b)={vdd} v(xs0.xcell.c)=0 v(xs0.xcell.d)={vdd}
.ic v(xs1.xcell.a)={vdd} v(xs1.xcell.b)=0 v(xs1.xcell.c)={vdd} v(xs1.xcell.d)=0

* state 0: a and c rise, b, d and match fall
is0_a 0 xs0.xcell.a exp(0 {ipeak} 1n 5p 1n 150p)
is0_b xs0.xcell.b 0 exp(0 {ipeak} 6n 5p 6n 150p)
is0_c 0 xs0.xcell.c exp(0 {ipeak} 11n 5p 11n 150p)
is0_d xs0.xcell.d 0 exp(0 {ipeak} 16n 5p 16n 150p)
is0_m xs0.match 0 exp(0 {ipeak} 21n 5p 21n 150p)
* state 1: a, c and match fall, b and d rise
is1_a xs1.xcell.a 0 exp(0 {ipeak} 1n 5p 1n 150p)
is1_b 0 xs1.xcell.b exp(0 {ipeak} 6n 5p 6n 150p)
is1_c xs1.xcell.c 0 exp(0 {ipeak} 11n 5p 11n 150p)
is1_d 0 xs1.xcell.d exp(0 {ipeak} 16n 5p 16n 150p)
is1_m xs1.match 0 exp(0 {ipeak} 21n 5p 21n 150p)

.control
save v(vdd) v(xs0.ematch) v(xs1.ematch)
tran 1p 26n
set wr_singlescale
set wr_vecnames
let s0_ematch = v(xs0.ematch)
let s1_ematch = v(xs1.ematch)
wrdata glitch.txt vdd s0_ematch s1_ematch
.endc
.end
