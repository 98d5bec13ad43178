sigtag_decoder check: word-line timing, address setup and wen hold

.include spice/sigtag_decoder.sp

* Word-line load of a row of cells: 64 access gates (W 2, L 0.15), half of
* them with both terminals low and half with both high, as in a row of cells during a write.
.subckt access4 wl vdd vss
xlow1 vss wl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlow2 vss wl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhigh1 vdd wl vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhigh2 vdd wl vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends access4

.subckt word_load wl vdd vss
x1 wl vdd vss access4
x2 wl vdd vss access4
x3 wl vdd vss access4
x4 wl vdd vss access4
x5 wl vdd vss access4
x6 wl vdd vss access4
x7 wl vdd vss access4
x8 wl vdd vss access4
x9 wl vdd vss access4
x10 wl vdd vss access4
x11 wl vdd vss access4
x12 wl vdd vss access4
x13 wl vdd vss access4
x14 wl vdd vss access4
x15 wl vdd vss access4
x16 wl vdd vss access4
cwire wl vss 43.5f
.ends word_load

vsupply vdd 0 {vdd}
vground vss 0 0

* Writes to entries 3, 4, 3, 12 and 3 after address 0. Each address changes 1 ns before wen rises
* and holds 4 ns after wen falls, and wen is high for 5 ns.
vaddr0 in_addr0 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0 42n 0 42.1n {vdd})
vaddr1 in_addr1 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0 42n 0 42.1n {vdd})
vaddr2 in_addr2 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0 32n 0 32.1n {vdd} 42n {vdd} 42.1n 0)
vaddr3 in_addr3 0 pwl(0 0 32n 0 32.1n {vdd} 42n {vdd} 42.1n 0)
vwen in_wen 0 pwl(0 0 3n 0 3.1n {vdd} 8n {vdd} 8.1n 0 13n 0 13.1n {vdd} 18n {vdd} 18.1n 0
+ 23n 0 23.1n {vdd} 28n {vdd} 28.1n 0 33n 0 33.1n {vdd} 38n {vdd} 38.1n 0 43n 0 43.1n {vdd} 48n {vdd} 48.1n 0)

* pin drivers
xbuf_addr0 in_addr0 vss vss vdd vdd waddr0 sky130_fd_sc_hd__buf_2
xbuf_addr1 in_addr1 vss vss vdd vdd waddr1 sky130_fd_sc_hd__buf_2
xbuf_addr2 in_addr2 vss vss vdd vdd waddr2 sky130_fd_sc_hd__buf_2
xbuf_addr3 in_addr3 vss vss vdd vdd waddr3 sky130_fd_sc_hd__buf_2
xbuf_wen in_wen vss vss vdd vdd wen sky130_fd_sc_hd__buf_2

xdut waddr3 waddr2 waddr1 waddr0 wen wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3
+ wl2 wl1 wl0 vdd vss sigtag_decoder

xload0 wl0 vdd vss word_load
xload1 wl1 vdd vss word_load
xload2 wl2 vdd vss word_load
xload3 wl3 vdd vss word_load
xload4 wl4 vdd vss word_load
xload5 wl5 vdd vss word_load
xload6 wl6 vdd vss word_load
xload7 wl7 vdd vss word_load
xload8 wl8 vdd vss word_load
xload9 wl9 vdd vss word_load
xload10 wl10 vdd vss word_load
xload11 wl11 vdd vss word_load
xload12 wl12 vdd vss word_load
xload13 wl13 vdd vss word_load
xload14 wl14 vdd vss word_load
xload15 wl15 vdd vss word_load

.control
save v(vdd) v(waddr0) v(waddr2) v(wen) v(xdut.wen_buf) v(wl0) v(wl3) v(wl4) v(wl12)
save v(xdut.pre_low0) v(xdut.pre_low3) v(xdut.pre_high0) v(xdut.pre_high1) v(xdut.pre_high3)
tran 10p 52n
let half = v(vdd)[0] / 2
let low = v(vdd)[0] / 10
let failed = 0

* wen pin to the NAND3 inputs, every write
foreach name wen1 wen2 wen3 wen4 wen5
  let $name = -1
end
meas tran wen1 trig v(wen) val=$&half rise=1 targ v(xdut.wen_buf) val=$&half rise=1
meas tran wen2 trig v(wen) val=$&half rise=2 targ v(xdut.wen_buf) val=$&half rise=2
meas tran wen3 trig v(wen) val=$&half rise=3 targ v(xdut.wen_buf) val=$&half rise=3
meas tran wen4 trig v(wen) val=$&half rise=4 targ v(xdut.wen_buf) val=$&half rise=4
meas tran wen5 trig v(wen) val=$&half rise=5 targ v(xdut.wen_buf) val=$&half rise=5
let wen_min = 1
foreach name wen1 wen2 wen3 wen4 wen5
  if $name < 0
    let failed = failed + 1
  else
    if $name < wen_min
      let wen_min = $name
    end
  end
end

* address pin to each predecode line that moves, every address change
foreach name pre0 pre1 pre2 pre3 pre4 pre5 pre6 pre7 pre8 pre9 pre10 pre11 pre12 pre13 pre14 pre15 pre16 pre17
  let $name = -1
