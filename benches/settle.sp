LUF-TWINHOLD settling after a full-scale step, one channel
* ------------------------------------------------------------------------------
* settle.sp : -FS to +FS step, held error with the clock running
* ------------------------------------------------------------------------------

.include ../spice/signal_path.spice

.param vcm=0.55 fs=0.5 tclk=12.5n
* Sampling edge k = 54, eleven samples of each channel after the CMFB reset
* (edge 32), when the outputs have come up from the reset state.
.param tedge={15n+54*tclk} tstep={tedge-tclk/2} ten={15n+32*tclk+0.5n}
* clock stop, moved past the run's end for the run with the clock running
.param tstop={tedge+100p}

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
* Clock, running or held high from the measured sampling edge on
* ==============================================================================

* The B source only selects between two bench waveforms, and switches while
* both are at vdd, so the clock edge itself stays the pulse source's.
vclkp clk_run 0 pulse(0 {vdd} 15n 50p 50p {tclk/2-50p} {tclk})
bclk  clk_src 0 v = time < {tstop} ? v(clk_run) : {vdd}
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
save outap outan outbp outbn holda holdb xdut.pha xdut.phb
set failed = 0

* Edge 54 crosses 50 % at tedge + 25 ps, 690.025 ns.
let t_edge = 690.025e-9

* ------------------------------------------------------------------------------
* Clock stopped: the final value after a long hold
* ------------------------------------------------------------------------------

tran 100p 910n uic
let diff_a = v(outap) - v(outan)
let diff_b = v(outbp) - v(outbn)
let hold_a = 1e99
let hold_b = 1e99
let final_a = 1e99
let final_b = 1e99
meas tran hold_a find v(holda) at=900n
meas tran hold_b find v(holdb) at=900n
meas tran final_a find diff_a at=900n
meas tran final_b find diff_b at=900n
if hold_a > 1e98 or hold_b > 1e98 or final_a > 1e98 or final_b > 1e98
  echo "settle: a hold or final value could not be measured"
  set failed = 1
end

* the channel that samples at the stopped edge is the one still holding
if hold_a > hold_b
  let final = final_a
  let channel_b = 0
  let high = hold_a
else
  let final = final_b
  let channel_b = 1
  let high = hold_b
end
if abs(hold_a - hold_b) < 0.5 or abs(final) < 0.4
  echo "settle: no channel holds a full-scale step at the end of the run"
  set failed = 1
end
let wave = channel_b*(v(outbp) - v(outbn)) + (1 - channel_b)*(v(outap) - v(outan))
let err = 100*abs(wave - final)/abs(final)
let stopped_error_pct = 1e99
meas tran stopped_error_pct find err at=701.025n
if stopped_error_pct > 1e98
  echo "settle: the held error with the clock stopped could not be measured"
  set failed = 1
end
* Kept in the constants plot under names of their own, so that the second run
* makes its own vectors of the printed names and print gives them bare.
setplot const
let run1_final = tran1.final
let run1_channel_b = tran1.channel_b
let run1_stopped = tran1.stopped_error_pct
let phase_high = 0.9*tran1.high

* ------------------------------------------------------------------------------
* Clock running: the held error at 11 ns and up to the end of the hold
* ------------------------------------------------------------------------------

* The other channel starts to track 6.25 ns after the edge and kicks the held
* output. The hold ends as the channel's hold phase starts to fall (90 % of
* vdd), a little after the other channel's sampling edge. HOLDA and HOLDB are
* buffered copies of the phase and cross half of vdd about 0.1 ns later, when
* the flip-around switch is already opening.
alterparam tstop=1
reset
tran 100p 705n uic
let final = run1_final
let channel_b = run1_channel_b
let stopped_error_pct = run1_stopped
let wave = channel_b*(v(outbp) - v(outbn)) + (1 - channel_b)*(v(outap) - v(outan))
let phase = channel_b*v(xdut.phb) + (1 - channel_b)*v(xdut.pha)
let err = 100*abs(wave - final)/abs(final)

let hold_end = 1e99
meas tran hold_end when phase=$&phase_high fall=last
let hold_ns = (hold_end - t_edge)*1e9
if hold_end > 1e98 or hold_ns < 11.5 or hold_ns > 14.5
  echo "settle: the hold of the measured channel does not end between 11.5 and 14.5 ns"
  set failed = 1
end

let held = 1e99
let error_pct = 1e99
let tail_error_pct = 1e99
let envelope_pct = 1e99
meas tran held find wave at=701.025n
meas tran error_pct find err at=701.025n
meas tran tail_error_pct max err from=701.025n to=$&hold_end
meas tran envelope_pct max err from=700.025n to=$&hold_end
if held > 1e98 or error_pct > 1e98 or tail_error_pct > 1e98 or envelope_pct > 1e98
  echo "settle: the held error could not be measured"
  set failed = 1
end

* Known answer: the same window on a synthetic error with a 0.3 % bump at
* 12 ns and 0.9 % bumps at 10 ns and at the hold's end plus 1 ns, outside it.
let tk = (time - t_edge)/0.3e-9
let tk_end = (hold_end - t_edge)/0.3e-9
let known = 0.3*exp(-(tk - 40)^2/2) + 0.9*exp(-(tk - 33.333)^2/2) + 0.9*exp(-(tk - tk_end - 3.333)^2/2)
let known_max = 1e99
meas tran known_max max known from=701.025n to=$&hold_end
if abs(known_max - 0.3) > 0.01
  echo "settle: known-answer window off: $&known_max % against 0.3 %"
  set failed = 1
end

* A figure that could not be computed voids the run.
if $failed = 1
  echo "Error: settle: a figure could not be computed, none is printed"
else
  print channel_b held final error_pct tail_error_pct envelope_pct stopped_error_pct hold_ns
end
.endc

.end
