* ------------------------------------------------------------------------------
* whole_circuit.inc : the macro with its supply and bench conditions
* ------------------------------------------------------------------------------
* The including deck sets vcm, tclk, tpd, ripple and frip, and drives inp_src
* and inn_src.

.include ../spice/twinhold.spice
.include bench_conditions.inc

* Whole-circuit records run at reltol 1e-3 with the KLU solver and trapezoidal
* integration. The recorded comparisons of tolerance and method set this line.
.options reltol=1e-3 klu method=trap

* supply ramps up with PD high, as at power-up
vsup  vdd_dc 0 pwl(0 0 10n {vdd})
* ripple in series with the supply, zero unless the deck sets it
vrip  vdd_src vdd_dc dc 0 sin(0 {ripple} {frip} 0 0 0)
rsup  vdd_src vdd 1

xdut vdd vss inp inn vcm clk pd outap outan outbp outbn holda holdb ready twinhold
