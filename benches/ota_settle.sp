* ota_settle: OTA as the running first stage, 0.5 V steps of each sign, next stage as its load

.include ../spice/clocks.spice
.include bias_feed.spice
.include stage_loop.spice

.param period={1/fclk}
.param half={0.5/fclk}
.csparam period={1/fclk}
.csparam tend={8/fclk}

* supplies, references and bias
vdd vdd 0 {vdd}
vcm_src vcm_s 0 {vcm}
rcm_ota vcm_s vcmo 50
rcm_ref vcm_s vcmr 50
xbias vdd 0 vcmo ib vcmi bias_ota

* sampled input: +-0.25 V a side for the first conversion, swapped in cycle 3 for the second
vinp_src vinp_s 0 pwl(0 {vcm+0.25} {3.5*period} {vcm+0.25} {3.5*period+1n} {vcm-0.25})
vinn_src vinn_s 0 pwl(0 {vcm-0.25} {3.5*period} {vcm-0.25} {3.5*period+1n} {vcm+0.25})
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* CLK starts in phi1 of cycle 0, so the phase generator has one operating point
vclk clk_s 0 pulse({vdd} 0 {half} 1n 1n {half-1n} {period})
rclk clk_s clk 50
xclk vdd 0 clk p1e p2e p1l p2l clocks

* Enables as the sequencer sets them, 5 ns after the phase edge that clocks them: a phi1
* enable changes at the start of the phi2 before it, a phi2 enable at the start of its
* own cycle. Cycles 0 to 3 and again 4 to 7: auto-zero, sampling and C2 reset, transfer in
* the second half of cycle 2, hold.
.param de=5n
.func up1(c) {(c-1)*period + half + de}
.func up2(c) {c*period + de}
vaz1 eaz1_s 0 pwl(0 {vdd} {up1(1)} {vdd} {up1(1)+1n} 0 {up1(4)} 0 {up1(4)+1n} {vdd} {up1(5)} {vdd} {up1(5)+1n} 0)
vaz2 eaz2_s 0 pwl(0 {vdd} {up2(1)} {vdd} {up2(1)+1n} 0 {up2(4)} 0 {up2(4)+1n} {vdd} {up2(5)} {vdd} {up2(5)+1n} 0)
vrs1 ers1_s 0 pwl(0 0 {up1(1)} 0 {up1(1)+1n} {vdd} {up1(3)} {vdd} {up1(3)+1n} 0
+ {up1(5)} 0 {up1(5)+1n} {vdd} {up1(7)} {vdd} {up1(7)+1n} 0)
vrs2 ers2_s 0 pwl(0 0 {up2(1)} 0 {up2(1)+1n} {vdd} {up2(2)} {vdd} {up2(2)+1n} 0
+ {up2(5)} 0 {up2(5)+1n} {vdd} {up2(6)} {vdd} {up2(6)+1n} 0)
vsm1 esm1_s 0 pwl(0 0 {up1(1)} 0 {up1(1)+1n} {vdd} {up1(2)} {vdd} {up1(2)+1n} 0
+ {up1(5)} 0 {up1(5)+1n} {vdd} {up1(6)} {vdd} {up1(6)+1n} 0)
vsm2 esm2_s 0 pwl(0 0 {up2(1)} 0 {up2(1)+1n} {vdd} {up2(2)} {vdd} {up2(2)+1n} 0
+ {up2(5)} 0 {up2(5)+1n} {vdd} {up2(6)} {vdd} {up2(6)+1n} 0)
vtr2 etr2_s 0 pwl(0 0 {up2(2)} 0 {up2(2)+1n} {vdd} {up2(3)} {vdd} {up2(3)+1n} 0
+ {up2(6)} 0 {up2(6)+1n} {vdd} {up2(7)} {vdd} {up2(7)+1n} 0)
raz1 eaz1_s eaz1 50
raz2 eaz2_s eaz2 50
rrs1 ers1_s ers1 50
rrs2 ers2_s ers2 50
rsm1 esm1_s esm1 50
rsm2 esm2_s esm2 50
rtr2 etr2_s etr2 50

* device under test, its supply through a probe
vprobe vdd vdd_ota 0
xota vdd_ota 0 gp gn outp outn vcmo ib
+ sense1e sense1eb sense2e sense2eb sense1l sense1lb sense2l sense2lb ota

* OTA1's common-mode refresh: dividers refreshed in phi1 and joined in phi2, so the
* transfer of cycle 2 falls in the joining half; the sense gates hold their DC level
* through 1 TOhm (bench only), which sets the operating point and nothing else
xsense vdd 0 p1e p2e p1l p2l sense1e sense1eb sense2e sense2eb sense1l sense1lb sense2l sense2lb drv_sense
xhold xota.sgp xota.sgn xota.vsb outp outn vcmo sense_hold rpath=1e12

vnext next_s 0 {vdd}
rnext next_s next 50
xstage vdd 0 vcmo vcmr vcmi vinp vinn gp gn sp sn outp outn p1e p2e p1l p2l
+ eaz1 eaz2 ers1 ers2 esm1 esm2 etr2 next stage_loop

.control
set num_threads=1

* With the phase generator in the deck, gmin and source stepping end in NaN at ss_cold, so
* the operating point comes from a transient with the supplies ramped over 200 ns.
save outp outn vprobe#branch
optran 0 0 0 5n 4u 200n
tran 0.2n $&tend 0 1n
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2

* supply of the OTA alone in auto-zero, IB excluded
meas tran idd avg i(vprobe) from=100n to=290n
let ota_supply_ua = idd * 1e6
print ota_supply_ua

* Each step is timed from the start of its transfer to the last time it is 0.5 mV from
* its final value, read at the end of the hold. A step still outside the band when the
* transfer ends reads 1e4, because the charge left on C1 is lost there.
let tedge = 2.5 * period
let tread = 4 * period - 20n
let tlast = 4 * period - 2n
let tstop = 3 * period - 2n
meas tran fin_pos avg vd from=$&tread to=$&tlast
meas tran cm_pos avg vc from=$&tread to=$&tlast
let err = abs(vd - fin_pos)
let ts_pos = 0
meas tran ts_pos when err=0.5m cross=last from=$&tedge to=$&tstop
meas tran end_pos find err at=$&tstop
if ts_pos gt tedge and end_pos lt 0.5m
  let t_settle_ns = (ts_pos - tedge) * 1e9
else
  let t_settle_ns = 1e4
end
print t_settle_ns
let step_pos_v = fin_pos
let outcm_pos_v = cm_pos
print step_pos_v outcm_pos_v

let tedge = 6.5 * period
let tread = 8 * period - 20n
let tlast = 8 * period - 2n
let tstop = 7 * period - 2n
meas tran fin_neg avg vd from=$&tread to=$&tlast
meas tran cm_neg avg vc from=$&tread to=$&tlast
let err = abs(vd - fin_neg)
let ts_neg = 0
meas tran ts_neg when err=0.5m cross=last from=$&tedge to=$&tstop
meas tran end_neg find err at=$&tstop
if ts_neg gt tedge and end_neg lt 0.5m
  let t_settle_ns = (ts_neg - tedge) * 1e9
else
  let t_settle_ns = 1e4
end
print t_settle_ns
let step_neg_v = fin_neg
let outcm_neg_v = cm_neg
print step_neg_v outcm_neg_v
.endc

.end
