Switched-capacitor common-mode feedback
=======================================

Both OTAs sense their output common mode with two NMOS pairs whose gates sit
on OUTP and OUTN. At ss_cold (-40 C, 1.08 V) those devices need about 0.5 V of
gate-source voltage, so an output at 0.30 V turns its sense device off and the
output common mode drops 26 mV in ``ota_stab`` and up to 44 mV in a conversion
run by hand (both on the extracted OTA), against +-20 mV in ``ota_cm_err``. No
sizing of the pairs covers 0.30 to 0.80 V per side at 1.08 V (three attempts
in the design notes). We keep the two pairs and feed each through a switched
capacitive divider that halves the swing its gate sees, at DC as well as at
speed, and lifts it to a level where the pair has headroom. This changes the
OTA's pins and the use of the phases, so it is reviewed before it is built.
Cases 24 to 30 of ``doc/design_review.rst`` come from the first review, 31 to
39 from the second and 40 to 47 from the third, and this page is the change
with the fixes of all three.

Proposed circuit
----------------

Each OTA gets the following, on top of its folded cascode, gain boosters and
bias, which stay as they are. The values are hand estimates.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Connection
   * - CS (one per side)
     - 0.15 pF cap_cmim
     - from OUTP (OUTN) to the sense gate SGP (SGN), always
   * - CP (one per side)
     - 0.15 pF cap_cmim
     - from SGP (SGN) to VSS, always
   * - CR1 (one per side)
     - 0.125 pF cap_cmim
     - in the refresh half: output plate to VCM, gate plate to VSB. In the
       other half: across CS
   * - CR2 (one per side)
     - 0.125 pF cap_cmim
     - in the refresh half: gate plate to VSB, lower plate to VSS. In the
       other half: across CP
   * - Refresh switches
     - 6 per side. Output-side plates: transmission gates 1 um / 1 um at
       0.13 um length. Gate-side plates: PMOS only, 0.5 um at 0.13 um, with
       half-size dummies
     - gate-side switches on the early phases, output-side gates on the late
       ones (P1L, P2L), through driver cells with the enable tied high
   * - Sense pairs
     - the present two pairs, tails and degeneration, sized for an offset of
       at most 2 mV (one sigma)
     - one input on SGP (SGN), the other on VSB, drains as now into M60
   * - VSB
     - about 0.68 V at tt, 0.75 V at ss_cold and 0.65 V at ff, from an NMOS
       diode and an rppd resistor fed from the OTA's own PMOS bias, decoupled
       by 0.5 pF
     - reference input of both pairs and the refresh level of CR1 and CR2

CR1 and CR2 act as switched-capacitor resistors of equal value, so at DC each
gate sits at VSB + (OUT - VCM)/2. CS and CP set nearly the same ratio at
speed. The sense device's gate (10 to 20 fF) lowers it to about 0.48, so CP is
made smaller by the extracted gate capacitance, the gate sits on the top
plates, and the P and N dividers are placed side by side. For outputs of 0.30
to 0.80 V a gate then stays within VSB +-0.125 V and a few mV; an overranged
residue in reference mode takes it up to 0.23 V above VSB, where the pairs
steer fully but the decisions keep their sign. Because the sense gain is 0.5,
every error at the gates (pair offset, injection, ratio error) appears twice
at the output common mode. The pairs drive the mean of the two gates to VSB,
which sets the output common mode to VCM whatever VSB is. The refresh half
differs between the OTAs: CR1 and CR2 of OTA1 join in phi2 and refresh in
phi1, and those of OTA2 join in phi1 and refresh in phi2, so that no CR kicks
A2 while the preamp amplifies it (t1, phi2).

VSB must stay inside a window at every corner. Its low edge is the pair's
gate-source voltage plus its tail's saturation voltage, plus 0.125 V of swing.
Its high edge is the pair's drain (the M60 diode, VDD minus a PMOS gate-source
voltage) plus a threshold, minus 0.125 V. One gate of each pair sits at VSB,
and the drop across the degeneration at full steering counts against the tail.
We estimate the window at ss_cold, 1.08 V as 0.67 to 0.83 V, and at ff, 105 C,
1.08 V as 0.56 to 0.81 V. The cold window is narrow, so ``ota_stab`` prints
VSB, the highest sense gate and the saturation margin of each sense device. A
diode-referred VSB rises at the cold corner, as the pair's own need does.

Changes to the plan
-------------------

* Block ``ota``: the two CMFB pairs sense through switched capacitive
  dividers (CS, CP, CR1 and CR2 per side) referred to VSB. The OTA gets the
  gate nets of its four refresh groups as inputs.
