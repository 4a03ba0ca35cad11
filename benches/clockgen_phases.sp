clockgen_phases: channel phases of the clockgen with both sample gates
* ------------------------------------------------------------------------------
* clockgen_phases.sp : phase non-overlap, enable and idle channels
* ------------------------------------------------------------------------------

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ==============================================================================
* Supplies, clock and enable
* ==============================================================================

* the run starts from zero with the supplies ramping, because the operating
* point with every stack node floating fails at the slow corner
vsupply vdd_src 0 PWL(0 0 0.5n {vdd})
rsupply vdd_src vdd 1
vsupply_cg cg_src 0 PWL(0 0 0.5n {vdd})
rsupply_cg cg_src vdd_cg 1
vsupply_sg sg_src 0 PWL(0 0 0.5n {vdd})
rsupply_sg sg_src vdd_sg 1
vground vss 0 0

* CLK rises at 1 ns + k 12.5 ns
vclock clk_src 0 PULSE(0 {vdd} 1n 50p 50p 6.2n 12.5n)
rclock clk_src clk 50

* enable after edge 4, then a 3 ns power-down pulse inside CLK low before edge 18
venable en_src 0 PWL(0 0 51.3n 0 51.35n {vdd} 222n {vdd} 222.05n 0 225n 0 225.05n {vdd})
xenable en en_src vdd vss sg13g2_buf_1

* ==============================================================================
* Clockgen and sample gates
* ==============================================================================

xdut clk en pba pbb sela selb pta pha pra holda ptb phb prb holdb vdd_cg vss clockgen
xgate_a clk sela pba vdd_sg vss sample_gate
xgate_b clk selb pbb vdd_sg vss sample_gate

* bottom-plate switches and 15 fF of wire on each PB
vvcmi vcmi 0 0.3
xbottom_a vcmi vcmi pba vcmi vdd vss gate_a bottom_plate
xwire_a pba vss cparasitic C=15f
xbottom_b vcmi vcmi pbb vcmi vdd vss gate_b bottom_plate
xwire_b pbb vss cparasitic C=15f

* ==============================================================================
* Switch loads: input, flip-around and reset bootstraps
* ==============================================================================

vcommon common_src 0 0.55
rcommon common_src common 10

xinput_ap common cs_ap pta vdd vss bootstrap
xinput_an common cs_an pta vdd vss bootstrap
xflip_ap common cs_ap pha vdd vss bootstrap
xflip_an common cs_an pha vdd vss bootstrap
xreset_a common out_a pra vdd vss bootstrap
xinput_bp common cs_bp ptb vdd vss bootstrap
xinput_bn common cs_bn ptb vdd vss bootstrap
xflip_bp common cs_bp phb vdd vss bootstrap
xflip_bn common cs_bn phb vdd vss bootstrap
xreset_b common out_b prb vdd vss bootstrap

xsample_ap cs_ap vss cap_cmim w=28.2u l=28.2u m=1
xsample_an cs_an vss cap_cmim w=28.2u l=28.2u m=1
xsample_bp cs_bp vss cap_cmim w=28.2u l=28.2u m=1
xsample_bn cs_bn vss cap_cmim w=28.2u l=28.2u m=1
xoutput_a out_a vss cap_cmim w=18.2u l=18.2u m=1
xoutput_b out_b vss cap_cmim w=18.2u l=18.2u m=1

* CMFB inputs on PH and PR, next stage on HOLD
xcmfb_ha pha vss cparasitic C=10f
xcmfb_ra pra vss cparasitic C=10f
xcmfb_hb phb vss cparasitic C=10f
xcmfb_rb prb vss cparasitic C=10f
xnext_a holda vss cparasitic C=50f
xnext_b holdb vss cparasitic C=50f

* ==============================================================================
* Run and figures
* ==============================================================================

.save v(clk) v(en) v(pba) v(pbb) v(pta) v(pha) v(pra) v(holda) v(ptb) v(phb) v(prb) v(holdb)
+ v(sela) v(selb) i(vsupply_cg) i(vsupply_sg)

.control
* 20 ps largest step: every phase interval moved by at most 1 ps against
* 10 ps at the three corners (runtime record, 10)
tran 10p 330n 0 20p uic
let half = 0.5 * vecmax(v(clk))
let failed = 0

* ------------------------------------------------------------------------------
* Non-overlaps and hold, one sampling edge at a time
* ------------------------------------------------------------------------------

