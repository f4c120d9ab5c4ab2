* caudal-cycle: one conversion on transistors from the sequencer's own reset and hold

.include adc_drive.spice

.param vin=0.0034 tm=0

* Supply ramp with the clock stopped and the sequencer in reset, clock start,
* reset release, the 32-cycle hold, then the judged conversion, the first one
* after the hold.
.param period={1/fclk}
.param tclock=1.5u
.param trelease={tclock + 2*period}
.csparam tstop={trelease + 99*period}
.csparam vinput={vin}
.csparam supply={vdd}
.csparam fclock={fclk}
.csparam done_edge=1

* The XSPICE bridges would cut trtol to 1, so it is set back to the default 7.
* Reltol stays at 1e-4, because at 1e-3 the start-up stopped with a time step
* too small at tt, ss_cold and ff.
.option reltol=1e-4 xtrtol=7

* decision from the comparator
Ain [p1e p2e rst_n tm1 tm0 q] [p1d p2d rstd tm1d tm0d qd] tologic
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_seq_free.vvp"]

.include adc_readout.spice

.end
