* noise.sp : output noise of one channel, track and hold, estimate from .noise

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

* The figures are an estimate from .noise at the track and hold operating
* points, integrated over 100 kHz to 100 GHz. Below 100 kHz the noise drifts
* slower than a 128-point record at 80 MS/s and shows as offset. The row sets
* the temperature. KLU breaks .noise, so the noise analyses run on the
* default sparse solver. The sparse solver alone loses the operating point at
* fast, so each operating point is found by KLU first and the noise analysis
* starts from it (the same figures as the sparse solver alone at typical).
.param hold=0
.param cp_ratio={0.34/1.2}

* The hold state leaves CMFB booster wells and gates with no DC path. rshunt
* adds no noise source in .noise.
.option rshunt=1e12

* ------------------------------------------------------------------------------
* Supply, references and bias
* ------------------------------------------------------------------------------

vsup vsup 0 {vdd}
rsup vsup vdd 1
vvcm vcmsrc 0 0.55
rvcm vcmsrc vcm 100
ven en 0 {vdd}
vrst rst 0 0
vpr pr 0 {(1-hold)*vdd}
vph ph 0 {hold*vdd}

* one OTA on channel A's bias lines
xbias en vbp vbpc vbn vbnc vbns vbpb vbpcb vbnb vbncb vbnsb vcmi vdd 0 bias

* ------------------------------------------------------------------------------
* OTA and CMFB
* ------------------------------------------------------------------------------

xota ap an outp outn ctrl vbp vbpc vbn vbnc vbns vdd 0 ota
xcmfb outp outn vcm vbn ctrl pr ph rst vdd 0 cmfb

* ------------------------------------------------------------------------------
* Input, switches and Cs
* ------------------------------------------------------------------------------

* input at VCM through 50 ohm per side
vvin vinsrc 0 dc 0.55 ac 1
rinp vinsrc inp 50
rinn vinsrc inn 50

* The input, flip-around and reset switches are the bootstrapped NMOS of the
* sampling core, modelled by the bare device with its gate held by a bench
* source at its input side plus vdd while on, and at 0 while off.
xsinp inp ginp fap 0 sg13_lv_nmos w=48u l=0.13u ng=8 m=1
eginp ginp 0 value={(1-hold)*(v(inp)+vdd)}
xsinn inn ginn fan 0 sg13_lv_nmos w=48u l=0.13u ng=8 m=1
eginn ginn 0 value={(1-hold)*(v(inn)+vdd)}
xswp outp gswp fap 0 sg13_lv_nmos w=48u l=0.13u ng=8 m=1
egswp gswp 0 value={hold*(v(fap)+vdd)}
xswn outn gswn fan 0 sg13_lv_nmos w=48u l=0.13u ng=8 m=1
egswn gswn 0 value={hold*(v(fan)+vdd)}
xsrst outp grst outn 0 sg13_lv_nmos w=48u l=0.13u ng=8 m=1
egrst grst 0 value={(1-hold)*(v(outn)+vdd)}

* bottom-plate switches as in the sampling core, gate boosted to VCMI plus
* vdd while tracking
xsbp an gbp vcmi 0 sg13_lv_nmos w=36u l=0.13u ng=9 m=1
xsbn ap gbp vcmi 0 sg13_lv_nmos w=36u l=0.13u ng=9 m=1
egbp gbp 0 value={(1-hold)*(v(vcmi)+vdd)}

* Cs as four 0.3 pF units per side, top plate on the OTA input node. OUTP and
* INP reach the INN side (node an), OUTN and INN the INP side (node ap).
xcsp1 an fap cap_cmim w=14.08u l=14.08u m=1
xcsp2 an fap cap_cmim w=14.08u l=14.08u m=1
xcsp3 an fap cap_cmim w=14.08u l=14.08u m=1
xcsp4 an fap cap_cmim w=14.08u l=14.08u m=1
xcsn1 ap fan cap_cmim w=14.08u l=14.08u m=1
xcsn2 ap fan cap_cmim w=14.08u l=14.08u m=1
xcsn3 ap fan cap_cmim w=14.08u l=14.08u m=1
xcsn4 ap fan cap_cmim w=14.08u l=14.08u m=1

* wiring of the Cs array, as in the sampling core
xwap ap 0 cparasitic C=15f
xwan an 0 cparasitic C=15f
xwfp fap 0 cparasitic C=20f
xwfn fan 0 cparasitic C=20f

* output cap of the macro and the next stage
xcop outp 0 cap_cmim w=14.08u l=14.08u m=1
xcon outn 0 cap_cmim w=14.08u l=14.08u m=1
xclp outp 0 cap_cmim w=18.2u l=18.2u m=1
xcln outn 0 cap_cmim w=18.2u l=18.2u m=1

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* Servos through 1 GH chokes, open at every analysed frequency, hold the
* floating hold state: the OTA input common mode at VCMI, the differential
* output at zero and the output common mode at VCM. In track the bottom-plate
* switches hold the OTA inputs, and the input servos are cut off by 1e12 ohm
* because the operating point fails with them against the reset switch.
edmp sdp 0 value={v(vcmi)-0.1*(v(outp)-v(outn))}
edmn sdn 0 value={v(vcmi)+0.1*(v(outp)-v(outn))}
lsp sdp sdp2 1e9
rsp sdp2 ap {1+(1-hold)*1e12} noisy=0
lsn sdn sdn2 1e9
rsn sdn2 an {1+(1-hold)*1e12} noisy=0
ecm scm 0 value={min(max(v(vbn)+20*((v(outp)+v(outn))/2-0.55),0),vdd)}
lcm scm ctrl 1e9

