LUF-TWINHOLD supply rejection, whole circuit with and without ripple
* ------------------------------------------------------------------------------
* psrr.sp : 10 mVpp at 1.25 MHz on VDD, tone on, two records
* ------------------------------------------------------------------------------

.include ../spice/twinhold.spice

.param fin=19.375meg amp=0.25 vcm=0.55 tclk=12.5n tpd=25n
.param ripple=5m frip=1.25meg

* ==============================================================================
* Supply, references and clock
* ==============================================================================

* supply ramps up with PD high, as at power-up
vsup  vdd_dc 0 pwl(0 0 10n {vdd})
* ripple in series with the supply, removed for the second record
vrip  vdd_src vdd_dc dc 0 sin(0 {ripple} {frip} 0 0 0)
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
save clk ready holda holdb outap outan outbp outbn
set wr_singlescale
set wr_vecnames
set numdgt=12

* record with ripple
tran 100p 2.26u uic
wrdata psrr_ripple.dat v(clk) v(ready) v(holda) v(holdb) v(outap) v(outan) v(outbp) v(outbn)

* same record without it
alter @vrip[sin] = [ 0 0 1.25meg 0 0 0 ]
tran 100p 2.26u uic
wrdata psrr_clean.dat v(clk) v(ready) v(holda) v(holdb) v(outap) v(outan) v(outbp) v(outbn)
.endc

.end
