LUF-TWINHOLD settling after a full-scale step, one channel
* ------------------------------------------------------------------------------
* settle.sp : -FS to +FS step, held error with the clock running
* ------------------------------------------------------------------------------

.include ../spice/signal_path.spice

* At ngspice's default trtol of 7 the tail read 0.0465 % at slow against
* 0.0538 % at trtol 1 (crosstalk records, section 8).
.options trtol=1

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
save outap outan outbp outbn holda holdb xdut.pha xdut.phb xdut.pba xdut.pbb xdut.vcmi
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
let pb_half = 0.5*tran1.high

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

* ------------------------------------------------------------------------------
* Crosstalk from the other channel's PB rise and fall
* ------------------------------------------------------------------------------

* The two runs are the same circuit with the same steps until the clock falls
* 6.25 ns after the edge, so their difference is what the other channel's
* activity does to the held output. The stopped run is interpolated onto this
* run's time steps.
let other_pb = channel_b*v(xdut.pba) + (1 - channel_b)*v(xdut.pbb)
let stopped_wave = interpolate(tran1.wave)
let xtalk = 100*(wave - stopped_wave)/abs(final)

let pb_rise = 1e99
let pb_fall = 1e99
meas tran pb_rise when other_pb=$&pb_half rise=1 from=691n to=$&hold_end
meas tran pb_fall when other_pb=$&pb_half fall=1 from=691n to=$&hold_end
if pb_rise > 1e98 or pb_fall > 1e98
  echo "settle: the other channel's PB edges could not be found in the hold"
  set failed = 1
end
let rise_ns = (pb_rise - t_edge)*1e9
let fall_ns = (pb_fall - t_edge)*1e9
if rise_ns < 6.25 or rise_ns > 7 or fall_ns < 12.5 or fall_ns > 13 or pb_fall > hold_end
  echo "settle: the other channel's PB edges are not at 6.25 ns and 12.5 ns"
  set failed = 1
end

* Each step is read from 75 ps before the clock edge that starts it (the clock
* falls at 6.225 ns and rises at 12.475 ns), so the rise step is the whole
* difference that the running clock has made by then. The rise step is read
* at 11 ns, where the converter reads the output. The fall step is read
* 0.25 ns after the fall, when PB is down, or earlier where the held
* channel's own hold phase first moves by 0.3 % of its level (3 mV, above
* what the fall couples into it). From there on the channel's own hold end
* moves its output, and the stopped run has no hold end to take that away.
let rise_before = t_edge + 6.15e-9
let fall_before = t_edge + 12.4e-9
let phase_level = 1e99
meas tran phase_level find phase at=$&fall_before
let phase_move = abs(phase - phase_level)
let phase_tol = 0.003*phase_level
let own_end = 1e99
meas tran own_end when phase_move=$&phase_tol rise=1 from=$&pb_fall to=$&hold_end
if phase_level > 1e98 or own_end > 1e98
  echo "settle: the start of the held channel's own hold end could not be found"
  set failed = 1
end
let fall_after = pb_fall + 0.25e-9
if own_end < fall_after
  let fall_after = own_end
end
let xtalk_rise_before = 1e99
let xtalk_rise_after = 1e99
let xtalk_fall_before = 1e99
let xtalk_fall_after = 1e99
meas tran xtalk_rise_before find xtalk at=$&rise_before
meas tran xtalk_rise_after find xtalk at=701.025n
meas tran xtalk_fall_before find xtalk at=$&fall_before
meas tran xtalk_fall_after find xtalk at=$&fall_after
if xtalk_rise_before > 1e98 or xtalk_rise_after > 1e98 or xtalk_fall_before > 1e98 or xtalk_fall_after > 1e98
  echo "settle: the crosstalk steps could not be measured"
  set failed = 1
end
let xtalk_rise_pct = abs(xtalk_rise_after - xtalk_rise_before)
let xtalk_fall_pct = abs(xtalk_fall_after - xtalk_fall_before)

* VCMI just before the measured channel's gate falls, and its dip at each of
* the other channel's edges, the level before the edge less the lowest level
* up to the next reading of the output
let vcmi = v(xdut.vcmi)
let vcmi_sample_v = 1e99
let vcmi_rise_before = 1e99
let vcmi_fall_before = 1e99
let vcmi_rise_low = 1e99
let vcmi_fall_low = 1e99
meas tran vcmi_sample_v find vcmi at=690.025n
meas tran vcmi_rise_before find vcmi at=$&rise_before
meas tran vcmi_fall_before find vcmi at=$&fall_before
meas tran vcmi_rise_low min vcmi from=$&rise_before to=701.025n
meas tran vcmi_fall_low min vcmi from=$&fall_before to=$&fall_after
if vcmi_sample_v > 1e98 or vcmi_rise_before > 1e98 or vcmi_fall_before > 1e98 or vcmi_rise_low > 1e98 or vcmi_fall_low > 1e98
  echo "settle: VCMI could not be measured"
  set failed = 1
end
let vcmi_rise_v = vcmi_rise_before - vcmi_rise_low
let vcmi_fall_v = vcmi_fall_before - vcmi_fall_low

* Known answer: steps of +0.02 % at the rise and -0.05 % at the fall on a
* synthetic difference, with a 0.3 % kick 1 ns after the rise that has decayed
* by 11 ns, a 0.9 % step 0.1 ns before the first reading that must cancel, and
* a 0.9 % step after the fall's reading that must be left out.
let own_late = (fall_after + hold_end)/2
let known_xtalk = 0.9*(time gt (rise_before - 0.1e-9)) + 0.02*(time gt pb_rise) - 0.05*(time gt pb_fall)
let known_xtalk = known_xtalk + 0.9*(time gt own_late)
let known_xtalk = known_xtalk + 0.3*exp(-abs(time - pb_rise - 1e-9)/0.2e-9)
let known_rise_before = 1e99
let known_rise_after = 1e99
let known_fall_before = 1e99
let known_fall_after = 1e99
meas tran known_rise_before find known_xtalk at=$&rise_before
meas tran known_rise_after find known_xtalk at=701.025n
meas tran known_fall_before find known_xtalk at=$&fall_before
meas tran known_fall_after find known_xtalk at=$&fall_after
let known_rise = abs(known_rise_after - known_rise_before)
let known_fall = abs(known_fall_after - known_fall_before)
if abs(known_rise - 0.02) > 0.002 or abs(known_fall - 0.05) > 0.002
  echo "settle: known-answer crosstalk steps off: $&known_rise and $&known_fall % against 0.02 and 0.05 %"
  set failed = 1
end

* A figure that could not be computed voids the run.
if $failed = 1
  echo "Error: settle: a figure could not be computed, none is printed"
else
  print channel_b held final error_pct tail_error_pct envelope_pct stopped_error_pct hold_ns
  let own_end_ns = (own_end - t_edge)*1e9
  let fall_after_ns = (fall_after - t_edge)*1e9
  print xtalk_rise_pct xtalk_fall_pct rise_ns fall_ns fall_after_ns own_end_ns
  print vcmi_sample_v vcmi_rise_v vcmi_fall_v
end
.endc

.end