* ------------------------------------------------------------------------------
* Sampled charge, referred to the output
* ------------------------------------------------------------------------------

* The charge left on an OTA input node when PB opens is Cs (va - vf) + Cp va.
* It reaches the held output divided by Cs. Cp is taken at 0.34 pF, the
* plan's 0.25 pF and the 0.09 pF that the 0.18 um input pair adds at typical.
esamp samp 0 value={v(an)-v(fap)-v(ap)+v(fan)+cp_ratio*(v(an)-v(ap))}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set failed = 0

* track: sampled charge
alterparam hold = 0
reset
option klu
op
option sparse
let diff_x = v(outp) - v(outn)
let node_x = v(an) - v(vcmi)
if abs(diff_x) > 0.01 or abs(node_x) > 0.01
  echo "noise: track operating point off target"
  set failed = 1
end
noise v(samp) vvin dec 20 1e5 1e11 1
set plot_samp = $curplot

* poly resistors must carry noise: VCMI from the rppd divider
noise v(vcmi) vvin dec 20 1e5 1e11 1
set plot_vcmi = $curplot
setplot previous
let npt = length(frequency)
let df = frequency[1,npt-1] - frequency[0,npt-2]
let r2 = onoise_n.xbias.xr4.nr1^2 + onoise_n.xbias.xr5.nr1^2
let rdiv = sqrt(mean(df*(r2[1,npt-1] + r2[0,npt-2])/2)*(npt-1))
if rdiv le 0
  echo "noise: the rppd divider shows no noise"
  set failed = 1
end
let vcmi_total = {$plot_vcmi}.onoise_total
echo "noise: VCMI $&vcmi_total V rms, of which the rppd divider $&rdiv V rms"

* hold: OTA, CMFB, bias and flip-around switches into CL
alterparam hold = 1
reset
option klu
op
option sparse
let cm_x = (v(outp) + v(outn))/2
let diff_x = v(outp) - v(outn)
if abs(diff_x) > 0.01 or abs(cm_x - 0.55) > 0.02
  echo "noise: hold operating point off target"
  set failed = 1
end
noise v(outp,outn) vvin dec 20 1e5 1e11 1
set plot_hold = $curplot

* The integrated totals of single devices are wrong for the PSP and R3 models,
* so the switch spectra are integrated here (trapezoid in frequency).
setplot previous
let npt = length(frequency)
let df = frequency[1,npt-1] - frequency[0,npt-2]
let s2 = onoise_n.xswp.nsg13_lv_nmos^2 + onoise_n.xswn.nsg13_lv_nmos^2
let switch = sqrt(mean(df*(s2[1,npt-1] + s2[0,npt-2])/2)*(npt-1))

* OTA devices one by one, integrated the same way, largest first in the log
let ota_sum2 = 0
foreach dev xmt xmi1 xmi2 xmu1 xmu2 xmd1 xmd2 xmrn1 xmrp2 xmrp3 xmg1 xmg2 xmg3 xmg4 xmg5 xmg6 xman4 xman5 xmbn4 xmbn5 xmap4 xmap5 xmbp4 xmbp5
  let d2 = 0
  let dev_uv = -1
  let d2 = onoise_n.xota.{$dev}.nsg13_lv_pmos^2
  let dev_uv = 1e6*sqrt(mean(df*(d2[1,npt-1] + d2[0,npt-2])/2)*(npt-1))
  if dev_uv le 0
    echo "noise: no spectrum for $dev"
    set failed = 1
  end
  let ota_sum2 = ota_sum2 + dev_uv^2
  echo "noise: hold contributor $dev $&dev_uv uVrms"
end
foreach dev xms1 xms2 xms3 xms4 xmc1 xmc2 xmrn2 xmrn3 xmrp1 xman1 xman2 xman3 xmbn1 xmbn2 xmbn3 xmf1 xmf2 xmf3 xmf4 xmf5 xmf6 xmap1 xmap2 xmap3 xmbp1 xmbp2 xmbp3
  let d2 = 0
  let dev_uv = -1
  let d2 = onoise_n.xota.{$dev}.nsg13_lv_nmos^2
  let dev_uv = 1e6*sqrt(mean(df*(d2[1,npt-1] + d2[0,npt-2])/2)*(npt-1))
  if dev_uv le 0
    echo "noise: no spectrum for $dev"
    set failed = 1
  end
  let ota_sum2 = ota_sum2 + dev_uv^2
  echo "noise: hold contributor $dev $&dev_uv uVrms"
end
let ota_uv = sqrt(ota_sum2)
echo "noise: hold, OTA devices together $&ota_uv uVrms"

let sampled = {$plot_samp}.onoise_total
let total_h = {$plot_hold}.onoise_total
let rest = total_h^2 - switch^2
if switch le 0 or rest le 0
  echo "noise: hold noise does not split into switch and rest"
  set failed = 1
end
if ota_uv le 0 or ota_uv > 1.01e6*sqrt(rest)
  echo "noise: the OTA devices do not fit inside the hold noise"
  set failed = 1
end

* A figure that could not be computed voids the run.
if $failed = 1
  echo "Error: noise: a figure could not be computed, none is printed"
else
  let sampled_uvrms = sampled*1e6
  let hold_uvrms = sqrt(rest)*1e6
  let switch_uvrms = switch*1e6
  let output_uvrms = sqrt(sampled^2 + total_h^2)*1e6
  print output_uvrms sampled_uvrms hold_uvrms switch_uvrms
end
.endc
.end
