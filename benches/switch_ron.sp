* switch_ron: on-resistance of the loop's switch kinds at 0.30, 0.55 and 0.80 V

.param dv=10m cload=2p

* top-plate NMOS switch
Vt1 t1s 0 0.30
Rt1 t1s t1a 50
Xt1 t1a t1b on off 0 sw_top
Vt1b t1b 0 {0.30 - dv}
Vt2 t2s 0 0.55
Rt2 t2s t2a 50
Xt2 t2a t2b on off 0 sw_top
Vt2b t2b 0 {0.55 - dv}
Vt3 t3s 0 0.80
Rt3 t3s t3a 50
Xt3 t3a t3b on off 0 sw_top
Vt3b t3b 0 {0.80 - dv}

* bottom-plate transmission gate
Vg1 g1s 0 0.30
Rg1 g1s g1a 50
Xg1 g1a g1b on off vdd 0 sw_tg
Vg1b g1b 0 {0.30 - dv}
Vg2 g2s 0 0.55
Rg2 g2s g2a 50
Xg2 g2a g2b on off vdd 0 sw_tg
Vg2b g2b 0 {0.55 - dv}
Vg3 g3s 0 0.80
Rg3 g3s g3a 50
Xg3 g3a g3b on off vdd 0 sw_tg
Vg3b g3b 0 {0.80 - dv}

* gates from the driver rails
Vdd vdd 0 {vdd}
Von on 0 {vdd}
Voff off 0 0

.control
op
let top_030_kohm = (v(t1a) - v(t1b)) / -i(vt1) / 1e3
let top_055_kohm = (v(t2a) - v(t2b)) / -i(vt2) / 1e3
let top_080_kohm = (v(t3a) - v(t3b)) / -i(vt3) / 1e3
let tg_030_kohm = (v(g1a) - v(g1b)) / -i(vg1) / 1e3
let tg_055_kohm = (v(g2a) - v(g2b)) / -i(vg2) / 1e3
let tg_080_kohm = (v(g3a) - v(g3b)) / -i(vg3) / 1e3
print top_030_kohm top_055_kohm top_080_kohm
print tg_030_kohm tg_055_kohm tg_080_kohm

* time constants on 2 pF where each kind works: top plates at VCMI, bottom plates over the swing
let top_rc_ns = top_030_kohm * 2
let tg_rc_ns = tg_030_kohm * 2
if tg_055_kohm * 2 gt tg_rc_ns
  let tg_rc_ns = tg_055_kohm * 2
end
if tg_080_kohm * 2 gt tg_rc_ns
  let tg_rc_ns = tg_080_kohm * 2
end
print top_rc_ns
print tg_rc_ns
.endc
