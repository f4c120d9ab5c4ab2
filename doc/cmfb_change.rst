Switched-capacitor common-mode feedback
=======================================

Both OTAs sense their output common mode with two NMOS pairs whose gates sit
on OUTP and OUTN. At ss_cold (-40 C, 1.08 V) those devices need about 0.5 V
of gate-source voltage, so an output at 0.30 V turns its sense device off and
the output common mode drops 26 mV in ``ota_stab`` and up to 44 mV in a
conversion run by hand (both on the extracted OTA), against +-20 mV in
``ota_cm_err``. No sizing of the pairs covers
0.30 to 0.80 V per side at 1.08 V (three attempts in the design notes). We
keep the two pairs and feed each through a switched capacitive divider that
halves the swing its gate sees, at DC as well as at speed, and lifts it to a
level where the pair has headroom. This changes the OTA's pins and the use of the phases, so it is
reviewed before it is built. Cases 24 to 30 of ``doc/design_review.rst`` come
from the first review and cases 31 to 39 from the second, and this page is the
change with the fixes of both.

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
     - driven by ``drv_tg`` cells on P1L and P2L with the enable tied high
   * - Sense pairs
     - the present two pairs, tails and degeneration
     - one input on SGP (SGN), the other on VSB, drains as now into M60
   * - VSB
     - about 0.72 V at tt and 0.78 V at ss_cold, from an NMOS diode and an
       rppd resistor fed from the OTA's own PMOS bias, decoupled by 0.5 pF
     - reference input of both pairs and the refresh level of CR1 and CR2

CR1 and CR2 act as switched-capacitor resistors of equal value, so at DC each
gate sits at VSB + (OUT - VCM)/2. CS and CP set the same ratio at speed, so
the gain is 0.5 at every frequency and for every input pattern, and a gate
stays within VSB +-0.125 V for outputs of 0.30 to 0.80 V. The pairs drive the
mean of the two gates to VSB, which sets the output common mode to VCM
whatever VSB is. The refresh half differs between the OTAs: CR1 and CR2 of
OTA1 join in phi2 and refresh in phi1, and those of OTA2 join in phi1 and
refresh in phi2, so that no CR kicks A2 while the preamp amplifies it (t1,
phi2).

VSB must stay inside a window at every corner. Its low edge is the pair's
gate-source voltage plus its tail's saturation voltage, plus 0.125 V of
swing. Its high edge is the pair's drain (the M60 diode, VDD minus a PMOS
gate-source voltage) plus a threshold, minus 0.125 V. We estimate the
window at ss_cold, 1.08 V as 0.73 to 0.83 V, and at ff, 105 C, 1.08 V as
0.56 to 0.81 V. The cold window is narrow, so ``ota_stab`` prints VSB, the
highest sense gate and the saturation margin of each sense device. A diode-referred VSB rises at the cold corner, as the pair's
own need does.

Changes to the plan
-------------------

* Block ``ota``: the two CMFB pairs sense through switched capacitive
  dividers (CS, CP, CR1 and CR2 per side) referred to VSB. The OTA gets the
  gate nets of its two refresh groups as inputs.
* Drivers: two more ``drv_tg`` groups, on P1L and P2L with the enable tied
  high, shared by both OTAs; OTA2 takes them crossed.
* Phase table: the refresh runs in every half-cycle of every cycle, including
  the hold and cycle 0, independent of the enables.
* Each output carries about 0.075 pF from CS and CP in both halves and about
  0.06 pF more in its joining half.
* Power-up: the refresh is counted from the moment the bias is valid, which
  ``bias_start`` puts at no more than 5 us (16 cycles). With CR1 / (CS + CR1)
  at 0.45 the error shrinks by about 0.55 a cycle, so the common mode is
  within 2 mV after about 13 more cycles, 29 in all, inside the 32-cycle hold.
  If the power-up bench shows more than 28, the hold is lengthened.
* A clock stop longer than 1 ms must be followed by RST_N, because the sense
  gates leak with the clock stopped.
* Benches: the AC decks get a bench-only DC path of 1 TOhm from each sense
  gate to a controlled source of VSB + (OUT - VCM)/2 taken from the real
  nodes, and the CM loop is analysed in the switch state with the lower
  sense gain. Every transient bench with an OTA runs the refresh from a
  supply ramp for at least 16 cycles before the event it judges, and
  ``ota_cm_err`` is read from a transient with the phases running.
  ``open_order`` covers the refresh groups, and P1L and P2L never overlap.

The change has not been reviewed in this form, and nothing of it is built.
