* refresh_gain: reference and residue over the first bits of a conversion, loop without comparator

.include ../spice/clocks.spice
.include ../spice/network.spice

.param vin=-0.4634 b=0
.csparam period={1/fclk}
.csparam supply={vdd}

.option reltol=1e-4

* supply and references through their source impedances
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 1
Cvdd vdd 0 1n
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 50
Vrefp refp_src 0 {vcm + vref/2}
Rrefp refp_src vrefp 50
Vrefn refn_src 0 {vcm - vref/2}
Rrefn refn_src vrefn 50
Vinp inp_src 0 {vcm + vin/2}
Rinp inp_src vinp {rsrc}
Vinn inn_src 0 {vcm - vin/2}
Rinn inn_src vinn {rsrc}

* Phases from 50 Ohm with 1 ns edges in place of the phase generator, which costs most of
* the time points of a conversion. The late phases trail the early ones by 1.5 ns, and 2.5 ns
* pass between a late fall and the next early rise.
.param th={0.5/fclk}
Vp1e p1e_src 0 pulse(0 {vdd} {0.25/fclk + 1.5n} 1n 1n {th - 6n} {1/fclk})
Vp1l p1l_src 0 pulse(0 {vdd} {0.25/fclk + 3n} 1n 1n {th - 6n} {1/fclk})
Vp2e p2e_src 0 pulse(0 {vdd} {0.25/fclk + th + 1.5n} 1n 1n {th - 6n} {1/fclk})
Vp2l p2l_src 0 pulse(0 {vdd} {0.25/fclk + th + 3n} 1n 1n {th - 6n} {1/fclk})
Rp1e p1e_src p1e 50
Rp1l p1l_src p1l 50
Rp2e p2e_src p2e 50
Rp2l p2l_src p2l 50
Vrst rst_src 0 pwl(0 {vdd} 20n {vdd} 21n 0 {0.5/fclk} 0 {0.5/fclk + 1n} {vdd})
Rrst rst_src rst_n 50

* fixed decision, so the residue stays in range only for an input that gives it
Vq q_src 0 {b > 0.5 ? vdd : 0}
Rq q_src q 50

* bias, amplifiers and loop as in adc_core; the preamp's bias branch is a diode
Xbias vdd 0 ib1 ib2 ib3 vcmi bias
XMD3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Xota1 vdd 0 g1p g1n a1p a1n vcm ib1 ota
Xota2 vdd 0 g2p g2n a2p a2n vcm ib2 ota
Xnet vdd 0 vcm vcmi vinp vinn vrefp vrefn a1p a1n g1p g1n a2p a2n g2p g2n
+ az azb c2rst c2rstb c4rst c4rstb c1ts c1tsb c1tc c1tcb c3ts c3tsb c3tc c3tcb
+ c5ts c5tsb c5tc c5tcb scm scmb c1br c1brb c1ba c1bab c1bc c1bcb c3bv c3bvb
+ c3br c3brb c3bc c3bcb c3ba c3bab c3bx c3bxb c5bc c5bcb c5bs c5bsb c5bx c5bxb network

* drivers, top-plate groups on the early phases
Xd0 vdd 0 e1_0 p1e e2_0 p2e az azb drv_az
Xd1 vdd 0 e1_1 p1e e2_1 p2e c2rst c2rstb drv_mid
Xd2 vdd 0 e1_2 p1e e2_2 p2e c4rst c4rstb drv_mid
Xd3 vdd 0 e1_3 p1e e2_3 p2e c1ts c1tsb drv
Xd4 vdd 0 e1_4 p1e e2_4 p2e c1tc c1tcb drv
Xd5 vdd 0 e1_5 p1e e2_5 p2e c3ts c3tsb drv
Xd6 vdd 0 e1_6 p1e e2_6 p2e c3tc c3tcb drv
Xd7 vdd 0 e1_7 p1e e2_7 p2e c5ts c5tsb drv
Xd8 vdd 0 e1_8 p1e e2_8 p2e c5tc c5tcb drv
Xd10 vdd 0 e1_10 p1l e2_10 p2l scm scmb drv_hold
Xd11 vdd 0 e1_11 p1l e2_11 p2l c1br c1brb drv_tg
Xd12 vdd 0 e1_12 p1l e2_12 p2l c1ba c1bab drv_tg
Xd13 vdd 0 e1_13 p1l e2_13 p2l c1bc c1bcb drv_tg
Xd14 vdd 0 e1_14 p1l e2_14 p2l c3bv c3bvb drv_tg
Xd15 vdd 0 e1_15 p1l e2_15 p2l c3br c3brb drv_tg
Xd16 vdd 0 e1_16 p1l e2_16 p2l c3bc c3bcb drv_tg
Xd17 vdd 0 e1_17 p1l e2_17 p2l c3ba c3bab drv_tg
Xd18 vdd 0 e1_18 p1l e2_18 p2l c3bx c3bxb drv_tg
Xd19 vdd 0 e1_19 p1l e2_19 p2l c5bc c5bcb drv_tg
Xd20 vdd 0 e1_20 p1l e2_20 p2l c5bs c5bsb drv_tg
Xd21 vdd 0 e1_21 p1l e2_21 p2l c5bx c5bxb drv_tg

