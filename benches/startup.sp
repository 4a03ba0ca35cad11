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

xbias en vbp vbpc vbn vbnc vbpb vbpcb vbnb vbncb vcmi vdd 0 bias

* gates of one OTA and one CMFB on each channel's lines
xlvbp   vdd   vbp   cap_cmim w=48.1u l=48.1u m=1
xlvbpc  vdd   vbpc  cap_cmim w=9.2u  l=9.2u  m=1
xlvbn   vbn   0     cap_cmim w=22.6u l=22.6u m=1
xlvbnc  vbnc  0     cap_cmim w=4.2u  l=4.2u  m=1
xlvbpb  vdd   vbpb  cap_cmim w=48.1u l=48.1u m=1
xlvbpcb vdd   vbpcb cap_cmim w=9.2u  l=9.2u  m=1
xlvbnb  vbnb  0     cap_cmim w=22.6u l=22.6u m=1
xlvbncb vbncb 0     cap_cmim w=4.2u  l=4.2u  m=1
* input nodes seen through the bottom-plate switches
xlvcmi vcmi 0    cap_cmim w=26u l=26u m=1

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.save v(vbn) v(vdd) v(en)
.control
tran 0.2n 1600n

let run_ns = 1600
meas tran vbn_ramp find v(vbn) at=590n
meas tran vbn_release find v(vbn) at=1590n
let err_ramp = abs(v(vbn) - vbn_ramp)
let err_release = abs(v(vbn) - vbn_release)
let thr_ramp = 0.02 * vbn_ramp
let thr_release = 0.02 * vbn_release

* The settling time is the last sample outside the 2% band, taken with vector
* arithmetic so that no measure can fail. A bias that never started reads as
* the run length.
let in_ramp = time lt 590e-9
let in_release = (time gt 1000e-9) & (time lt 1590e-9)
let out_ramp = err_ramp gt thr_ramp
let out_release = err_release gt thr_release
let t_ramp = vecmax(time * out_ramp * in_ramp)
let t_release = vecmax(time * out_release * in_release)

let ramp_ns = run_ns
let release_ns = run_ns
if vbn_ramp gt 0.2
  let ramp_ns = t_ramp * 1e9
end
if vbn_release gt 0.2
  let release_ns = t_release * 1e9 - 1000
end
let time_ns = ramp_ns
if release_ns gt ramp_ns
  let time_ns = release_ns
end
print ramp_ns release_ns time_ns
.endc
.end
