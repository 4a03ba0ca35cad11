LUF-TWINHOLD channel gain, offset and sampling instant, both channels
* ------------------------------------------------------------------------------
* mismatch.sp : two DC levels and a ramp into both channels
* ------------------------------------------------------------------------------

.include ../spice/signal_path.spice

* Looser than the configuration's 1e-4, and trapezoidal in place of its gear,
* to save CPU time. The recorded mismatch runs compare each change with the
* setting before it. KLU finds no operating point for some samples (seed 19 at
* typical) that the default solver finds, so the bench repeats such a run
* without the KLU line.
.options reltol=1e-3 method=trap
.options klu

* At ngspice's default trtol of 7 the nominal sample's skew read -0.09 ps
* against -0.60 ps at trtol 1, and its image -105.0 dBc against -88.7
* (runtime record, section 10.8).
.options trtol=1

* The operating point is not found at slow (-40 C, where the devices leak
* almost nothing) without a path to ground from the nodes that have none while
* the CMFB is in reset. With 1e12 ohm, 8 of the 20 samples at slow still found
* none under either solver, and the four of them tried do with 1e10 ohm, 100 pA
* per volt. Against 1e12 ohm it moved the nominal sample's skew by at most
* 0.06 ps and a channel's offset by at most 6 uV at the three corners
* (mismatch record, section 12).
.options rshunt=1e10

.param vcm=0.55 tclk=12.5n ten=1n tclk0=2n
* 0.433 V is sqrt(3)/2 of the 0.5 V tone amplitude, where a cubic channel's
* two-level gain equals its gain for the full-scale tone
.param level=0.433
* First measured channel A edge, the eleventh after release. The CMFB takes
* about ten cycles of each channel to bring the outputs up from the reset
* state, and the channel figures move until then.
.param tmeas={tclk0+tclk+25n*10}
.param ta={tmeas+50n} tb={tmeas+62.5n}
* The same sequence again from a channel B edge, after three samples of
* -level, so that channel B samples it first.
.param tlate={tmeas+112.5n}
.param tb2={tlate+50n} ta2={tlate+62.5n}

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
* Input: -level, then +level, -level and a ramp through +level, twice
* ==============================================================================

* Each channel samples -level while warming up, then +level, -level and the
* ramp. The ramp passes +level at the channel's edge, so its held value is
* compared with the +level sample at the same input and after the same
* previous samples, and neither static nonlinearity nor the memory of the
* previous sample enters the instant. The ramp rises at 60 mV/ns, the peak
* slope of the full-scale tone, from 6.5 ns before the edge, so it already
* moves when the track phase starts. Both channels see the same input
* throughout their track phases. Steps fall 1 ns after the last edge.
* The channel that samples first and the one that samples second see
* different neighbours (the other channel's previous sample, and the input
* while they hold), which reads as about 4 ps of skew and 0.014 % of gain at
* typical, with the sign of the order. The sequence therefore runs once from
* a channel A edge and once from a channel B edge, and the bench takes the
* mean of the two.
.param slope=60meg
.param xstart={level-6.5n*slope} xend={level+1n*slope}
vinp inp_src 0 pwl(0 {vcm-level/2}
+ {tmeas-11.5n} {vcm-level/2} {tmeas-10.5n} {vcm+level/2} {tmeas+13.5n} {vcm+level/2}
+ {tmeas+14.5n} {vcm-level/2} {ta-11.5n} {vcm-level/2} {ta-10.5n} {vcm+xstart/2}
+ {ta-6.5n} {vcm+xstart/2} {ta+1n} {vcm+xend/2} {ta+2n} {vcm+xstart/2}
+ {tb-6.5n} {vcm+xstart/2} {tb+1n} {vcm+xend/2} {tb+2n} {vcm-level/2}
+ {tlate-11.5n} {vcm-level/2} {tlate-10.5n} {vcm+level/2} {tlate+13.5n} {vcm+level/2}
+ {tlate+14.5n} {vcm-level/2} {tb2-11.5n} {vcm-level/2} {tb2-10.5n} {vcm+xstart/2}
+ {tb2-6.5n} {vcm+xstart/2} {tb2+1n} {vcm+xend/2} {tb2+2n} {vcm+xstart/2}
+ {ta2-6.5n} {vcm+xstart/2} {ta2+1n} {vcm+xend/2} {ta2+2n} {vcm-level/2})
vinn inn_src 0 pwl(0 {vcm+level/2}
+ {tmeas-11.5n} {vcm+level/2} {tmeas-10.5n} {vcm-level/2} {tmeas+13.5n} {vcm-level/2}
+ {tmeas+14.5n} {vcm+level/2} {ta-11.5n} {vcm+level/2} {ta-10.5n} {vcm-xstart/2}
+ {ta-6.5n} {vcm-xstart/2} {ta+1n} {vcm-xend/2} {ta+2n} {vcm-xstart/2}
+ {tb-6.5n} {vcm-xstart/2} {tb+1n} {vcm-xend/2} {tb+2n} {vcm+level/2}
+ {tlate-11.5n} {vcm+level/2} {tlate-10.5n} {vcm-level/2} {tlate+13.5n} {vcm-level/2}
+ {tlate+14.5n} {vcm+level/2} {tb2-11.5n} {vcm+level/2} {tb2-10.5n} {vcm-xstart/2}
+ {tb2-6.5n} {vcm-xstart/2} {tb2+1n} {vcm-xend/2} {tb2+2n} {vcm-xstart/2}
+ {ta2-6.5n} {vcm-xstart/2} {ta2+1n} {vcm-xend/2} {ta2+2n} {vcm+level/2})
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
save clk holda holdb outap outan outbp outbn inp_src inn_src xdut.ga xdut.gb
tran 100p 452n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata mismatch.dat v(clk) v(holda) v(holdb) v(outap) v(outan) v(outbp) v(outbn) v(inp_src) v(inn_src) v(xdut.ga) v(xdut.gb)
.endc

.end
