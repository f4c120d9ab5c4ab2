Switched-capacitor common-mode feedback
=======================================

Both OTAs sense their output common mode with two NMOS pairs whose gates sit
on OUTP and OUTN. At ss_cold (-40 C, 1.08 V) those devices need about 0.5 V
of gate-source voltage, so an output at 0.30 V turns its sense device off and
the output common mode drops 26 mV in ``ota_stab`` and up to 44 mV in a
conversion run by hand (both on the extracted OTA), against +-20 mV in
``ota_cm_err``. The values below are hand estimates, not simulated. No sizing of the pairs covers
0.30 to 0.80 V per side at 1.08 V (three attempts in the design notes). We
keep the two pairs and feed each through a switched capacitive divider, which
halves the swing its gate sees and lifts it to a level where the pair has
headroom. This changes the OTA's pins and the use of the phases, so it was
reviewed before it is built. Cases 24 to 30 of ``doc/design_review.rst`` are
that review, and this page is the change with their fixes.

Proposed circuit
----------------

Each OTA gets the following, on top of its folded cascode, gain boosters and
bias, which stay as they are.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Connection
   * - CS (one per side)
     - 0.3 pF cap_cmim
     - from OUTP (OUTN) to the sense gate SGP (SGN), always
   * - CP (one per side)
     - 0.3 pF cap_cmim
     - from SGP (SGN) to VSS
   * - CR (one per side)
     - 0.25 pF cap_cmim
     - in phi1: output plate to VCM, gate-side plate to VSB. In phi2: in
       parallel with CS
   * - Refresh switches
     - 4 per side, transmission gates 2 um / 2 um
     - driven by two ``drv_tg`` cells on P1L and P2L with the enable tied
       high, so they open after every top-plate group, as the bottom plates do
   * - Sense pairs
     - the present two pairs and tails
     - one input on SGP (SGN), the other on VSB, drains as now into M60
   * - VSB
     - about 0.85 V, from a diode stack referred to VSS in the OTA's bias
     - reference inputs of both pairs and the gate-side plate of CR

In steady state CR holds the same charge as the divider, so each sense gate
sits at VSB plus 0.5 (phi1) to 0.65 (phi2) times OUT - VCM. The pairs drive
the average of the two gates to VSB, which sets the output common mode to VCM
whatever the exact value of VSB. For outputs of 0.30 to 0.80 V the gates stay
within 0.69 to 1.01 V, where a pair at ss_cold keeps about 0.19 V on its
tail.

Changes to the plan
-------------------

* Block ``ota``: the two CMFB pairs sense through switched capacitive
  dividers (CS, CP and CR per side) referred to VSB. The OTA gets the gate
  nets of its two refresh groups as inputs.
* Drivers: two more ``drv_tg`` groups, on P1L and P2L with the enable tied
  high, shared by both OTAs (16 transmission gates).
* Phase table: the refresh runs in every half-cycle of every cycle, including
  the hold and cycle 0, independent of the enables.
* Each output carries about 0.19 pF more in phi2.
* After power-up the CMFB error shrinks by about 0.7 each cycle, so it takes
  21 cycles to fall below 0.1 %, within the 32-cycle hold.
* A clock stop longer than 1 ms must be followed by RST_N, because the sense
  gates leak with the clock stopped.
* Benches: the AC decks get a bench-only DC path of 1 TOhm from each output to
  its sense gate through a source of VSB - VCM and check the output common
  mode at the operating point. ``ota_cm_err`` is read from a transient with
  the phases running. ``open_order`` covers the refresh groups too.

The revised change has not been reviewed again yet, and nothing of it is
built.
