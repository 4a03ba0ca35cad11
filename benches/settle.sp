LUF-TWINHOLD settling after a full-scale step, one channel
* ------------------------------------------------------------------------------
* settle.sp : -FS to +FS step, held error 11 ns after the sampling edge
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

* the channel that samples at the stopped edge is the one still holding
* 551.025 ns is 11 ns after the 50% point of edge 42 (tedge + 25 ps)
meas tran hold_a find v(holda) at=760n
meas tran hold_b find v(holdb) at=760n
meas tran held_a find diff_a at=551.025n
meas tran final_a find diff_a at=760n
meas tran held_b find diff_b at=551.025n
meas tran final_b find diff_b at=760n
if hold_a > hold_b
  let held = held_a
  let final = final_a
  let channel_b = 0
else
  let held = held_b
  let final = final_b
  let channel_b = 1
end
let error_pct = 100*abs(held - final)/abs(final)
print channel_b held final error_pct
.endc

.end
