* Supply, references, input, clock and sequencer around adc_core for the converter decks.
* A deck sets vin, tm, tclock, trelease and its options, and adds the bridge that takes
* the decision into the sequencer (Ain) and the sequencer's model.

.include ../spice/adc_core.spice

* supply ramped from 0 V, references through their source impedances
Vvdd vdd_src 0 pwl(0 0 100n {vdd})
Rvdd vdd_src vdd 1
Cvdd vdd 0 1n
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 50
Vrefp refp_src 0 {vcm + vref/2}
Rrefp refp_src vrefp 50
Vrefn refn_src 0 {vcm - vref/2}
Rrefn refn_src vrefn 50

* differential input, rsrc a side
Vinp inp_src 0 {vcm + vin/2}
Rinp inp_src vinp {rsrc}
Vinn inn_src 0 {vcm - vin/2}
Rinn inn_src vinn {rsrc}

* Clock, reset and test mode from 50 Ohm with 1 ns edges. The clock stays low
* until the bias has started, and reset is asserted after 20 ns so the
* sequencer sees an edge.
Vclk clk_src 0 pulse(0 {vdd} {tclock + 0.25*period} 1n 1n {0.5*period - 1n} {period})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 {vdd} 20n {vdd} 21n 0 {trelease} 0 {trelease + 1n} {vdd})
Rrst rst_src rst_n 50
Vtm1 tm1_src 0 {tm > 1.5 ? vdd : 0}
Rtm1 tm1_src tm1 50
Vtm0 tm0_src 0 {tm > 0.5 && tm < 1.5 ? vdd : 0}
Rtm0 tm0_src tm0 50

* Breakpoints in the middle of every clock edge, from a source that drives
* nothing else. Rounding makes the clock source drop its breakpoint at the end
* of each rising edge after the first, so the first step spanned the whole
* edge, and with the PSP models a failed Newton step does not recover.
Vmark mark 0 pulse(0 1 {tclock + 0.25*period + 0.5n} 0.5n 1n 10n {0.5*period})
Rmark mark 0 1k

* Step guards for the start: decaying sines into capacitors of their own, which
* drive nothing else. Their truncation error keeps the time step short while
* they ring, and they add no breakpoints. The first (100 MHz, decaying by e in
* 100 ns) covers the 100 ns supply ramp; the second (48 MHz from 300 ns, by e
* in 0.4 us) covers the start of the OTAs' boosters (0.86 us at ff), and its
* amplitude is down to 1e-4 when the clock starts at 4 us in the adc and
* refresh_gain decks; in adc_ramp, whose clock starts at 1.5 us, it still rings
* at 0.05 and shortens the steps of the first cycles. They are needed only at
* the adc deck's trtol 40; the two other decks, at trtol 7, have not been run
* with them. At trtol 40 the
* start stopped at ss, ss_cold and ff with a pulse of breakpoints every
* nanosecond through the ramp and a 24 MHz second guard, and at ff and tt with
* the first guard and a 24 MHz second one.
Vramp ramp 0 sin(0 1 100meg 0 1e7)
Cramp ramp 0 1p
Vguard guard 0 sin(0 1 48meg 300n 2.5e6)
Cguard guard 0 1p

Xcore vdd 0 vinp vinn vrefp vrefn vcm clk p1e p2e q qb
+ e1_0 e1_1 e1_2 e1_3 e1_4 e1_5 e1_6 e1_7 e1_8 e1_9 e1_10 e1_11
+ e1_12 e1_13 e1_14 e1_15 e1_16 e1_17 e1_18 e1_19 e1_20 e1_21 e1_22 e1_23
+ e2_0 e2_1 e2_2 e2_3 e2_4 e2_5 e2_6 e2_7 e2_8 e2_9 e2_10 e2_11
+ e2_12 e2_13 e2_14 e2_15 e2_16 e2_17 e2_18 e2_19 e2_20 e2_21 e2_22 e2_23 adc_core

* one threshold, because a band between the two levels reads as unknown, and
* 0 to x to 1 is two rising edges for the sequencer's registers
.model tologic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

* sequencer
Aseq [p1d p2d rstd tm1d tm0d qd]
+ [e1d_23 e1d_22 e1d_21 e1d_20 e1d_19 e1d_18 e1d_17 e1d_16 e1d_15 e1d_14 e1d_13 e1d_12 e1d_11 e1d_10 e1d_9 e1d_8 e1d_7 e1d_6 e1d_5 e1d_4 e1d_3 e1d_2 e1d_1 e1d_0
+ e2d_23 e2d_22 e2d_21 e2d_20 e2d_19 e2d_18 e2d_17 e2d_16 e2d_15 e2d_14 e2d_13 e2d_12 e2d_11 e2d_10 e2d_9 e2d_8 e2d_7 e2d_6 e2d_5 e2d_4 e2d_3 e2d_2 e2d_1 e2d_0
+ dd_9 dd_8 dd_7 dd_6 dd_5 dd_4 dd_3 dd_2 dd_1 dd_0 doned] sequencer
Aout [e1d_23 e1d_22 e1d_21 e1d_20 e1d_19 e1d_18 e1d_17 e1d_16 e1d_15 e1d_14 e1d_13 e1d_12 e1d_11 e1d_10 e1d_9 e1d_8 e1d_7 e1d_6 e1d_5 e1d_4 e1d_3 e1d_2 e1d_1 e1d_0
+ e2d_23 e2d_22 e2d_21 e2d_20 e2d_19 e2d_18 e2d_17 e2d_16 e2d_15 e2d_14 e2d_13 e2d_12 e2d_11 e2d_10 e2d_9 e2d_8 e2d_7 e2d_6 e2d_5 e2d_4 e2d_3 e2d_2 e2d_1 e2d_0]
+ [e1_23 e1_22 e1_21 e1_20 e1_19 e1_18 e1_17 e1_16 e1_15 e1_14 e1_13 e1_12 e1_11 e1_10 e1_9 e1_8 e1_7 e1_6 e1_5 e1_4 e1_3 e1_2 e1_1 e1_0
+ e2_23 e2_22 e2_21 e2_20 e2_19 e2_18 e2_17 e2_16 e2_15 e2_14 e2_13 e2_12 e2_11 e2_10 e2_9 e2_8 e2_7 e2_6 e2_5 e2_4 e2_3 e2_2 e2_1 e2_0] todrive
.model todrive dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Acode [dd_9 dd_8 dd_7 dd_6 dd_5 dd_4 dd_3 dd_2 dd_1 dd_0 doned] [d_9 d_8 d_7 d_6 d_5 d_4 d_3 d_2 d_1 d_0 done] tocode
.model tocode dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

