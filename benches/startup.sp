* startup.sp : bias start-up from supply ramp and from enable

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------

* The supply ramps from zero in 50 ns with EN tied high, then EN is pulled
* low at 600 ns and released at 1000 ns with the supply up.
vsup vsup 0 pwl(0 0 50n {vdd})
rsup vsup vdd 1
ven ensrc 0 pwl(0 0 50n {vdd} 600n {vdd} 600.05n 0 1000n 0 1000.05n {vdd})
ren ensrc en 50

* ------------------------------------------------------------------------------
* Bias cell and its loads
* ------------------------------------------------------------------------------

xbias en vbp vbpc vbn vbnc vbns vbpb vbpcb vbnb vbncb vbnsb vcmi vdd 0 bias

* gates of one OTA and one CMFB on each channel's lines
xlvbp   vdd   vbp   cap_cmim w=48.1u l=48.1u m=1
xlvbpc  vdd   vbpc  cap_cmim w=9.2u  l=9.2u  m=1
xlvbn   vbn   0     cap_cmim w=17.9u l=17.9u m=1
xlvbnc  vbnc  0     cap_cmim w=4.2u  l=4.2u  m=1
xlvbns  vbns  0     cap_cmim w=33.8u l=33.8u m=1
xlvbpb  vdd   vbpb  cap_cmim w=48.1u l=48.1u m=1
xlvbpcb vdd   vbpcb cap_cmim w=9.2u  l=9.2u  m=1
xlvbnb  vbnb  0     cap_cmim w=17.9u l=17.9u m=1
xlvbncb vbncb 0     cap_cmim w=4.2u  l=4.2u  m=1
xlvbnsb vbnsb 0     cap_cmim w=33.8u l=33.8u m=1
* input nodes seen through the bottom-plate switches
xlvcmi vcmi 0    cap_cmim w=26u l=26u m=1

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.save v(vbn) v(vbns) v(vdd) v(en)
.control
tran 0.2n 1600n

* The settling time of each line is the last sample outside its 2% band,
* taken with vector arithmetic so that no measure can fail. A bias that never
* started reads as the run length. The row takes the slower of VBN and VBNS.
let run_ns = 1600
let in_ramp = time lt 590e-9
let in_release = (time gt 1000e-9) & (time lt 1590e-9)
let time_ns = 0
foreach line vbn vbns
  meas tran ramp_level find v($line) at=590n
  meas tran release_level find v($line) at=1590n
  let out_ramp = abs(v($line) - ramp_level) gt 0.02 * ramp_level
  let out_release = abs(v($line) - release_level) gt 0.02 * release_level
  let ramp_ns = run_ns
  let release_ns = run_ns
  if ramp_level gt 0.2
    let ramp_ns = vecmax(time * out_ramp * in_ramp) * 1e9
  end
  if release_level gt 0.2
    let release_ns = vecmax(time * out_release * in_release) * 1e9 - 1000
  end
  echo "startup: $line settles in $&ramp_ns ns after the ramp and $&release_ns ns after the release"
  if ramp_ns gt time_ns
    let time_ns = ramp_ns
  end
  if release_ns gt time_ns
    let time_ns = release_ns
  end
end
print time_ns
.endc
.end
