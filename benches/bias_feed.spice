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

* Lean versions for the mismatch benches, which run 80 times in CI. The other branches share only
* the PG gate with the branch under test, so a diode in place of each amplifier's bias input
* leaves the tested current as it is and saves two amplifiers a run.
.subckt bias_ota_lean VDD VSS VCM IB VCMI
Xbias VDD VSS IB IB2 IB3 VCMI bias
XMD2 IB2 IB2 VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMD3 IB3 IB3 VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XWvcmi VCMI VSS cparasitic c=40f
.ends bias_ota_lean

.subckt bias_pre_lean VDD VSS VCM IB VCMI
Xbias VDD VSS IB1 IB2 IB VCMI bias
XMD1 IB1 IB1 VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMD2 IB2 IB2 VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XWvcmi VCMI VSS cparasitic c=40f
.ends bias_pre_lean
