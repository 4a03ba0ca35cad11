LUF-TWINHOLD both channels on the fft bench's tone, 64 samples each
* ------------------------------------------------------------------------------
* channel_tone.sp : each channel's gain, instant and harmonics at 19.375 MHz
* ------------------------------------------------------------------------------

.include ../spice/signal_path.spice

* Tolerance of the whole-circuit records. Trapezoidal integration with KLU
* stopped this run at slow 2.05 us in with a timestep too small, so the run
* keeps gear. With gear, KLU gave the same parameters as the default solver at
* typical, and a run that fails under KLU is repeated without it.
.options reltol=1e-3 method=gear
.options klu

* ngspice's truncation tolerance of the whole-circuit records. At its default
* of 7 the third harmonic read -92.6 and -93.8 dBc at typical where the whole
* circuit's record reads -99.7 and -102.0, and -99.9 and -99.5 at 1 (design
* note 1.56).
.options trtol=1

* The operating point is not found at slow without a path to ground from the
* nodes that have none while the CMFB is in reset (mismatch record, 9).
.options rshunt=1e12

.param vcm=0.55 tclk=12.5n ten=1n tclk0=2n fin=19.375meg amp=0.25
* First measured channel A edge, the 31st after release. At slow the
* channels' figures still drift after the mismatch bench's ten cycles, and
* differ between the first and second half of the record by up to 0.09 %
* of gain and 11 ps.
.param tmeas={tclk0+tclk+25n*30}

* ==============================================================================
* Supply, references and enables
* ==============================================================================

* The run starts from the operating point with BIAS_EN and CMFB_RST high and
* SAMPLE_EN low, the state that the CMFB reset defines.
vsup  vdd_src 0 dc {vdd}
rsup  vdd_src vdd 1
vgnd  vss 0 dc 0

vvcm  vcm_src 0 dc {vcm}
rvcm  vcm_src vcm 100

vbias bias_src 0 dc {vdd}
rbias bias_src bias_en 50
vcmfb cmfb_src 0 pwl(0 {vdd} {ten} {vdd} {ten+50p} 0)
rcmfb cmfb_src cmfb_rst 50
vsamp samp_src 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})
rsamp samp_src sample_en 50

vclk  clk_src 0 pulse(0 {vdd} {tclk0} 50p 50p {tclk/2-50p} {tclk})
rclk  clk_src clk 50

* ==============================================================================
* Input tone, 1.0 Vppd about VCM
* ==============================================================================

* Each channel samples at 40 MS/s, so 64 samples of a channel hold exactly
* 31 periods of the tone.
vinp inp_src 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 0)
vinn inn_src 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 180)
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
save clk holda holdb outap outan outbp outbn inp_src inn_src
tran 100p 2364n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata channel_tone.dat v(clk) v(holda) v(holdb) v(outap) v(outan) v(outbp) v(outbn) v(inp_src) v(inn_src)
.endc

.end
