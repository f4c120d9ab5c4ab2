* ota_stab: OTA loop gains in the transfer, auto-zero and common-mode loops

.include bias_feed.spice
.include ota_stage.spice

* references and a bias cell per copy, so that an injection stays in its own copy
.subckt refs vdd vcmo vcmr vcmi ib vcm_s
rcm_ota vcm_s vcmo 50
vcm_ref vcmr_s 0 {vcm}
rcm_ref vcmr_s vcmr 50
xbias vdd 0 vcmo ib vcmi bias_ota
.ends

* Transfer phase with the summing-node and auto-zero gates open. DC comes from large inductors:
* the gate node from the output less vod (taken behind the open auto-zero gate), the summing node
* from VCMI, and each sense gate from VSB + (OUT - VCM)/2.
.subckt xfer vdd vcmi vcmo vcmr ib ap an gp gn outp outn gr grb gj gjb or orb oj ojb vod=0
xst vdd vcmi vcmo vcmr ib ap an gp gn outp outn sp sn 0 vdd 0 vdd gr grb gj gjb or orb oj ojb
+ stage vod={vod}
ldcp xst.azp ap 1e9
ldcn xst.azn an 1e9
lsp sp vcmi 1e9
lsn sn vcmi 1e9
xsrc xst.xota.vsb outp outn vcmo hp hn sense_src
lhp hp xst.xota.sgp 1e9
lhn hn xst.xota.sgn 1e9
.ends xfer

* auto-zero phase: output tied to the gate node through the auto-zero gate, summing node on VCMI
.subckt az vdd vcmi vcmo vcmr ib ap an gp gn outp outn gr grb gj gjb or orb oj ojb
xst vdd vcmi vcmo vcmr ib ap an gp gn outp outn sp sn vdd 0 vdd 0 gr grb gj gjb or orb oj ojb
+ stage vod=0
xsrc xst.xota.vsb outp outn vcmo hp hn sense_src
lhp hp xst.xota.sgp 1e9
lhn hn xst.xota.sgn 1e9
.ends az

vdd vdd 0 {vdd}

* Copies a, b, c: dividers joined (CR1 across CS, CR2 across CP), outputs at 0, +0.25 and
* -0.25 V per side; d, e, f: the same with the dividers refreshing; z: auto-zero, joined.
vcm_a vcm_sa 0 {vcm}
vcm_b vcm_sb 0 {vcm}
vcm_c vcm_sc 0 {vcm}
vcm_d vcm_sd 0 {vcm}
vcm_e vcm_se 0 {vcm}
vcm_f vcm_sf 0 {vcm}
vcm_z vcm_sz 0 {vcm}
xra vdd vcmo_a vcmr_a vcmi_a ib_a vcm_sa refs
xrb vdd vcmo_b vcmr_b vcmi_b ib_b vcm_sb refs
xrc vdd vcmo_c vcmr_c vcmi_c ib_c vcm_sc refs
xrd vdd vcmo_d vcmr_d vcmi_d ib_d vcm_sd refs
xre vdd vcmo_e vcmr_e vcmi_e ib_e vcm_se refs
xrf vdd vcmo_f vcmr_f vcmi_f ib_f vcm_sf refs
xrz vdd vcmo_z vcmr_z vcmi_z ib_z vcm_sz refs
xa vdd vcmi_a vcmo_a vcmr_a ib_a ap_a an_a gp_a gn_a outp_a outn_a 0 vdd vdd 0 0 vdd vdd 0 xfer vod=0
xb vdd vcmi_b vcmo_b vcmr_b ib_b ap_b an_b gp_b gn_b outp_b outn_b 0 vdd vdd 0 0 vdd vdd 0 xfer vod=0.25
xc vdd vcmi_c vcmo_c vcmr_c ib_c ap_c an_c gp_c gn_c outp_c outn_c 0 vdd vdd 0 0 vdd vdd 0 xfer vod=-0.25
xd vdd vcmi_d vcmo_d vcmr_d ib_d ap_d an_d gp_d gn_d outp_d outn_d vdd 0 0 vdd vdd 0 0 vdd xfer vod=0
xe vdd vcmi_e vcmo_e vcmr_e ib_e ap_e an_e gp_e gn_e outp_e outn_e vdd 0 0 vdd vdd 0 0 vdd xfer vod=0.25
xf vdd vcmi_f vcmo_f vcmr_f ib_f ap_f an_f gp_f gn_f outp_f outn_f vdd 0 0 vdd vdd 0 0 vdd xfer vod=-0.25
xz vdd vcmi_z vcmo_z vcmr_z ib_z ap_z an_z gp_z gn_z outp_z outn_z 0 vdd vdd 0 0 vdd vdd 0 az