* power-on as in the adc bench: plate resets held until the sequencer has taken over
Vpor por_src 0 pwl(0 {vdd} 30n {vdd} 31n 0)
Rpor por_src por 50
Apor [por] [pord] tologic
Apor0 [e2d_0 pord] e2f_0 poweron
Apor4 [e2d_4 pord] e2f_4 poweron
Apor6 [e2d_6 pord] e2f_6 poweron
Apor8 [e2d_8 pord] e2f_8 poweron
Apor10 [e2d_10 pord] e2f_10 poweron
Apor13 [e2d_13 pord] e2f_13 poweron
Apor16 [e2d_16 pord] e2f_16 poweron
Apor19 [e2d_19 pord] e2f_19 poweron
.model poweron d_or

* sequencer with the adc bench's forced start, test mode 00
Vtm tm_src 0 0
Rtm tm_src tm 50
Ain [p1e p2e rst_n tm tm q] [p1d p2d rstd tm1d tm0d qd] tologic
.model tologic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
Aseq [p1d p2d rstd tm1d tm0d qd]
+ [e1d_23 e1d_22 e1d_21 e1d_20 e1d_19 e1d_18 e1d_17 e1d_16 e1d_15 e1d_14 e1d_13 e1d_12 e1d_11 e1d_10 e1d_9 e1d_8 e1d_7 e1d_6 e1d_5 e1d_4 e1d_3 e1d_2 e1d_1 e1d_0
+ e2d_23 e2d_22 e2d_21 e2d_20 e2d_19 e2d_18 e2d_17 e2d_16 e2d_15 e2d_14 e2d_13 e2d_12 e2d_11 e2d_10 e2d_9 e2d_8 e2d_7 e2d_6 e2d_5 e2d_4 e2d_3 e2d_2 e2d_1 e2d_0
+ dd_9 dd_8 dd_7 dd_6 dd_5 dd_4 dd_3 dd_2 dd_1 dd_0 doned] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_seq.vvp"]
Aout [e1d_21 e1d_20 e1d_19 e1d_18 e1d_17 e1d_16 e1d_15 e1d_14 e1d_13 e1d_12 e1d_11 e1d_10 e1d_8 e1d_7 e1d_6 e1d_5 e1d_4 e1d_3 e1d_2 e1d_1 e1d_0
+ e2d_21 e2d_20 e2f_19 e2d_18 e2d_17 e2f_16 e2d_15 e2d_14 e2f_13 e2d_12 e2d_11 e2f_10 e2f_8 e2d_7 e2f_6 e2d_5 e2f_4 e2d_3 e2d_2 e2d_1 e2f_0 doned]
+ [e1_21 e1_20 e1_19 e1_18 e1_17 e1_16 e1_15 e1_14 e1_13 e1_12 e1_11 e1_10 e1_8 e1_7 e1_6 e1_5 e1_4 e1_3 e1_2 e1_1 e1_0
+ e2_21 e2_20 e2_19 e2_18 e2_17 e2_16 e2_15 e2_14 e2_13 e2_12 e2_11 e2_10 e2_8 e2_7 e2_6 e2_5 e2_4 e2_3 e2_2 e2_1 e2_0 done] todrive
.model todrive dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

.control
set num_threads=1
save v(done) a1p a1n a2p a2n
tran 10n 6.9u
rusage all

let half = supply / 2

* The forced start ends the preparatory conversion with DONE, at the start of cycle 0. Each
* bit begins with t1 in cycle 4 + 6 n; A1 and A2 are read 5 ns before it.
meas tran tzero when v(done)=$&half rise=1
let a1 = v(a1p) - v(a1n)
let a2 = v(a2p) - v(a2n)
let t0 = tzero + 4 * period - 5n
let t1 = t0 + 6 * period
let t2 = t1 + 6 * period
meas tran ref0 find a1 at=$&t0
meas tran ref1 find a1 at=$&t1
meas tran ref2 find a1 at=$&t2
meas tran res0 find a2 at=$&t0
meas tran res1 find a2 at=$&t1
meas tran res2 find a2 at=$&t2
let gain1 = ref1 / ref0
let gain2 = ref2 / ref1
print ref0 ref1 ref2 res0 res1 res2
print gain1 gain2
.endc
