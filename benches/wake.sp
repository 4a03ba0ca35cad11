LUF-TWINHOLD wake-up from power-down, whole circuit
* ------------------------------------------------------------------------------
* wake.sp : PD release to READY, held output at READY
* ------------------------------------------------------------------------------

.param vdiff=0.4 vcm=0.55 tclk=12.5n tpd=25n ripple=0 frip=1.25meg

.include whole_circuit.inc

* DC input, 0.8 of full scale
vinp  inp_src 0 dc {vcm+vdiff/2}
vinn  inn_src 0 dc {vcm-vdiff/2}

.control
save clk pd ready holda outap outan
tran 100p 1.15u uic
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wake.dat v(clk) v(pd) v(ready) v(holda) v(outap) v(outan)
.endc

.end
