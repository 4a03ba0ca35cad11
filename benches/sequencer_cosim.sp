sequencer_cosim: wake-up sequencer with its d_cosim core, PD release and pulse
* ------------------------------------------------------------------------------
* sequencer_cosim.sp : wake-up sequencer timing and power-down current
* ------------------------------------------------------------------------------

.include spice/wake_sequencer.spice

* ==============================================================================
* Supply, clock and power-down
* ==============================================================================

vsupply vdd_source 0     {vdd}
rsupply vdd_source vdd   1

* The clock rises 3 ns after each 12.5 ns grid point, so no PD edge meets it.
vclock  clk_source 0     pulse(0 {vdd} 3n 50p 50p 6.2n 12.5n)
rclock  clk_source clk   50

* PD released at 100 ns, pulsed for 3 ns in a clock-low phase at 1010 ns,
* and held from 1850 ns for the power-down current.
vpd     pd_source  0     pwl(0 {vdd} 100n {vdd} 100.05n 0 1010n 0 1010.05n {vdd}
+                            1013n {vdd} 1013.05n 0 1850n 0 1850.05n {vdd})
rpd     pd_source  pd    50

* ==============================================================================
* Sequencer and its loads
* ==============================================================================

xsequencer clk pd bias_en cmfb_rst sample_en ready vdd 0 wake_sequencer

xload_bias   bias_en   0 cparasitic C=20f
xload_cmfb   cmfb_rst  0 cparasitic C=20f
xload_sample sample_en 0 cparasitic C=20f
xload_ready  ready     0 cparasitic C=20f

* ==============================================================================
* Run and figures
* ==============================================================================

.control
save v(vdd) v(pd) v(bias_en) v(cmfb_rst) v(sample_en) v(ready) i(vsupply)
tran 25p 2100n

* Every measure starts from a sentinel, so one that failed is never read
* as a value it kept from before.
let missing = -1e30
let vdd_level = missing

* Threshold at half the supply
meas tran vdd_level avg v(vdd) from=20n to=90n
if vdd_level < 0.5
  echo "Error: the supply level was not measured"
end
let half = vdd_level / 2

let pd_fall = missing
let pd_rise = missing
let pd_fall_again = missing
let ready_rise = missing
let bias_rise = missing
let cmfb_fall = missing
let sample_rise = missing
let ready_fall = missing
let bias_fall = missing
let cmfb_rise = missing
let sample_fall = missing
let ready_rise_again = missing
let ready_low_in_pulse = missing
let cmfb_low_at_start = missing
let supply_current = missing

* PD edges
meas tran pd_fall       when v(pd)=$&half fall=1
meas tran pd_rise       when v(pd)=$&half rise=1
meas tran pd_fall_again when v(pd)=$&half fall=2

* CMFB_RST must be high from the operating point on.
meas tran cmfb_low_at_start min v(cmfb_rst) from=0 to=100n

* Release
meas tran bias_rise   when v(bias_en)=$&half   rise=1
meas tran cmfb_fall   when v(cmfb_rst)=$&half  fall=1
meas tran sample_rise when v(sample_en)=$&half rise=1
meas tran ready_rise  when v(ready)=$&half     rise=1

* PD pulse and restart
let pulse_start = pd_rise
meas tran ready_fall       when v(ready)=$&half     fall=1 td=$&pulse_start
meas tran bias_fall        when v(bias_en)=$&half   fall=1 td=$&pulse_start
meas tran cmfb_rise        when v(cmfb_rst)=$&half  rise=1 td=$&pulse_start
meas tran sample_fall      when v(sample_en)=$&half fall=1 td=$&pulse_start
meas tran ready_rise_again when v(ready)=$&half     rise=2
meas tran ready_low_in_pulse min v(ready) from=1010n to=1030n

* Power-down current, 16 clock cycles with PD high
meas tran supply_current avg i(vsupply) from=1900n to=2100n

* Checks
let failed = 0
if pd_fall < -1e29 | pd_rise < -1e29 | pd_fall_again < -1e29
  echo "Error: a PD edge was not found"
  let failed = 1
end
if ready_rise < -1e29 | bias_rise < -1e29 | cmfb_fall < -1e29 | sample_rise < -1e29
  echo "Error: an output edge after the PD release was not found"
  let failed = 1
end
if ready_fall < -1e29 | bias_fall < -1e29 | cmfb_rise < -1e29 | sample_fall < -1e29
  echo "Error: an output did not change on the PD pulse"
  let failed = 1
end
if cmfb_low_at_start < -1e29
  echo "Error: CMFB_RST was not measured before the release"
  let failed = 1
end
if ready_rise_again < -1e29 | ready_low_in_pulse < -1e29 | supply_current < -1e29
  echo "Error: the restart or the power-down current was not measured"
  let failed = 1
end

* Figures
if failed = 0
  let ready_ns         = (ready_rise - pd_fall) * 1e9
  let bias_en_ns       = (bias_rise - pd_fall) * 1e9
  let cmfb_rst_ns      = (cmfb_fall - pd_fall) * 1e9
  let sample_en_ns     = (sample_rise - pd_fall) * 1e9
  let ready_drop_ns    = (ready_fall - pd_rise) * 1e9
  let bias_en_drop_ns  = (bias_fall - pd_rise) * 1e9
  let cmfb_rst_set_ns  = (cmfb_rise - pd_rise) * 1e9
  let sample_drop_ns   = (sample_fall - pd_rise) * 1e9
  let ready_restart_ns = (ready_rise_again - pd_fall_again) * 1e9
  let ready_dropped    = 0
  if ready_low_in_pulse < half
    let ready_dropped  = 1
  end
  let cmfb_rst_held    = 0
  if cmfb_low_at_start > half
    let cmfb_rst_held  = 1
  end
  let pd_supply_ua     = -supply_current * 1e6
  echo "ready_ns = $&ready_ns"
  echo "bias_en_ns = $&bias_en_ns"
  echo "cmfb_rst_ns = $&cmfb_rst_ns"
  echo "sample_en_ns = $&sample_en_ns"
  echo "ready_drop_ns = $&ready_drop_ns"
  echo "bias_en_drop_ns = $&bias_en_drop_ns"
  echo "cmfb_rst_set_ns = $&cmfb_rst_set_ns"
  echo "sample_en_drop_ns = $&sample_drop_ns"
  echo "ready_restart_ns = $&ready_restart_ns"
  echo "ready_dropped = $&ready_dropped"
  echo "cmfb_rst_held = $&cmfb_rst_held"
  echo "pd_supply_ua = $&pd_supply_ua"
end
.endc

.end
