bootstrap_ron: on-resistance of the bootstrapped switch over the input range
* ------------------------------------------------------------------------------
* bootstrap_ron.sp : bootstrap on-resistance from 0.25 V to 0.85 V
* ------------------------------------------------------------------------------

* ==============================================================================
* Supply and stimulus
* ==============================================================================

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vground vss 0 0

* one level for each 25 ns period, switch on from 10 ns to 16.25 ns of it
vlevel vin_src 0 PWL(0 0.25 24n 0.25 25n 0.35 49n 0.35 50n 0.45 74n 0.45 75n 0.55
+ 99n 0.55 100n 0.65 124n 0.65 125n 0.75 149n 0.75 150n 0.85)
rsource vin_src vin 50
venable en_src 0 PULSE(0 {vdd} 10n 100p 100p 6.15n 25n)
renable en_src en 100

* about 0.1 mA forced through the switch
vforce force_src 0 PWL(0 0.15 24n 0.15 25n 0.25 49n 0.25 50n 0.35 74n 0.35 75n 0.45
+ 99n 0.45 100n 0.55 124n 0.55 125n 0.65 149n 0.65 150n 0.75)
rforce vout force_src 1k

* ==============================================================================
* Switch and sampling capacitor
* ==============================================================================

xdut vin vout en vdd vss bootstrap
xsample vout vss cap_cmim w=28.2u l=28.2u m=1

* ==============================================================================
* Run and figures
* ==============================================================================

.save v(vin) v(vout) v(force_src) v(en) v(xdut.g)

.control
tran 10p 175n
let drop_wave = v(vin) - v(vout)
let current_wave = v(vout) - v(force_src)
let gate_wave = v(xdut.g) - v(vin)
let ron_max_ohm = 0
let turn_on_ns = 0
let half = vecmax(v(en)) / 2
let failed = 0
foreach level 250 350 450 550 650 750 850
  let index = ($level - 250) / 100
  let at = index * 25n + 16n
  let drop = -1
  let current = -1
  meas tran drop find drop_wave at=$&at
  meas tran current find current_wave at=$&at
  if current > 0 & drop > 0
    let ron = drop / current * 1k
    echo ron_{$level}_ohm = $&ron
    if ron > ron_max_ohm
      let ron_max_ohm = ron
    end
  else
    let failed = 1
    echo error: no on-resistance at $level mV
  end

  * time from the enable edge to 90 % of the final gate drive
  let start = at - 7n
  let enabled = -1
  let final = -1
  let ready = -1
  meas tran enabled when v(en)=$&half rise=1 from=$&start
  meas tran final find gate_wave at=$&at
  let target = 0.9 * final
  meas tran ready when gate_wave=$&target rise=1 from=$&start
  if enabled > 0 & ready > enabled
    let delay = (ready - enabled) * 1e9
    if delay > turn_on_ns
      let turn_on_ns = delay
    end
  else
    let failed = 1
    echo error: no turn-on time at $level mV
  end
end
if failed = 0
  echo ron_max_ohm = $&ron_max_ohm
  echo turn_on_ns = $&turn_on_ns
end
.endc

.end
