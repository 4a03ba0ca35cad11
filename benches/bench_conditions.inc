* ------------------------------------------------------------------------------
* bench_conditions.inc : references, clock, PD and loads of the macro
* ------------------------------------------------------------------------------
* The including deck sets vcm, tclk and tpd, supplies vdd, and drives inp_src
* and inn_src. PD falls at tpd, so a tpd past the run keeps the macro down.

* ==============================================================================
* References and clock
* ==============================================================================

vgnd  vss 0 dc 0

vvcm  vcm_src 0 dc {vcm}
rvcm  vcm_src vcm 100

vclk  clk_src 0 pulse(0 {vdd} 15n 50p 50p {tclk/2-50p} {tclk})
rclk  clk_src clk 50

vpd   pd_src 0 pwl(0 0 10n {vdd} {tpd} {vdd} {tpd+50p} 0)
rpd   pd_src pd 50

* ==============================================================================
* Input source impedance
* ==============================================================================

rinp  inp_src inp 50
rinn  inn_src inn 50

* ==============================================================================
* Next-stage loads
* ==============================================================================

xlap outap vss cap_cmim w=18.2u l=18.2u
xlan outan vss cap_cmim w=18.2u l=18.2u
xlbp outbp vss cap_cmim w=18.2u l=18.2u
xlbn outbn vss cap_cmim w=18.2u l=18.2u
xlha holda vss cap_cmim w=7u l=7u
xlhb holdb vss cap_cmim w=7u l=7u
xlrd ready vss cap_cmim w=7u l=7u
