* ota_offset.sp : OTA input-referred offset at DC, one channel's bias

* ------------------------------------------------------------------------------
* Supply, bias and OTA
* ------------------------------------------------------------------------------

vsup vsup 0 {vdd}
rsup vsup vdd 1
ven en 0 {vdd}

* one OTA on channel A's bias lines, loaded as in the hold phase
xbias en vbp vbpc vbn vbnc vbns vbpb vbpcb vbnb vbncb vbnsb vcmi vdd 0 bias
xota inp inn outp outn vctrl vbp vbpc vbn vbnc vbns vdd 0 ota

xclp outp 0 cap_cmim w=28.2u l=28.2u m=1
xcln outn 0 cap_cmim w=28.2u l=28.2u m=1

* ------------------------------------------------------------------------------
* Operating point servos
* ------------------------------------------------------------------------------

* The inputs sit at VCMI and are trimmed so that the differential output rests
* at zero, so their difference is the input-referred offset. The output common
* mode is held at 0.55 V by a bench servo on VCTRL.
edmp inp 0 value={v(vcmi)-10*(v(outp)-v(outn))}
edmn inn 0 value={v(vcmi)+10*(v(outp)-v(outn))}
ecm vctrl 0 value={min(max(v(vbn)+20*((v(outp)+v(outn))/2-0.55),0),vdd)}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
op
let ota_offset_mv = 1e3*(v(inp)-v(inn))
let ota_output_dm_mv = 1e3*(v(outp)-v(outn))
let ota_output_cm = (v(outp)+v(outn))/2
print ota_offset_mv ota_output_dm_mv ota_output_cm
.endc
.end
