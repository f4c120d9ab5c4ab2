* First stage around the OTA for the block benches: network switches, drivers and the next stage

.include next_stage.spice

* The OTA stays in the bench, so its pins can follow the cell. S and G are the summing
* node and the OTA gate of each side. Enables: auto-zero with SCM, C2 reset, C1 sampling
* (top to VCMI, bottom to VIN), transfer (top to S, bottom to VCM), phi2 only.
.subckt stage_loop VDD VSS VCMO VCMR VCMI VINP VINN GP GN SP SN OUTP OUTN
+ P1E P2E P1L P2L EAZ1 EAZ2 ERS1 ERS2 ESM1 ESM2 ETR2 NEXT

* drivers as in adc_core
XDAZ VDD VSS EAZ1 P1E EAZ2 P2E AZ AZB drv_az
XDRS VDD VSS ERS1 P1E ERS2 P2E RST RSTB drv_mid
XDTC VDD VSS ESM1 P1E ESM2 P2E TC TCB drv
XDTS VDD VSS VSS P1E ETR2 P2E TS TSB drv
XDSCM VDD VSS EAZ1 P1L EAZ2 P2L SCM SCMB drv_hold
XDBV VDD VSS ESM1 P1L ESM2 P2L BV BVB drv_tg
XDBC VDD VSS VSS P1L ETR2 P2L BC BCB drv_tg

* CO, C1 and C2 at 8, 2 and 2 pF a side
XCOP GP SP cap_cmim w=18.2u l=18.2u m=16
XCON GN SN cap_cmim w=18.2u l=18.2u m=16
XC1P TP BP cap_cmim w=18.2u l=18.2u m=4
XC1N TN BN cap_cmim w=18.2u l=18.2u m=4
XC2P SP OUTP cap_cmim w=18.2u l=18.2u m=4
XC2N SN OUTN cap_cmim w=18.2u l=18.2u m=4

* auto-zero and summing-node precharge
XAZP OUTP GP AZ AZB VDD VSS sw_tg
XAZN OUTN GN AZ AZB VDD VSS sw_tg
XSCMP SP VCMI SCM SCMB VSS sw_top
XSCMN SN VCMI SCM SCMB VSS sw_top

* C2 reset: summing nodes together, outputs together
XRS SP SN RST RSTB VSS sw_top
XRA OUTP OUTN RST RSTB VDD VSS sw_tg

* C1 top and bottom plates, transfer switches as wide as in the network
XTCP TP VCMI TC TCB VSS sw_top
XTCN TN VCMI TC TCB VSS sw_top
XTSP TP SP TS TSB VSS sw_top
XTSP2 TP SP TS TSB VSS sw_top
XTSN TN SN TS TSB VSS sw_top
XTSN2 TN SN TS TSB VSS sw_top
XBVP BP VINP BV BVB VDD VSS sw_tg
XBVN BN VINN BV BVB VDD VSS sw_tg
XBCP BP VCMR BC BCB VDD VSS sw_tg
XBCP2 BP VCMR BC BCB VDD VSS sw_tg
XBCP3 BP VCMR BC BCB VDD VSS sw_tg
XBCN BN VCMR BC BCB VDD VSS sw_tg
XBCN2 BN VCMR BC BCB VDD VSS sw_tg
XBCN3 BN VCMR BC BCB VDD VSS sw_tg

* next stage on each output
XNEXT VDD VSS VCMI VCMO OUTP OUTN NEXT next_stage

* wiring as in the network, but 50 fF on each output where the network has 30 fF
XWSP SP VSS cparasitic c=15f
XWSN SN VSS cparasitic c=15f
XWGP GP VSS cparasitic c=5f
XWGN GN VSS cparasitic c=5f
XWOP OUTP VSS cparasitic c=50f
XWON OUTN VSS cparasitic c=50f
XWTP TP VSS cparasitic c=5f
XWTN TN VSS cparasitic c=5f
XWBP BP VSS cparasitic c=10f
XWBN BN VSS cparasitic c=10f
.ends stage_loop
