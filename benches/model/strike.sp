sigtag strike: critical charges and recovery of one cell for the macro model

.include header.spice
.include cells.spice

* one cell with the loads of its column, word line and match input
.subckt strike_site bl_in blb_in vdd vss
xcell wl bl blb sl slb match vdd vss sigtag_cell

* word line held low by the decoder's inv_8, access gates of the other 15 cells
xwl_drv vdd wl vdd vss sigtag_inv_8
xwl_load vss wl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=120 ad=34.8 as=34.8 pd=274.8 ps=274.8
cwl wl vss 43.5f

* bit lines, off access drains of the other 15 entries
xbl_drv bl_in bl vdd vss sigtag_inv_8
xblb_drv blb_in blb vdd vss sigtag_inv_8
xbl_load bl vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=60 ad=17.4 as=17.4 pd=137.4 ps=137.4
xblb_load blb vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=60 ad=17.4 as=17.4 pd=137.4 ps=137.4
cbl bl vss 53.5f
cblb blb vss 53.5f

* idle search lines (key 0), tristate enables of the other 15 entries
xsl_drv vdd sl vdd vss sigtag_inv_8
xslb_drv vss slb vdd vss sigtag_inv_8
xsl_n vss sl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 ad=1.827 as=1.827 pd=21.46 ps=21.46
xsl_p vdd sl vdd vdd sky130_fd_pr__pfet_01v8 L=0.2 W=30 ad=8.7 as=8.7 pd=68.7 ps=68.7
xslb_n vss slb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 ad=1.827 as=1.827 pd=21.46 ps=21.46
xslb_p vdd slb vdd vdd sky130_fd_pr__pfet_01v8 L=0.2 W=30 ad=8.7 as=8.7 pd=68.7 ps=68.7
csl sl vss 53.5f
cslb slb vss 53.5f

* match node into input a of its group's NAND4, the other inputs matching
xgroup match vdd vdd vdd group_b vdd vss sigtag_nand4
cmatch match vss 5.4f
cgroup group_b vss 21.7f
.ends strike_site

vsupply vdd 0 {vdd}
vhigh high 0 {vdd}

* s0 stores 0 (a = c = 0, b = d = 1), s1 stores 1; write data is the complement of the bit
xs0 0 high vdd 0 strike_site
xs1 high 0 vdd 0 strike_site
.ic v(xs0.xcell.a)=0 v(xs0.xcell.c)=0 v(xs0.xcell.b)={vdd} v(xs0.xcell.d)={vdd}
.ic v(xs1.xcell.a)={vdd} v(xs1.xcell.c)={vdd} v(xs1.xcell.b)=0 v(xs1.xcell.d)=0

* Strikes
* One unit double exponential (5 ps rise, 150 ps fall) shapes every strike. Each node's source
* takes its charge in fC from a control source that the loop below alters, and drives the node
* toward the other rail of its state.
.param strike_at = 0.2n
.csparam strike_at = {strike_at}
.param amps_per_fc = {1f / (150p - 5p)}
vshape shape 0 exp(0 1 {strike_at} 5p {strike_at} 150p)
vq_s0_a q_s0_a 0 0
vq_s0_b q_s0_b 0 0
vq_s0_c q_s0_c 0 0
vq_s0_d q_s0_d 0 0
vq_s1_a q_s1_a 0 0
vq_s1_b q_s1_b 0 0
vq_s1_c q_s1_c 0 0
vq_s1_d q_s1_d 0 0
bstrike_s0_a 0 xs0.xcell.a i = {amps_per_fc} * v(shape) * v(q_s0_a)
bstrike_s0_b xs0.xcell.b 0 i = {amps_per_fc} * v(shape) * v(q_s0_b)
bstrike_s0_c 0 xs0.xcell.c i = {amps_per_fc} * v(shape) * v(q_s0_c)
bstrike_s0_d xs0.xcell.d 0 i = {amps_per_fc} * v(shape) * v(q_s0_d)
bstrike_s1_a xs1.xcell.a 0 i = {amps_per_fc} * v(shape) * v(q_s1_a)
bstrike_s1_b 0 xs1.xcell.b i = {amps_per_fc} * v(shape) * v(q_s1_b)
bstrike_s1_c xs1.xcell.c 0 i = {amps_per_fc} * v(shape) * v(q_s1_c)
bstrike_s1_d 0 xs1.xcell.d i = {amps_per_fc} * v(shape) * v(q_s1_d)

