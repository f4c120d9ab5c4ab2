* caudal-cycle comparator: residual offset after auto-zero, by a staircase threshold search

.include ../spice/clocks.spice
.include ../spice/comparator.spice
.include bias_feed.spice

* Nine test steps of 0.125 mV from -0.5 mV to +0.5 mV at the input, each in five cycles of its own:
* auto-zero, a full-scale residue of one sign (polarity) in t1 with its latch cycle, then the test
* step in t1 with its latch cycle. Q is read at the end of that latch cycle. The deck runs once for
* each sign. Each step starts from its own auto-zero, as the converter's first decision does, so
* the full-scale residues of earlier steps do not add up on CO3. The parameter is not called sgn,
* because ngspice takes that name for its sign function and reads sgn*vfs as zero.
.param nstep=9 vstep=0.125m vlow=-0.5m polarity=1 vfs=0.25
.param tnov=2n tedge=1n
.param per={1/fclk}

* supplies, references and bias
Vvdd vdd 0 {vdd}
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 50
Xbias vdd 0 vcm ib vcmi bias_pre_lean

* residue: the full-scale pulse over the first t1 of every step, the staircase under it
Vin_cm in_cm 0 {vcm}
Vfsp fsp in_cm pwl(0 0 {0.5*per} 0 {0.5*per+10n} {polarity*vfs} {2.5*per} {polarity*vfs}
+ {2.5*per+10n} 0 {5*per} 0) r=0
Vfsn in_cm fsn pwl(0 0 {0.5*per} 0 {0.5*per+10n} {polarity*vfs} {2.5*per} {polarity*vfs}
+ {2.5*per+10n} 0 {5*per} 0) r=0
Vinp inp_src fsp pwl(
+ 0 {vlow/2}
+ {7.5*per} {vlow/2} {7.5*per+10n} {(vlow+vstep)/2}
+ {12.5*per} {(vlow+vstep)/2} {12.5*per+10n} {(vlow+2*vstep)/2}
+ {17.5*per} {(vlow+2*vstep)/2} {17.5*per+10n} {(vlow+3*vstep)/2}
+ {22.5*per} {(vlow+3*vstep)/2} {22.5*per+10n} {(vlow+4*vstep)/2}
+ {27.5*per} {(vlow+4*vstep)/2} {27.5*per+10n} {(vlow+5*vstep)/2}
+ {32.5*per} {(vlow+5*vstep)/2} {32.5*per+10n} {(vlow+6*vstep)/2}
+ {37.5*per} {(vlow+6*vstep)/2} {37.5*per+10n} {(vlow+7*vstep)/2}
+ {42.5*per} {(vlow+7*vstep)/2} {42.5*per+10n} {(vlow+8*vstep)/2})
Vinn fsn inn_src pwl(
+ 0 {vlow/2}
+ {7.5*per} {vlow/2} {7.5*per+10n} {(vlow+vstep)/2}
+ {12.5*per} {(vlow+vstep)/2} {12.5*per+10n} {(vlow+2*vstep)/2}
+ {17.5*per} {(vlow+2*vstep)/2} {17.5*per+10n} {(vlow+3*vstep)/2}
+ {22.5*per} {(vlow+3*vstep)/2} {22.5*per+10n} {(vlow+4*vstep)/2}
+ {27.5*per} {(vlow+4*vstep)/2} {27.5*per+10n} {(vlow+5*vstep)/2}
+ {32.5*per} {(vlow+5*vstep)/2} {32.5*per+10n} {(vlow+6*vstep)/2}
+ {37.5*per} {(vlow+6*vstep)/2} {37.5*per+10n} {(vlow+7*vstep)/2}
+ {42.5*per} {(vlow+7*vstep)/2} {42.5*per+10n} {(vlow+8*vstep)/2})
Rinp inp_src inp {rsrc}
Rinn inn_src inn {rsrc}

* auto-zero in the first cycle of every step, outer plates released one non-overlap after the gates
Vaz az_src 0 pwl(0 {vdd} {per-tnov} {vdd} {per-tnov+tedge} 0 {5*per-tnov-tedge} 0
+ {5*per-tnov} {vdd} {5*per} {vdd}) r=0
Vazb azb_src 0 pwl(0 0 {per-tnov} 0 {per-tnov+tedge} {vdd} {5*per-tnov-tedge} {vdd}
+ {5*per-tnov} 0 {5*per} 0) r=0
Vscm scm_src 0 pwl(0 {vdd} {per} {vdd} {per+tedge} 0 {5*per-tedge} 0 {5*per} {vdd}) r=0
Vscmb scmb_src 0 pwl(0 0 {per} 0 {per+tedge} {vdd} {5*per-tedge} {vdd} {5*per} 0) r=0

* Outer plates at VCM through auto-zero, and from the phi2 of each latch cycle as adc_core's idle
* driver sets them after a decision, so the full-scale residue stays on CO3 for t1 and the latch
* half as in the converter. They leave VCM again a quarter cycle before the test step's t1.
.param ion2={2.5*per} ioff2={2.75*per} ion4={4.5*per}
Vidle idle_src 0 pwl(0 {vdd} {per} {vdd} {per+tedge} 0 {ion2-tedge} 0 {ion2} {vdd}
+ {ioff2} {vdd} {ioff2+tedge} 0 {ion4-tedge} 0 {ion4} {vdd} {5*per} {vdd}) r=0
Vidleb idleb_src 0 pwl(0 0 {per} 0 {per+tedge} {vdd} {ion2-tedge} {vdd} {ion2} 0
+ {ioff2} 0 {ioff2+tedge} {vdd} {ion4-tedge} {vdd} {ion4} 0 {5*per} 0) r=0

