* Non-overlapping phases from CLK, kit standard cells

.subckt clocks VDD VSS CLK P1E P2E P1L P2L

* input
Xinv CLKB CLK VDD VSS sg13g2_inv_1

* phi1: rises once the delayed phi2 is down. Four of the kit's longest delay
* cells in each feedback hold the gap from a late phase's fall to the other
* early phase's rise at 1.69 ns at tt and 1.12 ns at ff, -40 C, 1.32 V, with
* the core's drivers on the phase lines.
Xnor1 X1 CLKB F2 VDD VSS sg13g2_nor2_1
Xbufe1 P1E X1 VDD VSS sg13g2_buf_4
Xdly1 D1 P1E VDD VSS sg13g2_dlygate4sd1_1
Xbufl1 P1L D1 VDD VSS sg13g2_buf_4
Xgap1a H1a P1L VDD VSS sg13g2_dlygate4sd3_1
Xgap1b H1b H1a VDD VSS sg13g2_dlygate4sd3_1
Xgap1c H1c H1b VDD VSS sg13g2_dlygate4sd3_1
Xgap1d F1 H1c VDD VSS sg13g2_dlygate4sd3_1

* phi2
Xnor2 X2 CLK F1 VDD VSS sg13g2_nor2_1
Xbufe2 P2E X2 VDD VSS sg13g2_buf_4
Xdly2 D2 P2E VDD VSS sg13g2_dlygate4sd1_1
Xbufl2 P2L D2 VDD VSS sg13g2_buf_4
Xgap2a H2a P2L VDD VSS sg13g2_dlygate4sd3_1
Xgap2b H2b H2a VDD VSS sg13g2_dlygate4sd3_1
Xgap2c H2c H2b VDD VSS sg13g2_dlygate4sd3_1
Xgap2d F2 H2c VDD VSS sg13g2_dlygate4sd3_1

* wire loads of the phase lines across the array
XW1 P1E VSS cparasitic c=60f
XW2 P2E VSS cparasitic c=60f
XW3 P1L VSS cparasitic c=80f
XW4 P2L VSS cparasitic c=80f

.ends clocks

* One driver per switch group, shared by both sides: on in phi1 when E1 is set,
* in phi2 when E2 is set. G drives NMOS gates, GB the PMOS side of transmission
* gates and the dummies of the top-plate switches.

* Light loads: top-plate pairs, preamp reset, latch clock. GB follows G, so a top-plate
* dummy turns on only after its switch is off.
.subckt drv VDD VSS E1 P1 E2 P2 G GB
Xgate N E1 P1 E2 P2 VDD VSS sg13g2_a22oi_1
Xg G N VDD VSS sg13g2_inv_1
Xgb GB G VDD VSS sg13g2_inv_1
XW1 G VSS cparasitic c=20f
XW2 GB VSS cparasitic c=20f
.ends drv

* About 40 um of gate on G and 50 um on GB: resets and CON
.subckt drv_mid VDD VSS E1 P1 E2 P2 G GB
Xgate N E1 P1 E2 P2 VDD VSS sg13g2_a22oi_1
Xg G N VDD VSS sg13g2_inv_2
Xgb GB G VDD VSS sg13g2_inv_2
XW1 G VSS cparasitic c=20f
XW2 GB VSS cparasitic c=20f
.ends drv_mid

* bottom-plate pairs: 48 um of NMOS gate on G, 96 um of PMOS gate on GB
.subckt drv_tg VDD VSS E1 P1 E2 P2 G GB
Xgate N E1 P1 E2 P2 VDD VSS sg13g2_a22oi_1
Xg G N VDD VSS sg13g2_inv_2
Xgb GB G VDD VSS sg13g2_inv_4
XW1 G VSS cparasitic c=20f
XW2 GB VSS cparasitic c=20f
.ends drv_tg

* Groups that stay on across a phase change. E1 and E2 both set means on in
* both halves, so the and term keeps the switch closed through the
* non-overlap gap; the final opening still follows the phase, because the
* sequencer clears E1 at the start of the last half.
* Used for SCM: four top-plate switches and the comparator's two middle-node
* clamps, about 12 um of gate on G and on GB, so inv_1. A stronger driver
* would open SCM before the heavier auto-zero group has opened.
.subckt drv_hold VDD VSS E1 P1 E2 P2 G GB
Xboth H E1 E2 VDD VSS sg13g2_and2_1
Xgate N E1 P1 E2 P2 H VDD VSS sg13g2_a221oi_1
Xg G N VDD VSS sg13g2_inv_1
Xgb GB G VDD VSS sg13g2_inv_1
XW1 G VSS cparasitic c=20f
XW2 GB VSS cparasitic c=20f
.ends drv_hold

* auto-zero: four bottom-plate gates and the comparator's two series switches a
* side, 156 um of NMOS gate on G and 252 um of PMOS gate on GB. GB rises last,
* so it takes inv_16.
.subckt drv_az VDD VSS E1 P1 E2 P2 G GB
Xboth H E1 E2 VDD VSS sg13g2_and2_1
Xgate N E1 P1 E2 P2 H VDD VSS sg13g2_a221oi_1
Xg G N VDD VSS sg13g2_inv_4
Xgb GB G VDD VSS sg13g2_inv_16
XW1 G VSS cparasitic c=20f
XW2 GB VSS cparasitic c=20f
.ends drv_az

* CO3 outer plates to VCM while no enable of CON or of the latch is set. Those enables span from
* the phi2 before t1 to the phi2 of t2, so the plates leave VCM before CON closes and return only
* once the latch has fired.
.subckt drv_idle VDD VSS C1 C2 L1 G GB
Xany N C1 C2 L1 VDD VSS sg13g2_or3_1
Xg G N VDD VSS sg13g2_inv_2
Xgb GB G VDD VSS sg13g2_inv_2
XW1 G VSS cparasitic c=20f
XW2 GB VSS cparasitic c=20f
.ends drv_idle