.control
set num_threads=1
save v(vdd) v(xs0.xcell.a) v(xs0.xcell.b) v(xs0.xcell.c) v(xs0.xcell.d)
+ v(xs1.xcell.a) v(xs1.xcell.b) v(xs1.xcell.c) v(xs1.xcell.d)

* Cases
* Both states run side by side, case by case. Group cases strike the two movable nodes of one
* group, pair cases one movable node of each group (group 1 node first). Masks give the struck
* nodes of each case, rails the level each node holds.
set kinds = ( group group pair pair pair pair )
set names_s0 = ( g1 g2 ac ab dc db )
set names_s1 = ( g1 g2 ac ad bc bd )
compose is_group values 1 1 0 0 0 0
compose mask_s0_a values 1 0 1 1 0 0
compose mask_s0_b values 0 1 0 1 0 1
compose mask_s0_c values 0 1 1 0 1 0
compose mask_s0_d values 1 0 0 0 1 1
compose mask_s1_a values 1 0 1 1 0 0
compose mask_s1_b values 1 0 0 0 1 1
compose mask_s1_c values 0 1 1 0 1 0
compose mask_s1_d values 0 1 0 1 0 1
compose rail_s0 values 0 1 0 1
compose rail_s1 values 1 0 1 0

let stop = 4e-9
let max_step = 20e-12
let low_fc = 10
let high_fc = 1500
let runs = 0
let failures = 0
let case = 0

