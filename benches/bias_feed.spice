* Bias cell for the block benches, loaded as in adc_core

* The sense gates of an OTA reach DC only through capacitors. The loads below hold their
* dividers in the refresh state and their gates at VSB + (OUT - VCM)/2 through a bench-only
* path (rpath), which a bench can make a switch or an inductor instead.
.subckt sense_src VSB OUTP OUTN VCM HP HN
Bhp HP 0 v = v(VSB) + 0.5 * (v(OUTP) - v(VCM))
Bhn HN 0 v = v(VSB) + 0.5 * (v(OUTN) - v(VCM))
.ends sense_src

.subckt sense_hold SGP SGN VSB OUTP OUTN VCM rpath=1e6
Xsrc VSB OUTP OUTN VCM HP HN sense_src
Rhp HP SGP {rpath}
Rhn HN SGN {rpath}
.ends sense_hold

* OTA under test on IB1; OTA2 and the preamp load IB2 and IB3 in their auto-zero connection
.subckt bias_ota VDD VSS VCM IB VCMI
Xbias VDD VSS IB IB2 IB3 VCMI bias
Xota2 VDD VSS O2P O2N O2P O2N VCM IB2 VDD VSS VSS VDD VDD VSS VSS VDD ota
Xhold2 Xota2.SGP Xota2.SGN Xota2.VSB O2P O2N VCM sense_hold
Xpre VDD VSS O3P O3N O3P O3N VCM IB3 preamp
XWvcmi VCMI VSS cparasitic c=40f
.ends bias_ota

* preamp under test on IB3; both OTAs load IB1 and IB2
.subckt bias_pre VDD VSS VCM IB VCMI
Xbias VDD VSS IB1 IB2 IB VCMI bias
Xota1 VDD VSS O1P O1N O1P O1N VCM IB1 VDD VSS VSS VDD VDD VSS VSS VDD ota
Xhold1 Xota1.SGP Xota1.SGN Xota1.VSB O1P O1N VCM sense_hold
Xota2 VDD VSS O2P O2N O2P O2N VCM IB2 VDD VSS VSS VDD VDD VSS VSS VDD ota
Xhold2 Xota2.SGP Xota2.SGN Xota2.VSB O2P O2N VCM sense_hold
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