end
meas tran pre0 trig v(waddr0) val=$&half td=1.5n cross=1 targ v(xdut.pre_low0) val=$&half td=1.5n cross=1
meas tran pre1 trig v(waddr0) val=$&half td=1.5n cross=1 targ v(xdut.pre_low3) val=$&half td=1.5n cross=1
meas tran pre2 trig v(waddr0) val=$&half td=11.5n cross=1 targ v(xdut.pre_low0) val=$&half td=11.5n cross=1
meas tran pre3 trig v(waddr0) val=$&half td=11.5n cross=1 targ v(xdut.pre_low3) val=$&half td=11.5n cross=1
meas tran pre4 trig v(waddr2) val=$&half td=11.5n cross=1 targ v(xdut.pre_high0) val=$&half td=11.5n cross=1
meas tran pre5 trig v(waddr2) val=$&half td=11.5n cross=1 targ v(xdut.pre_high1) val=$&half td=11.5n cross=1
meas tran pre6 trig v(waddr0) val=$&half td=21.5n cross=1 targ v(xdut.pre_low0) val=$&half td=21.5n cross=1
meas tran pre7 trig v(waddr0) val=$&half td=21.5n cross=1 targ v(xdut.pre_low3) val=$&half td=21.5n cross=1
meas tran pre8 trig v(waddr2) val=$&half td=21.5n cross=1 targ v(xdut.pre_high0) val=$&half td=21.5n cross=1
meas tran pre9 trig v(waddr2) val=$&half td=21.5n cross=1 targ v(xdut.pre_high1) val=$&half td=21.5n cross=1
meas tran pre10 trig v(waddr0) val=$&half td=31.5n cross=1 targ v(xdut.pre_low0) val=$&half td=31.5n cross=1
meas tran pre11 trig v(waddr0) val=$&half td=31.5n cross=1 targ v(xdut.pre_low3) val=$&half td=31.5n cross=1
meas tran pre12 trig v(waddr2) val=$&half td=31.5n cross=1 targ v(xdut.pre_high0) val=$&half td=31.5n cross=1
meas tran pre13 trig v(waddr2) val=$&half td=31.5n cross=1 targ v(xdut.pre_high3) val=$&half td=31.5n cross=1
meas tran pre14 trig v(waddr0) val=$&half td=41.5n cross=1 targ v(xdut.pre_low0) val=$&half td=41.5n cross=1
meas tran pre15 trig v(waddr0) val=$&half td=41.5n cross=1 targ v(xdut.pre_low3) val=$&half td=41.5n cross=1
meas tran pre16 trig v(waddr2) val=$&half td=41.5n cross=1 targ v(xdut.pre_high0) val=$&half td=41.5n cross=1
meas tran pre17 trig v(waddr2) val=$&half td=41.5n cross=1 targ v(xdut.pre_high3) val=$&half td=41.5n cross=1
let pre_max = 0
foreach name pre0 pre1 pre2 pre3 pre4 pre5 pre6 pre7 pre8 pre9 pre10 pre11 pre12 pre13 pre14 pre15 pre16 pre17
  if $name < 0
    let failed = failed + 1
  else
    if $name > pre_max
      let pre_max = $name
    end
  end
end

* word line of the writes to entries 4 and 12
foreach name rise4 fall4 off4 rise12 fall12 off12
  let $name = -1
end
meas tran rise4 trig v(wen) val=$&half rise=2 targ v(wl4) val=$&half rise=1
meas tran fall4 trig v(wen) val=$&half fall=2 targ v(wl4) val=$&half fall=1
meas tran off4 trig v(wen) val=$&half fall=2 targ v(wl4) val=$&low fall=1
meas tran rise12 trig v(wen) val=$&half rise=4 targ v(wl12) val=$&half rise=1
meas tran fall12 trig v(wen) val=$&half fall=4 targ v(wl12) val=$&half fall=1
meas tran off12 trig v(wen) val=$&half fall=4 targ v(wl12) val=$&low fall=1
let rise_max = 0
let fall_max = 0
let off_max = 0
foreach name rise4 fall4 off4 rise12 fall12 off12
  if $name < 0
    let failed = failed + 1
  end
end
let rise_max = rise4
if rise12 > rise_max
  let rise_max = rise12
end
let fall_max = fall4
if fall12 > fall_max
  let fall_max = fall12
end
let off_max = off4
if off12 > off_max
  let off_max = off12
end

* Unselected lines while wen is high: the old entry's word line after each address change.
meas tran peak0 max v(wl0) from=3n to=8.5n
meas tran peak3a max v(wl3) from=13n to=18.5n
meas tran peak4 max v(wl4) from=23n to=28.5n
meas tran peak3b max v(wl3) from=33n to=38.5n
meas tran peak12 max v(wl12) from=43n to=48.5n
let glitch = vecmax(peak0)
foreach name peak3a peak4 peak3b peak12
  if $name > glitch
    let glitch = $name
  end
end

* figures
let wl_rise_ns = rise_max * 1e9
let wl_fall_ns = fall_max * 1e9
let hold_ns = off_max * 1e9
let wl_width_ns = (rise4 - fall4) * -1e9 + 5
let wen_path_ns = wen_min * 1e9
let predecode_ns = pre_max * 1e9
let setup_ns = (pre_max - wen_min) * 1e9
let glitch_v = glitch
echo "measure_failures = $&failed"
if failed = 0
  echo "wl_rise_ns = $&wl_rise_ns"
  echo "wl_fall_ns = $&wl_fall_ns"
  echo "hold_ns = $&hold_ns"
  echo "wl_width_ns = $&wl_width_ns"
  echo "wen_path_ns = $&wen_path_ns"
  echo "predecode_ns = $&predecode_ns"
  echo "setup_ns = $&setup_ns"
  echo "glitch_v = $&glitch_v"
end
rusage totaltime
quit
.endc
.end
