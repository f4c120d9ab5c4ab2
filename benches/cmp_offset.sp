* caudal-cycle comparator: residual offset after auto-zero, by a staircase threshold search

.include ../spice/comparator.spice
.include bias_feed.spice

* One auto-zero cycle, then 9 test steps of 0.125 mV from -0.5 mV to +0.5 mV at the input. Every test
* step follows a full-scale residue of one sign (sgn), as a decision in the converter follows large
* residues, and the deck runs once for each sign. A step is a full t1 (reset, amplify) followed by a
* latch cycle, and Q is read at the end of the latch cycle.
.param nstep=9 vstep=0.125m vlow=-0.5m sgn=1 vfs=0.25
.param tnov=2n tedge=1n

* supplies, references and bias
Vvdd vdd 0 {vdd}
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 50
Xbias vdd 0 vcm ib vcmi bias_pre_lean

* residue: the full-scale pulse in the first decision of every four cycles, the staircase under it
Vin_cm in_cm 0 {vcm}
Vfsp fsp in_cm pulse({sgn*vfs} 0 {2.5/fclk} 10n 10n {2/fclk-10n} {4/fclk})
Vfsn in_cm fsn pulse({sgn*vfs} 0 {2.5/fclk} 10n 10n {2/fclk-10n} {4/fclk})
Vinp inp_src fsp pwl(
+ 0 {vlow/2}
+ {4.5/fclk} {vlow/2} {4.5/fclk+10n} {(vlow+vstep)/2}
+ {8.5/fclk} {(vlow+vstep)/2} {8.5/fclk+10n} {(vlow+2*vstep)/2}
+ {12.5/fclk} {(vlow+2*vstep)/2} {12.5/fclk+10n} {(vlow+3*vstep)/2}
+ {16.5/fclk} {(vlow+3*vstep)/2} {16.5/fclk+10n} {(vlow+4*vstep)/2}
+ {20.5/fclk} {(vlow+4*vstep)/2} {20.5/fclk+10n} {(vlow+5*vstep)/2}
+ {24.5/fclk} {(vlow+5*vstep)/2} {24.5/fclk+10n} {(vlow+6*vstep)/2}
+ {28.5/fclk} {(vlow+6*vstep)/2} {28.5/fclk+10n} {(vlow+7*vstep)/2}
+ {32.5/fclk} {(vlow+7*vstep)/2} {32.5/fclk+10n} {(vlow+8*vstep)/2})
Vinn fsn inn_src pwl(
+ 0 {vlow/2}
+ {4.5/fclk} {vlow/2} {4.5/fclk+10n} {(vlow+vstep)/2}
+ {8.5/fclk} {(vlow+vstep)/2} {8.5/fclk+10n} {(vlow+2*vstep)/2}
+ {12.5/fclk} {(vlow+2*vstep)/2} {12.5/fclk+10n} {(vlow+3*vstep)/2}
+ {16.5/fclk} {(vlow+3*vstep)/2} {16.5/fclk+10n} {(vlow+4*vstep)/2}
+ {20.5/fclk} {(vlow+4*vstep)/2} {20.5/fclk+10n} {(vlow+5*vstep)/2}
+ {24.5/fclk} {(vlow+5*vstep)/2} {24.5/fclk+10n} {(vlow+6*vstep)/2}
+ {28.5/fclk} {(vlow+6*vstep)/2} {28.5/fclk+10n} {(vlow+7*vstep)/2}
+ {32.5/fclk} {(vlow+7*vstep)/2} {32.5/fclk+10n} {(vlow+8*vstep)/2})
Rinp inp_src inp {rsrc}
Rinn inn_src inn {rsrc}

* cycle 0: auto-zero, outer plates released one non-overlap after the gates
Vaz az_src 0 pwl(0 {vdd} {1/fclk-tnov} {vdd} {1/fclk-tnov+tedge} 0)
Vazb azb_src 0 pwl(0 0 {1/fclk-tnov} 0 {1/fclk-tnov+tedge} {vdd})
Vscm scm_src 0 pwl(0 {vdd} {1/fclk} {vdd} {1/fclk+tedge} 0)
Vscmb scmb_src 0 pwl(0 0 {1/fclk} 0 {1/fclk+tedge} {vdd})

* every second cycle from cycle 1: t1 with the reset in phi1, then the latch in the next phi1
Vcon con_src 0 pulse(0 {vdd} {1/fclk+tnov} {tedge} {tedge} {1/fclk-2*tnov-tedge} {2/fclk})
Vconb conb_src 0 pulse({vdd} 0 {1/fclk+tnov} {tedge} {tedge} {1/fclk-2*tnov-tedge} {2/fclk})
Vrst rst_src 0 pulse(0 {vdd} {1/fclk+tnov} {tedge} {tedge} {0.5/fclk-2*tnov-tedge} {2/fclk})
Vrstb rstb_src 0 pulse({vdd} 0 {1/fclk+tnov} {tedge} {tedge} {0.5/fclk-2*tnov-tedge} {2/fclk})
Vlat lat_src 0 pulse(0 {vdd} {2/fclk+tnov} {tedge} {tedge} {0.5/fclk-2*tnov-tedge} {2/fclk})

* 50 Ohm drivers
Raz az_src az 50
Razb azb_src azb 50
Rscm scm_src scm 50
Rscmb scmb_src scmb 50
Rcon con_src con 50
Rconb conb_src conb 50
Rrst rst_src rst 50
Rrstb rstb_src rstb 50
Rlat lat_src lat 50

Vprobe vdd vdd_cmp 0
Xcmp vdd_cmp 0 vcm inp inn ib az azb scm scmb con conb rst rstb lat q qb comparator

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

* The step limit only applies between edges; every source corner is a breakpoint.
.tran 20n {(4*nstep+1)/fclk}

.control
set num_threads=1
let run = 0
foreach sign 1 -1
  if run gt 0
    reset
    alterparam sgn = $sign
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
    let tread = (4*k+5)*tper - 5e-9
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
      let tend = (4*nzero)*tper - 2.5n
      meas tran od0 find odiff at=$&tend
      meas tran gd0 find gdiff at=$&tend
      let tend = (4*nzero+4)*tper - 2.5n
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
