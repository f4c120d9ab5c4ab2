* ota_settle: OTA as a unity-gain charge-transfer stage with the OTA2 output load

.include bias_feed.spice

* supplies, references and bias
vdd vdd 0 {vdd}
vcm_src vcm_s 0 {vcm}
rcm_ota vcm_s vcmo 50
rcm_ref vcm_s vcmr 50
xbias vdd 0 vcmo ib vcmi bias_ota

* input: +-0.25 V per side in the first cycle, swapped in the second
vinp_src vinp_s 0 pwl(0 {vcm+0.25} 1700n {vcm+0.25} 1701n {vcm-0.25})
vinn_src vinn_s 0 pwl(0 {vcm-0.25} 1700n {vcm-0.25} 1701n {vcm+0.25})
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* clocks: 1 ns edges, 100 ohm drive
* az opens 3 ns before the summing-node switch and the sampling gates, transfer starts 3 ns later
vaz az_s 0 pulse({vdd} 0 299n 1n 1n 1399n 1700n)
vazb azb_s 0 pulse(0 {vdd} 299n 1n 1n 1399n 1700n)
vs1 s1_s 0 pulse({vdd} 0 302n 1n 1n 1396n 1700n)
vs1b s1b_s 0 pulse(0 {vdd} 302n 1n 1n 1396n 1700n)
vtr tr_s 0 pulse(0 {vdd} 306n 1n 1n 1388n 1700n)
vtrb trb_s 0 pulse({vdd} 0 306n 1n 1n 1388n 1700n)
vnext next_s 0 {vdd}
raz az_s az 100
razb azb_s azb 100
rs1 s1_s s1 100
rs1b s1b_s s1b 100
rtr tr_s tr 100
rtrb trb_s trb 100
rnext next_s next 100

* device under test, its supply through a probe
vprobe vdd vdd_ota 0
xota vdd_ota 0 gp gn outp outn vcmo ib ota

* P side: C1 and C2 at 2 pF, CO at 8 pF
xc1p sp bp cap_cmim w=18.2u l=18.2u m=4
xc2p sp outp cap_cmim w=18.2u l=18.2u m=4
xcop gp sp cap_cmim w=18.2u l=18.2u m=16
xmsp sp s1 vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xmazpn outp az gp 0 sg13_lv_nmos w=40u l=0.13u ng=4 m=1
xmazpp outp azb gp vdd sg13_lv_pmos w=80u l=0.13u ng=8 m=1
xmsmpn vinp s1 bp 0 sg13_lv_nmos w=40u l=0.13u ng=4 m=1
xmsmpp vinp s1b bp vdd sg13_lv_pmos w=80u l=0.13u ng=8 m=1
xmtrpn vcmr tr bp 0 sg13_lv_nmos w=40u l=0.13u ng=4 m=1
xmtrpp vcmr trb bp vdd sg13_lv_pmos w=80u l=0.13u ng=8 m=1

* N side
xc1n sn bn cap_cmim w=18.2u l=18.2u m=4
xc2n sn outn cap_cmim w=18.2u l=18.2u m=4
xcon gn sn cap_cmim w=18.2u l=18.2u m=16
xmsn sn s1 vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xmaznn outn az gn 0 sg13_lv_nmos w=40u l=0.13u ng=4 m=1
xmaznp outn azb gn vdd sg13_lv_pmos w=80u l=0.13u ng=8 m=1
xmsmnn vinn s1 bn 0 sg13_lv_nmos w=40u l=0.13u ng=4 m=1
xmsmnp vinn s1b bn vdd sg13_lv_pmos w=80u l=0.13u ng=8 m=1
xmtrnn vcmr tr bn 0 sg13_lv_nmos w=40u l=0.13u ng=4 m=1
xmtrnp vcmr trb bn vdd sg13_lv_pmos w=80u l=0.13u ng=8 m=1

* next stage on each output: its C1 sampling, C5 bottom plate, CO3 into the preamp gate, wiring
xl1p outp t1p cap_cmim w=18.2u l=18.2u m=4
xl5p outp t5p cap_cmim w=18.2u l=18.2u m=2
xl3p outp pgp cap_cmim w=18.2u l=18.2u m=2
xmt1p t1p next vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xmt5p t5p next vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xmpgp pgp next vcmo 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=1
xwpo outp 0 cparasitic c=20f
xwpg pgp 0 cparasitic c=50f
xl1n outn t1n cap_cmim w=18.2u l=18.2u m=4
xl5n outn t5n cap_cmim w=18.2u l=18.2u m=2
xl3n outn pgn cap_cmim w=18.2u l=18.2u m=2
xmt1n t1n next vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xmt5n t5n next vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xmpgn pgn next vcmo 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=1
xwno outn 0 cparasitic c=20f
xwng pgn 0 cparasitic c=50f

* summing-node and gate wiring
xwsp sp 0 cparasitic c=10f
xwsn sn 0 cparasitic c=10f
xwgp gp 0 cparasitic c=10f
xwgn gn 0 cparasitic c=10f

.control
tran 0.2n 3400n 0 0.2n
let vd = v(outp) - v(outn)

* supply of the OTA alone, IB excluded
meas tran idd avg i(vprobe) from=100n to=290n
let ota_supply_ua = idd * 1e6
print ota_supply_ua

* first transfer, +0.5 V
let tedge = 306n
meas tran fin_pos avg vd from=1600n to=1690n
let err = abs(vd - fin_pos)
let ts_pos = 0
meas tran ts_pos when err=0.5m cross=last from=306n to=1690n
if ts_pos > tedge
  let t_settle_ns = (ts_pos - tedge) * 1e9
else
  let t_settle_ns = 1e4
end
print t_settle_ns
let step_pos_v = fin_pos
print step_pos_v

* second transfer, -0.5 V
let tedge = 2006n
meas tran fin_neg avg vd from=3300n to=3390n
let err = abs(vd - fin_neg)
let ts_neg = 0
meas tran ts_neg when err=0.5m cross=last from=2006n to=3390n
if ts_neg > tedge
  let t_settle_ns = (ts_neg - tedge) * 1e9
else
  let t_settle_ns = 1e4
end
print t_settle_ns
let step_neg_v = fin_neg
print step_neg_v
.endc

.end
