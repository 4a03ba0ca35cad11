LUF-TWINHOLD interleaved spectrum, whole circuit
* ------------------------------------------------------------------------------
* fft.sp : 19.375 MHz tone at 80 MS/s, 128 samples after READY
* ------------------------------------------------------------------------------

.include ../spice/twinhold.spice

.param fin=19.375meg amp=0.25 vcm=0.55 tclk=12.5n tpd=25n

* ==============================================================================
* Supply, references and clock
* ==============================================================================

* supply ramps up with PD high, as at power-up
vsup  vdd_src 0 pwl(0 0 10n {vdd})
rsup  vdd_src vdd 1
vgnd  vss 0 dc 0

vvcm  vcm_src 0 dc {vcm}
rvcm  vcm_src vcm 100

vclk  clk_src 0 pulse(0 {vdd} 15n 50p 50p {tclk/2-50p} {tclk})
rclk  clk_src clk 50

vpd   pd_src 0 pwl(0 0 10n {vdd} {tpd} {vdd} {tpd+50p} 0)
rpd   pd_src pd 50

* ==============================================================================
* Input tone, 1.0 Vppd about VCM
* ==============================================================================

vinp  inp_src 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 0)
vinn  inn_src 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 180)
rinp  inp_src inp 50
rinn  inn_src inn 50

* ==============================================================================
* Macro and next-stage loads
* ==============================================================================

xdut vdd vss inp inn vcm clk pd outap outan outbp outbn holda holdb ready twinhold

xlap outap vss cap_cmim w=18.2u l=18.2u
xlan outan vss cap_cmim w=18.2u l=18.2u
xlbp outbp vss cap_cmim w=18.2u l=18.2u
xlbn outbn vss cap_cmim w=18.2u l=18.2u
xlha holda vss cap_cmim w=7u l=7u
xlhb holdb vss cap_cmim w=7u l=7u
xlrd ready vss cap_cmim w=7u l=7u

.control
save clk ready holda holdb outap outan outbp outbn vsup#branch
tran 100p 2.26u uic
let isupply = -i(vsup)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata fft.dat v(clk) v(ready) v(holda) v(holdb) v(outap) v(outan) v(outbp) v(outbn) isupply
.endc

.end
