sigtag strike boundary: flip charges of one cell struck on both groups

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
* Every strike is one unit double exponential (5 ps rise, 150 ps fall) times a charge in fC held
* by a control source that the searches alter. Each node has two: one on the first shape and one
* on the second, which starts second_delay later (0 here, so both land at once). Each current
* drives its node toward the other rail of its state.
.param strike_at = 0.2n
.param second_delay = 0
.csparam strike_at = {strike_at}
.param amps_per_fc = {1f / (150p - 5p)}
vshape shape 0 exp(0 1 {strike_at} 5p {strike_at} 150p)
vsecond_shape second_shape 0 exp(0 1 {strike_at + second_delay} 5p {strike_at + second_delay} 150p)
vfirst_s0_a first_s0_a 0 0
vfirst_s0_b first_s0_b 0 0
vfirst_s0_c first_s0_c 0 0
vfirst_s0_d first_s0_d 0 0
vfirst_s1_a first_s1_a 0 0
vfirst_s1_b first_s1_b 0 0
vfirst_s1_c first_s1_c 0 0
vfirst_s1_d first_s1_d 0 0
vsecond_s0_a second_s0_a 0 0
vsecond_s0_b second_s0_b 0 0
vsecond_s0_c second_s0_c 0 0
vsecond_s0_d second_s0_d 0 0
vsecond_s1_a second_s1_a 0 0
vsecond_s1_b second_s1_b 0 0
vsecond_s1_c second_s1_c 0 0
vsecond_s1_d second_s1_d 0 0
bstrike_s0_a 0 xs0.xcell.a i = {amps_per_fc} * (v(shape) * v(first_s0_a) + v(second_shape) * v(second_s0_a))
bstrike_s0_b xs0.xcell.b 0 i = {amps_per_fc} * (v(shape) * v(first_s0_b) + v(second_shape) * v(second_s0_b))
bstrike_s0_c 0 xs0.xcell.c i = {amps_per_fc} * (v(shape) * v(first_s0_c) + v(second_shape) * v(second_s0_c))
bstrike_s0_d xs0.xcell.d 0 i = {amps_per_fc} * (v(shape) * v(first_s0_d) + v(second_shape) * v(second_s0_d))
bstrike_s1_a xs1.xcell.a 0 i = {amps_per_fc} * (v(shape) * v(first_s1_a) + v(second_shape) * v(second_s1_a))
bstrike_s1_b 0 xs1.xcell.b i = {amps_per_fc} * (v(shape) * v(first_s1_b) + v(second_shape) * v(second_s1_b))
bstrike_s1_c xs1.xcell.c 0 i = {amps_per_fc} * (v(shape) * v(first_s1_c) + v(second_shape) * v(second_s1_c))
bstrike_s1_d 0 xs1.xcell.d i = {amps_per_fc} * (v(shape) * v(first_s1_d) + v(second_shape) * v(second_s1_d))

.control
set num_threads=1
save v(vdd) v(xs0.xcell.a) v(xs0.xcell.b) v(xs0.xcell.c) v(xs0.xcell.d)
+ v(xs1.xcell.a) v(xs1.xcell.b) v(xs1.xcell.c) v(xs1.xcell.d)

* Cases
* Nodes are numbered a = 1 to d = 4. The movable nodes of each group, in the order that names the
* pairs, and the rail each node holds:
set letters = ( a b c d )
compose g1_s0 values 1 4
compose g2_s0 values 3 2
compose g1_s1 values 1 2
compose g2_s1 values 3 4
compose rail_s0 values 0 1 0 1
compose rail_s1 values 1 0 1 0
let positions = vector(4) + 1

* Cases 1 to 4 strike one movable node of each group with equal charge (x of group 1 on the first
* shape, y of group 2 on the second). Cases 5 to 20 strike every movable node of the first group
* with a fixed charge and search the charge on one movable node of the other group: group 1
* first in 5 to 12, group 2 first in 13 to 20, two cases (the two nodes) for each first charge.
set first_words = ( 20 50 150 1000 )
compose first_charges values 20 50 150 1000
set group_words = ( 1 2 )

