Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had only the
specification and the plan, and each finding below comes with the case that
showed it. A second reading of the plan added cases 11 to 13, and a review of
the first cut on transistors added cases 14 to 23. Cases 24 to 30 come from
the first review of the switched-capacitor CMFB (``doc/cmfb_change.rst``),
cases 31 to 39 from the second and 40 to 47 from the third, worked on paper by
hand calculation; their fixes are in the change's text, and its build is not
merged yet. A review of the landed converter at commit afc7d0d, which read its
netlists, benches and notes and ran one deck, added cases 48 to 52, and a
paper review of the divider as built (the last section of
``doc/cmfb_change.rst``, with the parasitics of its drawn layout) added cases
53 to 55, which stand against that build and wait for the next one. Case 56
is the comparator fault found at ff, 105 C, and a review of its repair, given
only the specification and the changed comparator plan, added cases 57 and
58. Where a later case changes the fix of an earlier one (cases 25
and 29 by 33 and 37, 33 by 40), the later one stands. The third review also
asked whether the gain boosters fit the specification's plain folded cascodes,
which case 19 answers. Each line says how the design answers it and which
bench, row or test covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Transfers were to be made inverting by crossing wires. With bottom-plate
       sampling every transfer to VCM is already non-inverting, so a crossed C3
       turns +0.3 V into a code below 512 and a crossed C5 drives the residue to
       1.1 V.
     - breaks the function
     - Every transfer is wired straight. The only sign switches are the bottom
       plate of C5 (straight or crossed by the decision) and the bottom plate of
       C3 in t5 (crossed).
     - ``seq_tb`` converts +0.3, -0.0034, +0.4575, +0.0034 and -0.4634 V
       through an ideal loop driven by the enables; ``adc_tt`` and ``adc_dc``
       convert inputs of both signs on transistors.
   * - 2
     - A 2 um/4 um transmission gate at 0.55 V is 46 kOhm at ss, -40 C, 1.08 V,
       so half-cycle transfers through mid-rail switches do not settle.
     - breaks the function at ss_cold
     - Summing nodes and top plates sit at VCMI (about 0.3 V) behind NMOS
       switches (``sw_top``). Bottom plates use wide transmission gates
       (``sw_tg``).
     - ``switch_ron`` prints the on-resistance of each switch kind at 0.30,
       0.55 and 0.80 V, and the project's rows ``switch_top_rc`` and
       ``switch_tg_rc`` hold Ron times 2 pF under 10 ns at every corner;
       ``ota_settle`` and ``adc_dc`` at ss_cold.
   * - 3
     - A two-pair CMFB that compares an output at 0.30 or 0.80 V with VCM is cut
       off on one side, so the common-mode loop has almost no gain on every bit.
     - misses ``adc_dc`` and the test-mode rows at ss_cold
     - The CMFB pairs are kept linear over +-0.25 V per side.
     - ``ota_stab`` prints ``pm_cm_deg`` with the outputs at 0 and +-0.25 V per
       side; ``tm_short``, ``tm_ref``.
   * - 4
     - The auto-zero loop of each OTA crosses over at 1.5 to 2 times the
       transfer loop, where 0 to 20 degrees of margin are left.
     - margin, wrong stored offset
     - The auto-zero loop is budgeted on its own at 45 degrees.
     - ``ota_stab`` prints ``pm_az_deg``, held at 45 degrees by the project's
       row ``ota_az_pm``.
   * - 5
     - The first auto-zero after power-up can happen while the bias is still
       starting, and its conversion still raises DONE.
     - breaks the first conversion
     - A 32-cycle auto-zero hold follows the reset release, with no DONE.
     - ``seq_tb`` checks 98 to 99 cycles from release to the first DONE and a
       single DONE; ``bias_start``.
   * - 6
     - TM set together with the reset release reached the first conversion
       through a synchroniser that still held 00.
     - misses ``tm_short`` and ``tm_ref``
     - The TM synchroniser is not reset and the mode is taken at the edge that
       starts cycle 0, so TM must be stable 3 clocks ahead.
     - ``seq_tb`` sets TM with the reset release and changes it in cycle 61;
       the ``adc`` bench sets TM before the release.
   * - 7
     - DONE given only on a changed code never repeats for a constant input.
     - breaks the handshake
     - DONE is high for one clock after every conversion.
     - ``seq_tb`` counts two DONE pulses for two equal codes.
   * - 8
     - An offset u at S2 or v at S1 enters every transfer, so the mid-scale
       transition moves by about c + 4u + 7v and a code can vanish.
     - misses ``model_missing``
     - Budget of 0.6 mV for abs(c) + 4 abs(u) + 7 abs(v); small NMOS switches
       at VCMI; stage fits measured on the running stage.
     - ``model_missing`` and ``model_inl`` once the model is built (not
       covered yet, listed in ``signoff/pending``).
   * - 9
     - kT/C on CO1 and CO2, retaken every conversion, reaches the input with a
       gain of about 6.4 and takes the SNR to about 54 dB.
     - misses the SNDR stretch row
     - C1 to C4 at 2 pF, C5 at 1 pF, CO1 and CO2 at 8 pF and CO3 at 1 pF per
       side.
     - ``model_sndr`` once the model is built (not covered yet, listed).
   * - 10
     - A whole conversion of several hundred transistors runs for 5 to 10 CPU
       minutes, so the adc runs alone would exceed the CI limit on 2 cores.
     - breaks CI on 2 cores
     - One driver per switch group serves both sides; the ``adc`` deck
       restores trtol 7 for the XSPICE bridges and runs at reltol 1e-3.
     - ``.ci/run`` prints its own time. Not met yet: a conversion takes 18 to
       35 CPU minutes and the first CI run 346 CPU minutes, listed in
       ``signoff/pending``; ss_cold does not convert yet, so its conversion
       could not be timed.
   * - 11
     - Enables of a phi1 switch that change at the falling clock edge can still
       meet phi1 high, because phi1 falls after CLK, and pulse a reset.
     - wrong codes in silicon
     - The sequencer registers every phi1 enable on the rising edge of phi2 and
       every phi2 enable on the rising edge of phi1, so an enable only moves
       while its own phase is low, whatever the routing delay.
     - ``seq_tb`` fails on any enable that changes while its phase is high; the
       ``adc`` bench clocks the sequencer from the generated phases.
   * - 12
     - A transistor conversion that starts already auto-zeroed hides an
       auto-zero too slow to clear CO1 after A1 sat at full scale.
     - every conversion after the first is wrong
     - The ``adc`` bench first samples and transfers the reference, so A1 and A2
       sit at full scale when the judged conversion's cycle 0 starts.
     - ``adc_tt``, ``adc_dc``, ``tm_short``, ``tm_ref``.
   * - 13
     - A fast supply ramp starts the mirror through coupling even when the
       start-up is dead, while a 10 ms ramp may leave it off.
     - dead amplifiers with every row met
     - ``bias_start`` also releases the mirror from a clamped zero-current state
       with the supply up, and ramps the supply over 10 ms.
     - ``bias_start``; the planted fault ``dead_startup`` fails only through
       the forced case.
   * - 14
     - Two DC inputs at tt that no row names stopped with "timestep too
       small" exactly on a CLK edge (16.75 and 35.25 clock periods) and printed
       no code.
     - no code for some inputs
     - The stop is the time-step control at reltol 1e-3, not the bridges: the
       same stop at ff stayed at the same instant with the bridges' phase
       inputs tied to ground, and d_cosim only advances Icarus after a point
       is accepted. The ramped-start bench ``adc_ramp`` runs at reltol 1e-4,
       where it does not occur. The ``adc`` bench of CI keeps reltol 1e-3 for
       its run time, so the fault can still stop it on an unseen input.
     - ``make sweep`` on ``adc_ramp``: 19 DC inputs and both test modes at tt
       and ss_cold. Not run yet (about an hour of CPU a run), listed in
       ``signoff/pending``.
   * - 15
     - The whole converter has no operating point at ss_cold and ff, even the
       phase generator alone has none at ss_cold, and ``optran`` fails at ff.
     - no conversion at two corners
     - ``adc_ramp`` ramps the supply from 0 V with ``uic``, holds the sequencer
       in reset (auto-zero, SCM and the C5 reset closed) and the clock low
       until 1.5 us, then releases reset and runs the real 32-cycle hold. One
       input at each corner converted exactly (schematics, with the bias cell
       before the rsil change): -0.2065 V to 300 at
       tt, +0.4575 V to 980 at ss, +0.0034 V to 515 at ss_cold, -0.4634 V to
       37 at ff.
     - ``adc_ramp`` outside CI. The same ramp followed by the forced
       preparatory conversion converted by hand at every corner on the drawn
       cells, but stopped on the first clock edge after the forced state in
       three of eleven CI runs and was reverted. ``adc_dc``, ``tm_short`` and
       ``tm_ref`` at ss_cold and ff stay in ``signoff/pending`` until a start
       that is robust and fast enough for CI exists.
   * - 16
     - A conversion took 10 to 20 CPU minutes at tt, with 9.6 Newton
       iterations a point and 26 % of the points rejected.
     - breaks the CI budget
     - Not met. Every clock edge costs about 270 time points while the phase
       generator, about 50 cells deep, switches; between edges the step is the
       10 ns maximum. At reltol 1e-4 the Newton count fell to 3.85 a point but
       the points rose to 80,000 to 91,000, and one ``adc_ramp`` run takes
       3310 to 3581 CPU seconds. Reltol 1e-3, or 1e-4 with trtol 20 or 70,
       stops the start at ff. Trapezoidal integration, a shallower gap chain,
       an RC gap, KLU and device bypass were each measured (design notes):
       about 80 % of the time points of a period fall in the 5 ns after its
       edges while every block moves, so no change to the phase generator
       alone reaches the budget.
     - ``.ci/run`` prints its time; ``adc_cpu_time`` in ``signoff/pending``.
   * - 17
     - ``ota_settle``, ``ota_stab`` and ``cmp_offset`` took 10 uA from an ideal
       source and VCMI from an ideal 0.3 V, while the bias cell gives 6.38 uA
       at ss_cold. Fed from the bias cell, ``ota_settle`` at ss_cold took
       121.6 ns against 120 ns.
     - misses ``ota_settle`` at ss_cold
     - Every block bench takes IB and VCMI from the bias cell, whose other
       outputs are loaded by OTA2 and the preamp in their auto-zero connection
       (``benches/bias_feed.spice``), or by a diode each in the two mismatch
       benches, where only the PG gate is shared with the tested branch. Half of R1 is now rsil, which lifts the
       cold current to 7.14 uA: 86 ns on the schematic and 106.5 ns on the
       extracted OTA at ss_cold (CI run of commit f9167f9). A figure of
       98 ns for the extracted OTA stood here before, and a rerun of the
       same deck gave 106.5 ns.
     - ``ota_settle`` (both configurations), ``ota_stab``, ``pre_stab``,
       ``cmp_offset``, ``stage_offset``.
   * - 18
     - ``cmp_offset`` stepped a quiet staircase, so its offset never included
       the recovery from a saturating decision that precedes most decisions in
       the converter.
     - offset under-read
     - Every test step follows a full-scale residue, and the deck runs once
       with positive and once with negative full-scale residues. Both
       thresholds are printed, and the worst is judged.
     - ``cmp_offset`` over 40 samples at ss and ss_cold.
   * - 19
     - The specification names plain folded cascodes, and the first cut
       boosts both cascodes.
     - departs from the specification's wording
     - The boosters stay. OTA DC gain in dB at mid swing and at +-0.25 V per
       side (``ota_stab``, schematic, bias cell): boosted tt 77.1 and 75.7,
       ss 70.6 and 63.7, ss_cold 79.6 and 78.0, ff 81.4 and 80.6; with the
       boosters' outputs held (plain) tt 53.7 and 52.5, ss 48.3 and 42.7,
       ss_cold 55.0 and 53.6, ff 57.3 and 56.6. Plain, the gain change over
       the swing alone would cost more than the linearity budget. The boosted
       OTA still misses the plan's 75 and 66 dB at ss.
     - ``ota_stab`` prints ``dc_gain_db``; ``model_inl`` once the model exists.
   * - 20
     - ``benches/adc_seq.sv`` forced the reset synchroniser and the state to
       start a preparatory conversion, which could hide a reset that the
       sequencer never saw.
     - a bench that bypasses the reset path
     - ``adc_ramp`` runs the sequencer from its own reset release and 32-cycle
       hold (``benches/adc_seq.sv`` built with RAMPED_START, without the
       forces). The ``adc`` bench of CI keeps the forces for its run time.
       They bypass the reset
       synchroniser's release and the hold, which ``seq_tb`` (98 to 99 cycles
       from release to the first DONE, no DONE before it) and ``seq_reset``
       cover, and they give case 12 its full-scale start.
     - ``adc_ramp`` (outside CI), ``seq_tb``, ``seq_reset``.
   * - 21
     - With an output at 0.30 V the CMFB sense device leaves its degenerated
       source below what its tail needs, so the low side stops sensing and the
       common mode drops.
     - margin at ss_cold, and linearity through the low gain at the low side
     - ``ota_stab`` prints the output common-mode error with the outputs held
       at 0 and +-0.25 V per side, held within +-20 mV by the project's row
       ``ota_cm_err``. It reads -17 mV at mid swing and -26 mV at +-0.25 V at
       ss_cold, and +23 mV at ff, 105 C, 1.08 V. No sizing of the NMOS pairs
       covers 0.30 to 0.80 V at 1.08 V. The fix is a sense through a
       capacitive divider reset with C2 and C4, which changes the phase
       table's use of the resets and waits for its review.
     - ``ota_cm_err``, open in ``signoff/pending``.
   * - 22
     - Every group had the same driver whatever its load. AZ carries about
       0.45 pF against 0.12 pF on SCM, so the auto-zero switches could open
       after SCM and store its injection on CO3; in the tt run the last AZ
       opening came 1.64 ns after the early phase fell.
     - offset at ss_cold
     - Each group's driver is sized to its load: top-plate pairs, the preamp
       reset and the latch clock keep a22oi_1 and an inverter, bottom-plate
       pairs buffer through inv_2 and inv_4, resets and CON through two inv_2,
       AZ through inv_4 and inv_16, and SCM through two inv_1. The adc benches
       print the worst time by which each top-plate group is open before the
       group after it starts to open (gate nets at half the supply), held at
       0 ns or more by the project's row ``open_order``.
     - ``open_order`` at every corner. The ``adc`` bench of the CI run of
       commit cb6229a gave 0.046, 0.115, 0.106 and 0.021 ns at tt, ss,
       ss_cold and ff (schematic with extracted OTA and array). The margin is
       thin because the early and late phases are one ``dlygate4sd1`` and one
       ``buf_4`` apart.
   * - 23
     - Groups enabled in both halves (AZ, SCM, the resets in the hold and
       cycle 0) are driven by E1 phi1 + E2 phi2 and so opened for the
       non-overlap gap at every phase change (AZ fell for 0.84 ns at tt).
     - a stored level disturbed before the final opening
     - The AZ and SCM drivers add the product E1 E2 (``sg13g2_and2_1`` into
       ``sg13g2_a221oi_1``), which holds them through the gap; the final
       opening still follows the phase, because the sequencer clears E1 when
       phi2 starts. The C2, C4 and C5 resets still open in the gap, then close
       again for at least 156 ns against a worst Ron C of 8.3 ns
       (``switch_tg_rc`` at ss_cold).
     - ``open_order``; ``adc_tt`` and ``adc_dc``.
   * - 24
     - The specification names two-pair common-mode feedback for both OTAs and
       the preamp, and the first proposal sensed the averaged output with one
       pair.
     - departs from the specification
     - Two pairs stay. Each pair senses its own output through a capacitive
       divider (CS from the output, an equal CP to VSS) that CR refreshes to
       VSB, so its gate moves 0.5 to 0.65 times as far as the output around
       VSB (about 0.85 V): 0.69 to 1.01 V for outputs of 0.30 to 0.80 V, which
       leaves its tail about 0.19 V at ss_cold. The other input of each pair
       is VSB.
       The preamp keeps its pairs, whose outputs stay within +-50 mV of their
       common mode.
     - ``ota_cm_err`` and ``ota_cm_pm`` once built.
   * - 25
     - At the operating point the sense gates reach DC only through open
       switches and leakage, so the CM loop is open at DC and the AC decks
       would linearise an output common mode near a rail. Starting the
       converter from an operating point would need 19 cycles of pre-roll.
     - ``ota_pm``, ``ota_cm_pm`` and ``pm_az_deg`` unmeasurable as planned
     - The AC decks get a bench-only DC path of 1 TOhm from each output to
       its sense gate through a VSB - VCM source, and check the output common
       mode at the operating point before the sweep. ``ota_cm_err`` and
       ``ota_cm_pm`` are also read from a transient with the phases running.
       The ``adc`` bench already starts from a supply ramp with the clock
       held, so it needs no operating point.
     - ``ota_stab`` (operating-point check), ``ota_cm_err``.
   * - 26
     - Ungated phases on the CR switches would move them before the gated
       switches of the same phase, so A1's CR could open before C3's top plate
       at the end of t4. At ff, -40 C, 1.32 V the differential injection is
       about 1.6 fC, 0.45 mV on A1 against 0.29 mV on A2, which makes residue
       and reference gains differ by about 0.03 % a bit (0.3 LSB of DNL at
       mid-scale).
     - linearity and offset budget
     - The CR switches get their own driver cells on the late phases with the
       enable tied high (``drv_tg``), so they carry the same delay as the
       bottom-plate switches and open after every top-plate group.
     - ``open_order`` extended to the CR groups; ``model_inl``.
   * - 27
     - Transmission gates need both phase polarities; with only PH1 and PH2,
       PH2 would stand in for the complement of PH1 and both PMOS would
       conduct through the non-overlap gap.
     - refresh without non-overlap
     - The CR drivers give G and GB for each phase, as every other group.
     - ``open_order``.
   * - 28
     - The two old pairs fed the CMFB diode with their whole tail current at
       balance. One pair on an old tail would feed half, and M5 and M6 would
       need 0.14 V of imbalance to get their current, an output common-mode
       error of 140 mV.
     - misses ``ota_cm_err``
     - With two pairs kept (case 24) each pair keeps its tail and the diode
       its current. The CM loop gain falls by the CS divider (about 0.9), so
       ``ota_cm_pm`` is measured again.
     - ``ota_cm_err``, ``ota_cm_pm``.
   * - 29
     - CS and CR of 0.25 and 0.1 pF add 0.35 pF to an output that carries about
       2.3 pF in the transfer of A2 (+15 %), so the settling would move from
       about 100 ns to 115 ns against 120 ns.
     - ``ota_settle`` margin
     - With the divider of case 24, CS and CP of 0.3 pF and CR of 0.25 pF
       keep the refresh ratio at about 0.7 and load the output with about
       0.19 pF in phi2. The divider halves the CM loop gain, which
       ``ota_cm_pm`` and ``ota_cm_err`` measure.
     - ``ota_settle`` with CS and CR in their phi2 state, every corner.
   * - 30
     - With the clock stopped at 105 C the sense gates leak, and the output
       common mode moves about 2 mV a millisecond for each pA. After a long
       stop the refresh needs 16 cycles to come back within 1 mV, while the
       sequencer converts at once.
     - a use restriction the old CMFB did not have
     - The datasheet states that a clock stop longer than 1 ms must be followed
       by RST_N, which gives the 32-cycle hold. The leakage of the sense
       gates is read from an operating point at ss and ff, 105 C.
     - Datasheet; a make target that holds the clock 1 ms at 105 C, then
       converts.
   * - 31
     - The divider of case 24 has a gain of 1 at DC: CR, charged to VCM - VSB
       and put across CS, holds the gate at OUT - VCM + VSB, and CP holds
       nothing at DC. Stepped through three reference-mode conversions the
       worst gate moves +-0.243 V, and +-0.25 V with the outputs held, the
       whole swing the old pairs saw.
     - misses ``ota_cm_err``, and through it ``tm_ref`` at ss_cold
     - A second refresh capacitor CR2 per side, charged from VSB to VSS and
       put across CP, so that CR1 and CR2 form a switched-capacitor divider
       of the same ratio as CS and CP. The gate gain is 0.5 at every
       frequency and for every input pattern (+-0.125 V).
     - ``ota_stab`` prints the gate swing with the outputs held at +-0.25 V;
       ``ota_cm_err`` from a transient with the phases running.
   * - 32
     - The high side of the pair was never checked. A sense device stays
       saturated only while its gate is below its drain (the M60 diode,
       about 0.50 V at ss_cold) plus a threshold, and the gates of case 24
       passed that in 11 of 12 half-cycles of a reference-mode bit. A
       diode-referred VSB also rises at the cold corner.
     - may block ``ota_cm_err`` at ss_cold
     - VSB is placed in a stated window at every corner (0.73 to 0.83 V at
       ss_cold, 0.56 to 0.81 V at ff, 105 C, 1.08 V, hand estimates) with the
       halved swing of case 31.
     - ``ota_stab`` operating point prints VSB, the highest sense gate and
       each sense device's saturation margin (at least 50 mV).
   * - 33
     - At an operating point the sense gates reach DC through capacitors only,
       so a transient bench starting from one has the CM loop open and its
       outputs near a rail; the refresh then needs 13 to 15 cycles.
     - would block every converter row and ``ota_settle``
     - Every transient bench with an OTA starts from a supply ramp and runs
       the refresh for at least 16 cycles before the event it judges. No
       bench-only path is used in a transient.
     - ``adc`` prints the common mode of both OTAs at the end of cycle 0;
       ``tm_ref`` at ss_cold.
   * - 34
     - The power-up count started at the supply, not at the bias. Counted
       from a bias that takes up to 5 us (16 cycles), the first revision
       needed 37 cycles against a hold of 32.
     - a first conversion taken before the common mode settles
     - CR1 / (CS + CR1) of 0.45 gives about 0.55 a cycle once the loop holds,
       so the common mode is within 2 mV about 13 cycles after the bias,
       29 in all. A power-up bench that shows more than 28 lengthens the hold.
     - a power-up bench (supply ramp, clock running): the cycle at which each
       OTA's common mode enters +-2 mV, and the first two codes equal.
   * - 35
     - The refresh switches' charge lands on the sense gates and only CR
       removes it. At ss_cold, with a gate at 0.85 V the NMOS of a gate-side
       gate is off and the PMOS leaves about 0.45 fC at each opening, which
       shifts the output common mode by 4 to 5 mV, and 15 times more with a
       2 um gate length.
     - costs ``ota_cm_err`` margin
     - Gate-side switches are PMOS only, 0.5 um wide at 0.13 um, with
       half-size dummies; output-side switches are 1 um transmission gates
       at 0.13 um. Their Ron C stays below 15 ns.
     - ``ota_cm_err`` from a transient against the operating-point figure,
       within 5 mV of each other at ss_cold and ff.
   * - 36
     - CR joined A2 on the phi2 edge of t1, while the preamp amplifies A2. It
       draws a charge proportional to the difference between the output and
       its running mean, about 1.4 mV differential on A2 recovering in 12 ns,
       which the preamp's 150 ns integration turns into about 0.1 mV of
       decision error that auto-zero does not remove.
     - costs the c + 4u + 7v offset budget
     - OTA2 takes the refresh phases crossed, so its CR joins in phi1 and
       refreshes in phi2. With the halved gate swing the kick is also
       proportional to the output, so it vanishes at the threshold.
     - ``adc`` at ss_cold; ``model_agree`` once the model exists.
   * - 37
     - The first revision added 0.19 pF to an output in phi2 and left out
       0.15 pF in phi1, about 8 % more load on A2 and 15 % on A1, 6 to 10 ns
       of the 20 ns between the plan's settling budget and the row.
     - ``ota_settle`` margin
     - All four capacitors halved (CS = CP = 0.15 pF, CR1 = CR2 = 0.125 pF),
       which leaves about 0.075 pF in both halves and 0.06 pF more in the
       joining half.
     - ``ota_settle`` with the divider and the refresh running, every corner.
   * - 38
     - The AC decks' DC path from a fixed source would move with VSB's corner
       spread, and the CM loop's margin is lowest in the switch state with the
       lower sense gain, which the decks did not name. Their check of the
       output common mode at the operating point cannot fail by construction.
     - a margin read in the wrong state
     - The bench-only path drives each gate through 1 TOhm from a controlled
       source of VSB + (OUT - VCM)/2 taken from the real nodes; ``ota_cm_pm``
       is taken in the lower-gain switch state, and the common mode is judged
       from the transient.
     - ``ota_stab``.
   * - 39
     - The 1 ms clock-stop rule had no leakage figure behind it (the drift is
       about 3.3 mV a millisecond for each pA on CS), and the plan's layout
       section did not mention 1.7 pF of MIM and the refresh switches in the
       drawn OTA.
     - documentation
     - The leakage is read at ff, 105 C, 1.32 V with the clock stopped high
       and low for 1 ms each; the layout section names the divider
       capacitors and switches.
     - the clock-stop target of case 30.
   * - 40
     - Transient benches were to run the refresh for 16 cycles from a supply
       ramp, while the bias alone may take 16 cycles at ss_cold, so a bench
       would judge with the common mode still moving. The ramp would also add
       25 to 45 % to every ``adc`` run, and ``ota_settle`` could not keep to
       a minute.
     - a row judged in the wrong state; CPU budget
     - Block benches start from an operating point set by the bench-only
       1 TOhm path of case 38, which acts only at DC (about 0.3 s), and run at
       least 6 refresh cycles before their event. Only ``adc`` and
       ``cm_startup`` start from a ramp, and ``adc`` runs the cycle count that
       ``cm_startup`` gives before its preparatory conversion.
     - every transient bench prints the output common mode at its event;
       CPU time of each run.
   * - 41
     - The power-up estimate (29 cycles) already exceeded the revised change's
       own trigger (28), and no bench measured it. Counted again, a gate that
       starts 0.5 V off needs about 11 cycles after the bias, 27 in all.
     - hold length unproven
     - ``cm_startup``: supply ramp from 0 V at ss_cold, tt and ff with the
       clock running and RST_N released at the start; the hold is tied to its
       result.
     - ``cm_startup`` (at most 28 cycles to 2 mV).
   * - 42
     - All six refresh switches of a side opened together, so the output-side
       gate's channel charge reached the floating sense gate, a
       pattern-dependent common-mode shift of 0.5 to 2 mV.
     - ``ota_cm_err`` margin
     - Gate-side switches run on the early phases and output-side gates on
       the late ones, so the gate side opens first, as top plates do.
     - ``open_order`` over the refresh groups (at least 1 ns);
       ``ota_cm_err`` with mid-scale and full-scale patterns.
   * - 43
     - The sense device's gate (10 to 20 fF) makes the speed gain 0.47 to 0.49
       against 0.5 at DC, so each gate wanders 5 to 9 mV from its DC value;
       with 1 % ratio errors on one side the mean moves 0.6 to 1.3 mV at the
       output.
     - claim wrong; 1 to 2 mV of margin
     - CP is reduced by the extracted gate capacitance, the gates sit on the
       top plates and the two dividers are placed side by side; the claim is
       reworded.
     - ``ota_stab`` prints each side's gain in both switch states against
       the DC gain.
   * - 44
     - A sense gain of 0.5 doubles every error at the gates at the output: a
       pair offset of 3 mV (one sigma) gives about 4.2 mV of output common
       mode.
     - ``ota_cm_err`` margin
     - The pairs are sized for at most 2 mV (one sigma).
     - ``ota_cm_err`` over 40 mismatch samples at ss_cold.
   * - 45
     - The VSB window was only printed, its low edge was 60 mV pessimistic, no
       ff value was given, and at 0.78 V the high sense device kept only
       50 mV at ss_cold.
     - margin
     - VSB about 0.75 V at ss_cold, 0.68 V at tt and 0.65 V at ff, with the
       degeneration drop counted; the window is 0.67 to 0.83 V at ss_cold.
     - ``ota_stab`` with the outputs at 0.30 and 0.80 V: saturation margin
       of every sense device and tail at least 40 mV.
   * - 46
     - OTA1's timed transfers (cycle 2, t2, t6) all fall in its joining half,
       where it carries 0.1375 pF per side rather than 0.075 pF, about 7 ns
       of settling.
     - ``ota_settle`` margin
     - ``ota_settle`` steps OTA1 at the start of its joining half.
     - ``ota_settle`` at every corner.
   * - 47
     - In reference mode with C5/C2 0.1 % low the residue overranges and the
       sense gate rises up to 0.23 V above VSB (1.005 V at ss_cold), where the
       pairs steer fully. The decisions keep their sign and the code stays
       1023.
     - a claim too wide
     - The change limits its swing claim to in-range outputs.
     - ``tm_ref`` at ss_cold.
   * - 48
     - ``ota_settle`` joined C1's top plate straight to the summing node and
       sampled through 40 um and 80 um gates, and ``ota_stab`` had the same
       stand-ins. With the network's ``sw_top`` and ``sw_tg`` in their places,
       ss_cold took 150.5 and 153.4 ns against 120 ns, with a tail of about
       21 ns time constant.
     - misses ``ota_settle`` at ss_cold
     - The OTA benches are built from the network's own switch cells:
       ``benches/stage_loop.spice`` driven by the phase generator and the
       drivers of ``spice/clocks.spice``, and ``benches/ota_stage.spice`` with
       the cells held in the analysed phase. The tail came from the
       resistance in series with C1 during the transfer (a transmission gate
       at VCM is 4.1 kOhm at ss_cold, the top switch 1.35 kOhm), so the C1 and
       C3 transfer switches are two ``sw_top`` wide and their switches to VCM
       three ``sw_tg`` wide. The extracted OTA now settles in 107.1 ns at
       ss_cold and 109.5 ns at ss.
     - ``ota_settle`` in both configurations at every corner; ``ota_pm``,
       ``ota_cm_pm`` and ``ota_az_pm`` from ``ota_stab``.
   * - 49
     - The CMFB sense pairs starve at ss_cold: ``ota_cm_err`` reads -26.1 mV,
       and in a whole conversion at ss_cold (-0.4634 V, code 35) both output
       common modes sat 17 to 43 mV below VCM, 19 mV even with no
       differential output.
     - misses ``ota_cm_err``; bears on ``ota_settle`` and the ends of the
       range
     - Open. The divider of ``doc/cmfb_change.rst`` was built, drawn and
       extracted (design notes, OTA, attempts 4 to 8). It meets the row on
       its schematic without mismatch and gave the ideal codes at tt and
       ss_cold, but on its extracted layout ``ota_settle`` takes 136.1 ns at
       ss_cold, and three mismatch samples spread the error from -28.3 to
       +15.8 mV, so it is not merged.
     - ``ota_cm_err`` and the new ``ota_cm_err_mismatch`` (10 fixed-seed
       samples at ss_cold), both in ``signoff/pending``.
   * - 50
     - The ``drv`` cell gave GB from the a22oi output and G one inverter
       later, so the top-plate dummies of C1, C3 and C5 turned on before
       their switch opened and cancelled nothing.
     - offset budget (``stage_offset``)
     - GB now follows G through an inverter, as in the other drivers. On six
       samples at ss_cold the old order gave 40 uV rms against 32 uV with
       the new one, on the same switches.
     - ``stage_offset`` over 40 samples at ss and ss_cold (still open, with
       the wider transfer switches of case 48); ``open_order``.
   * - 51
     - The codes at the ends of the range leaned outward (-0.4634 V gave 35
       at ss_cold against the ideal 37, +0.4985 V gave 1023 against 1022),
       and the loss of 0.44 % a bit that was left came from the OTA's
       coupling of 2.3 fF from each input to the output of the same side.
     - ``adc_dc`` without margin at ss_cold
     - The OTA's input tracks run between VSS tracks, and the same-side
       coupling fell below 0.001 fF on the extraction.
     - ``refresh_gain`` (outside CI) at tt and ss_cold; ``adc_dc`` at every
       corner.
   * - 52
     - Claims that did not match the runs: case 17 named 98 ns for the
       extracted OTA at ss_cold where a rerun gave 106.5 ns; the gap-chain
       comment in ``spice/clocks.spice`` held the gap above 1 ns at ff
       (1.16 ns) while the notes gave 0.98 ns at tt; the README listed
       ``make ramp`` among recorded runs though only its tt code was
       repeated on the drawn cells; ``sw_top`` and ``sw_tg`` gave no reason
       for their widths.
     - a claim too wide
     - Each is corrected: the figures name their run, the gap comment gives
       the gaps measured with the core's drivers on the phase lines (1.69 ns
       at tt and 1.12 ns at ff from a late phase falling to the other early
       phase rising), and both switch cells give the on-resistance behind
       each width.
     - ``switch_ron`` (``switch_top_rc``, ``switch_tg_rc``); the README's
       results name their run.
   * - 53
     - With the drawn divider's parasitics (about 68 fF on each sense gate,
       55 and 48 fF on the gate plates of CR1 and CR2) the sense gain is
       0.125/0.353 = 0.354 at DC, 0.381 in the join half and 0.408 in the
       refresh half, not 0.5, so every error at the gates reaches the output
       2.83 times. The schematic's +13.7 mV at ss becomes about +19.4 mV, and
       the three mismatch samples -40.0 to +22.3 mV. No CP can restore it.
     - ``ota_cm_err`` margin at ss; a claim too wide (the gate at VSB +
       (OUT - VCM)/2)
     - CR1 0.228 pF (CR2 plus the gate-plate parasitics), CS 0.218 pF and CP
       0.10 pF give 0.50 at DC and in both halves, at 0.223 pF on each output
       in the join half. Not built.
     - ``ota_cm`` on the extracted OTA, printing (Vg - VSB)/(OUT - VCM) at
       +-0.25 V against 0.50 +-0.02; ``ota_stab`` cannot show it, because its
       bench path forces 0.5 at DC.
   * - 54
     - At ss_cold the built divider leaves 8.2 mV to the row from its nominal
       -11.8 mV, while the mismatch samples sit -16.5 and +27.6 mV from
       nominal. The pairs' transconductance at least doubled from the first
       build and their offset is now about 1 mV, yet the spread did not
       shrink, so the pairs are not its main term.
     - misses ``ota_cm_err_mismatch``
     - Find the term first: ``ota_cm`` at ss_cold on the same seeds with
       mismatch in one group at a time (pairs and tails, M60 and M87, the
       folded-cascode sources and sinks, the refresh switches, the VSB
       replica), then raise the common-mode transconductance where it lands.
       Not done.
     - ``ota_cm_err_mismatch`` over 10 samples at ss_cold on the extracted
       OTA.
   * - 55
     - The headroom budget and the gain at +-0.25 V per side are judged with
       the outputs at exactly 0.30 and 0.80 V, but the output common-mode
       error moves them: -28.3 mV puts the low side at 0.272 V, +13.7 mV at
       ss puts the high side at 0.814 V (0.260 and 0.819 V with case 53).
     - margin; a claim too wide
     - Judge the gain and the saturation margins at 0.28 and 0.78 V and at
       0.32 and 0.82 V as well. Not done.
     - ``ota_stab`` at ss_cold and ss on the extracted OTA.
   * - 56
     - At ff, 105 C off auto-zero switches leak 30 nA from the gates to
       railed outputs, so the threshold follows residues (21 LSB).
     - breaks the function
     - Series switch, middle at VCM, CO3 plates at VCM between decisions
     - ``cmp_history``, ``make hot``
   * - 57
     - With two switches in series a gm-cell model of the preamp lost about
       10 degrees in the auto-zero loop at ss, 1.08 V, -40 C (49 degrees, 29
       with a 200 MHz folding pole).
     - margin
     - None needed. The preamp itself keeps 95.6 degrees there and at least
       83.0 at every corner.
     - ``pre_pm`` at every corner and at the crossings
   * - 58
     - The plan gave 60 fF on the gate node with k = 0.91, which needs about
       100 fF.
     - a claim too wide
     - k = 0.91 is the simulated coupling, so the gate node carries about
       100 fF. No figure depends on the 60 fF.
     - ``cmp_history`` reads the gates directly
