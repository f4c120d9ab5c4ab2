* ota_stab: OTA loop gains in the transfer, auto-zero and common-mode loops

.include bias_feed.spice

* transfer phase: C2 closes the loop from the output to the summing node, the bottom plate of C1
* sits on VCM, and CO runs from the summing node to the gate node a (the OTA input pin is g).
* DC comes from large inductors (gate from the output less vod, summing node from VCMI).
.subckt xfer_stage vdd vcmi vcmo vcmr ib ap an gp gn outp outn vod=0
xota vdd 0 gp gn outp outn vcmo ib ota
xc1p sp bp cap_cmim w=18.2u l=18.2u m=4
xc2p sp outp cap_cmim w=18.2u l=18.2u m=4
xcop ap sp cap_cmim w=18.2u l=18.2u m=16
xc1n sn bn cap_cmim w=18.2u l=18.2u m=4
xc2n sn outn cap_cmim w=18.2u l=18.2u m=4
xcon an sn cap_cmim w=18.2u l=18.2u m=16

* switches as in the transfer phase: summing node, auto-zero and sampling open, transfer closed
xmsp sp 0 vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xmsn sn 0 vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xmazpn outp 0 ap 0 sg13_lv_nmos w=40u l=0.13u ng=4 m=1
xmazpp outp vdd ap vdd sg13_lv_pmos w=80u l=0.13u ng=8 m=1
xmaznn outn 0 an 0 sg13_lv_nmos w=40u l=0.13u ng=4 m=1
xmaznp outn vdd an vdd sg13_lv_pmos w=80u l=0.13u ng=8 m=1
xmsmpn vcmr 0 bp 0 sg13_lv_nmos w=40u l=0.13u ng=4 m=1
xmsmpp vcmr vdd bp vdd sg13_lv_pmos w=80u l=0.13u ng=8 m=1
xmsmnn vcmr 0 bn 0 sg13_lv_nmos w=40u l=0.13u ng=4 m=1
xmsmnp vcmr vdd bn vdd sg13_lv_pmos w=80u l=0.13u ng=8 m=1
xmtrpn vcmr vdd bp 0 sg13_lv_nmos w=40u l=0.13u ng=4 m=1
xmtrpp vcmr 0 bp vdd sg13_lv_pmos w=80u l=0.13u ng=8 m=1
xmtrnn vcmr vdd bn 0 sg13_lv_nmos w=40u l=0.13u ng=4 m=1
xmtrnp vcmr 0 bn vdd sg13_lv_pmos w=80u l=0.13u ng=8 m=1

* DC only
voffp outp dcp {vod}
voffn outn dcn {-vod}
ldcp dcp ap 1e9
ldcn dcn an 1e9
lsp sp vcmi 1e9
lsn sn vcmi 1e9

xload vdd vcmi vcmo outp outn a2_load
xwsp sp 0 cparasitic c=10f
xwsn sn 0 cparasitic c=10f
xwap ap 0 cparasitic c=10f
xwan an 0 cparasitic c=10f
.ends

* auto-zero phase: output tied to the gate node through the wide gate, summing node on VCMI
.subckt az_stage vdd vcmi vcmo vcmr ib ap an gp gn outp outn
xota vdd 0 gp gn outp outn vcmo ib ota
xc1p sp bp cap_cmim w=18.2u l=18.2u m=4
xc2p sp outp cap_cmim w=18.2u l=18.2u m=4
xcop ap sp cap_cmim w=18.2u l=18.2u m=16
xc1n sn bn cap_cmim w=18.2u l=18.2u m=4
xc2n sn outn cap_cmim w=18.2u l=18.2u m=4
xcon an sn cap_cmim w=18.2u l=18.2u m=16
xmsp sp vdd vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xmsn sn vdd vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xmazpn outp vdd ap 0 sg13_lv_nmos w=40u l=0.13u ng=4 m=1
xmazpp outp 0 ap vdd sg13_lv_pmos w=80u l=0.13u ng=8 m=1
xmaznn outn vdd an 0 sg13_lv_nmos w=40u l=0.13u ng=4 m=1
xmaznp outn 0 an vdd sg13_lv_pmos w=80u l=0.13u ng=8 m=1
xmsmpn vcmr vdd bp 0 sg13_lv_nmos w=40u l=0.13u ng=4 m=1
xmsmpp vcmr 0 bp vdd sg13_lv_pmos w=80u l=0.13u ng=8 m=1
xmsmnn vcmr vdd bn 0 sg13_lv_nmos w=40u l=0.13u ng=4 m=1
xmsmnp vcmr 0 bn vdd sg13_lv_pmos w=80u l=0.13u ng=8 m=1
xmtrpn vcmr 0 bp 0 sg13_lv_nmos w=40u l=0.13u ng=4 m=1
xmtrpp vcmr vdd bp vdd sg13_lv_pmos w=80u l=0.13u ng=8 m=1
xmtrnn vcmr 0 bn 0 sg13_lv_nmos w=40u l=0.13u ng=4 m=1
xmtrnp vcmr vdd bn vdd sg13_lv_pmos w=80u l=0.13u ng=8 m=1
xload vdd vcmi vcmo outp outn a2_load
xwsp sp 0 cparasitic c=10f
xwsn sn 0 cparasitic c=10f
xwap ap 0 cparasitic c=10f
xwan an 0 cparasitic c=10f
.ends

