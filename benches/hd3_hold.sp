hd3_hold: third harmonic of one channel's held output at 11 ns
* ------------------------------------------------------------------------------
* hd3_hold.sp : channel A track and hold HD3, 64 samples at 40 MS/s
* ------------------------------------------------------------------------------

.param fin=19.375meg amp=0.25 vcm=0.55 tchannel=25n twarm=150n tfirst=350n
.param rsource=50
.csparam fin=fin tchannel=tchannel twarm=twarm tfirst=tfirst

* ==============================================================================
* Supply, input tone, VCM and enables
* ==============================================================================

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vground vss 0 0

vinp inp_src 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 0)
vinn inn_src 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 180)
rinp inp_src inp {rsource}
rinn inn_src inn {rsource}

vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 100

* bias on from the start, CMFB reset released when the phases start
venable enable_src 0 {vdd}
renable enable_src bias_en 100
vreset reset_src 0 PWL(0 {vdd} {tfirst-twarm-10n} {vdd} {tfirst-twarm-9.9n} 0)
rreset reset_src cmfb_rst 100

* ==============================================================================
* Phases, with the clockgen's non-overlaps at typical
* ==============================================================================

* PB falls through VDD / 2 at tfirst + k tchannel, its 10-90 % fall near 24 ps
vbottom pb_src 0 PULSE(0 {vdd} {tfirst-twarm-6.25n} 50p 30p {6.25n-65p} {tchannel})
rbottom pb_src pb 20

* PT falls 230 ps after PB
vtrack pt_src 0 PULSE(0 {vdd} {tfirst-twarm-6.15n} 50p 50p {6.305n} {tchannel})
rtrack pt_src pt 100

* PH from 490 ps to 12.8 ns after the sampling edge
vhold ph_src 0 PULSE(0 {vdd} {tfirst-twarm+0.465n} 50p 50p {12.26n} {tchannel})
rhold ph_src ph 100

* PR from 5.97 ns before the sampling edge to 240 ps before PH
vreset_phase pr_src 0 PULSE(0 {vdd} {tfirst-twarm-5.995n} 50p 50p {6.17n} {tchannel})
rreset_phase pr_src pr 100

* ==============================================================================
* Channel A as in the sampling core and signal path
* ==============================================================================

* one OTA on channel A's bias lines
xbias bias_en vbp vbpc vbn vbnc vbns vbpb vbpcb vbnb vbncb vbnsb vcmi vdd vss bias

xbottom_p xp pb vcmi vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xbottom_n xn pb vcmi vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1

xcap_p1 xp bp cap_cmim w=14.08u l=14.08u m=1
xcap_p2 xp bp cap_cmim w=14.08u l=14.08u m=1
xcap_p3 xp bp cap_cmim w=14.08u l=14.08u m=1
xcap_p4 xp bp cap_cmim w=14.08u l=14.08u m=1
xcap_n1 xn bn cap_cmim w=14.08u l=14.08u m=1
xcap_n2 xn bn cap_cmim w=14.08u l=14.08u m=1
xcap_n3 xn bn cap_cmim w=14.08u l=14.08u m=1
xcap_n4 xn bn cap_cmim w=14.08u l=14.08u m=1

xinput_p inp bp pt vdd vss bootstrap
xinput_n inn bn pt vdd vss bootstrap
xflip_p outp bp ph vdd vss bootstrap
xflip_n outn bn ph vdd vss bootstrap
xreset outp outn pr vdd vss bootstrap

* the P-side top plate goes to the inverting input
xota xn xp outp outn vctrl vbp vbpc vbn vbnc vbns vdd vss ota
xcmfb outp outn vcm vbn vctrl pr ph cmfb_rst vdd vss cmfb

xout_p outp vss cap_cmim w=14.08u l=14.08u m=1
xout_n outn vss cap_cmim w=14.08u l=14.08u m=1

* wire loads as in the sampling core and signal path
xwire_xp xp vss cparasitic C=15f
xwire_xn xn vss cparasitic C=15f
xwire_bp bp vss cparasitic C=20f
xwire_bn bn vss cparasitic C=20f
xwire_pb pb vss cparasitic C=15f
xwire_inp inp vss cparasitic C=25f
xwire_inn inn vss cparasitic C=25f
xwire_vbp vbp vss cparasitic C=30f
xwire_vbpc vbpc vss cparasitic C=30f
xwire_vbn vbn vss cparasitic C=30f
xwire_vbnc vbnc vss cparasitic C=30f
xwire_vbns vbns vss cparasitic C=30f
xwire_vcmi vcmi vss cparasitic C=40f

* next stage
xload_p outp vss cap_cmim w=18.2u l=18.2u m=1
xload_n outn vss cap_cmim w=18.2u l=18.2u m=1

* ==============================================================================
* Run and figures
* ==============================================================================

.save v(bp) v(bn) v(xp) v(xn) v(outp) v(outn)

.control
let count = 64
let step = 5p
let start = tfirst
let period = tchannel
let stop = start + (count - 1) * period + 12.6n
tran $&step $&stop 0 10p

* uniform grid, so every sampling time is a grid point
linearize v(bp) v(bn) v(xp) v(xn) v(outp) v(outn)
let across_wave = (v(bp) - v(xp)) - (v(bn) - v(xn))
let output_wave = v(outp) - v(outn)
let ground_wave = v(xp) - v(xn)
let common_wave = (v(outp) + v(outn)) / 2

* sampled charge 100 ps after the PB midpoint, held output at 11 ns and 12.5 ns
let sampled_samples = vector(count)
let held_samples = vector(count)
let late_samples = vector(count)
let ground_samples = vector(count)
let common_samples = vector(count)
let failed = 0
if abs(time[1] - time[0] - step) > 1e-15 | time[length(time) - 1] < stop - step
  let failed = 1
  echo error: the linearized grid is not the 5 ps grid of the run
end
let k = 0
while k < count
  let sampled = floor((start + k * period + 100p) / step + 0.5)
  let held = floor((start + k * period + 11n) / step + 0.5)
  let late = floor((start + k * period + 12.5n) / step + 0.5)
  let sampled_samples[k] = across_wave[sampled]
  let held_samples[k] = output_wave[held]
  let late_samples[k] = output_wave[late]
  let ground_samples[k] = ground_wave[held]
  let common_samples[k] = common_wave[held]
  let k = k + 1
end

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
  foreach name sampled held late
    let tone = amplitude({$name}_samples, 31)
    let second = db(amplitude({$name}_samples, 62) / tone)
    let third = db(amplitude({$name}_samples, 29) / tone)
    echo {$name}_tone_v = $&tone
    echo {$name}_hd2_dbc = $&second
    echo {$name}_hd3_dbc = $&third
  end

  * OTA input error, referred to the held tone
  let held_tone = amplitude(held_samples, 31)
  let ground_tone = amplitude(ground_samples, 31) / held_tone
  let ground_hd3 = db(amplitude(ground_samples, 29) / held_tone)
  echo ground_tone_ratio = $&ground_tone
  echo ground_hd3_dbc = $&ground_hd3

  let common_min = vecmin(common_samples)
  let common_max = vecmax(common_samples)
  echo output_common_min_v = $&common_min
  echo output_common_max_v = $&common_max
end
.endc

.end