* Drivers: four more groups with the enable tied high, shared by both OTAs:
  gate-side switches on the early phases and output-side gates on P1L and
  P2L, so the gate-side plates open first. OTA2 takes them crossed.
* Phase table: the refresh runs in every half-cycle of every cycle, including
  the hold and cycle 0, independent of the enables.
* Each output carries about 0.075 pF from CS and CP in both halves and about
  0.06 pF more in its joining half.
* Power-up: the refresh is counted from the moment the bias is valid, which
  ``bias_start`` puts at no more than 5 us (16 cycles). The error shrinks by
  about 0.55 a cycle, so a sense gate that starts 0.5 V off is within 1 mV
  (2 mV at the output) after about 11 more cycles, 27 in all, inside the
  32-cycle hold. A power-up bench (``cm_startup``: supply ramp from 0 V at
  ss_cold, tt and ff, clock running, RST_N released at the start of the ramp)
  prints the cycle after which each output common mode stays within 2 mV.
  If it shows more than 28, the hold is lengthened.
* A clock stop longer than 1 ms must be followed by RST_N, because the sense
  gates leak with the clock stopped.
* Benches: every block bench with an OTA gets a bench-only DC path of
  1 TOhm from each sense gate to a controlled source of VSB + (OUT - VCM)/2
  taken from the real nodes. It sets the operating point and, with a time
  constant of about 0.3 s, moves a gate by well under 1 uV in a bench's few
  microseconds. The CM loop is analysed in both switch states. Transient
  block benches start from that operating point and run at least 6 refresh
  cycles before the event they judge, and ``ota_settle`` steps OTA1 at the
  start of its joining half (phi2). The ``adc`` bench, which starts from a
  supply ramp with ``uic``, runs the refresh for the cycle count that
  ``cm_startup`` gives before its preparatory conversion. Every transient
  bench prints the output common mode at the judged event. ``ota_cm_err`` is
  read from a transient with the phases running, with a mid-scale and a
  full-scale pattern, and over the 40 mismatch samples at ss_cold.
  ``open_order`` covers the refresh groups (gate-side before output-side by
  at least 1 ns), and ``ota_stab`` prints VSB and the saturation margin of
  every sense device and tail with the outputs at 0.30 and 0.80 V (at least
  40 mV).

The third review found no fault in the divider itself, and its fixes to the
switch timing, the benches and the stated figures are in the text above.

A first build at schematic level has not been merged, because the drawn OTA
has not been redrawn with the divider. It met ``ota_cm_err`` at every corner
without mismatch (``signoff sim`` of ``ota_stab`` on the schematic OTA, worst
-19.1 mV at ss, +14.1 mV at ss_cold), with three departures from the text
above. The gate-side switches had to be transmission gates, because a PMOS
alone is 369 kOhm at 0.55 V at ss_cold and the low side never refreshed. CP
fell to 0.10 pF for the 40 to 60 fF that the switches add to a sense gate.
VSB came from two NMOS diodes and a resistor (0.53 V at tt, 0.68 V at
ss_cold, 0.49 V at ss), because at the levels above the tails' Early effect
put the common mode 46 mV high at ss_cold. Two faults remain. At ss a tail
kept only 29 mV from triode, and over three mismatch samples at ss_cold the
output common mode spread from -9.5 to +31.4 mV, because the pairs' offset
(about 3.5 mV, one sigma) counts twice at the output. The next build needs
larger pairs and a flatter VSB.

Built circuit
-------------

The second build changed ``xschem/ota.sch`` in commits c48ea84 to 7882088,
which main keeps in its history without their files. Its pins follow the
phase use above, one pair of gate nets (high on for NMOS, B on for PMOS) per
refresh group:

.. list-table::
   :header-rows: 1

   * - Pins
     - Closes
     - OTA1 / OTA2
   * - GATEREF, GATEREFB
     - gate plates of CR1 and CR2 to VSB
     - P1E / P2E
   * - GATEJOIN, GATEJOINB
     - gate plates of CR1 and CR2 to the sense gate
     - P2E / P1E
   * - OUTREF, OUTREFB
     - output plate of CR1 to VCM
     - P1L / P2L
   * - OUTJOIN, OUTJOINB
     - output plate of CR1 to the output
     - P2L / P1L

Each group is driven by a ``drv`` cell with its enable tied high. The values
differ from the reviewed text as follows.

