hd3_track: third harmonic of the charge sampled by one channel's track path
* ------------------------------------------------------------------------------
* hd3_track.sp : track path HD3, 64 coherent samples at 40 MS/s
* ------------------------------------------------------------------------------

.param fin=19.375meg amp=0.25 vcm=0.55 tchannel=25n twarm=200n tfirst=250n
.param rsource=50
.csparam fin=fin tchannel=tchannel tfirst=tfirst

* ==============================================================================
* Supply, input tone and VCMI
* ==============================================================================

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vground vss 0 0

vinp inp_src 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 0)
vinn inn_src 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 180)
rinp inp_src inp {rsource}
rinn inn_src inn {rsource}

* Thevenin equivalent of the bias divider (18 k over 6 k) and its decoupling
vvcmi vcmi_src 0 0.3
rvcmi vcmi_src vcmi 4.5k
xdecouple vcmi vss cap_cmim w=25.7u l=25.7u m=1
xwire_vcmi vcmi vss cparasitic C=40f

* ==============================================================================
* Phases
* ==============================================================================

* PB falls through VDD / 2 at tfirst + k tchannel, its 10-90 % fall near 24 ps.
* Eight cycles run before the first sample, because the first one after the
* operating point starts from a charge that the channel never holds later.
vbottom pb_src 0 PULSE(0 {vdd} {tfirst-twarm-6.25n} 50p 30p {6.25n-65p} {tchannel})
rbottom pb_src pb 20

* PT falls 230 ps after PB, as the clockgen does at typical
vtrack pt_src 0 PULSE(0 {vdd} {tfirst-twarm-6.15n} 50p 50p {6.305n} {tchannel})
rtrack pt_src pt 100

* ==============================================================================
* Track path of channel A
* ==============================================================================

xinput_p inp bp pt vdd vss bootstrap
xinput_n inn bn pt vdd vss bootstrap

xbottom xp xn pb vcmi vdd vss gate bottom_plate

xcap_p1 xp bp cap_cmim w=14.08u l=14.08u m=1
xcap_p2 xp bp cap_cmim w=14.08u l=14.08u m=1
xcap_p3 xp bp cap_cmim w=14.08u l=14.08u m=1
xcap_p4 xp bp cap_cmim w=14.08u l=14.08u m=1
xcap_n1 xn bn cap_cmim w=14.08u l=14.08u m=1
xcap_n2 xn bn cap_cmim w=14.08u l=14.08u m=1
xcap_n3 xn bn cap_cmim w=14.08u l=14.08u m=1
xcap_n4 xn bn cap_cmim w=14.08u l=14.08u m=1

* wire loads as in the sampling core
xwire_xp xp vss cparasitic C=15f
xwire_xn xn vss cparasitic C=15f
xwire_bp bp vss cparasitic C=20f
xwire_bn bn vss cparasitic C=20f
xwire_pb pb vss cparasitic C=15f
xwire_inp inp vss cparasitic C=25f
xwire_inn inn vss cparasitic C=25f

* ==============================================================================
* Linear reference
* ==============================================================================

* Ideal R and C at the track path's own time constant. Its samples show the
* floor that the time step and the interpolation leave.
rlinear_p inp_src linear_p {rsource+26}
rlinear_n inn_src linear_n {rsource+26}
clinear_p linear_p 0 1.2p
clinear_n linear_n 0 1.2p

* ==============================================================================
* Run and figures
* ==============================================================================

.save v(inp_src) v(inn_src) v(bp) v(bn) v(xp) v(xn) v(linear_p) v(linear_n)

.control
let count = 64
let step = 5p
let start = tfirst
let period = tchannel
let stop = start + (count - 1) * period + 4n
tran $&step $&stop 0 10p

* uniform grid, so every sampling time is a grid point
linearize v(inp_src) v(inn_src) v(bp) v(bn) v(xp) v(xn) v(linear_p) v(linear_n)
let source_wave = v(inp_src) - v(inn_src)
let linear_wave = v(linear_p) - v(linear_n)
let track_wave = v(bp) - v(bn)
let across_wave = (v(bp) - v(xp)) - (v(bn) - v(xn))
let top_wave = v(xp) - v(xn)
let top_common = v(xp)
let across_common = v(bp) - v(xp)

* track value 15 ps before the PB midpoint, held values 100 ps and 3 ns after it
let source_samples = vector(count)
let linear_samples = vector(count)
let track_samples = vector(count)
let early_samples = vector(count)
let late_samples = vector(count)
let top_early = vector(count)
let top_late = vector(count)
let jump_top = 0
let jump_across = 0
let failed = 0
if abs(time[1] - time[0] - step) > 1e-15 | time[length(time) - 1] < stop - step
  let failed = 1
  echo error: the linearized grid is not the 5 ps grid of the run
end
let k = 0
while k < count
  let before = floor((start + k * period - 15p) / step + 0.5)
  let early = floor((start + k * period + 100p) / step + 0.5)
  let late = floor((start + k * period + 3n) / step + 0.5)
  let source_samples[k] = source_wave[before]
  let linear_samples[k] = linear_wave[before]
  let track_samples[k] = track_wave[before]
  let early_samples[k] = across_wave[early]
  let late_samples[k] = across_wave[late]
  let top_early[k] = top_wave[early]
  let top_late[k] = top_wave[late]
  let jump_top = jump_top + top_common[late] - top_common[early]
  let jump_across = jump_across + across_common[late] - across_common[early]
  let k = k + 1
end

* The top-plate node floats after PB falls, so its charge is conserved. Its
* parasitic, as a fraction of Cs, follows from the common step that PT's
* turn-off gives both plates, and the held charge is referred to Cs with it.
let parasitic_ratio = jump_across / jump_top
let charge_samples = late_samples - parasitic_ratio * top_late
let prompt_samples = early_samples - parasitic_ratio * top_early

* tone in bin 31, HD2 in bin 62, HD3 in bin 29 (93 folded)
let phase = 2 * pi * vector(count) / count
define amplitude(signal, bin) 2 * sqrt(mean(signal * cos(bin * phase))^2 + mean(signal * sin(bin * phase))^2)

* the known answer is 0.5 V, -40 dBc and -60 dBc
let angle = 31 * phase + 0.3
let check_samples = 0.5 * sin(angle) + 5e-3 * cos(2 * angle) + 0.5e-3 * sin(3 * angle)
let check_tone = amplitude(check_samples, 31)
let check_hd2 = db(amplitude(check_samples, 62) / check_tone)
let check_hd3 = db(amplitude(check_samples, 29) / check_tone)
if abs(check_tone - 0.5) > 1e-6 | abs(check_hd2 + 40) > 1e-3 | abs(check_hd3 + 60) > 1e-3
  let failed = 1
  echo error: spectrum check gave $&check_tone $&check_hd2 $&check_hd3
end

if failed = 0
  echo check_tone_v = $&check_tone
  echo check_hd2_dbc = $&check_hd2
  echo check_hd3_dbc = $&check_hd3
  foreach name source linear track prompt charge
    let tone = amplitude({$name}_samples, 31)
    let second = db(amplitude({$name}_samples, 62) / tone)
    let third = db(amplitude({$name}_samples, 29) / tone)
    echo {$name}_tone_v = $&tone
    echo {$name}_hd2_dbc = $&second
    echo {$name}_hd3_dbc = $&third
  end
  echo parasitic_ratio = $&parasitic_ratio
end
.endc

.end
