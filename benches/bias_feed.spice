* Bias cell for the block benches, loaded as in adc_core

* OTA under test on IB1; OTA2 and the preamp load IB2 and IB3 in their auto-zero connection
.subckt bias_ota VDD VSS VCM IB VCMI
Xbias VDD VSS IB IB2 IB3 VCMI bias
Xota2 VDD VSS O2P O2N O2P O2N VCM IB2 ota
Xpre VDD VSS O3P O3N O3P O3N VCM IB3 preamp
XWvcmi VCMI VSS cparasitic c=40f
.ends bias_ota

* preamp under test on IB3; both OTAs load IB1 and IB2
.subckt bias_pre VDD VSS VCM IB VCMI
Xbias VDD VSS IB1 IB2 IB VCMI bias
Xota1 VDD VSS O1P O1N O1P O1N VCM IB1 ota
Xota2 VDD VSS O2P O2N O2P O2N VCM IB2 ota
XWvcmi VCMI VSS cparasitic c=40f
.ends bias_pre
