sigtag_sldrv check: sl to slb skew for both key directions

.include spice/sigtag_sldrv.sp

* Column load of one search line: the enable gates of 16 cells (NMOS W 0.42 and PMOS W 2
* each, L 0.2), lumped into one device of each type of the summed width, and 268 um of wire.
.subckt column_load line vdd vss
xgate_n vss line vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.72 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
xgate_p vdd line vdd vdd sky130_fd_pr__pfet_01v8 L=0.2 W=32 ad=9.28 as=9.28 pd=73.28 ps=73.28
cwire line vss 53.5f
.ends column_load

vsupply vdd 0 {vdd}
vground vss 0 0

* key rises at 2 ns and falls at 7 ns, through the pin's kit buffer
vkey key_src 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0)
xkey_pin key_src vss vss vdd vdd key sky130_fd_sc_hd__buf_2

xdut key sl slb vdd vss sigtag_sldrv
xsl_load sl vdd vss column_load
xslb_load slb vdd vss column_load

.control
save v(vdd) v(key) v(sl) v(slb)
tran 1p 12n
let half = v(vdd)[0] / 2
let failed = 0

* half-supply crossings after each key edge
foreach name key_up sl_up slb_down key_down sl_down slb_up
  let $name = -1
end
meas tran key_up when v(key)=$&half rise=1
meas tran sl_up when v(sl)=$&half rise=1
meas tran slb_down when v(slb)=$&half fall=1
meas tran key_down when v(key)=$&half fall=1
meas tran sl_down when v(sl)=$&half fall=1
meas tran slb_up when v(slb)=$&half rise=1
foreach name key_up sl_up slb_down key_down sl_down slb_up
  if $name < 0
    let failed = failed + 1
  end
end

* figures; a skew is sl minus slb, so a positive skew means sl moves last
echo "measure_failures = $&failed"
if failed = 0
  let sl_rise_ns = (sl_up - key_up) * 1e9
  let slb_fall_ns = (slb_down - key_up) * 1e9
  let sl_fall_ns = (sl_down - key_down) * 1e9
  let slb_rise_ns = (slb_up - key_down) * 1e9
  let skew_key_rise_ps = (sl_up - slb_down) * 1e12
  let skew_key_fall_ps = (sl_down - slb_up) * 1e12
  let skew_ps = abs(skew_key_rise_ps)
  if abs(skew_key_fall_ps) > skew_ps
    let skew_ps = abs(skew_key_fall_ps)
  end
  echo "sl_rise_ns = $&sl_rise_ns"
  echo "slb_fall_ns = $&slb_fall_ns"
  echo "sl_fall_ns = $&sl_fall_ns"
  echo "slb_rise_ns = $&slb_rise_ns"
  echo "skew_key_rise_ps = $&skew_key_rise_ps"
  echo "skew_key_fall_ps = $&skew_key_fall_ps"
  echo "skew_ps = $&skew_ps"
end
rusage totaltime
quit
.endc
.end