.. list-table::
   :header-rows: 1

   * - Element
     - Built
     - Why
   * - CS, CP, CR1, CR2
     - 0.15, 0.10, 0.125, 0.125 pF cap_cmim, sense gate on the top plates
     - CP is lowered for the gate and switch capacitance, as in the first build
   * - Refresh switches
     - all twelve are transmission gates, 1 um NMOS and 1 um PMOS at 0.13 um,
       no dummies
     - a PMOS alone does not refresh the low side at ss_cold
   * - Sense pairs
     - 30u/1.5u, split 5 uA tails as before, 15 kOhm degeneration (was 70)
     - the gate swing is only +-0.125 V, and the lower degeneration raises the
       common-mode gain against the corner spread of the current balance
   * - Sense-side drains
     - into M87, a copy of the CMF diode M60 (new)
     - with the sense devices on VDD, DIBL gave each pair a 10 mV offset at
       ss_cold (20 mV at the output)
   * - VSB
     - a replica of the sense device (M62) under 60 kOhm rppd, fed 5 uA from
       VBP (M61), 0.5 pF; 0.53 V at tt and ss_cold, 0.51 V at ss, 0.54 V at
       ff
     - every 0.1 V of VSB raises the common mode about 20 mV at ss_cold through
       the tails' Early effect, so VSB is kept flat and low. The tails keep at
       least 72 mV from triode (ss_cold, outputs at +-0.25 V)
   * - M3, M4
     - 222 um (was 220)
     - centres the error between tt and ss_cold

The bench-only DC path of 1 TOhm left each sense gate held by 1 pS, next to
gmin, and the operating point failed. ``ota_stab`` holds the gates from VSB +
(OUT - VCM)/2 through 1 GH, which is open from 100 Hz up. ``ota_cm`` holds
them through an ``sw_top`` that opens at 40 ns, together with the auto-zero
switch that stores +-0.25 V on CO, so the judged states after eight refresh
cycles rest on the refresh alone. OTAs that only load the bias cell keep
their dividers in the refresh state with a 1 MOhm path.

The figures below are schematic figures (``signoff sim ... --schematic``)
of commit 7882088. The error is the worst of the ends of the last join and
refresh halves with the outputs at 0 and +-0.25 V per side.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - ``ota_cm``, output common-mode error (mV)
     - +13.4
     - +13.7
     - -11.8
     - +9.8
   * - ``ota_cm``, VSB (V)
     - 0.529
     - 0.512
     - 0.529
     - 0.538
   * - ``ota_cm``, highest sense gate (V)
     - 0.658
     - 0.641
     - 0.653
     - 0.666
   * - ``ota_cm``, least saturation margin of a sense device or tail (mV)
     - 115
     - 93
     - 72
     - 136
   * - ``ota_stab``, worst transfer, auto-zero and CM margin (deg)
     - 95.7, 103.6, 98.4
     - 103.8, 107.0, 100.7
     - 113.9, 95.1, 101.4
     - 91.4, 101.2, 97.4
   * - ``ota_stab``, OTA DC gain at mid swing and at +-0.25 V (dB)
     - 77.2, 75.7
     - 70.6, 62.2
     - 79.7, 77.8
     - 81.5, 80.7

On an extraction of the drawn OTA with the divider taken while the layout was
still changing (not its last commit), ``ota_stab`` at tt gives 95.6, 103.5 and 99.1 degrees and 77.2 and 75.7 dB.

Without mismatch the row is met at every corner. Over mismatch it is not:
the first three fixed-seed samples at ss_cold (nine OTAs, one per copy of
the bench) read from -28.3 to +15.8 mV, about the spread of the first build,
so the sense pairs' own offset is not the main term (design notes, OTA).

The build was drawn too (commits be3fce2 to 98f2845 of ``layout/ota.tcl``,
183 x 259 um, DRC clean and LVS matched). On that extracted OTA
``ota_settle``, through the network's switches, took 123.7 and 136.1 ns at
ss_cold against 120 ns and 115.1 ns at ss, with the output common mode at
0.568 V during the +0.5 V step. The present OTA meets the row there (107.1
ns), so the build is not merged. The next build must hold the common mode on
the extracted OTA through the step, with the parasitics of the drawn
dividers (about 68 fF on each sense gate, 55 and 48 fF on the gate plates of
CR1 and CR2), and must raise the common-mode transconductance against the
mismatch spread.

The converter side of the build is kept in the history in the same way
(commit a313829). It has a ``drv_sense`` cell of four ``drv`` groups on the
four phase lines in ``spice/clocks.spice``, the refresh pins of both OTAs in
``adc_core`` (OTA2 crossed), the refresh groups in the opening order of
``scripts/adc_code.tcl``, and a ``cm_startup`` deck. That deck ramps the
supply with the clock running and RST_N released at once, and prints the
last cycle of the hold at which either OTA's output common mode was more
than 2 mV from its final value. On the schematic of commit c48ea84 it read
12 cycles at tt.

