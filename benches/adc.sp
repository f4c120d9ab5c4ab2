* caudal-cycle: one conversion on transistors from a supply ramp, sequencer in d_cosim

.include adc_drive.spice

.param vin=0.0034 tm=0

* Supply ramp with the clock stopped and the sequencer in reset, then the clock,
* the reset release, a short preparatory conversion and the judged one. At
* ss_cold the OTAs' bias mirrors take about 2 us to charge, so the clock waits 4 us.
.param period={1/fclk}
.param tclock=4u
.param trelease={tclock + 0.5*period}
.csparam tstop={trelease + 70*period}
.csparam vinput={vin}
.csparam supply={vdd}
.csparam fclock={fclk}

* the first DONE closes the bench's preparatory conversion
.csparam done_edge=2

* The XSPICE bridges would cut trtol to 1 (xtrtol sets it for the whole deck).
* Trapezoidal integration needs about a quarter fewer time points than gear.
* Trtol 40 lets the truncation error of a step grow about 6 times over the
* default 7 while Newton keeps reltol 1e-4: the clocked part of a run takes
* about half the time points. In short runs at tt, ss_cold and ff the settled A1
* and A2 moved by at most 17 uV, and no code of the CI run moved. Reltol 1e-3
* stopped whole conversions on a clock edge and in the ramp.
.option reltol=1e-4 xtrtol=40 method=trap klu

* decision from the comparator
Ain [p1e p2e rst_n tm1 tm0 q] [p1d p2d rstd tm1d tm0d qd] tologic
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_seq.vvp"]

.include adc_readout.spice

.end
