LUF-TWINHOLD power-down current, whole circuit
* ------------------------------------------------------------------------------
* powerdown.sp : PD held high, master clock running
* ------------------------------------------------------------------------------

* PD falls at tpd, after the end of the run
.param vcm=0.55 tclk=12.5n tpd=10u ripple=0 frip=1.25meg

.include whole_circuit.inc

* input at VCM
vinp  inp_src 0 dc {vcm}
vinn  inn_src 0 dc {vcm}

.control
save vsup#branch
tran 100p 600n uic
meas tran isup avg i(vsup) from=200n to=600n
let supply_ua = -isup*1e6
print supply_ua
.endc

.end
