* ota_ac.sp : OTA open-loop gain and unity-gain frequency into 1.2 pF

* ------------------------------------------------------------------------------
* Supply, bias and OTA
* ------------------------------------------------------------------------------

.param dm_target=0

vsup vsup 0 {vdd}
rsup vsup vdd 1
ven en 0 {vdd}

* one OTA on channel A's bias lines
xbias en vbp vbpc vbn vbnc vbns vbpb vbpcb vbnb vbncb vbnsb vcmi vdd 0 bias
xota inp inn outp outn vctrl vbp vbpc vbn vbnc vbns vdd 0 ota

xclp outp 0 cap_cmim w=28.2u l=28.2u m=1
xcln outn 0 cap_cmim w=28.2u l=28.2u m=1

* ------------------------------------------------------------------------------
* Operating point servos and AC drive
* ------------------------------------------------------------------------------

* The inputs sit at VCMI and are trimmed through 1 GH chokes, open at every
* analysed frequency, so that the differential output rests at dm_target. The
* AC drive comes in through 1 F. The output common mode is held at 0.55 V by a
* bench servo on VCTRL, also behind a choke, with VCTRL AC-grounded by 1 uF.
edmp sdp 0 value={v(vcmi)+0.1*(dm_target-v(outp)+v(outn))}
edmn sdn 0 value={v(vcmi)-0.1*(dm_target-v(outp)+v(outn))}
lsp sdp inp 1e9
lsn sdn inn 1e9
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
cacp acp inp 1
cacn acn inn 1
ecm scm 0 value={min(max(v(vbn)+20*((v(outp)+v(outn))/2-0.55),0),vdd)}
lcm scm vctrl 1e9
ccm vctrl 0 1u

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set level = 0
foreach target -0.5 0 0.5
  let level_next = $level + 1
  set level = "$&level_next"
  alterparam dm_target = $target
  reset
  op
  let outp_x = v(outp)
  let outn_x = v(outn)
  print outp_x outn_x
  ac dec 20 1e4 1e10
  let gain = db(v(outp)-v(outn))
  let phase = 180/pi*cph(v(outp)-v(outn))
  meas ac g0_x find gain at=1e4
  meas ac ugf_x when gain=0 fall=1
  meas ac ph_x find phase when gain=0 fall=1
  set gain$level = "$&g0_x"
  let ugf_mhz_x = ugf_x/1e6
  let pm_x = 180 + ph_x
  set ugf$level = "$&ugf_mhz_x"
  set pm$level = "$&pm_x"
end
let ota_gain_030_db = $gain1
let ota_gain_055_db = $gain2
let ota_gain_080_db = $gain3
let ota_ugf_mhz = $ugf2
let ota_phase_margin_deg = $pm2
print ota_gain_030_db ota_gain_055_db ota_gain_080_db ota_ugf_mhz ota_phase_margin_deg
.endc
.end
