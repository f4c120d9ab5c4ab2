* stage_offset: offset of one running stage after auto-zero and switch injection

.include bias_feed.spice

* supplies, references and bias
vdd vdd 0 {vdd}
vcm_src vcm_s 0 {vcm}
rcm_ota vcm_s vcmo 50
rcm_ref vcm_s vcmr 50
xbias vdd 0 vcmo ib vcmi bias_ota_lean

* zero input: both bottom plates sample VCM from a source of their own
vin_src vin_s 0 {vcm}
rinp vin_s vinp 50
rinn vin_s vinn 50

* phases of cycles 0 to 2 with 1 ns edges: auto-zero in cycle 0, C2 reset and C1 sampling in
* cycle 1 and the first half of cycle 2, transfer in the second half of cycle 2; top plates
* open 1.5 ns before the bottom plates
.param th=156.25n
vaz az_s 0 pwl(0 {vdd} {2*th-2.5n} {vdd} {2*th-1.5n} 0)
vscm scm_s 0 pwl(0 {vdd} {2*th-1n} {vdd} {2*th} 0)
vrst rst_s 0 pwl(0 0 {2*th+1n} 0 {2*th+2n} {vdd} {5*th-2.5n} {vdd} {5*th-1.5n} 0)
vtc tc_s 0 pwl(0 {vdd} {5*th-2.5n} {vdd} {5*th-1.5n} 0)
vbv bv_s 0 pwl(0 {vdd} {5*th-1n} {vdd} {5*th} 0)
vts ts_s 0 pwl(0 0 {5*th+1n} 0 {5*th+2n} {vdd})
vbc bc_s 0 pwl(0 0 {5*th+1.5n} 0 {5*th+2.5n} {vdd})
vnext next_s 0 {vdd}
raz az_s az 100
rscm scm_s scm 100
rrst rst_s rst 100
rtc tc_s tc 100
rbv bv_s bv 100
rts ts_s ts 100
rbc bc_s bc 100
rnext next_s next 100
xiaz azb az vdd 0 sw_inv
xiscm scmb scm vdd 0 sw_inv
xirst rstb rst vdd 0 sw_inv
xitc tcb tc vdd 0 sw_inv
xibv bvb bv vdd 0 sw_inv
xits tsb ts vdd 0 sw_inv
xibc bcb bc vdd 0 sw_inv
.subckt sw_inv out in vdd vss
xmn out in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmp out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
.ends

* stage under test
xota vdd 0 gp gn outp outn vcmo ib ota
xcop gp sp cap_cmim w=18.2u l=18.2u m=16
xcon gn sn cap_cmim w=18.2u l=18.2u m=16
xc1p tp bp cap_cmim w=18.2u l=18.2u m=4
xc1n tn bn cap_cmim w=18.2u l=18.2u m=4
xc2p sp outp cap_cmim w=18.2u l=18.2u m=4
xc2n sn outn cap_cmim w=18.2u l=18.2u m=4

* auto-zero and summing-node precharge
xazp outp gp az azb vdd 0 sw_tg
xazn outn gn az azb vdd 0 sw_tg
xscmp sp vcmi scm scmb 0 sw_top
xscmn sn vcmi scm scmb 0 sw_top

* C2 reset: summing nodes together, outputs together
xrs sp sn rst rstb 0 sw_top
xra outp outn rst rstb vdd 0 sw_tg

* C1 top plate and bottom plate
xtcp tp vcmi tc tcb 0 sw_top
xtcn tn vcmi tc tcb 0 sw_top
xtsp tp sp ts tsb 0 sw_top
xtsn tn sn ts tsb 0 sw_top
xbvp bp vinp bv bvb vdd 0 sw_tg
xbvn bn vinn bv bvb vdd 0 sw_tg
xbcp bp vcmr bc bcb vdd 0 sw_tg
xbcn bn vcmr bc bcb vdd 0 sw_tg

* next stage on each output: its C1 sampling, C5 bottom plate, CO3 into the preamp gate
xl1p outp t1p cap_cmim w=18.2u l=18.2u m=4
xl5p outp t5p cap_cmim w=18.2u l=18.2u m=2
xl3p outp pgp cap_cmim w=18.2u l=18.2u m=2
xmt1p t1p next vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmt5p t5p next vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmpgp pgp next vcmo 0 sg13_lv_nmos w=20u l=0.13u ng=2 m=1
xl1n outn t1n cap_cmim w=18.2u l=18.2u m=4
xl5n outn t5n cap_cmim w=18.2u l=18.2u m=2
xl3n outn pgn cap_cmim w=18.2u l=18.2u m=2
xmt1n t1n next vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmt5n t5n next vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmpgn pgn next vcmo 0 sg13_lv_nmos w=20u l=0.13u ng=2 m=1

* wiring, as in the network
xwsp sp 0 cparasitic c=15f
xwsn sn 0 cparasitic c=15f
xwgp gp 0 cparasitic c=5f
xwgn gn 0 cparasitic c=5f
xwop outp 0 cparasitic c=50f
xwon outn 0 cparasitic c=50f
xwtp tp 0 cparasitic c=5f
xwtn tn 0 cparasitic c=5f
xwbp bp 0 cparasitic c=10f
xwbn bn 0 cparasitic c=10f

.control
tran 0.5n 937.5n 0 0.5n
let vd = v(outp) - v(outn)

* With C1 = C2 an offset at the summing node reaches the output twice, so half the output at
* the end of the transfer is the stage offset (v at S1, u at S2).
meas tran vout avg vd from=917n to=935n
let offset_uv = vout / 2 * 1e6
print offset_uv
.endc

.end
