LUF-TWINHOLD supply rejection, whole circuit with and without ripple
* ------------------------------------------------------------------------------
* psrr.sp : 10 mVpp at 1.25 MHz on VDD, tone on, two records
* ------------------------------------------------------------------------------

.param fin=19.375meg amp=0.25 vcm=0.55 tclk=12.5n tpd=25n ripple=5m frip=1.25meg

.include whole_circuit.inc

* input tone, 1.0 Vppd about VCM
vinp  inp_src 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 0)
vinn  inn_src 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 180)

.control
save clk ready holda holdb outap outan outbp outbn
set wr_singlescale
set wr_vecnames
set numdgt=12

* record with ripple
tran 100p 2.51u uic
wrdata psrr_ripple.dat v(clk) v(ready) v(holda) v(holdb) v(outap) v(outan) v(outbp) v(outbn)

* same record without it
alterparam ripple=0
reset
tran 100p 2.51u uic
wrdata psrr_clean.dat v(clk) v(ready) v(holda) v(holdb) v(outap) v(outan) v(outbp) v(outbn)
.endc

.end
