* ------------------------------------------------------------------------------
* sampling_core.spice : bootstrapped switches, sample gates and Cs arrays
* ------------------------------------------------------------------------------

.subckt sampling_core INP INN VCMI CLK SELA SELB PBA PBB PTA PHA PRA PTB PHB PRB
+ XAP XAN XBP XBN OUTAP OUTAN OUTBP OUTBN VDD VSS GA GB

* ==============================================================================
* Sample gates, translated copies with equal loads
* ==============================================================================

xgatea CLK SELA PBA VDD VSS sample_gate
xgateb CLK SELB PBB VDD VSS sample_gate

* ==============================================================================
* Channel A
* ==============================================================================

* bottom-plate switches, gate boosted above VCMI by a charge of VDD, with the
* boosted gate brought out to a port because its fall is the sampling instant
xbpa XAP XAN PBA VCMI VDD VSS GA bottom_plate

* Cs, 4 units of 0.3 pF a side, PLUS (top plate) on the OTA input node
xcap1 XAP BAP cap_cmim w=14.08u l=14.08u
xcap2 XAP BAP cap_cmim w=14.08u l=14.08u
xcap3 XAP BAP cap_cmim w=14.08u l=14.08u
xcap4 XAP BAP cap_cmim w=14.08u l=14.08u
xcan1 XAN BAN cap_cmim w=14.08u l=14.08u
xcan2 XAN BAN cap_cmim w=14.08u l=14.08u
xcan3 XAN BAN cap_cmim w=14.08u l=14.08u
xcan4 XAN BAN cap_cmim w=14.08u l=14.08u

* input and flip-around switches
xinap INP   BAP PTA VDD VSS bootstrap
xinan INN   BAN PTA VDD VSS bootstrap
xflap OUTAP BAP PHA VDD VSS bootstrap
xflan OUTAN BAN PHA VDD VSS bootstrap

* output reset, both sides near VCM
xrsta OUTAP OUTAN PRA VDD VSS bootstrap

* ==============================================================================
* Channel B
* ==============================================================================

xbpb XBP XBN PBB VCMI VDD VSS GB bottom_plate

xcbp1 XBP BBP cap_cmim w=14.08u l=14.08u
xcbp2 XBP BBP cap_cmim w=14.08u l=14.08u
xcbp3 XBP BBP cap_cmim w=14.08u l=14.08u
xcbp4 XBP BBP cap_cmim w=14.08u l=14.08u
xcbn1 XBN BBN cap_cmim w=14.08u l=14.08u
xcbn2 XBN BBN cap_cmim w=14.08u l=14.08u
xcbn3 XBN BBN cap_cmim w=14.08u l=14.08u
xcbn4 XBN BBN cap_cmim w=14.08u l=14.08u

xinbp INP   BBP PTB VDD VSS bootstrap
xinbn INN   BBN PTB VDD VSS bootstrap
xflbp OUTBP BBP PHB VDD VSS bootstrap
xflbn OUTBN BBN PHB VDD VSS bootstrap

xrstb OUTBP OUTBN PRB VDD VSS bootstrap

.ends sampling_core
