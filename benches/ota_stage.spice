* OTA1 stage of the loop for the OTA benches: switch cells, capacitors and loads as in the network

.include next_stage.spice

* Transfer phase: C2 closes the loop from the output to the summing node, C1's top plate joins the
* summing node and its bottom plate sits on VCM, CO runs from the summing node to the gate node a
* (the OTA input pin is g). The summing-node (scm) and auto-zero (az) gates are ports, and the
* auto-zero gate closes through a source of vod, so that it stores an output of +-vod on CO.
.subckt stage vdd vcmi vcmo vcmr ib ap an gp gn outp outn sp sn scm scmb az azb vod=0
xota vdd 0 gp gn outp outn vcmo ib ota
xc1p tp bp cap_cmim w=18.2u l=18.2u m=4
xc2p sp outp cap_cmim w=18.2u l=18.2u m=4
xcop ap sp cap_cmim w=18.2u l=18.2u m=16
xc1n tn bn cap_cmim w=18.2u l=18.2u m=4
xc2n sn outn cap_cmim w=18.2u l=18.2u m=4
xcon an sn cap_cmim w=18.2u l=18.2u m=16

* open: C1 top to VCMI, resets, sampling; closed: C1 top plate, C1 bottom plate to VCM,
* as wide as in the network
xscmp sp vcmi scm scmb 0 sw_top
xscmn sn vcmi scm scmb 0 sw_top
xtcp tp vcmi 0 vdd 0 sw_top
xtcn tn vcmi 0 vdd 0 sw_top
xtsp tp sp vdd 0 0 sw_top
xtsp2 tp sp vdd 0 0 sw_top
xtsn tn sn vdd 0 0 sw_top
xtsn2 tn sn vdd 0 0 sw_top
xrs sp sn 0 vdd 0 sw_top
xra outp outn 0 vdd vdd 0 sw_tg
voffp outp azp {vod}
voffn outn azn {-vod}
xazp azp ap az azb vdd 0 sw_tg
xazn azn an az azb vdd 0 sw_tg
xsmp bp vcmr 0 vdd vdd 0 sw_tg
xsmn bn vcmr 0 vdd vdd 0 sw_tg
xtrp bp vcmr vdd 0 vdd 0 sw_tg
xtrp2 bp vcmr vdd 0 vdd 0 sw_tg
xtrp3 bp vcmr vdd 0 vdd 0 sw_tg
xtrn bn vcmr vdd 0 vdd 0 sw_tg
xtrn2 bn vcmr vdd 0 vdd 0 sw_tg
xtrn3 bn vcmr vdd 0 vdd 0 sw_tg

xload vdd 0 vcmi vcmo outp outn vdd next_stage
xwsp sp 0 cparasitic c=15f
xwsn sn 0 cparasitic c=15f
xwap ap 0 cparasitic c=5f
xwan an 0 cparasitic c=5f
xwop outp 0 cparasitic c=30f
xwon outn 0 cparasitic c=30f
xwtp tp 0 cparasitic c=5f
xwtn tn 0 cparasitic c=5f
xwbp bp 0 cparasitic c=10f
xwbn bn 0 cparasitic c=10f
.ends stage
