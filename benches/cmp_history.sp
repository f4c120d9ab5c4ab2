* caudal-cycle comparator: decisions after a run of large residues of one sign

.include ../spice/clocks.spice
.include ../spice/comparator.spice
.include bias_feed.spice

* The comparator is auto-zeroed once in cycle 0 and then decides once every six cycles, in t1
* and t2 of each bit as in the converter. The residue falls toward zero over eight bits, all of
* one sign, as in a conversion near the end of the range. A last t1 at zero residue shows how far
* the charge on CO3 has moved. The deck runs once for each sign (polarity).
.param polarity=-1
.param period={1/fclk}
.param half={0.5/fclk}
.csparam period={1/fclk}
.csparam tend={53/fclk}

* residues of the eight bits, differential, then zero
.param r0=0.48 r1=0.46 r2=0.42 r3=0.34 r4=0.19 r5=0.19 r6=0.10 r7=0.05 r8=0

* supplies, references and bias
Vvdd vdd 0 {vdd}
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 50
Xbias vdd 0 vcm ib vcmi bias_pre_lean

* Phases as the phase generator gives them at tt: each late phase 0.5 ns after its early one, and
* 1.7 ns from a late phase's fall to the other early phase's rise. The generator's delay chains
* took four fifths of the run time, and the drivers see the same edges from these sources.
.param tr=0.2n gap=1.7n lag=0.5n
.param wide={half - gap - lag - tr}
Vp1e p1e_src 0 pulse(0 {vdd} 0 {tr} {tr} {wide} {period})
Vp1l p1l_src 0 pulse(0 {vdd} {lag} {tr} {tr} {wide} {period})
Vp2e p2e_src 0 pulse(0 {vdd} {half} {tr} {tr} {wide} {period})
Vp2l p2l_src 0 pulse(0 {vdd} {half+lag} {tr} {tr} {wide} {period})
Rp1e p1e_src p1e 50
Rp1l p1l_src p1l 50
Rp2e p2e_src p2e 50
Rp2l p2l_src p2l 50
XWp1e p1e 0 cparasitic c=60f
XWp1l p1l 0 cparasitic c=80f
XWp2e p2e 0 cparasitic c=60f
XWp2l p2l 0 cparasitic c=80f

* Enables as the sequencer sets them, 5 ns after the phase edge that clocks them: cycle 0
* auto-zero, then from cycle 4 one bit every six cycles with CON in t1, the preamp reset in the
* first half of t1 and the latch in the first half of t2.
.param de=5n
.func up1(c) {(c-1)*period + half + de}
.func up2(c) {c*period + de}
Vaz1 eaz1_src 0 pwl(0 {vdd} {up1(1)} {vdd} {up1(1)+1n} 0)
Vaz2 eaz2_src 0 pwl(0 {vdd} {up2(1)} {vdd} {up2(1)+1n} 0)
Vcon1 econ1_src 0 pulse(0 {vdd} {up1(4)} 1n 1n {period-1n} {6*period})
Vcon2 econ2_src 0 pulse(0 {vdd} {up2(4)} 1n 1n {period-1n} {6*period})
Vprst1 eprst1_src 0 pulse(0 {vdd} {up1(4)} 1n 1n {period-1n} {6*period})
Vlat1 elat1_src 0 pulse(0 {vdd} {up1(5)} 1n 1n {period-1n} {6*period})
Raz1 eaz1_src eaz1 50
Raz2 eaz2_src eaz2 50
Rcon1 econ1_src econ1 50
Rcon2 econ2_src econ2 50
Rprst1 eprst1_src eprst1 50
Rlat1 elat1_src elat1 50

* drivers as in adc_core
Xdaz vdd 0 eaz1 p1e eaz2 p2e az azb drv_az
Xdprst vdd 0 eprst1 p1e 0 p2e prst prstb drv
Xdscm vdd 0 eaz1 p1l eaz2 p2l scm scmb drv_hold
Xdcon vdd 0 econ1 p1l econ2 p2l con conb drv_mid
Xdlat vdd 0 elat1 p1l 0 p2l lat latb drv
Xdidle vdd 0 econ1 econ2 elat1 idle idleb drv_idle

