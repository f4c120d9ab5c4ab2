* cm_startup: output common mode of both OTAs after power-up, sequencer from its own reset

.include adc_drive.spice

.param vin=0 tm=0

* Power-up as the chip sees it: the clock runs from the start, and RST_N is
* released at the start of the supply ramp, so the 32-cycle hold begins before
* the bias has started.
.param period={1/fclk}
.param tclock=0
.param trelease=30n
.csparam tstop={trelease + 34*period}
.csparam clock_period={period}
.csparam first_edge={0.25*period}
.csparam supply={vdd}
.csparam common={vcm}

.option reltol=1e-4 xtrtol=7 method=trap klu

* decision from the comparator
Ain [p1e p2e rst_n tm1 tm0 q] [p1d p2d rstd tm1d tm0d qd] tologic
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_seq_free.vvp"]

.control
set num_threads=1
save xcore.a1p xcore.a1n xcore.a2p xcore.a2n
tran 10n $&tstop uic
rusage all

* Both common modes at the end of every cycle of the hold, against their value at
* its end. The figure is the last cycle, counted from the first clock edge, at
* which either OTA is more than 2 mV away.
let cm1 = (v(xcore.a1p) + v(xcore.a1n)) / 2
let cm2 = (v(xcore.a2p) + v(xcore.a2n)) / 2
let t_end = first_edge + 33 * clock_period - 5n
meas tran cm1_end find cm1 at=$&t_end
meas tran cm2_end find cm2 at=$&t_end
let last = 0
let cycle = 1
while cycle le 32
  let t_cycle = first_edge + cycle * clock_period - 5n
  meas tran cm1_now find cm1 at=$&t_cycle
  meas tran cm2_now find cm2 at=$&t_cycle
  if abs(cm1_now - cm1_end) gt 2m
    let last = cycle
  end
  if abs(cm2_now - cm2_end) gt 2m
    let last = cycle
  end
  let cycle = cycle + 1
end
let cm_settle_cycles = last
let cm1_err_mv = (cm1_end - common) * 1e3
let cm2_err_mv = (cm2_end - common) * 1e3
print cm_settle_cycles cm1_err_mv cm2_err_mv
.endc

.end
