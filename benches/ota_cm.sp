* ota_cm: OTA output common mode with the divider refresh running, outputs at 0 and +-0.25 V per side

.include ../spice/clocks.spice
.include bias_feed.spice
.include ota_stage.spice

* references and a lean bias cell per copy
.subckt refs vdd vcmo vcmr vcmi ib
vcm_src vcm_s 0 {vcm}
rcm_ota vcm_s vcmo 50
rcm_ref vcm_s vcmr 50
xbias vdd 0 vcmo ib vcmi bias_ota_lean
.ends refs

* Replicas of the sense devices and tails, driven from copies of the OTA's nodes, so that their
* saturation margins can be read on the schematic and the extracted OTA alike.
.subckt margins sgp sgn vsb sa1 sa2 sb1 sb2 cmd cmf vbn
ecg1 g1 0 sgp 0 1
ecg2 g2 0 sgn 0 1
ecvsb gv 0 vsb 0 1
ecs1 s1 0 sa1 0 1
ecs2 s2 0 sa2 0 1
ecs3 s3 0 sb1 0 1
ecs4 s4 0 sb2 0 1
ecd d5 0 cmf 0 1
ecdd d7 0 cmd 0 1
ecb b6 0 vbn 0 1
xsa d7 g1 s1 0 sg13_lv_nmos w=30u l=1.5u ng=2 m=1
xra d5 gv s2 0 sg13_lv_nmos w=30u l=1.5u ng=2 m=1
xsb d7 g2 s3 0 sg13_lv_nmos w=30u l=1.5u ng=2 m=1
xrb d5 gv s4 0 sg13_lv_nmos w=30u l=1.5u ng=2 m=1
xta1 s1 b6 0 0 sg13_lv_nmos w=20u l=2u ng=2 m=1
xta2 s2 b6 0 0 sg13_lv_nmos w=20u l=2u ng=2 m=1
xtb1 s3 b6 0 0 sg13_lv_nmos w=20u l=2u ng=2 m=1
xtb2 s4 b6 0 0 sg13_lv_nmos w=20u l=2u ng=2 m=1
.ends margins

* OTA1's refresh groups: refresh in phi1, join in phi2, gate side on the early phases
.subckt refresh_drv vdd p1e p2e p1l p2l gr grb gj gjb or orb oj ojb
xdgr vdd 0 vdd p1e 0 p2e gr grb drv
xdgj vdd 0 0 p1e vdd p2e gj gjb drv
xdor vdd 0 vdd p1l 0 p2l or orb drv
xdoj vdd 0 0 p1l vdd p2l oj ojb drv
.ends refresh_drv

vdd vdd 0 {vdd}

* clock from 50 Ohm with 1 ns edges, low at the start
.param tclk = {1 / fclk}
.csparam fclock = {fclk}
vclk clk_s 0 pulse(0 {vdd} {tclk / 2} 1n 1n {tclk / 2 - 1n} {tclk})
rclk clk_s clk 50
xclk vdd 0 clk p1e p2e p1l p2l clocks

* The whole bench finds no operating point from zero, so the phase generator is given its
* state with CLK low (phi2 high) as a start.
.nodeset v(clk)=0 v(xclk.clkb)={vdd} v(xclk.x1)=0 v(p1e)=0 v(xclk.d1)=0 v(p1l)=0
+ v(xclk.h1a)=0 v(xclk.h1b)=0 v(xclk.h1c)=0 v(xclk.f1)=0
.nodeset v(xclk.x2)={vdd} v(p2e)={vdd} v(xclk.d2)={vdd} v(p2l)={vdd}
+ v(xclk.h2a)={vdd} v(xclk.h2b)={vdd} v(xclk.h2c)={vdd} v(xclk.f2)={vdd}

