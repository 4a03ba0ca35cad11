* ------------------------------------------------------------------------------
* twinhold.spice : LUF-TWINHOLD top level
* ------------------------------------------------------------------------------

.include signal_path.spice
.include wake_sequencer.spice

.subckt twinhold VDD VSS INP INN VCM CLK PD OUTAP OUTAN OUTBP OUTBN HOLDA HOLDB READY

xseq CLK PD BIAS_EN CMFB_RST SAMPLE_EN READY VDD VSS wake_sequencer

xsig INP INN VCM CLK BIAS_EN CMFB_RST SAMPLE_EN
+ OUTAP OUTAN OUTBP OUTBN HOLDA HOLDB VDD VSS signal_path

.ends twinhold
