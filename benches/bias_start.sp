* bias_start: bias start-up after a 1 us ramp, a 10 ms ramp and a forced zero-current state

* case selection, changed with alterparam between runs
.param tramp=1u forced=0 trel=5u

* supply
Vsup vsrc 0 PWL(0 {forced*vdd} {tramp} {vdd})
Rsup vsrc VDD 1

xdut VDD 0 IB1 IB2 IB3 VCMI bias

* IB consumers, placeholders for the amplifiers' own diodes
Vib1 IB1 d1 0
XMD1 d1 d1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
XCW1 d1 0 cparasitic C=20f
Vib2 IB2 d2 0
XMD2 d2 d2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
XCW2 d2 0 cparasitic C=20f
Vib3 IB3 d3 0
XMD3 d3 d3 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
XCW3 d3 0 cparasitic C=20f

* VCMI load: closed top-plate switches onto 2 pF per side, bottom plates at vcm
XCW4 VCMI 0 cparasitic C=50f
Rsw swg VDD 1k
XMSP VCMI swg tpp 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XCP tpp bpp cap_cmim w=18.2e-6 l=18.2e-6 m=4
Rbpp bpp vcmsrc 50
XMSN VCMI swg tpn 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XCN tpn bpn cap_cmim w=18.2e-6 l=18.2e-6 m=4
Rbpn bpn vcmsrc 50
Vcm vcmsrc 0 {vcm}

* clamp that holds NG at VSS until trel, bench only
XMCL xdut.NG clg 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Rclg clg clsrc 1k
Vclg clsrc 0 PWL(0 {forced*vdd} {trel} {forced*vdd} {trel+1n} 0)

.control
set num_threads=1

* istart_ua reads the pull-up stack by its schematic device name
* 1 us ramp from zero
save all @n.xdut.xmpu1.nsg13_lv_pmos[ids]
tran 10n 31u 0 20n
let tend = 1u
let tres = 20n

* 10 ms ramp from zero
alterparam tramp=10m
reset
save all @n.xdut.xmpu1.nsg13_lv_pmos[ids]
tran 1u 10.03m 0 1u
let tend = 10m
let tres = 1u

* supply up, NG clamped to VSS and released at trel
alterparam tramp=1u
alterparam forced=1
reset
save all @n.xdut.xmpu1.nsg13_lv_pmos[ids]
tran 10n 35u 0 20n
let tend = 5u
let tres = 20n

* Count from the ramp end or the release to the last sample outside 2% of the
* final IB1, plus one step so a start that is already done reads small but not 0.
* A final current under a fifth of the nominal 10 uA means the core never started.
foreach case tran1 tran2 tran3
  setplot $case
  let ib = i(vib1)
  let last = length(ib) - 1
  let ifin = ib[last]
  let bad = (abs(ib/ifin - 1) gt 0.02) * (time gt tend)
  let tlast = vecmax(time*bad)
  let t_start_us = 1e6*(tres + (tlast gt tend)*(tlast - tend))
  if ifin < 2e-6
    let t_start_us = 1000
  end
  let ib_ua = 1e6*ifin
  let itot_ua = -1e6*i(vsup)[last]
  let istart_ua = 1e6*@n.xdut.xmpu1.nsg13_lv_pmos[ids][last]
  let vcmi_v = v(vcmi)[last]
  echo "$case"
  echo "t_start_us = $&t_start_us"
  echo "ib_ua = $&ib_ua"
  echo "itot_ua = $&itot_ua"
  echo "istart_ua = $&istart_ua"
  echo "vcmi_v = $&vcmi_v"
end
.endc

.end
