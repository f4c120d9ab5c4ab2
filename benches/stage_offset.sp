* stage_offset: offset of one running stage after auto-zero and switch injection

.include ../spice/clocks.spice
.include bias_feed.spice
.include stage_loop.spice

.param period={1/fclk}
.param half={0.5/fclk}
.csparam period={1/fclk}
.csparam tend={3/fclk}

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

* CLK starts in phi1 of cycle 0, so the phase generator has one operating point
vclk clk_s 0 pulse({vdd} 0 {half} 1n 1n {half-1n} {period})
rclk clk_s clk 50
xclk vdd 0 clk p1e p2e p1l p2l clocks

* Enables of cycles 0 to 2 as the sequencer sets them, 5 ns after the phase edge that
* clocks them: auto-zero in cycle 0, C2 reset and sampling in cycle 1 and the first half
* of cycle 2, transfer in the second half of cycle 2.
.param de=5n
.param e1={half + de}
.param e2={period + de}
.param e3={period + half + de}
.param e4={2*period + de}
vaz1 eaz1_s 0 pwl(0 {vdd} {e1} {vdd} {e1+1n} 0)
vaz2 eaz2_s 0 pwl(0 {vdd} {e2} {vdd} {e2+1n} 0)
vrs1 ers1_s 0 pwl(0 0 {e1} 0 {e1+1n} {vdd})
vrs2 ers2_s 0 pwl(0 0 {e2} 0 {e2+1n} {vdd} {e4} {vdd} {e4+1n} 0)
vsm1 esm1_s 0 pwl(0 0 {e1} 0 {e1+1n} {vdd} {e3} {vdd} {e3+1n} 0)
vsm2 esm2_s 0 pwl(0 0 {e2} 0 {e2+1n} {vdd} {e4} {vdd} {e4+1n} 0)
vtr2 etr2_s 0 pwl(0 0 {e4} 0 {e4+1n} {vdd})
raz1 eaz1_s eaz1 50
raz2 eaz2_s eaz2 50
rrs1 ers1_s ers1 50
rrs2 ers2_s ers2 50
rsm1 esm1_s esm1 50
rsm2 esm2_s esm2 50
rtr2 etr2_s etr2 50

* stage under test
xota vdd 0 gp gn outp outn vcmo ib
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
save outp outn
optran 0 0 0 5n 4u 200n
tran 0.5n $&tend 0 1n
let vd = v(outp) - v(outn)

* With C1 = C2 an offset at the summing node reaches the output twice, so half the output at
* the end of the transfer is the stage offset (v at S1, u at S2).
let tread = 3 * period - 20n
let tlast = 3 * period - 2n
meas tran vout avg vd from=$&tread to=$&tlast
let offset_uv = vout / 2 * 1e6
print offset_uv
.endc

.end
