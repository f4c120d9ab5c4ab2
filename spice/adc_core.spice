* caudal-cycle analog core: two OTAs, comparator, bias, capacitor loop, phases and drivers

.include clocks.spice
.include network.spice
.include comparator.spice

.subckt adc_core VDD VSS VINP VINN VREFP VREFN VCM CLK P1E P2E Q QB
+ E1_0 E1_1 E1_2 E1_3 E1_4 E1_5 E1_6 E1_7 E1_8 E1_9 E1_10 E1_11
+ E1_12 E1_13 E1_14 E1_15 E1_16 E1_17 E1_18 E1_19 E1_20 E1_21 E1_22 E1_23
+ E2_0 E2_1 E2_2 E2_3 E2_4 E2_5 E2_6 E2_7 E2_8 E2_9 E2_10 E2_11
+ E2_12 E2_13 E2_14 E2_15 E2_16 E2_17 E2_18 E2_19 E2_20 E2_21 E2_22 E2_23

* bias and amplifiers
Xbias VDD VSS IB1 IB2 IB3 VCMI bias
Xota1 VDD VSS G1P G1N A1P A1N VCM IB1 ota
Xota2 VDD VSS G2P G2N A2P A2N VCM IB2 ota
Xcmp VDD VSS VCM A2P A2N IB3 AZ AZB SCM SCMB IDLE IDLEB CON CONB PRST PRSTB LAT Q QB comparator

* loop
Xnet VDD VSS VCM VCMI VINP VINN VREFP VREFN A1P A1N G1P G1N A2P A2N G2P G2N
+ AZ AZB C2RST C2RSTB C4RST C4RSTB C1TS C1TSB C1TC C1TCB C3TS C3TSB C3TC C3TCB
+ C5TS C5TSB C5TC C5TCB SCM SCMB C1BR C1BRB C1BA C1BAB C1BC C1BCB C3BV C3BVB
+ C3BR C3BRB C3BC C3BCB C3BA C3BAB C3BX C3BXB C5BC C5BCB C5BS C5BSB C5BX C5BXB network

* phases
Xclk VDD VSS CLK P1E P2E P1L P2L clocks

* top-plate groups switch on the early phases, so they open first
Xd0 VDD VSS E1_0 P1E E2_0 P2E AZ AZB drv_az
Xd1 VDD VSS E1_1 P1E E2_1 P2E C2RST C2RSTB drv_mid
Xd2 VDD VSS E1_2 P1E E2_2 P2E C4RST C4RSTB drv_mid
Xd3 VDD VSS E1_3 P1E E2_3 P2E C1TS C1TSB drv
Xd4 VDD VSS E1_4 P1E E2_4 P2E C1TC C1TCB drv
Xd5 VDD VSS E1_5 P1E E2_5 P2E C3TS C3TSB drv
Xd6 VDD VSS E1_6 P1E E2_6 P2E C3TC C3TCB drv
Xd7 VDD VSS E1_7 P1E E2_7 P2E C5TS C5TSB drv
Xd8 VDD VSS E1_8 P1E E2_8 P2E C5TC C5TCB drv
Xd9 VDD VSS E1_9 P1E E2_9 P2E PRST PRSTB drv

* bottom-plate groups on the late phases
Xd10 VDD VSS E1_10 P1L E2_10 P2L SCM SCMB drv_hold
Xd11 VDD VSS E1_11 P1L E2_11 P2L C1BR C1BRB drv_tg
Xd12 VDD VSS E1_12 P1L E2_12 P2L C1BA C1BAB drv_tg
Xd13 VDD VSS E1_13 P1L E2_13 P2L C1BC C1BCB drv_tg
Xd14 VDD VSS E1_14 P1L E2_14 P2L C3BV C3BVB drv_tg
Xd15 VDD VSS E1_15 P1L E2_15 P2L C3BR C3BRB drv_tg
Xd16 VDD VSS E1_16 P1L E2_16 P2L C3BC C3BCB drv_tg
Xd17 VDD VSS E1_17 P1L E2_17 P2L C3BA C3BAB drv_tg
Xd18 VDD VSS E1_18 P1L E2_18 P2L C3BX C3BXB drv_tg
Xd19 VDD VSS E1_19 P1L E2_19 P2L C5BC C5BCB drv_tg
Xd20 VDD VSS E1_20 P1L E2_20 P2L C5BS C5BSB drv_tg
Xd21 VDD VSS E1_21 P1L E2_21 P2L C5BX C5BXB drv_tg
Xd22 VDD VSS E1_22 P1L E2_22 P2L CON CONB drv_mid
Xd23 VDD VSS E1_23 P1L E2_23 P2L LAT LATB drv

* CO3 outer plates to VCM between decisions, from the enables of CON and the latch
Xdidle VDD VSS E1_22 E2_22 E1_23 IDLE IDLEB drv_idle

.ends adc_core