let pb_pt = 1
let pt_ph = 1
let ph_pb = 1
let ph_pr = 1
let pr_ph = 1
let hold = 1
set names = ( a b )
set edges_a = ( 6 8 10 12 14 19 21 23 )
set edges_b = ( 7 9 11 13 15 20 22 24 )
foreach number 1 2
  set channel = $names[$number]
  if $number = 1
    set edges = ( $edges_a )
  else
    set edges = ( $edges_b )
  end
  foreach edge $edges
    let start = (1 + $edge * 12.5) * 1n - 0.5n
    let pb_fall = -1
    let pt_fall = -1
    let ph_rise = -1
    let ph_fall = -1
    let pr_rise = -1
    let pb_rise = -1
    let pr_fall = -1
    let ph_next = -1
    meas tran pb_fall when v(pb{$channel})=$&half fall=1 from=$&start
    meas tran pt_fall when v(pt{$channel})=$&half fall=1 from=$&start
    meas tran ph_rise when v(ph{$channel})=$&half rise=1 from=$&start
    meas tran ph_fall when v(ph{$channel})=$&half fall=1 from=$&ph_rise
    meas tran pr_rise when v(pr{$channel})=$&half rise=1 from=$&ph_fall
    meas tran pb_rise when v(pb{$channel})=$&half rise=1 from=$&ph_fall
    meas tran pr_fall when v(pr{$channel})=$&half fall=1 from=$&pr_rise
    meas tran ph_next when v(ph{$channel})=$&half rise=1 from=$&pr_fall
    let stop = start + 27.5n
    if pb_fall > start & pt_fall > pb_fall & ph_rise > pt_fall & ph_fall > ph_rise & pr_rise > ph_fall & pb_rise > ph_fall & pr_fall > pr_rise & ph_next > pr_fall & ph_next < stop
      let pb_pt = min(pb_pt, pt_fall - pb_fall)
      let pt_ph = min(pt_ph, ph_rise - pt_fall)
      let hold = min(hold, ph_fall - ph_rise)
      let ph_pb = min(ph_pb, pb_rise - ph_fall)
      let ph_pr = min(ph_pr, pr_rise - ph_fall)
      let pr_ph = min(pr_ph, ph_next - pr_fall)
    else
      let failed = 1
      echo error: channel $channel has no complete phase cycle after CLK edge $edge
    end
  end
end

* ------------------------------------------------------------------------------
* Idle channel at the other channel's CLK rise
* ------------------------------------------------------------------------------

let idle_peak = 0
foreach number 1 2
  set channel = $names[$number]
  if $number = 1
    set edges = ( $edges_b 17 26 )
  else
    set edges = ( $edges_a 16 25 )
  end
  foreach edge $edges
    let start = (1 + $edge * 12.5) * 1n - 0.3n
    let stop = start + 1.3n
    let peak_pt = 1e3
    let peak_pr = 1e3
    let peak_pb = 1e3
    meas tran peak_pt max v(pt{$channel}) from=$&start to=$&stop
    meas tran peak_pr max v(pr{$channel}) from=$&start to=$&stop
    meas tran peak_pb max v(pb{$channel}) from=$&start to=$&stop
    let idle_peak = max(idle_peak, max(peak_pt, max(peak_pr, peak_pb)))
  end
end

* ------------------------------------------------------------------------------
* Disabled: every phase low, A first and complete after each enable
* ------------------------------------------------------------------------------

let disabled_peak = 0
foreach phase pba pbb pta pha pra holda ptb phb prb holdb
  let peak = 1e3
  meas tran peak max v($phase) from=2n to=51n
  let disabled_peak = max(disabled_peak, peak)
end

let a_first = 1
let first_window = 1
foreach enable 51.3n 225n
  let a_up = -1
  let a_down = -1
  let b_up = -1
  meas tran a_up when v(pba)=$&half rise=1 from=$enable
  meas tran a_down when v(pba)=$&half fall=1 from=$&a_up
  meas tran b_up when v(pbb)=$&half rise=1 from=$enable
  if a_up > 0 & a_down > a_up & b_up > 0
    if b_up < a_up
      let a_first = 0
    end
    let first_window = min(first_window, a_down - a_up)
  else
    let failed = 1
    echo error: no track window after the enable at $enable
  end
end

* ------------------------------------------------------------------------------
* Supply current of the clockgen, running and disabled
* ------------------------------------------------------------------------------

let running = 1e3
let idle_cg = 1e3
let idle_sg = 1e3
meas tran running avg i(vsupply_cg) from=101n to=201n
meas tran idle_cg avg i(vsupply_cg) from=1n to=51n
meas tran idle_sg avg i(vsupply_sg) from=1n to=51n

if failed = 0
  let pb_pt_ps = pb_pt * 1e12
  let pt_ph_ps = pt_ph * 1e12
  let ph_pb_ps = ph_pb * 1e12
  let ph_pr_ps = ph_pr * 1e12
  let pr_ph_ps = pr_ph * 1e12
  let hold_ns = hold * 1e9
  let first_track_ns = first_window * 1e9
  let supply_ma = -running * 1e3
  let supply_pd_ua = -(idle_cg + idle_sg) * 1e6
  echo pb_pt_ps = $&pb_pt_ps
  echo pt_ph_ps = $&pt_ph_ps
  echo ph_pb_ps = $&ph_pb_ps
  echo ph_pr_ps = $&ph_pr_ps
  echo pr_ph_ps = $&pr_ph_ps
  echo hold_ns = $&hold_ns
  echo idle_peak_v = $&idle_peak
  echo disabled_peak_v = $&disabled_peak
  echo a_first = $&a_first
  echo first_track_ns = $&first_track_ns
  echo supply_ma = $&supply_ma
  echo supply_pd_ua = $&supply_pd_ua
end
.endc

.end
