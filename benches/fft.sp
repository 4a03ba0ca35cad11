LUF-TWINHOLD interleaved spectrum, whole circuit
* ------------------------------------------------------------------------------
* fft.sp : 19.375 MHz tone at 80 MS/s, 128 samples after READY
* ------------------------------------------------------------------------------
* scripts/fft.py runs this record as written and with ripple on VDD (10 mVpp
* at frip), both at once, and takes the difference of the two spectra.

.param fin=19.375meg amp=0.25 vcm=0.55 tclk=12.5n tpd=25n ripple=0 frip=1.25meg

.include whole_circuit.inc

* input tone, 1.0 Vppd about VCM
vinp  inp_src 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 0)
vinn  inn_src 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 180)

.control
save clk ready holda holdb outap outan outbp outbn vsup#branch
tran 100p 2.51u uic
let isupply = -i(vsup)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata fft.dat v(clk) v(ready) v(holda) v(holdb) v(outap) v(outan) v(outbp) v(outbn) isupply
.endc

.end
