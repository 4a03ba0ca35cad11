* ------------------------------------------------------------------------------
* signal_path.spice : both channels with their OTAs, CMFB, bias, clocks
* ------------------------------------------------------------------------------

.include sampling_core.spice

.subckt signal_path INP INN VCM CLK BIAS_EN CMFB_RST SAMPLE_EN
+ OUTAP OUTAN OUTBP OUTBN HOLDA HOLDB VDD VSS

* ==============================================================================
* Bias and clocks
* ==============================================================================

* each channel has its own five bias lines
xbias BIAS_EN VBPA VBPCA VBNA VBNCA VBNSA VBPB VBPCB VBNB VBNCB VBNSB VCMI VDD VSS bias

xclk CLK SAMPLE_EN PBA PBB SELA SELB PTA PHA PRA HOLDA PTB PHB PRB HOLDB VDD VSS clockgen

* ==============================================================================
* Sampling core
* ==============================================================================

* the boosted gates GA and GB are probe ports and stay open
xcore INP INN VCMI CLK SELA SELB PBA PBB PTA PHA PRA PTB PHB PRB
+ XAP XAN XBP XBN OUTAP OUTAN OUTBP OUTBN VDD VSS GA GB sampling_core

* ==============================================================================
* Hold amplifiers
* ==============================================================================

* the P-side top plate goes to the inverting input, for negative feedback
xotaa XAN XAP OUTAP OUTAN VCTRLA VBPA VBPCA VBNA VBNCA VBNSA VDD VSS ota
xotab XBN XBP OUTBP OUTBN VCTRLB VBPB VBPCB VBNB VBNCB VBNSB VDD VSS ota

xcmfba OUTAP OUTAN VCM VBNA VCTRLA PRA PHA CMFB_RST VDD VSS cmfb
xcmfbb OUTBP OUTBN VCM VBNB VCTRLB PRB PHB CMFB_RST VDD VSS cmfb

* output caps, 0.3 pF a side, bottom plate on VSS
xcoap OUTAP VSS cap_cmim w=14.08u l=14.08u
xcoan OUTAN VSS cap_cmim w=14.08u l=14.08u
xcobp OUTBP VSS cap_cmim w=14.08u l=14.08u
xcobn OUTBN VSS cap_cmim w=14.08u l=14.08u

* bias lines across the macro
xwvbpa  VBPA  VSS cparasitic c=30f
xwvbpca VBPCA VSS cparasitic c=30f
xwvbna  VBNA  VSS cparasitic c=30f
xwvbnca VBNCA VSS cparasitic c=30f
xwvbnsa VBNSA VSS cparasitic c=30f
xwvbpb  VBPB  VSS cparasitic c=30f
xwvbpcb VBPCB VSS cparasitic c=30f
xwvbnb  VBNB  VSS cparasitic c=30f
xwvbncb VBNCB VSS cparasitic c=30f
xwvbnsb VBNSB VSS cparasitic c=30f
xwvcmi VCMI VSS cparasitic c=40f

.ends signal_path
