LUF-TWINHOLD supply rejection, whole circuit with a tone and supply ripple
* ------------------------------------------------------------------------------
* psrr.sp : 10 mVpp at 1.25 MHz on VDD, tone on, one record
* ------------------------------------------------------------------------------
* scripts/psrr.py runs this record twice at once, as written and with
* ripple=0, and takes the difference of the two spectra.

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

* A 200 ps largest step in place of the fft record's 100 ps. psrr moved by at
* most 0.1 dB at the three corners against 100 ps (runtime record, 10).
tran 200p 2.51u uic
wrdata psrr.dat v(clk) v(ready) v(holda) v(holdb) v(outap) v(outan) v(outbp) v(outbn)
.endc

.end
