* Switched-capacitor loop: caparray, offset capacitors, switches, input mux

.subckt network VDD VSS VCM VCMI VINP VINN VREFP VREFN A1P A1N G1P G1N A2P A2N G2P G2N
+ AZ AZB C2RST C2RSTB C4RST C4RSTB C1TS C1TSB C1TC C1TCB C3TS C3TSB C3TC C3TCB
+ C5TS C5TSB C5TC C5TCB SCM SCMB C1BR C1BRB C1BA C1BAB C1BC C1BCB C3BV C3BVB
+ C3BR C3BRB C3BC C3BCB C3BA C3BAB C3BX C3BXB C5BC C5BCB C5BS C5BSB C5BX C5BXB

* capacitors
Xcaps C1TP C1BP S1P A1P C3TP C3BP S2P A2P C5TP C5BP
+ C1TN C1BN S1N A1N C3TN C3BN S2N A2N C5TN C5BN VSS caparray

* offset storage, 16 units a side; top plate on the gate, which has the least parasitic to spare
XCO1P G1P S1P cap_cmim w=18.2e-6 l=18.2e-6 m=16
XCO1N G1N S1N cap_cmim w=18.2e-6 l=18.2e-6 m=16
XCO2P G2P S2P cap_cmim w=18.2e-6 l=18.2e-6 m=16
XCO2N G2N S2N cap_cmim w=18.2e-6 l=18.2e-6 m=16

* OTA1 auto-zero and reset
Xaz1p A1P G1P AZ AZB VDD VSS sw_tg
Xaz1n A1N G1N AZ AZB VDD VSS sw_tg
Xs1p S1P VCMI SCM SCMB VSS sw_top
Xs1n S1N VCMI SCM SCMB VSS sw_top
Xr2s S1P S1N C2RST C2RSTB VSS sw_top
Xr2a A1P A1N C2RST C2RSTB VDD VSS sw_tg

* OTA2 auto-zero and reset
Xaz2p A2P G2P AZ AZB VDD VSS sw_tg
Xaz2n A2N G2N AZ AZB VDD VSS sw_tg
Xs2p S2P VCMI SCM SCMB VSS sw_top
Xs2n S2N VCMI SCM SCMB VSS sw_top
Xr4s S2P S2N C4RST C4RSTB VSS sw_top
Xr4a A2P A2N C4RST C4RSTB VDD VSS sw_tg

* C1 top; the transfer switch is two cells wide for settling at ss_cold
Xc1tsp C1TP S1P C1TS C1TSB VSS sw_top
Xc1tsp2 C1TP S1P C1TS C1TSB VSS sw_top
Xc1tsn C1TN S1N C1TS C1TSB VSS sw_top
Xc1tsn2 C1TN S1N C1TS C1TSB VSS sw_top
Xc1tcp C1TP VCMI C1TC C1TCB VSS sw_top
Xc1tcn C1TN VCMI C1TC C1TCB VSS sw_top

* C1 bottom. A gate at VCM is near threshold on both sides at ss_cold (4.1 kOhm), and
* the transfer's full step passes it, so the VCM switch is three cells wide.
Xc1brp C1BP VREFP C1BR C1BRB VDD VSS sw_tg
Xc1brn C1BN VREFN C1BR C1BRB VDD VSS sw_tg
Xc1bap C1BP A2P C1BA C1BAB VDD VSS sw_tg
Xc1ban C1BN A2N C1BA C1BAB VDD VSS sw_tg
Xc1bcp C1BP VCM C1BC C1BCB VDD VSS sw_tg
Xc1bcp2 C1BP VCM C1BC C1BCB VDD VSS sw_tg
Xc1bcp3 C1BP VCM C1BC C1BCB VDD VSS sw_tg
Xc1bcn C1BN VCM C1BC C1BCB VDD VSS sw_tg
Xc1bcn2 C1BN VCM C1BC C1BCB VDD VSS sw_tg
Xc1bcn3 C1BN VCM C1BC C1BCB VDD VSS sw_tg

* C3 top
Xc3tsp C3TP S2P C3TS C3TSB VSS sw_top
Xc3tsp2 C3TP S2P C3TS C3TSB VSS sw_top
Xc3tsn C3TN S2N C3TS C3TSB VSS sw_top
Xc3tsn2 C3TN S2N C3TS C3TSB VSS sw_top
Xc3tcp C3TP VCMI C3TC C3TCB VSS sw_top
Xc3tcn C3TN VCMI C3TC C3TCB VSS sw_top

* C3 bottom and the input mux
Xc3bvp C3BP VINP C3BV C3BVB VDD VSS sw_tg
Xc3bvn C3BN VINN C3BV C3BVB VDD VSS sw_tg
Xc3brp C3BP VREFP C3BR C3BRB VDD VSS sw_tg
Xc3brn C3BN VREFN C3BR C3BRB VDD VSS sw_tg
Xc3bcp C3BP VCM C3BC C3BCB VDD VSS sw_tg
Xc3bcp2 C3BP VCM C3BC C3BCB VDD VSS sw_tg
Xc3bcp3 C3BP VCM C3BC C3BCB VDD VSS sw_tg
Xc3bcn C3BN VCM C3BC C3BCB VDD VSS sw_tg
Xc3bcn2 C3BN VCM C3BC C3BCB VDD VSS sw_tg
Xc3bcn3 C3BN VCM C3BC C3BCB VDD VSS sw_tg
Xc3bap C3BP A1P C3BA C3BAB VDD VSS sw_tg
Xc3ban C3BN A1N C3BA C3BAB VDD VSS sw_tg
Xc3bxp C3BP A1N C3BX C3BXB VDD VSS sw_tg
Xc3bxn C3BN A1P C3BX C3BXB VDD VSS sw_tg

* C5 top
Xc5tsp C5TP S1P C5TS C5TSB VSS sw_top
Xc5tsn C5TN S1N C5TS C5TSB VSS sw_top
Xc5tcp C5TP VCMI C5TC C5TCB VSS sw_top
Xc5tcn C5TN VCMI C5TC C5TCB VSS sw_top

* C5 bottom, straight or crossed by the decision
Xc5bcp C5BP VCM C5BC C5BCB VDD VSS sw_tg
Xc5bcn C5BN VCM C5BC C5BCB VDD VSS sw_tg
Xc5bsp C5BP A2P C5BS C5BSB VDD VSS sw_tg
Xc5bsn C5BN A2N C5BS C5BSB VDD VSS sw_tg
Xc5bxp C5BP A2N C5BX C5BXB VDD VSS sw_tg
Xc5bxn C5BN A2P C5BX C5BXB VDD VSS sw_tg

* estimated wire loads outside the drawn array, whose plates come with its extraction
XWs1p S1P VSS cparasitic c=15f
XWs1n S1N VSS cparasitic c=15f
XWs2p S2P VSS cparasitic c=15f
XWs2n S2N VSS cparasitic c=15f
XWg1p G1P VSS cparasitic c=5f
XWg1n G1N VSS cparasitic c=5f
XWg2p G2P VSS cparasitic c=5f
XWg2n G2N VSS cparasitic c=5f
XWa1p A1P VSS cparasitic c=30f
XWa1n A1N VSS cparasitic c=30f
XWa2p A2P VSS cparasitic c=30f
XWa2n A2N VSS cparasitic c=30f
XWvcmi VCMI VSS cparasitic c=40f

.ends network