* t1 in the second and fourth cycles of every step, with the reset in phi1, and the latch in the
* phi1 after each
.param on1={per+tnov} off1={2*per-tnov} on3={3*per+tnov} off3={4*per-tnov}
.param roff1={1.5*per-tnov} roff3={3.5*per-tnov}
.param lon2={2*per+tnov} loff2={2.5*per-tnov} lon4={4*per+tnov} loff4={4.5*per-tnov}
Vcon con_src 0 pwl(0 0 {on1} 0 {on1+tedge} {vdd} {off1-tedge} {vdd} {off1} 0
+ {on3} 0 {on3+tedge} {vdd} {off3-tedge} {vdd} {off3} 0 {5*per} 0) r=0
Vconb conb_src 0 pwl(0 {vdd} {on1} {vdd} {on1+tedge} 0 {off1-tedge} 0 {off1} {vdd}
+ {on3} {vdd} {on3+tedge} 0 {off3-tedge} 0 {off3} {vdd} {5*per} {vdd}) r=0
Vrst rst_src 0 pwl(0 0 {on1} 0 {on1+tedge} {vdd} {roff1-tedge} {vdd} {roff1} 0
+ {on3} 0 {on3+tedge} {vdd} {roff3-tedge} {vdd} {roff3} 0 {5*per} 0) r=0
Vrstb rstb_src 0 pwl(0 {vdd} {on1} {vdd} {on1+tedge} 0 {roff1-tedge} 0 {roff1} {vdd}
+ {on3} {vdd} {on3+tedge} 0 {roff3-tedge} 0 {roff3} {vdd} {5*per} {vdd}) r=0
Vlat lat_src 0 pwl(0 0 {lon2} 0 {lon2+tedge} {vdd} {loff2-tedge} {vdd} {loff2} 0
+ {lon4} 0 {lon4+tedge} {vdd} {loff4-tedge} {vdd} {loff4} 0 {5*per} 0) r=0

* 50 Ohm drivers
Raz az_src az 50
Razb azb_src azb 50
Rscm scm_src scm 50
Rscmb scmb_src scmb 50
Ridle idle_src idle 50
Ridleb idleb_src idleb 50
Rcon con_src con 50
Rconb conb_src conb 50
Rrst rst_src rst 50
Rrstb rstb_src rstb 50
Rlat lat_src lat_phase 50

* latch clock through the converter's own driver
Xdlat vdd 0 vdd lat_phase 0 0 lat latb drv

Vprobe vdd vdd_cmp 0
Xcmp vdd_cmp 0 vcm inp inn ib az azb scm scmb idle idleb con conb rst rstb lat q qb comparator

* The operating point finds the set-reset latch balanced, and a noiseless transient keeps it there
* until the first firing. Start it from a clean state instead.
.nodeset v(q)=0 v(qb)=1

* clock period for the read-out loop
Vperiod period 0 {1/fclk}

* sequencer inputs on Q and QB
XMqn qi q 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMqp qi q vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMbn qbi qb 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMbp qbi qb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* The latch firing on preamp outputs still at the rails from a full-scale residue ended in Newton
* failures at ss_cold in 1 to 3 of 40 mismatch samples, whatever its clock's edge or the step
* limit. Newton at reltol 5e-5 has run all 40 through.
.option reltol=5e-5

* The step limit only applies between edges; every source corner is a breakpoint.
.tran 20n {5*nstep/fclk}

.control
set num_threads=1
let run = 0
foreach sign 1 -1
  if run gt 0
    alterparam polarity = $sign
    reset
  end
  run
  let run = run + 1
  let tper = v(period)[0]

  * preamp supply in the quiet half of the first latch cycle
  let tfrom = 2.7*tper
  let tto = 2.95*tper
  meas tran pre_idd avg i(Vprobe) from=$&tfrom to=$&tto
  let pre_idd_ua = pre_idd*1e6

  * threshold: count the zeros over the test steps
  let nzero = 0
  let flips = 0
  let qlast = 0
  let k = 0
  while k < 9
    let tread = (5*k+5)*tper - 5e-9
    meas tran qread find v(q) at=$&tread
    let qbit = qread gt 0.5
    if qbit eq 0
      let nzero = nzero + 1
    end
    if k gt 0
      if qbit ne qlast
        let flips = flips + 1
      end
    end
    let qlast = qbit
    let k = k + 1
  end
  let vos_mv = -0.5 + (nzero - 0.5)*0.125
  let full_scale_sign = $sign
  print full_scale_sign pre_idd_ua flips vos_mv

  * gain at the end of the amplify half-cycle, just before CON opens, from the two test steps on
  * either side of the threshold
  let odiff = v(xcmp.on)-v(xcmp.op)
  let gdiff = v(xcmp.gp)-v(xcmp.gn)
  if nzero gt 0
    if nzero lt 9
      let tend = (5*nzero-1)*tper - 2.5n
      meas tran od0 find odiff at=$&tend
      meas tran gd0 find gdiff at=$&tend
      let tend = (5*nzero+4)*tper - 2.5n
      meas tran od1 find odiff at=$&tend
      meas tran gd1 find gdiff at=$&tend
      let pre_gain = (od1-od0)/(gd1-gd0)
      let cmp_gain = (od1-od0)/0.125m
      print pre_gain cmp_gain
    end
  end
end
.endc
.end