repeat 6
  let case = case + 1
  let group_case = is_group[case - 1]
  set kind = $kinds[$&case]
  set name_s0 = $names_s0[$&case]
  set name_s1 = $names_s1[$&case]

  * Search plan
  * Run 1 is the 150 fC group strike and run 2 the 1500 fC end. Runs 3 to 9 bisect, which
  * narrows 10 to 1500 fC to a bracket of 4%. Run 10 tries the 10 fC end where every run
  * flipped, and run 11 strikes a pair at 1.5 times its flip charge. A state whose search is
  * over idles at zero charge.
  foreach state s0 s1
    let hold_{$state} = -1
    let flip_{$state} = -1
    let low_{$state} = low_fc
    let high_{$state} = high_fc
    let done_{$state} = 0
    let charge_{$state} = 0
  end
  * ngspice reads a repeat count when it parses the block, so the count is written out.
  let total = 11
  let run = 0

  repeat 11
    let run = run + 1
    let active = 1
    if run = 1
      let charge_s0 = 150
      let charge_s1 = 150
      let active = group_case
    end
    if run = 2
      let charge_s0 = high_fc
      let charge_s1 = high_fc
    end
    if run > 2 & run < 10
      let charge_s0 = sqrt(low_s0 * high_s0) * (1 - done_s0)
      let charge_s1 = sqrt(low_s1 * high_s1) * (1 - done_s1)
      let active = (done_s0 eq 0) or (done_s1 eq 0)
    end
    if run = 10
      let charge_s0 = low_fc * (hold_s0 lt 0) * (flip_s0 gt 0)
      let charge_s1 = low_fc * (hold_s1 lt 0) * (flip_s1 gt 0)
      let active = (charge_s0 gt 0) or (charge_s1 gt 0)
    end
    if run = total
      let charge_s0 = 1.5 * flip_s0 * (flip_s0 gt 0)
      let charge_s1 = 1.5 * flip_s1 * (flip_s1 gt 0)
      let active = (group_case eq 0) and ((flip_s0 gt 0) or (flip_s1 gt 0))
    end

    if active
      foreach node a b c d
        let q = charge_s0 * mask_s0_{$node}[case - 1]
        alter vq_s0_{$node} dc = $&q
        let q = charge_s1 * mask_s1_{$node}[case - 1]
        alter vq_s1_{$node} dc = $&q
      end
      tran 5p $&stop 0 $&max_step
      let runs = runs + 1

      * Judge each state
      * A node is upset when it ends the window on the far side of half supply. Recovery runs
      * from the strike until the last sample outside 10% of the rail, interpolated toward the
      * band edge on the side the node comes back from (a struck node can overshoot its rail).
      let supply = v(vdd)[0]
      let band = 0.1 * supply
      let last = length(time) - 1
      let places = vector(length(time))
      let after = time ge strike_at
      let before = vecmax((time lt strike_at) * places)
      foreach state s0 s1
        let flipped_{$state} = 0
        let back = strike_at
        let index = 0
        foreach node a b c d
          let rail = rail_{$state}[index] * supply
          let wave = v(x{$state}.xcell.{$node})
          if abs(wave[before] - rail) > band
            let failures = failures + 1
            echo "strike: {$state} node {$node} is not at its rail before the strike"
          end
          if abs(wave[last] - rail) > supply / 2
            let flipped_{$state} = 1
          end
          * A misnamed strike node gets a floating node of its own. Every node is struck alone in
          * its group at 1500 fC in some pair case, where it must move by 10% of the supply.
          let struck = mask_{$state}_{$node}[case - 1] * charge_{$state}
          if struck ge 150
            if vecmax(abs(wave - rail) * after) < band
              let failures = failures + 1
              echo "strike: {$state} node {$node} did not move under its strike of $&struck fC"
            end
          end
          let outside = vecmax((abs(wave - rail) gt band) * after * places)
          if outside = last
            let back = stop
          end
          if outside > 0 & outside < last
            let value = wave[outside]
            let next = wave[outside + 1]
            let edge = rail + band * ((value gt rail) * 2 - 1)
            let share = (value - edge) / (value - next)
            let share = share * (share gt 0) * (share le 1) + (share gt 1)
            let returned = time[outside] + (time[outside + 1] - time[outside]) * share
            if returned > back
              let back = returned
            end
          end
          let index = index + 1
        end
        let recovery_{$state} = (back - strike_at) * 1e9
      end

      * Book the results
      if run = 1
        echo "group_s0_{$name_s0}_recovery_ns = $&recovery_s0"
        echo "group_s0_{$name_s0}_150_flipped = $&flipped_s0"
        echo "group_s1_{$name_s1}_recovery_ns = $&recovery_s1"
        echo "group_s1_{$name_s1}_150_flipped = $&flipped_s1"
      end
      if run = total
        if flip_s0 > 0
          echo "pair_s0_{$name_s0}_above_flipped = $&flipped_s0"
        end
        if flip_s1 > 0
          echo "pair_s1_{$name_s1}_above_flipped = $&flipped_s1"
        end
      end
      if run > 1 & run < total
        foreach state s0 s1
          let charged = charge_{$state}
          let upset = flipped_{$state}
          if charged > 0
            if upset
              let flip_{$state} = charge_{$state}
              let high_{$state} = charge_{$state}
            else
              let hold_{$state} = charge_{$state}
              let low_{$state} = charge_{$state}
              let done_{$state} = (run eq 2)
            end
          end
        end
      end
      destroy all
    end
  end

  echo "{$kind}_s0_{$name_s0}_hold_fc = $&hold_s0"
  echo "{$kind}_s0_{$name_s0}_flip_fc = $&flip_s0"
  echo "{$kind}_s1_{$name_s1}_hold_fc = $&hold_s1"
  echo "{$kind}_s1_{$name_s1}_flip_fc = $&flip_s1"
end

echo "strike_runs = $&runs"
echo "measure_failures = $&failures"
rusage all > rusage_strike.txt
.endc
.end
