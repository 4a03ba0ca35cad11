* ------------------------------------------------------------------------------
* wake_sequencer.spice : wake-up sequencer, kit cells and d_cosim core
* ------------------------------------------------------------------------------

.subckt wake_sequencer CLK PD BIAS_EN CMFB_RST SAMPLE_EN READY VDD VSS

* ==============================================================================
* Clock gate and reset synchroniser, kit cells at transistor level
* ==============================================================================

xpd_inverter   pd_n       PD           VDD       VSS   sg13g2_inv_1
xclock_gate    gated_clk  CLK          pd_n      VDD   VSS   sg13g2_lgcp_1
xsync_stage1   sync_first sync_first_n gated_clk VDD   pd_n  VDD VSS sg13g2_dfrbp_1
xsync_stage2   release_n  release_n_n  gated_clk sync_first pd_n VDD VSS sg13g2_dfrbp_1

* ==============================================================================
* Counter core, Verilator d_cosim
* ==============================================================================

* Every bridge and the core carry explicit delays, because XSPICE defaults to 1 ns.
aclock_bridge [gated_clk release_n] [clk_digital release_digital] wake_to_digital
.model wake_to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

acore [clk_digital release_digital]
+ [bias_digital cmfb_inverted sample_digital ready_digital] wake_core
.model wake_core d_cosim simulation="$ROOT/build/cosim/wake_cosim.so" delay=10p

aoutput_bridge [bias_digital sample_digital ready_digital]
+ [bias_drive sample_drive ready_drive] wake_to_analog
.model wake_to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p

* The core sends CMFB_RST inverted, so that it is high at the operating point.
acmfb_bridge [cmfb_inverted] [cmfb_drive] wake_to_analog_inverted
.model wake_to_analog_inverted dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2}
+ t_rise=50p t_fall=50p

* ==============================================================================
* Output buffers, kit cells at transistor level
* ==============================================================================

xbias_buffer   BIAS_EN    bias_drive   VDD VSS sg13g2_buf_1
xcmfb_buffer   CMFB_RST   cmfb_drive   VDD VSS sg13g2_buf_1
xsample_buffer SAMPLE_EN  sample_drive VDD VSS sg13g2_buf_1
xready_buffer  READY      ready_drive  VDD VSS sg13g2_buf_1

.ends wake_sequencer
