LUF-TWINHOLD settling after a full-scale step, one channel
* ------------------------------------------------------------------------------
* settle.sp : -FS to +FS step, held error 11 ns after the sampling edge and its tail
* ------------------------------------------------------------------------------

.include ../spice/signal_path.spice

.param vcm=0.55 fs=0.5 tclk=12.5n
* sampling edge k = 42, ten cycles after SAMPLE_EN
.param tedge={15n+42*tclk} tstep={tedge-tclk/2} ten={15n+32*tclk+0.5n}

* ==============================================================================
* Supply, references and enables
* ==============================================================================

* supply ramps up with every enable low
vsup  vdd_src 0 pwl(0 0 10n {vdd})
rsup  vdd_src vdd 1
vgnd  vss 0 dc 0

vvcm  vcm_src 0 dc {vcm}
rvcm  vcm_src vcm 100

vbias bias_src 0 pwl(0 0 12n 0 12.05n {vdd})
rbias bias_src bias_en 50
vcmfb cmfb_src 0 pwl(0 0 10n {vdd} {ten} {vdd} {ten+50p} 0)
rcmfb cmfb_src cmfb_rst 50
vsamp samp_src 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})
rsamp samp_src sample_en 50

* ==============================================================================
* Clock, held high from the measured sampling edge on
* ==============================================================================

* The B source only selects between two bench waveforms, and switches while
* both are at vdd, so the clock edge itself stays the pulse source's.
vclkp clk_run 0 pulse(0 {vdd} 15n 50p 50p {tclk/2-50p} {tclk})
bclk  clk_src 0 v = time < {tedge+100p} ? v(clk_run) : {vdd}
rclk  clk_src clk 50

* ==============================================================================
* Step at the start of the measured channel's track
* ==============================================================================

vinp  inp_src 0 pwl(0 {vcm-fs/2} {tstep} {vcm-fs/2} {tstep+50p} {vcm+fs/2})
vinn  inn_src 0 pwl(0 {vcm+fs/2} {tstep} {vcm+fs/2} {tstep+50p} {vcm-fs/2})
rinp  inp_src inp 50
rinn  inn_src inn 50

* ==============================================================================
* Signal path and next-stage loads
* ==============================================================================

xdut inp inn vcm clk bias_en cmfb_rst sample_en outap outan outbp outbn holda holdb vdd vss signal_path

xlap outap vss cap_cmim w=18.2u l=18.2u
xlan outan vss cap_cmim w=18.2u l=18.2u
xlbp outbp vss cap_cmim w=18.2u l=18.2u
xlbn outbn vss cap_cmim w=18.2u l=18.2u
xlha holda vss cap_cmim w=7u l=7u
xlhb holdb vss cap_cmim w=7u l=7u

.control
save outap outan outbp outbn holda holdb
tran 100p 770n uic
let diff_a = v(outap) - v(outan)
let diff_b = v(outbp) - v(outbn)
set failed = 0

* Edge 42 crosses 50 % at tedge + 25 ps. The held value is read 11 ns later,
* and the tail up to 13 ns, where the hold phase ends a little after the other
* channel's sampling edge (12.8 ns at typical). The final value is the one
* after a long hold, because the clock stays high from edge 42 on.
let t_held = 551.025e-9
let t_end = 553.025e-9
let t_final = 760e-9

* the channel that samples at the stopped edge is the one still holding
let hold_a = 1e99
let hold_b = 1e99
let final_a = 1e99
let final_b = 1e99
meas tran hold_a find v(holda) at=760n
meas tran hold_b find v(holdb) at=760n
meas tran final_a find diff_a at=760n
meas tran final_b find diff_b at=760n
if hold_a > 1e98 or hold_b > 1e98 or final_a > 1e98 or final_b > 1e98
  echo "settle: a hold or final value could not be measured"
  set failed = 1
end
if hold_a > hold_b
  let wave = diff_a
  let final = final_a
  let channel_b = 0
else
  let wave = diff_b
  let final = final_b
  let channel_b = 1
end
if abs(hold_a - hold_b) < 0.5 or abs(final) < 0.4
  echo "settle: no channel holds a full-scale step at the end of the run"
  set failed = 1
end

* error of the held output, in percent of the final value
let err = 100*abs(wave - final)/abs(final)
let held = 1e99
let error_pct = 1e99
let tail_error_pct = 1e99
meas tran held find wave at=551.025n
meas tran error_pct find err at=551.025n
meas tran tail_error_pct max err from=551.025n to=553.025n
if held > 1e98 or error_pct > 1e98 or tail_error_pct > 1e98
  echo "settle: the held error could not be measured"
  set failed = 1
end

* Known answer: the same window on a synthetic error with a 0.3 % bump at
* 12 ns and 0.9 % bumps at 10 ns and 14 ns, outside the window.
let tk = (time - 540.025e-9)/0.3e-9
let known = 0.3*exp(-(tk - 40)^2/2) + 0.9*exp(-(tk - 33.333)^2/2) + 0.9*exp(-(tk - 46.667)^2/2)
let known_max = 1e99
meas tran known_max max known from=551.025n to=553.025n
if abs(known_max - 0.3) > 0.01
  echo "settle: known-answer window off: $&known_max % against 0.3 %"
  set failed = 1
end

* A figure that could not be computed voids the run.
if $failed = 1
  echo "Error: settle: a figure could not be computed, none is printed"
else
  print channel_b held final error_pct tail_error_pct
end
.endc

.end
