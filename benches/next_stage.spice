* Next stage on each OTA output for the OTA benches: its C1 sampling onto VCMI, its C5 bottom
* plate and CO3 into the preamp gate. NEXT closes the sampling switches and the comparator's
* 20 um input switch, which stands at the CO3 side; the preamp gate sits at VCMO. The driven
* stage (stage_loop) times NEXT, and the stage held in one phase (ota_stage) ties it high.
.subckt next_stage VDD VSS VCMI VCMO OUTP OUTN NEXT
XL1P OUTP T1P cap_cmim w=18.2u l=18.2u m=4
XL5P OUTP T5P cap_cmim w=18.2u l=18.2u m=2
XL3P OUTP PGP cap_cmim w=18.2u l=18.2u m=2
XT1P T1P VCMI NEXT VSS VSS sw_top
XT5P T5P VCMI NEXT VSS VSS sw_top
XPGP PGP NEXT VCMO VSS sg13_lv_nmos w=20u l=0.13u ng=2 m=1
XL1N OUTN T1N cap_cmim w=18.2u l=18.2u m=4
XL5N OUTN T5N cap_cmim w=18.2u l=18.2u m=2
XL3N OUTN PGN cap_cmim w=18.2u l=18.2u m=2
XT1N T1N VCMI NEXT VSS VSS sw_top
XT5N T5N VCMI NEXT VSS VSS sw_top
XPGN PGN NEXT VCMO VSS sg13_lv_nmos w=20u l=0.13u ng=2 m=1

* wiring of the preamp gate side
XWPGP PGP VSS cparasitic c=50f
XWPGN PGN VSS cparasitic c=50f
.ends next_stage