* OTA2 output load per side: next C1 sampling onto VCMI, C5 bottom plate, CO3 into the preamp gate
.subckt a2_load vdd vcmi vcmo outp outn
xl1p outp t1p cap_cmim w=18.2u l=18.2u m=4
xl5p outp t5p cap_cmim w=18.2u l=18.2u m=2
xl3p outp pgp cap_cmim w=18.2u l=18.2u m=2
xmt1p t1p vdd vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xmt5p t5p vdd vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xmpgp pgp vdd vcmo 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=1
xwpo outp 0 cparasitic c=20f
xwpg pgp 0 cparasitic c=50f
xl1n outn t1n cap_cmim w=18.2u l=18.2u m=4
xl5n outn t5n cap_cmim w=18.2u l=18.2u m=2
xl3n outn pgn cap_cmim w=18.2u l=18.2u m=2
xmt1n t1n vdd vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xmt5n t5n vdd vcmi 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xmpgn pgn vdd vcmo 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=1
xwno outn 0 cparasitic c=20f
xwng pgn 0 cparasitic c=50f
.ends

* references and a bias cell per copy, so that an injection stays in its own copy
.subckt refs vdd vcmo vcmr vcmi ib vcm_s
rcm_ota vcm_s vcmo 50
vcm_ref vcmr_s 0 {vcm}
rcm_ref vcmr_s vcmr 50
xbias vdd 0 vcmo ib vcmi bias_ota
.ends

vdd vdd 0 {vdd}

* copies a, b, c: transfer phase with the outputs at 0, +0.25 and -0.25 V per side; z: auto-zero
vcm_a vcm_sa 0 {vcm}
vcm_b vcm_sb 0 {vcm}
vcm_c vcm_sc 0 {vcm}
vcm_z vcm_sz 0 {vcm}
xra vdd vcmo_a vcmr_a vcmi_a ib_a vcm_sa refs
xrb vdd vcmo_b vcmr_b vcmi_b ib_b vcm_sb refs
xrc vdd vcmo_c vcmr_c vcmi_c ib_c vcm_sc refs
xrz vdd vcmo_z vcmr_z vcmi_z ib_z vcm_sz refs
xa vdd vcmi_a vcmo_a vcmr_a ib_a ap_a an_a gp_a gn_a outp_a outn_a xfer_stage vod=0
xb vdd vcmi_b vcmo_b vcmr_b ib_b ap_b an_b gp_b gn_b outp_b outn_b xfer_stage vod=0.25
xc vdd vcmi_c vcmo_c vcmr_c ib_c ap_c an_c gp_c gn_c outp_c outn_c xfer_stage vod=-0.25
xz vdd vcmi_z vcmo_z vcmr_z ib_z ap_z an_z gp_z gn_z outp_z outn_z az_stage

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
ccmf_a xa.xota.cmf 0 1e-18
ccmf_b xb.xota.cmf 0 1e-18
ccmf_c xc.xota.cmf 0 1e-18

.control
set copies = ( a b c z )

* output common-mode error with the outputs held at 0 and +-0.25 V per side
op
foreach s a b c
  let cm_err_mv = 1000 * ((v(outp_{$s}) + v(outn_{$s})) / 2 - v(vcmr_{$s}))
  print cm_err_mv
  let vod_v = v(outp_{$s}) - v(outn_{$s})
  print vod_v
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
foreach s a b c
  alter @icp_{$s}[acmag] = 1
  alter @icn_{$s}[acmag] = 1
end
ac dec 20 0.01 10g
foreach s a b c
  let zcl_{$s} = (v(outp_{$s}) + v(outn_{$s})) / 2
end
foreach s a b c
  alter @ccmf_{$s}[capacitance] = 1
end
ac dec 20 0.01 10g
foreach s a b c
  let loop_cm_{$s} = (v(outp_{$s}) + v(outn_{$s})) / 2 / ac3.zcl_{$s} - 1
end
foreach s $copies
  let loop_dm_{$s} = -1 / (1 - 1 / (2 * (ac1.ip1_{$s} * ac2.vx2_{$s} - ac1.vx1_{$s} * ac2.ip2_{$s}) + ac1.vx1_{$s} + ac2.ip2_{$s}))
end

* phase margin at every 0 dB crossing, worst kept; no crossing, or positive feedback, gives -1
foreach name loop_dm_a loop_dm_b loop_dm_c loop_dm_z loop_cm_a loop_cm_b loop_cm_c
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
foreach s a b c
  let dc_gain_db = 20 * log10(mag(loop_dm_{$s}[0]))
  print dc_gain_db
end

let pm_dm_deg = pm_loop_dm_a
print pm_dm_deg
let pm_dm_deg = pm_loop_dm_b
print pm_dm_deg
let pm_dm_deg = pm_loop_dm_c
print pm_dm_deg
let pm_az_deg = pm_loop_dm_z
print pm_az_deg
let pm_cm_deg = pm_loop_cm_a
print pm_cm_deg
let pm_cm_deg = pm_loop_cm_b
print pm_cm_deg
let pm_cm_deg = pm_loop_cm_c
print pm_cm_deg
let ugf_dm_mhz = fu_loop_dm_a
print ugf_dm_mhz
let ugf_az_mhz = fu_loop_dm_z
print ugf_az_mhz
let ugf_cm_mhz = fu_loop_cm_a
print ugf_cm_mhz
.endc

.end