* the rest of the network on the AZ and SCM lines: the OTAs' auto-zero switches and the summing-node
* precharge
Xaz1p vcm vcm az azb vdd 0 sw_tg
Xaz1n vcm vcm az azb vdd 0 sw_tg
Xaz2p vcm vcm az azb vdd 0 sw_tg
Xaz2n vcm vcm az azb vdd 0 sw_tg
Xs1p vcmi vcmi scm scmb 0 sw_top
Xs1n vcmi vcmi scm scmb 0 sw_top
Xs2p vcmi vcmi scm scmb 0 sw_top
Xs2n vcmi vcmi scm scmb 0 sw_top

* Residue as OTA2 gives it: a new value in t5 of every bit, through 1 kOhm onto 2 pF a side,
* the OTA's closed-loop output resistance and its feedback capacitor.
.func rin(k) {0.5*polarity*(k == 0 ? r0 : k == 1 ? r1 : k == 2 ? r2 : k == 3 ? r3 : k == 4 ? r4 :
+ k == 5 ? r5 : k == 6 ? r6 : k == 7 ? r7 : r8)}
.func tres(k) {(4 + 6*k - 2)*period + half}
Vres res 0 pwl(0 {rin(0)}
+ {tres(1)} {rin(0)} {tres(1)+2n} {rin(1)} {tres(2)} {rin(1)} {tres(2)+2n} {rin(2)}
+ {tres(3)} {rin(2)} {tres(3)+2n} {rin(3)} {tres(4)} {rin(3)} {tres(4)+2n} {rin(4)}
+ {tres(5)} {rin(4)} {tres(5)+2n} {rin(5)} {tres(6)} {rin(5)} {tres(6)+2n} {rin(6)}
+ {tres(7)} {rin(6)} {tres(7)+2n} {rin(7)} {tres(8)} {rin(7)} {tres(8)+2n} {rin(8)})
Vcmp inp_src res {vcm}
Ecmn inn_src 0 vcm_src res 1
Rinp inp_src inp 1k
Rinn inn_src inn 1k
XCap inp 0 cap_cmim w=18.2u l=18.2u m=4
XCan inn 0 cap_cmim w=18.2u l=18.2u m=4

Xcmp vdd 0 vcm inp inn ib az azb scm scmb idle idleb con conb prst prstb lat q qb comparator

* sequencer inputs on Q and QB
XMqn qi q 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMqp qi q vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMbn qbi qb 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMbp qbi qb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

.control
set num_threads=1
let run = 0
foreach sign -1 1
  if run gt 0
    alterparam polarity = $sign
    reset
  end

  * The operating point comes from a transient with the supplies ramped over 200 ns.
  save q inp inn xcmp.gp xcmp.gn
  optran 0 0 0 5n 4u 200n
  tran 0.2n $&tend 0 2n
  let run = run + 1

  * Q is read at the end of every t2, and a wrong decision is one against the residue's sign.
  * The gate difference is read at the end of cycle 3, with the outer plates still at VCM, and
  * at the end of the reset half of the last t1, with zero residue on them. The difference is
  * the charge that followed the residues, as a voltage at the gates.
  let wrong = 0
  let k = 0
  while k < 8
    let tread = (4 + 6*k + 2)*period - 5n
    meas tran qread find v(q) at=$&tread
    let qbit = qread gt 0.6
    let want = $sign gt 0
    if qbit ne want
      let wrong = wrong + 1
    end
    let k = k + 1
  end
  let gdiff = v(xcmp.gp) - v(xcmp.gn)
  let tgate = 4*period - 5n
  meas tran gd_start find gdiff at=$&tgate
  let tgate = (4 + 6*8 + 0.5)*period - 5n
  meas tran gd_last find gdiff at=$&tgate
  let gate_shift_mv = (gd_last - gd_start)*1e3
  let residue_sign = $sign
  print residue_sign wrong gate_shift_mv
end
.endc
.end