* Tian probes at the OTA inputs: series voltage from the gate node a to the pin g, current into g
vip_a gp_a ap_a dc 0 ac 0
vin_a gn_a an_a dc 0 ac 0 180
iip_a 0 gp_a dc 0 ac 0
iin_a 0 gn_a dc 0 ac 0 180
vip_b gp_b ap_b dc 0 ac 0
vin_b gn_b an_b dc 0 ac 0 180
iip_b 0 gp_b dc 0 ac 0
iin_b 0 gn_b dc 0 ac 0 180
vip_c gp_c ap_c dc 0 ac 0
vin_c gn_c an_c dc 0 ac 0 180
iip_c 0 gp_c dc 0 ac 0
iin_c 0 gn_c dc 0 ac 0 180
vip_d gp_d ap_d dc 0 ac 0
vin_d gn_d an_d dc 0 ac 0 180
iip_d 0 gp_d dc 0 ac 0
iin_d 0 gn_d dc 0 ac 0 180
vip_e gp_e ap_e dc 0 ac 0
vin_e gn_e an_e dc 0 ac 0 180
iip_e 0 gp_e dc 0 ac 0
iin_e 0 gn_e dc 0 ac 0 180
vip_f gp_f ap_f dc 0 ac 0
vin_f gn_f an_f dc 0 ac 0 180
iip_f 0 gp_f dc 0 ac 0
iin_f 0 gn_f dc 0 ac 0 180
vip_z gp_z ap_z dc 0 ac 0
vin_z gn_z an_z dc 0 ac 0 180
iip_z 0 gp_z dc 0 ac 0
iin_z 0 gn_z dc 0 ac 0 180

* common-mode current into the outputs, and the capacitor that stills the CMF node
icp_a 0 outp_a dc 0 ac 0
icn_a 0 outn_a dc 0 ac 0
icp_b 0 outp_b dc 0 ac 0
icn_b 0 outn_b dc 0 ac 0
icp_c 0 outp_c dc 0 ac 0
icn_c 0 outn_c dc 0 ac 0
icp_d 0 outp_d dc 0 ac 0
icn_d 0 outn_d dc 0 ac 0
icp_e 0 outp_e dc 0 ac 0
icn_e 0 outn_e dc 0 ac 0
icp_f 0 outp_f dc 0 ac 0
icn_f 0 outn_f dc 0 ac 0
ccmf_a xa.xst.xota.cmf 0 1e-18
ccmf_b xb.xst.xota.cmf 0 1e-18
ccmf_c xc.xst.xota.cmf 0 1e-18
ccmf_d xd.xst.xota.cmf 0 1e-18
ccmf_e xe.xst.xota.cmf 0 1e-18
ccmf_f xf.xst.xota.cmf 0 1e-18

.control
set num_threads=1
set copies = ( a b c d e f z )
set held = ( a b c d e f )

* operating point: differential output and VSB of each held copy
op
foreach s $held
  let vod_v = v(outp_{$s}) - v(outn_{$s})
  print vod_v
  let vsb_v = v(x{$s}.xst.xota.vsb)
  print vsb_v
end

* differential voltage injection
foreach s $copies
  alter @vip_{$s}[acmag] = 1
  alter @vin_{$s}[acmag] = 1
end
ac dec 20 0.01 10g
foreach s $copies
  let vx1_{$s} = (v(gp_{$s}) - v(gn_{$s})) / 2
  let ip1_{$s} = (i(vip_{$s}) - i(vin_{$s})) / 2
end