* Start: auto-zero and summing-node switches closed, the auto-zero storing +-vod, and each sense
* gate held at VSB + (OUT - VCM)/2 through a switch of its own (bench only). All of them open
* at 40 ns, so the outputs hold +-vod and the sense gates live on the refresh alone.
vst st_s 0 pwl(0 {vdd} 40n {vdd} 41n 0)
rst st_s st_e 50
xdst vdd 0 st_e vdd 0 0 st stb drv_az

* copies a, b, c: transfer phase with the outputs at 0, +0.25 and -0.25 V per side
.subckt cm_copy vdd p1e p2e p1l p2l st stb outp outn vcmo vod=0
xref vdd vcmo vcmr vcmi ib refs
xdrv vdd p1e p2e p1l p2l gr grb gj gjb or orb oj ojb refresh_drv
xst vdd vcmi vcmo vcmr ib a_p a_n a_p a_n outp outn sp sn st stb st stb
+ gr grb gj gjb or orb oj ojb stage vod={vod}
xsrc xst.xota.vsb outp outn vcmo hp hn sense_src
xhp hp xst.xota.sgp st stb 0 sw_top
xhn hn xst.xota.sgn st stb 0 sw_top
xm xst.xota.sgp xst.xota.sgn xst.xota.vsb xst.xota.sa1 xst.xota.sa2 xst.xota.sb1 xst.xota.sb2
+ xst.xota.cmd xst.xota.cmf xst.xota.vbn margins
.ends cm_copy
xa vdd p1e p2e p1l p2l st stb outp_a outn_a vcmo_a cm_copy vod=0
xb vdd p1e p2e p1l p2l st stb outp_b outn_b vcmo_b cm_copy vod=0.25
xc vdd p1e p2e p1l p2l st stb outp_c outn_c vcmo_c cm_copy vod=-0.25

.control
set num_threads=1
set copies = ( a b c )

* saturation margins at the starting point
op
foreach s $copies
  let vsb_v = v(x{$s}.xst.xota.vsb)
  print vsb_v
  foreach d sa ra sb rb ta1 ta2 tb1 tb2
    let sat_margin_mv = 1000 * @n.x{$s}.xm.x{$d}.nsg13_lv_nmos[vsat]
    print sat_margin_mv
  end
end

* Nine clock periods from the operating point. CLK is low in the first half of each period, so
* OTA1 joins (phi2) then and refreshes (phi1) in the second half; the judged states are the ends
* of the last join and the last refresh half.
save outp_a outn_a outp_b outn_b outp_c outn_c vcmo_a vcmo_b vcmo_c
+ xa.xst.xota.sgp xa.xst.xota.sgn xb.xst.xota.sgp xb.xst.xota.sgn xc.xst.xota.sgp xc.xst.xota.sgn
+ xa.xst.xota.vsb xb.xst.xota.vsb xc.xst.xota.vsb
let tstop = 9 / fclock
tran 0.5n $&tstop
let tc = 1 / fclock
let tstop = 9 * tc
let t_join = 8.5 * tc - 5n
let t_ref = 9 * tc - 5n
let t_last = 8 * tc
foreach s $copies
  let cm = 1000 * ((v(outp_{$s}) + v(outn_{$s})) / 2 - v(vcmo_{$s}))
  meas tran cm_join find cm at=$&t_join
  meas tran cm_ref find cm at=$&t_ref
  let cm_err_mv = cm_join
  print cm_err_mv
  let cm_err_mv = cm_ref
  print cm_err_mv
  let sg = v(x{$s}.xst.xota.sgp)
  meas tran sgp_max max sg from=$&t_last to=$&tstop
  let sg = v(x{$s}.xst.xota.sgn)
  meas tran sgn_max max sg from=$&t_last to=$&tstop
  let sense_gate_max_v = max(sgp_max, sgn_max)
  print sense_gate_max_v
  let vsb = v(x{$s}.xst.xota.vsb)
  meas tran vsb_end find vsb at=$&t_ref
  let vsb_v = vsb_end
  print vsb_v
end
.endc

.end
