bottom_plate: boosted gate drive and device voltages of the bottom-plate switch cell
* ------------------------------------------------------------------------------
* bottom_plate.sp : boost level, gate delay and stress
* ------------------------------------------------------------------------------

* ==============================================================================
* Supply, VCMI and PB
* ==============================================================================

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vground vss 0 0

* VCMI at a quarter of the supply, as the bias cell makes it
vvcmi vcmi_src 0 {vdd/4}
rvcmi vcmi_src vcmi 100
xdecap vcmi vss cap_cmim w=30u l=30u m=1

* PB high for the track half of each 25 ns channel period
vpb pb_src 0 PULSE(0 {vdd} 10n 30p 30p 6.22n 25n)
rpb pb_src pb 50

* The OTA input nodes sit at VCMI in track and move between 0.1 V and 0.5 V
* while the channel holds and flips.
vnode node_src 0 PULSE(0.1 0.5 17n 1n 1n 4n 25n)
rnodep node_src xp 1k
rnoden node_src xn 1k
xcp xp vss cap_cmim w=28.2u l=28.2u m=1
xcn xn vss cap_cmim w=28.2u l=28.2u m=1

* ==============================================================================
* Cell
* ==============================================================================

xdut xp xn pb vcmi vdd vss gate bottom_plate

* ==============================================================================
* Run and figures
* ==============================================================================

.save v(xp) v(xn) v(pb) v(vcmi) v(vcmi_src) v(vdd) v(vss) v(gate) v(xdut.t) v(xdut.bt)
+ v(xdut.xt) v(xdut.gm) v(xdut.pbn)

.control
tran 5p 110n 0 5p
set failed = 0

* boosted gate above VCMI at the end of each of the last three tracks
let boost = v(gate) - v(vcmi)
let boost_vgs_v = 1e99
foreach start 66n 91n
  let level = 1e99
  meas tran level find boost at=$start
  if level > 1e98
    set failed = 1
  end
  if level < boost_vgs_v
    let boost_vgs_v = level
  end
end

* PB fall (50 %) to the boosted gate's fall through half of its high level
let gate_delay_ps = 0
foreach start 62n 87n
  let pb_half = vecmax(v(pb))/2
  let high = 1e99
  let pb_fall = 1e99
  let gate_fall = 1e99
  meas tran high find v(gate) at=$start
  let gate_half = high/2
  meas tran pb_fall when v(pb)=$&pb_half fall=1 from=$start
  meas tran gate_fall when v(gate)=$&gate_half fall=1 from=$start
  if high > 1e98 or pb_fall > 1e98 or gate_fall > 1e98 or gate_fall < pb_fall
    set failed = 1
  else
    let delay = (gate_fall - pb_fall)*1e12
    if delay > gate_delay_ps
      let gate_delay_ps = delay
    end
  end
end

* largest move of VCMI behind its 100 ohm source, from the charge that the
* cell takes from it
let vcmi_move = abs(v(vcmi) - v(vcmi_src))
let vcmi_move_mv = 1e99
meas tran vcmi_move_mv max vcmi_move from=50n to=110n
if vcmi_move_mv > 1e98
  set failed = 1
end
let vcmi_move_mv = 1e3*vcmi_move_mv

* every device of the cell as name, drain, gate, source
set table = ( mswp xp gate vcmi mswn xn gate vcmi )
set table = ( $table mpre vcmi pb xdut.bt mchg xdut.t gate vdd )
set table = ( $table mtop gate xdut.xt xdut.t mxp xdut.xt gate xdut.t )
set table = ( $table mxen xdut.xt pb xdut.bt mxg xdut.xt gate xdut.bt )
set table = ( $table mxo xdut.xt pb vdd mgc gate vdd xdut.gm )
set table = ( $table mgd xdut.gm xdut.pbn vss mbot xdut.bt xdut.pbn vss )
set table = ( $table menp xdut.pbn pb vdd menn xdut.pbn pb vss )
let devices = $#table / 4

let vgs_max = 0
let vgd_max = 0
let vds_max = 0
set vgs_device = none
set vgd_device = none
set vds_device = none
let k = 0
while k < devices
  let slot = 4 * k + 1
  set device = $table[$&slot]
  let slot = slot + 1
  set drain = $table[$&slot]
  let slot = slot + 1
  set gate = $table[$&slot]
  let slot = slot + 1
  set source = $table[$&slot]
  let vgs = vecmax(abs(v($gate) - v($source)))
  let vgd = vecmax(abs(v($gate) - v($drain)))
  let vds = vecmax(abs(v($drain) - v($source)))
  if vgs > vgs_max
    let vgs_max = vgs
    set vgs_device = $device
  end
  if vgd > vgd_max
    let vgd_max = vgd
    set vgd_device = $device
  end
  if vds > vds_max
    let vds_max = vds
    set vds_device = $device
  end
  let k = k + 1
end

if $failed = 1
  echo "Error: bottom_plate: a boost level or gate edge could not be measured"
else
  echo boost_vgs_v = $&boost_vgs_v
  echo gate_delay_ps = $&gate_delay_ps
  echo vcmi_move_mv = $&vcmi_move_mv
  echo stress_vgs_max_v = $&vgs_max
  echo stress_vgd_max_v = $&vgd_max
  echo stress_vds_max_v = $&vds_max
  echo largest vgs in $vgs_device, vgd in $vgd_device, vds in $vds_device
end
.endc

.end
