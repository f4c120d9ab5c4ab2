* Non-overlapping phases from CLK, kit standard cells

.subckt clocks VDD VSS CLK P1E P2E P1L P2L

* input
Xinv CLKB CLK VDD VSS sg13g2_inv_1

* phi1: rises once the delayed phi2 is down. Four of the kit's longest delay
* cells in each feedback keep the gap above 1 ns at ff, -40 C, 1.32 V (1.16 ns).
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
* in phi2 when E2 is set. G drives NMOS gates, GB the PMOS side of transmission gates.
.subckt drv VDD VSS E1 P1 E2 P2 G GB
Xgate GB E1 P1 E2 P2 VDD VSS sg13g2_a22oi_1
Xinv G GB VDD VSS sg13g2_inv_2
XW1 G VSS cparasitic c=20f
XW2 GB VSS cparasitic c=20f
.ends drv