* differential current injection
foreach s $copies
  alter @vip_{$s}[acmag] = 0
  alter @vin_{$s}[acmag] = 0
  alter @iip_{$s}[acmag] = 1
  alter @iin_{$s}[acmag] = 1
end
ac dec 20 0.01 10g
foreach s $copies
  let vx2_{$s} = (v(gp_{$s}) - v(gn_{$s})) / 2
  let ip2_{$s} = (i(vip_{$s}) - i(vin_{$s})) / 2
end

* The CMFB loop closes inside the cell, on the output net itself, so it is read with Blackman's
* formula instead: a common-mode current into the outputs sees Zcl, and Zol once a large capacitor
* holds the CMF node still; then T = Zol / Zcl - 1.
foreach s $copies
  alter @iip_{$s}[acmag] = 0
  alter @iin_{$s}[acmag] = 0
end
foreach s $held
  alter @icp_{$s}[acmag] = 1
  alter @icn_{$s}[acmag] = 1
end
ac dec 20 0.01 10g
foreach s $held
  let zcl_{$s} = (v(outp_{$s}) + v(outn_{$s})) / 2
end
foreach s $held
  alter @ccmf_{$s}[capacitance] = 1
end
ac dec 20 0.01 10g
foreach s $held
  let loop_cm_{$s} = (v(outp_{$s}) + v(outn_{$s})) / 2 / ac3.zcl_{$s} - 1
end
foreach s $copies
  let loop_dm_{$s} = -1 / (1 - 1 / (2 * (ac1.ip1_{$s} * ac2.vx2_{$s} - ac1.vx1_{$s} * ac2.ip2_{$s}) + ac1.vx1_{$s} + ac2.ip2_{$s}))
end

* phase margin at every 0 dB crossing, worst kept; no crossing, or positive feedback, gives -1
foreach name loop_dm_a loop_dm_b loop_dm_c loop_dm_d loop_dm_e loop_dm_f loop_dm_z loop_cm_a loop_cm_b loop_cm_c loop_cm_d loop_cm_e loop_cm_f
  let tl = $name
  let mt = mag(tl)
  let ph = 180 / pi * cph(tl)
  let n = length(mt)
  let pm = -1
  let fu = 0
  let crossings = 0

  * Below 100 Hz the bench's DC inductors close the loop instead of the capacitors, so margins are
  * read from 100 Hz up.
  let k0 = 0
  while real(frequency[k0]) < 100
    let k0 = k0 + 1
  end
  if mt[k0] > 1 & real(tl[k0]) > 0
    let k = k0 + 1
    while k < n
      if (mt[k-1] - 1) * (mt[k] - 1) <= 0 & mt[k-1] <> mt[k]
        let frac = (mt[k-1] - 1) / (mt[k-1] - mt[k])
        let margin = 180 + ph[k-1] + frac * (ph[k] - ph[k-1])
        * the phase is unwrapped from 0.01 Hz and may arrive a turn away
        let margin = margin - 360 * floor((margin + 180) / 360)
        if crossings = 0 | margin < pm
          let pm = margin
          let fu = real(frequency[k-1] + frac * (frequency[k] - frequency[k-1]))
        end
        let crossings = crossings + 1
      end
      let k = k + 1
    end
  end
  let pm_{$name} = pm
  let fu_{$name} = fu / 1e6
end

* OTA DC gain at 0 and +-0.25 V per side. At 0.01 Hz the DC inductor ties the gate to the output,
* so the loop gain there is the OTA's own gain.
foreach s $held
  let dc_gain_db = 20 * log10(mag(loop_dm_{$s}[0]))
  print dc_gain_db
end

foreach s $held
  let pm_dm_deg = pm_loop_dm_{$s}
  print pm_dm_deg
end
let pm_az_deg = pm_loop_dm_z
print pm_az_deg
foreach s $held
  let pm_cm_deg = pm_loop_cm_{$s}
  print pm_cm_deg
end
let ugf_dm_mhz = fu_loop_dm_a
print ugf_dm_mhz
let ugf_az_mhz = fu_loop_dm_z
print ugf_az_mhz
foreach s $held
  let ugf_cm_mhz = fu_loop_cm_{$s}
  print ugf_cm_mhz
end
.endc

.end
