sample_gate_edge: bottom-plate gate fall time and delay from CLK
* ------------------------------------------------------------------------------
* sample_gate_edge.sp : PB fall time and CLK to PB delay
* ------------------------------------------------------------------------------

* ==============================================================================
* Supply and clocks
* ==============================================================================

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vground vss 0 0

* CLK rises at 1 ns + k 12.5 ns, the selects move 150 ps later
vclock clk_src 0 PULSE(0 {vdd} 1n 50p 50p 6.2n 12.5n)
rclock clk_src clk 50
vselect_a sela_src 0 PULSE({vdd} 0 1.15n 100p 100p 12.4n 25n)
rselect_a sela_src sela 200
vselect_b selb_src 0 PULSE(0 {vdd} 1.15n 100p 100p 12.4n 25n)
rselect_b selb_src selb 200

* ==============================================================================
* Both sample gates and their loads
* ==============================================================================

xgate_a clk sela pba vdd vss sample_gate
xgate_b clk selb pbb vdd vss sample_gate

* the bottom-plate switch cell, the clockgen input and 15 fF of wire on each PB
vvcmi vcmi 0 0.3
xbottom_a vcmi vcmi pba vcmi vdd vss gate_a bottom_plate
xinput_a pba vss cparasitic C=5f
xwire_a pba vss cparasitic C=15f
xbottom_b vcmi vcmi pbb vcmi vdd vss gate_b bottom_plate
xinput_b pbb vss cparasitic C=5f
xwire_b pbb vss cparasitic C=15f

* ==============================================================================
* Run and figures
* ==============================================================================

.save v(clk) v(pba) v(pbb)

.control
tran 2p 110n 0 2p
let high = vecmax(v(pba))
let level_90 = 0.9 * high
let level_50 = 0.5 * high
let level_10 = 0.1 * high
let clk_50 = 0.5 * vecmax(v(clk))

* channel A falls at the CLK rises 1, 3, 5, 7 and channel B at 2, 4, 6, 8
let fall_max = 0
let delay_max = 0
let failed = 0
foreach edge 1 2 3 4 5 6 7 8
  let start = $edge * 12.5n - 4n
  let edge_time = -1
  let upper = -1
  let middle = -1
  let lower = -1
  meas tran edge_time when v(clk)=$&clk_50 rise=1 from=$&start
  if $edge % 2 = 1
    meas tran upper when v(pba)=$&level_90 fall=1 from=$&start
    meas tran middle when v(pba)=$&level_50 fall=1 from=$&start
    meas tran lower when v(pba)=$&level_10 fall=1 from=$&start
  else
    meas tran upper when v(pbb)=$&level_90 fall=1 from=$&start
    meas tran middle when v(pbb)=$&level_50 fall=1 from=$&start
    meas tran lower when v(pbb)=$&level_10 fall=1 from=$&start
  end
  if edge_time > start & upper > start & lower > upper & middle > edge_time & middle < edge_time + 1n
    let fall = (lower - upper) * 1e12
    let delay = (middle - edge_time) * 1e12
    if fall > fall_max
      let fall_max = fall
    end
    if delay > delay_max
      let delay_max = delay
    end
  else
    let failed = 1
    echo error: no PB fall at CLK rise $edge
  end
end

if failed = 0
  echo pb_fall_ps = $&fall_max
  echo pb_delay_ps = $&delay_max
end
.endc

.end
