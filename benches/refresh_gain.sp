* refresh_gain: reference and residue over the first bits of a conversion, decision forced

.include adc_drive.spice

.param vin=-0.4634 tm=0 b=0

* the adc deck's start: supply ramp, clock held 4 us, short preparatory conversion
.param period={1/fclk}
.param tclock=4u
.param trelease={tclock + 0.5*period}
.csparam tstop={trelease + 23*period}
.csparam clock_period={period}
.csparam supply={vdd}

.option reltol=1e-4 xtrtol=7 method=trap klu

* The comparator stays on A2 as its load, but the sequencer takes a fixed decision,
* so the residue stays in range only for an input that gives that decision.
Vdecide decide_src 0 {b > 0.5 ? vdd : 0}
Rdecide decide_src decide 50
Ain [p1e p2e rst_n tm1 tm0 decide] [p1d p2d rstd tm1d tm0d qd] tologic
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_seq.vvp"]

.control
set num_threads=1
save v(done) xcore.a1p xcore.a1n xcore.a2p xcore.a2n
tran 10n $&tstop uic
rusage all

let half = supply / 2

* The first DONE closes the preparatory conversion, at the start of cycle 0. Each bit
* begins with t1 in cycle 4 + 6 n; A1 and A2 are read 5 ns before it.
meas tran tzero when v(done)=$&half rise=1
let a1 = v(xcore.a1p) - v(xcore.a1n)
let a2 = v(xcore.a2p) - v(xcore.a2n)
let t0 = tzero + 4 * clock_period - 5n
let t1 = t0 + 6 * clock_period
let t2 = t1 + 6 * clock_period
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

.end