let stop = 4e-9
let max_step = 20e-12
let bottom = 0.5
let equal_top = 1500
let boundary_top = 300
let runs = 0
let stuck = 0
let failures = 0
let case = 0

repeat 20
  let case = case + 1
  let equal = case le 4
  let xi = 0
  let yi = 0
  let group = 1
  let first = 0
  let top = equal_top
  if equal
    let xi = floor((case - 1) / 2)
    let yi = case - 1 - 2 * xi
  else
    let k = case - 5
    let group = 1 + floor(k / 8)
    let fi = floor((k - 8 * (group - 1)) / 2)
    let yi = k - 2 * floor(k / 2)
    let first = first_charges[fi]
    let top = boundary_top
    let word = fi + 1
    set first_word = $first_words[$&word]
  end

  * Marks of the nodes that take the first and the second charge in each state
  foreach state s0 s1
    if group = 2
      let struck_nodes = g2_{$state}
      let other_nodes = g1_{$state}
    else
      let struck_nodes = g1_{$state}
      let other_nodes = g2_{$state}
    end
    if equal
      let mark_first_{$state} = positions eq struck_nodes[xi]
    else
      let mark_first_{$state} = (positions eq struck_nodes[0]) + (positions eq struck_nodes[1])
    end
    let mark_second_{$state} = positions eq other_nodes[yi]
    let xn_{$state} = struck_nodes[xi]
    let yn_{$state} = other_nodes[yi]
    let hold_{$state} = -1
    let flip_{$state} = -1
    let lower_{$state} = bottom
    let upper_{$state} = top
    let done_{$state} = 0
    let zero_{$state} = 0
    let active_{$state} = 0
    let charge_{$state} = 0
    let first_charge_{$state} = 0
  end
  * ngspice ends a name at an underscore inside an index, so the node numbers are copied first.
  foreach state s0 s1
    let xnode = xn_{$state}
    let ynode = yn_{$state}
    set x_{$state} = $letters[$&xnode]
    set y_{$state} = $letters[$&ynode]
  end
  set group_word = $group_words[$&group]

  * Search plan
  * Run 1 tries the top of the search and ends it where the cell holds (flip charge -1). Run 2
  * tries 0.5 fC. Where that flips already, a boundary search tries 0 fC in run 3 (the first
  * group alone) and ends, and an equal search ends at once. Runs 4 to 13 bisect geometrically,
  * which narrows 0.5 to 1500 fC to a bracket of 0.8% and 0.5 to 300 fC to one of 0.6%. A state
  * whose search is over idles with no strike at all.
  let run = 0
  repeat 13
    let run = run + 1
    foreach state s0 s1
      let finished = done_{$state}
      let zero_try = zero_{$state}
      let lower = lower_{$state}
      let upper = upper_{$state}
      let active = 0
      let charge = 0
      if run = 1
        let active = 1
        let charge = top
      end
      if run = 2
        let active = 1 - finished
        let charge = bottom
      end
      if run = 3
        let active = zero_try
      end
      if run > 3
        let active = 1 - finished
        let charge = sqrt(lower * upper)
      end
      let active_{$state} = active
      let charge_{$state} = charge * active
      let first_charge_{$state} = (equal * charge + (1 - equal) * first) * active
    end

    if active_s0 + active_s1 > 0
      foreach state s0 s1
        let index = 0
        foreach node a b c d
          let q = first_charge_{$state} * mark_first_{$state}[index]
          alter vfirst_{$state}_{$node} dc = $&q
          let q = charge_{$state} * mark_second_{$state}[index]
          alter vsecond_{$state}_{$node} dc = $&q
          let index = index + 1
        end
      end
      tran 5p $&stop 0 $&max_step
      let runs = runs + 1

      * Judge each state
      * The cell has held where all four nodes end the run within 10% of their own rails, and is
      * upset otherwise. Most upsets flip the cell (all four nodes within 10% of the other rails),
      * but within a few percent of a pair's threshold at ss the cell can also stay stuck between
      * the two, unchanged from 4 ns to 16 ns. Such a run counts as an upset and is counted.
      let supply = v(vdd)[0]
      let band = 0.1 * supply
      let last = length(time) - 1
      let places = vector(length(time))
      let after = time ge strike_at
      let before = vecmax((time lt strike_at) * places)
      foreach state s0 s1
        let held = 1
        let flipped = 1
        let index = 0
        foreach node a b c d
          let rail = rail_{$state}[index] * supply
          let wave = v(x{$state}.xcell.{$node})
          if abs(wave[before] - rail) > band
            let failures = failures + 1
            echo "boundary: {$state} node {$node} is not at its rail before the strike"
          end
          let held = held * (abs(wave[last] - rail) lt band)
          let flipped = flipped * (abs(wave[last] + rail - supply) lt band)
          * A misnamed strike node gets a floating node of its own, and the named node can still
          * swing rail to rail through the other struck node. So a node struck with 300 fC or
          * more must be driven beyond the other rail by 10% of the supply, which only its own
          * strike does. Run 1 of every search strikes its second node with 300 fC or more.
          let struck = first_charge_{$state} * mark_first_{$state}[index]
          let struck = struck + charge_{$state} * mark_second_{$state}[index]
          if struck ge 300
            let far = supply - rail
            let way = 2 * (far gt rail) - 1
            if vecmax((wave - far) * way) < band
              let failures = failures + 1
              echo "boundary: {$state} node {$node} did not pass its other rail under $&struck fC"
            end
          end
          let index = index + 1
        end
        let act = active_{$state}
        if held < 1
          if act < 1
            let failures = failures + 1
            echo "boundary: {$state} did not hold without a strike in run $&run of case $&case"
          end
        end
        let stuck = stuck + act * ((held + flipped) lt 1)
        let flipped_{$state} = 1 - held
      end

      * Book the results
      foreach state s0 s1
        let act = active_{$state}
        let upset = flipped_{$state}
        let charge = charge_{$state}
        if act
          if upset
            let flip_{$state} = charge
            let upper_{$state} = charge
            if run = 2
              let zero_{$state} = 1 - equal
              let done_{$state} = equal
            end
          else
            let hold_{$state} = charge
            let lower_{$state} = charge
            if run = 1
              let done_{$state} = 1
            end
          end
          if run = 3
            let zero_{$state} = 0
            let done_{$state} = 1
          end
        end
      end
      destroy all
    end
  end

  if equal
    echo "equal_s0_{$x_s0}{$y_s0}_hold_fc = $&hold_s0"
    echo "equal_s0_{$x_s0}{$y_s0}_flip_fc = $&flip_s0"
    echo "equal_s1_{$x_s1}{$y_s1}_hold_fc = $&hold_s1"
    echo "equal_s1_{$x_s1}{$y_s1}_flip_fc = $&flip_s1"
  else
    echo "boundary_s0_g{$group_word}_{$first_word}_{$y_s0}_hold_fc = $&hold_s0"
    echo "boundary_s0_g{$group_word}_{$first_word}_{$y_s0}_flip_fc = $&flip_s0"
    echo "boundary_s1_g{$group_word}_{$first_word}_{$y_s1}_hold_fc = $&hold_s1"
    echo "boundary_s1_g{$group_word}_{$first_word}_{$y_s1}_flip_fc = $&flip_s1"
  end
end

echo "strike_runs = $&runs"
echo "strike_stuck = $&stuck"
echo "measure_failures = $&failures"
rusage all > rusage_boundary.txt
.endc
.end
