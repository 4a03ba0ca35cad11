LUF-TWINHOLD supply rejection traced by block, ripple on one supply group
* ------------------------------------------------------------------------------
* psrr_trace.sp : psrr with the ripple on one block group's supply
* ------------------------------------------------------------------------------
* make psrr-trace writes build/trace/signal_path_trace.spice from the product's
* signal_path, with one supply port for each block group. Exactly one of the
* trace_* parameters is set to 1 by the run.

.param fin=19.375meg amp=0.25 vcm=0.55 tclk=12.5n tpd=25n ripple=5m frip=1.25meg
.param trace_bias=0 trace_clock=0 trace_core=0 trace_ota=0 trace_sequencer=0

.include ../build/trace/signal_path_trace.spice
.include ../spice/wake_sequencer.spice
.include bench_conditions.inc

* the tolerance of the whole-circuit records
.options reltol=1e-3 klu

* ==============================================================================
* Supply groups behind the shared 1 ohm feed
* ==============================================================================

vsup      vdd_src 0 pwl(0 0 10n {vdd})
rsup      vdd_src vdd 1
vrip_bias vdd_bias  vdd dc 0 sin(0 {ripple*trace_bias}      {frip} 0 0 0)
vrip_clk  vdd_clock vdd dc 0 sin(0 {ripple*trace_clock}     {frip} 0 0 0)
vrip_core vdd_core  vdd dc 0 sin(0 {ripple*trace_core}      {frip} 0 0 0)
vrip_ota  vdd_ota   vdd dc 0 sin(0 {ripple*trace_ota}       {frip} 0 0 0)
vrip_seq  vdd_seq   vdd dc 0 sin(0 {ripple*trace_sequencer} {frip} 0 0 0)

* input tone, 1.0 Vppd about VCM
vinp  inp_src 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 0)
vinn  inn_src 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 180)

* ==============================================================================
* Macro as in twinhold, with split supplies
* ==============================================================================

xseq clk pd bias_en cmfb_rst sample_en ready vdd_seq vss wake_sequencer
xsig inp inn vcm clk bias_en cmfb_rst sample_en outap outan outbp outbn holda holdb
+ vdd_bias vdd_clock vdd_core vdd_ota vss signal_path_trace

.control
save clk ready holda holdb outap outan outbp outbn
set wr_singlescale
set wr_vecnames
set numdgt=12

tran 100p 2.51u uic
wrdata psrr_ripple.dat v(clk) v(ready) v(holda) v(holdb) v(outap) v(outan) v(outbp) v(outbn)

alterparam ripple=0
reset
tran 100p 2.51u uic
wrdata psrr_clean.dat v(clk) v(ready) v(holda) v(holdb) v(outap) v(outan) v(outbp) v(outbn)
.endc

.end
