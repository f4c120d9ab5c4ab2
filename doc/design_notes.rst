Design notes
============

Failures met while the first cut was built, each with its cause and its fix.
Figures are schematic figures from ``signoff sim`` at the corner named, unless
an entry says that the OTA and the capacitor array were simulated from their
extracted layouts (every other cell is then still its schematic).

Bias
----

Supply current too close to its budget
   The first cut drew 57.8 uA at tt against the 60 uA budget. R1 was
   lengthened from 60 um to 62.5 um, which gives 55.2 uA (``bias_start``, tt).

VCMI followed the core current over temperature
   With R2 in rppd, VCMI rose with the PTAT core current from 0.22 V at ss_cold
   to 0.36 V at ss. R2 is now rhigh, whose resistance falls with temperature,
   and VCMI stays between 0.26 and 0.335 V over the four corners.

Start-up branch over its limit at ff
   A pull-up stack of two devices drew 0.15 uA at ff, -40 C, 1.32 V, over the
   0.1 uA budget. A stack of four (40 um in all) draws 0.077 uA.

A planted start-up fault that did not fail at tt
   With the start-up device merely dead, the core still started at 27 C through
   the leakage of the wide MN2 at zero gate voltage, 0.75 us after the release,
   and the ramp cases passed at every corner. Only the forced case at ss_cold
   failed. The planted fault now ties the injector's drain to NG, which holds
   the core off and fails at tt and ss_cold. The ramp cases missing a dead
   start-up is the point of the forced case.

Device probe lost after a reset
   ngspice's ``reset`` drops ``save`` lines, so the start-up current probe
   failed in the second and third case of ``bias_start``. The ``save`` is
   repeated after each reset.

OTA
---

Plain folded cascode short of gain
   The first cut gave 49 to 63 dB. The sg13_lv NMOS has an Early voltage of
   only 1 to 2 V, even at L = 4 um and 0.15 V across it. Both cascodes are now
   gain-boosted and the current sources run at a lower current density
   (77.1 dB at mid swing at tt, hand run on the netlist).

No headroom for the PMOS-cascode booster
   An NMOS pair fed from FP sits above its own output (VDD - 0.61 V). NMOS
   followers now shift FP and RP down by about 0.33 V.

Bias latched at zero current
   With VCN at 0 V the IB diode's cascode and the sink cascodes stayed off.
   M41 (gate IB, source VCN) starts them and is off in operation.

Output common mode up to 40 mV low
   The tail sat at 0.27 V while the reference device sat at 0.14 V, and the NMOS
   Early voltage is about 1 V. The top PMOS ratio was trimmed (220 um) and the
   CMFB share raised to half the top current.

CMFB sense not linear down to 0.30 V at ss_cold
   A plain NMOS pair cuts off there. The pairs now have split tails with
   70 kOhm rppd degeneration.

Singular operating point in ota_settle
   Pulse sources start at their first value, so every switch was open at
   t = 0 and the operating point quietly fell back to a transient one. The
   phase sources now start at the phi1 level.

Common-mode loop unreadable at the pins
   The CMFB senses the outputs inside the cell, and injecting at VCM gave a
   loop gain magnitude of 1.11 at low frequency. ``ota_stab`` uses Blackman's
   method with a large capacitor on the CMF node, which must keep its label in
   the top cell.

Settling at ss
   A 60u/1u input pair settled in 124 ns at ss. An 80u/0.5u pair (higher gm/Id,
   less gate capacitance) settles in 91 ns (``ota_settle``, ss).

DC gain at ss missed
   At ss, 105 C the gain is 69.8 dB at mid swing and 63.7 dB at +-0.25 V per
   side, against the 75 dB and 66 dB budget, because the current sources need
   0.17 V there against the 0.14 V they are given. Not fixed in the first cut.
   With the bias cell feeding the bench, ``ota_stab`` now reads a DC loop gain
   of 70.6 dB at mid swing and 63.7 dB at +-0.25 V per side at ss (schematic),
   which is about 77.5 dB and 70.5 dB of OTA gain with a feedback factor of
   0.45.

Settling at ss_cold missed once the bias cell fed the bench
   With 10 uA from an ideal source ``ota_settle`` gave 104.3 ns at ss_cold. The
   bias cell gives only 6.38 uA there, and the step then slewed for 45 ns,
   overshot by 22 mV while the boosters recovered, and settled in 121.6 ns.
   Half of R1 is now rsil, whose +3100 ppm/K lifts the cold current to
   7.14 uA (tt 10.2 uA, ss 9.3 uA, ff 11.0 uA) and flattens VCMI to 0.30 to
   0.32 V. ``ota_settle`` at ss_cold is now 86 ns on the schematic. On the
   extracted OTA 98 ns was first read here, but a rerun and the CI run of
   commit f9167f9 gave 106.5 ns.

Output common mode low at ss_cold
   With the bias cell, ``ota_stab`` reads -17 mV of common-mode error at mid
   swing and -26 mV with the outputs at +-0.25 V per side at ss_cold. At
   -40 C the NMOS sense devices need about 0.5 V of gate-source voltage, so
   even at VCM the split tails sit near triode, and an output at 0.30 V turns
   its sense device off. No sizing of the same pairs covers 0.30 to 0.80 V at
   1.08 V, so the sense has to move to a capacitive divider reset with C2 and
   C4. That changes the cell's ports and the phase table's use of the resets,
   so it waits for its review. ``ota_cm_err`` stays in ``signoff/pending``.

Output common mode through the switched capacitive divider (attempts 4 to 8)
   Attempts 1 to 3 sized the directly driven pairs (pending list). The
   divider of ``doc/cmfb_change.rst`` was built in ``xschem/ota.sch`` with a
   bench of its own, ``ota_cm``, that reads the error from a transient with
   the refresh running (schematic, worst of the ends of the last join and
   refresh halves with the outputs at 0 and +-0.25 V per side). The build is
   not merged; its commits are kept in the history (see the end of this
   entry).

   Attempt 4, the first build of the divider, met the row at every corner
   without mismatch (worst -19.1 mV at ss), but three mismatch samples at
   ss_cold spread from -9.5 to +31.4 mV.

   Attempt 5 took larger pairs (30u/1.5u), 25 kOhm of degeneration and VSB from
   a replica of the sense device plus 60 kOhm on 5 uA. It gave -5.3 mV at tt
   and -28.3 mV at ss_cold. The sense devices drained into VDD while the
   reference devices drained into the CMF diode, so at ss_cold their
   drain-source voltages differed by 0.49 V and DIBL put a 10 mV offset on
   every pair, which the divider doubles at the output.

   Attempt 6 drains the sense devices into M87, a copy of the CMF diode, so
   both devices of a pair see the same drain voltage: +12.0 mV at tt and
   -13.2 mV at ss_cold.

   Attempt 7 lowered the degeneration to 15 kOhm for more common-mode gain:
   +9.9 mV at tt, +9.9 mV at ss, +7.2 mV at ff and -15.3 mV at ss_cold. At
   ss_cold the outputs at +-0.25 V read 8 mV lower than at mid swing, because
   the low-side tail sits 72 mV from triode there. Raising VSB to 0.63 V (84
   kOhm) removed that but moved ss_cold to +11.9 mV, and by the tails' Early
   effect it would move tt further still, so VSB stays at 60 kOhm.

   Attempt 8 trims the fixed top devices M3 and M4 from 220 to 222 um, which
   centres the error between tt and ss_cold without mismatch: +13.4 mV at tt,
   +13.7 mV at ss, +9.8 mV at ff and -11.8 mV at ss_cold. Over mismatch it
   misses ``ota_cm_err_mismatch``: the first three fixed-seed samples at
   ss_cold hold nine independent OTAs (one in each of the bench's three
   copies), which read from -28.3 to +15.8 mV (mean -15 mV, about 12 mV one
   sigma). The larger pairs and the matched drains did not shrink the spread
   of the first build, so the pairs' own offset is not what dominates. The
   CMFB has to absorb every error of the fixed current balance of the output
   branch (M3 and M4 against the input tail and the sinks, through the VBP
   and VBN chains), and with 5 uA tails and a mirror gain of 5 it turns 1 uA
   of imbalance into about 6 mV at the output. The next step is a higher
   common-mode transconductance (a larger share of the top current under
   CMFB, or larger bias diodes for the VBP and VBN chains), checked by the
   mismatch row at ss_cold.

   The divider was also drawn (input tracks shielded as below, the four
   capacitors and six refresh switches a side beside the sense pairs, 183 x
   259 um), clean in DRC and matched in LVS against attempt 8. On the
   extracted OTA the sense gates carry about 68 fF to ground and the gate
   plates of CR1 and CR2 about 55 and 48 fF. There ``ota_settle`` at ss_cold
   took 123.7 and 136.1 ns against 120 (``signoff sim signoff/ota.toml
   ota_settle --corner ss_cold``), with the output common mode at 0.568 V
   during the +0.5 V step, and 115.1 ns at ss. As with the present OTA (see
   Settling at ss_cold through the network's switches), an output common
   mode away from VCM leaves a tail on one step, here at the top of the
   PMOS stack. A row once met is worth more than a project row, so the build
   stays out until its common mode holds on the extracted OTA.

   On its schematic, with the wider switches and the new dummy order, the
   whole converter gave codes on the ideal ones where the present OTA leans
   outward: -0.4634 V converted to 37 at tt (attempt 5, commit c48ea84) and
   at ss_cold (attempt 6, commit fe5a6b7), and +0.4575 V to 980 at ff
   (attempt 6). These were single ``adc`` runs with the refresh drivers in
   ``adc_core``. The ss_cold and ff runs used a time step of at most 2 ns,
   because with 10 ns the ss_cold run stopped with a time step too small at
   2.016 us, where the OTAs' outputs recover from 0 V as the bias starts.
   The commits of the schematic and benches (c48ea84, fe5a6b7 and 7882088,
   with notes in ca1fc02 and 720ce6b) and of the drawn divider (be3fce2 to
   98f2845) are kept in the history of main by a merge that takes none of
   their files.

Two copies of the next-stage load
   ``benches/ota_stage.spice`` (``ota_stab``, switches held) and
   ``benches/stage_loop.spice`` (``ota_settle`` and ``stage_offset``, driven)
   each carried the next stage on the OTA outputs, and the copies differed:
   CO3 reached VCMO through a 2 um ``sw_top`` in one and through a 20 um
   NMOS, the width of the comparator's input switch, in the other. Both now
   take ``benches/next_stage.spice``, ``stage_loop`` with the sampling switches
   timed and ``ota_stage`` with them held closed. In the CI run of commit
   a05edca ``ota_pm`` fell to 89.7, 92.8, 110.1 and 87.7 degrees at tt, ss,
   ss_cold and ff (from 92.5, 98.3, 112.3 and 89.1), ``ota_az_pm`` to 91.6
   degrees at ss_cold (from 96.1), and the 10 samples of
   ``ota_cm_err_mismatch`` read -52.8 to +2.9 mV (from -59.0 to +2.9 mV);
   ``ota_settle`` and ``stage_offset`` gave the same figures as before.

Extracted OTA four times slower than its schematic
   Magic extracts every finger as a device of its own, so the OTA became 268
   devices instead of 60 and ``ota_settle`` took 6 CPU minutes at ss_cold.
   ``scripts/merge_fingers.tcl`` merges fingers with the same nets, gate and
   length into one device with the summed width and junctions, which brings it
   to 64 devices and 2 CPU minutes. ``ota_stab`` at tt gave the same margins
   within 0.7 degrees and the same common-mode error on both netlists.

Loop gain at 100 Hz read 15 dB low on the extracted OTA
   The boosted OTA's dominant pole lies below 100 Hz, and the extracted
   netlist moves it further down, so the first point of the sweep was no
   longer DC (53.5 dB against 68.4 dB on the schematic at tt). Both read
   77.1 dB at 0.01 Hz. ``ota_stab`` now sweeps from 0.01 Hz.

Settling at ss_cold through the network's switches
   ``ota_settle`` had joined C1's top plate straight to the summing node and
   sampled through 40 um and 80 um gates. The stage of both block benches is
   now ``benches/stage_loop.spice``: the network's ``sw_top`` and ``sw_tg`` in
   their places, driven by the phase generator and the drivers of
   ``spice/clocks.spice`` from enables that follow the phase table. On the
   extracted OTA it gave 144.1 ns for the +0.5 V step and 145.4 ns for the
   -0.5 V step at ss_cold, with the output common mode at 0.521 V and, after
   the slew, an error that decayed with a time constant of about 18 ns. The
   OTA's booster nodes moved by less than 2 mV over that tail. We changed one
   thing at a time in a copy of the same run deck at ss_cold (times of the
   +0.5 V and -0.5 V steps, in ns):

   ==========================================================  =====  =====
   Change                                                      +0.5   -0.5
   ==========================================================  =====  =====
   none                                                        144.1  145.4
   OTA's VCM pin 30 mV higher (output common mode 0.554 V)     142.4  143.8
   OTA's IB 1.5 times (OTA supply 287 uA instead of 198 uA)    133.2  133.6
   C1 transfer switch four times as wide                       131.2  134.3
   C1 bottom-plate switch to VCM twice as wide                 125.3  129.1
   both switch changes                                         76.8   108.6
   ==========================================================  =====  =====

   The cause is the resistance in series with C1 during the transfer. At VCM
   both sides of a transmission gate are near threshold at ss_cold:
   ``switch_ron`` reads 4.1 kOhm at 0.55 V there against 0.17 kOhm at tt, and
   the 2 um top-plate switch adds 1.35 kOhm at VCMI. On 2 pF that is an 11 ns
   pole inside the loop. The transfer switches of C1 and C3 to the summing
   nodes are now two ``sw_top`` cells wide and their bottom-plate switches to
   VCM three ``sw_tg`` cells wide (0.7 and 1.4 kOhm at ss_cold). The other
   bottom-plate switches stay single, because they either carry no transfer or
   sit near VCM only when their step is small.

   With these switches ``ota_settle`` (extracted OTA, ``signoff sim
   signoff/ota.toml ota_settle --corner C``) gives:

   =======  ========  ========  ===================
   Corner   +0.5 V    -0.5 V    Output common mode
   =======  ========  ========  ===================
   tt       64.0 ns   74.0 ns   0.550 V
   ss       107.0 ns  108.6 ns  0.550 V
   ss_cold  76.4 ns   105.2 ns  0.519 to 0.521 V
   ff       61.7 ns   63.6 ns   0.546 to 0.547 V
   =======  ========  ========  ===================

   The models configuration (``signoff/caudal-cycle.toml``) gives 76.3 and
   105.1 ns at ss_cold. A run takes about 3 CPU minutes at ss_cold.

   What is left is a tail of a few mV on one of the two steps, and which one
   depends on the output common mode. With the wider switches the steps took
   76.6 and 105.1 ns; with the OTA's VCM pin 30 mV higher they took 107.0 and
   70.3 ns. We take it to come from the output stack near the ends of its
   swing with the common mode away from VCM, which is the open common-mode
   error of the OTA (``ota_cm_err``), and did not trace it further. The
   boosters are not it:
   50 fF on the NMOS booster outputs gave 84.5 and 104.9 ns, and 50 fF on the
   PMOS booster outputs 79.7 and 105.3 ns.

Comparator
----------

Preamp output common mode at 0.98 V
   The fixed top current was about 20 % high because the mirrors ran at
   different drain voltages, which used up the CMFB range. Mirror units are now
   2 um long, the fixed share is 8 units, and 12 uA per side is under CMFB
   control.

CM phase margin of 41 degrees while amplifying
   The preamp outputs carry only about 40 fF, so undegenerated CMFB pairs put
   the CM crossover near 100 MHz. 80 kOhm rppd degeneration brings it to about
   55 MHz and 58 degrees or more.

Auto-zero margin of 54 degrees at ss_cold
   A 10 um mid-rail gate is about 18 kOhm there, so the SCM switch isolated CO3.
   SCM is 20 um, giving 106 degrees.

Offset spread of 0.14 mV at tt
   Charge-injection mismatch of 20 um auto-zero gates with half-size dummies
   dominated, because the dummies cancel only the common-mode charge and add
   mismatch of their own. 10 um gates without dummies give 0.058 mV.

Latch following its stored state
   A NAND set-reset latch loading the StrongARM nodes directly gave a
   state-dependent offset of a few mV. Inverter buffers and a NOR set-reset
   latch removed it.

Decision of the wrong polarity
   The preamp inverts, so the latch's plus input now takes the preamp's OUTN.

Offset after auto-zero read 0.5 mV in a first stage bench
   The first ``stage_offset`` deck opened the auto-zero and went straight into
   the transfer, so C2 still held the stored offset and carried it to the
   output. The deck now follows the phase table: auto-zero in cycle 0, C2 reset
   with both summing nodes and both outputs shorted in cycle 1 and the first
   half of cycle 2, then the transfer. The offset fell from 0.5 mV rms to
   17 uV rms at ss.

Comparator offset bench too slow with its history
   Following every test step with a full-scale residue of each sign doubles
   the decisions and runs the deck twice. With 13 steps of 0.1 mV a run took
   97 s at ss, so the search now takes 9 steps of 0.125 mV over +-0.5 mV
   (77 s at ss_cold, schematic). With the drawn OTA, the two amplifiers that
   load the bias cell's other outputs took the run to 107 s, 143 CPU minutes
   for the 80 runs of CI. Those outputs share only the PG gate with the
   preamp's branch, so the two mismatch benches (``cmp_offset`` and
   ``stage_offset``) load them with a diode each instead. The offset and the
   preamp current stayed the same to four digits, and a run takes 22 s.

Bench artefacts in pre_stab
   With floating gates the CM loop's operating point depended on switch
   leakage. The gates are held at their auto-zero values through 1 GOhm. The
   supply current read 139 uA instead of 95 uA because of crowbar current in
   the balanced latch's output inverters, so it is read in the quiet half of
   the first latch cycle. In ngspice's control language ``let x = a > b`` is
   taken as an output redirection, so comparisons use ``gt``.

Threshold following the residues at ff and 105 C
   At ff, 105 C the converter's codes were up to 21 LSB off: +0.4575 V gave
   959 at 1.32 V, and the centres of codes 10 and 1013 gave 16 and 1007 at
   both supply ends (``make hot`` on commit 010ce68). Between decisions the
   gates carry the last residue and the preamp outputs sit at the rails. The
   off auto-zero switch on the low output then leaks about 30 nA (10u, ff,
   105 C), so each gate relaxed toward its own output and the stored offset
   followed the residues. In ``cmp_history`` the charge on CO3 moved 158 mV
   after eight residues of one sign, and four of the eight decisions were
   wrong.

   We made the auto-zero switch two switches in series and tied their middle
   node to VCM once SCM opens, so the switch on the gate only sees mid-rail.
   That alone left 5.7 mV at ff, 105 C and 3.1 mV at ff, -40 C, and -0.4634 V
   still gave 35 at ff, 105 C, 1.08 V. The rest comes from the gates
   themselves. With the outputs at the rails, the gate current of the
   conducting input device rises three to five times for every 80 mV of gate
   voltage (30, 150 and 450 pA at 0.70, 0.78 and 0.86 V at ff, -40 C, in an
   operating point of the preamp with its gates held), and the gate switch's
   diffusion leaks 0.19 nA at 0.45 V against 0.12 nA at 0.65 V (ff, 105 C,
   1.08 V). Both act only while the gates carry a residue, so the outer
   plates of CO3 now go back to VCM from the phi2 of t2 to the phi2 before the
   next t1, through a driver of their own (``drv_idle``) that decodes the
   enables of CON and the latch. The gates carry a residue for 1.5 of every 6
   cycles. After eight residues of one sign the charge on CO3 now moves
   1.28 mV at ff, 105 C, 0.68 mV at ff, -40 C and 0.24 mV at tt (schematic,
   ``signoff sim`` of ``cmp_history``), and at decision n a shift counts
   1/2^n at the input. A gate switch of 4u or 6u changed nothing that
   ``cmp_offset`` resolves, so it stays 10u, where its injection is known.

Offset bench without its full-scale residues
   ``cmp_offset`` was meant to put a full-scale residue before every test
   step, but its parameter was named sgn, which ngspice reads as its sign
   function, so sgn*vfs was zero, and alterparam came after reset, so the
   second run repeated the first. With the residues in place, eight
   full-scale residues of one sign since the only auto-zero moved the
   threshold beyond the +-0.5 mV window at tt, ss and ff. A decision of full
   weight never follows such a history in the converter (the first one
   follows none), and ``cmp_history`` covers the history itself. The bench
   now auto-zeroes before every test step and puts one full-scale residue on
   CO3 first, for t1 and the latch half as in the converter. The parameter is
   named polarity and set before reset.

Comparator history bench slow with the phase generator
   With the phase generator in the deck one sign took 469 s at tt, four fifths
   of it in the generator's delay chains. The bench drives the same drivers
   from phase sources with the generator's edges and gaps at tt. A sign takes
   84 s, and the charge figure moved by 2 uV.

Stage offset
------------

The project's row ``stage_offset`` holds the offset of one running stage at
its summing node, after auto-zero, the C2 reset and every opening, to 18 uV in
each of 40 mismatch samples at ss and ss_cold. The figures below come from
``stage_offset`` with the extracted OTA and the schematics of the switches and
the bias cell.

Stage offset over 40 samples (attempt 1)
   The design as it stands gives 15.5 uV rms and a worst sample of +31.5 uV
   at ss, and 10.7 uV rms and +27.5 uV at ss_cold. With no mismatch the
   offset is about 1 uV, so nearly all of it is random charge. Spreading the
   openings after the C2 reset 40 ns apart in the first 12 ss samples and
   reading the summing nodes after each gave, in rms: 7.8 uV left on CO when
   AZ opens (with the OTA's own residue), 6.6 uV from the C1 transfer switch
   closing, 4.6 uV from the C1 top-plate reset opening and 3.6 uV from the C2
   reset opening. The top-plate switches act alike on both sides, so the
   half-width dummies of ``sw_top`` cancel only common-mode charge and each
   adds a random charge of its own.

Dummies removed, then narrower switches (attempts 2 and 3)
   ``sw_top`` without dummies gave 12.4 uV rms and -31.4 uV worst at ss, and
   6.8 uV and +15.5 uV at ss_cold. The auto-zero gates in a cell of their own
   at 12 um and 24 um (half of ``sw_tg``) with ``sw_top`` at 1 um then gave
   6.5 uV rms and -17.6 uV worst at ss, and 4.2 uV and +11.1 uV at ss_cold,
   which meets the row with 0.4 uV to spare. ``switch_top_rc`` read 6.24 ns
   at ss_cold, and ``ota_az_pm`` 95.9 and 104.0 degrees at tt and ss_cold.

   In the whole converter (CI run of commit 9b19359, operating-point start,
   extracted OTA and array)
   the same switches moved the codes at ss by one LSB: -0.4634 V gave 34,
   3 LSB from the ideal 37, and -0.2065 V gave 298, against 35 and 299
   before. At tt the codes were unchanged (35, 299, 514, 982) and the
   opening margin grew from 0.103 to 0.172 ns. The shift was not traced.
   A project row is not worth a locked one, so the change was reverted and
   ``stage_offset`` stays open at attempt 1. The next step is to keep the dummies and narrow
   only the auto-zero gate, and to judge every such change on the converter
   as well.

Network's drivers and wider transfer switches (attempt 4)
   The stage of ``stage_offset`` is now ``benches/stage_loop.spice``, run by
   the phase generator and the network's drivers, with the dummies of
   ``sw_top`` turning on after their switch is off and the transfer switches
   of the settling fix (two ``sw_top`` cells to the summing node, three
   ``sw_tg`` cells to VCM). Over 40 samples it gives 13.6 uV rms and
   -29.2 to +32.6 uV at ss (8 samples outside +-18 uV), and 38.3 uV rms and
   -75.1 to +97.5 uV at ss_cold (23 outside)
   (``signoff sim signoff/caudal-cycle.toml stage_offset --corner C --samples
   40``). The row stays open. A run now takes about 50 CPU seconds at ss
   against 22 s before, because the phase generator switches in the deck.

   Six samples at ss_cold were rerun with one change each (offsets in uV):

   ======  ==========  ===========================  ======================
   Sample  As built    Transfer switches one cell   GB before G, as before
   ======  ==========  ===========================  ======================
   1       +18.0       +6.5                         -77.9
   2       -5.1        -25.5                        +9.8
   3       -23.5       -8.1                         +13.2
   4       -18.5       -8.3                         +52.2
   5       -43.2       -4.0                         -25.1
   8       -55.4       -29.8                        +9.3
   ======  ==========  ===========================  ======================

   The wider transfer switches roughly double the spread at ss_cold (32 uV
   against 17 uV rms over these six), and the old order of the dummies is
   worse (40 uV rms), so the new order stays. What is left is the random
   charge of the top-plate switches and their dummies, which grows with the
   width of the transfer switch.

   The converter was judged with these switches: ``adc`` at ss for -0.4634 V
   (``signoff sim signoff/caudal-cycle.toml adc --corner ss --at vin=-0.4634
   --at tm=0``, extracted OTA and array) gave code 36 as before (ideal 37),
   and opening margins of 0.169 ns (AZ before SCM), 0.330 ns (C1), 0.265 ns
   (C3) and 0.323 ns (C5). A VCM switch four cells wide with a single-cell
   transfer switch settled in 109.1 and 117.9 ns at ss_cold and in 114.5 and
   115.5 ns at ss (copies of the run deck, extracted OTA), which leaves little
   margin on ``ota_settle``. On the six samples above it gave -30.2 to
   +5.5 uV (17 uV rms), the same as the single-cell transfer switch alone, so
   the offset follows the transfer switch and not the VCM switch.

Clocks and drivers
------------------

Non-overlap gap too short
   One ``sg13g2_dlygate4sd1_1`` in each feedback of the phase generator left a
   gap of 0.36 ns at tt. Four ``sg13g2_dlygate4sd3_1`` now hold it above 1 ns.
   A short deck of the phase generator with the core's 24 drivers on its
   phase lines (schematic, edges at half the supply) measured:

   ============================================  =======  ===================
   Gap                                           tt       ff, -40 C, 1.32 V
   ============================================  =======  ===================
   late phase falls to other early one rises     1.69 ns  1.12 ns
   early phase falls to other early one rises    1.99 ns  1.32 ns
   ============================================  =======  ===================

   Both directions agree within 3 ps. The first is the gap that matters,
   because the bottom-plate groups and SCM switch on the late phases.

Top-plate dummies turned on before their switch opened
   The ``drv`` cell of the top-plate groups took GB from the a22oi output and G
   from an inverter after it, so at every opening the dummies turned on one
   inverter delay before the switch turned off. They then drew their charge
   through the still closed switch from the driven side, and the switch's own
   charge was left on the floating plate. GB now follows G through an
   inverter, as in the other drivers, so each dummy turns on only once its
   switch is off. G keeps its two stages from the phase line and, because the
   a22oi now drives one inverter only, falls a little earlier. In the deck of
   the gap table above, with two ``sw_top`` on the driver, G fell 0.20 ns
   after P1E at tt and 0.13 ns at ff (0.38 and 0.23 ns before), and GB
   crossed 0.7 V 0.16 ns and 0.09 ns after G did, where it used to lead by
   0.13 and 0.10 ns.

Transmission gates too narrow at ss_cold
   The first ``sw_tg`` (8 um and 16 um) measured 12.4 kOhm at 0.55 V at
   ss_cold, 24.8 ns on 2 pF against the 10 ns budget (``switch_ron``). It is now
   24 um and 48 um, 4.1 kOhm and 8.3 ns.


Auto-zero opened after SCM once the comparator's switches changed
   The comparator's repair for the threshold that followed the residues
   (Comparator above) put 60 um more NMOS and PMOS gate on the AZ nets and
   took its outer-plate switches, 40 um a side, off SCM. The CI run of commit
   756ada2 then gave ``open_order`` -0.017 ns at ff (``adc``, +0.0034 V): AZB
   crossed half the supply 0.12 ns after AZ, and SCM's G fell 0.02 ns before
   AZB did. The drivers now follow the new loads: SCM, about 12 um of gate a
   side, takes inv_1 for both inverters in place of inv_2, and AZB, 252 um of
   PMOS gate, takes inv_16 in place of inv_8. The AZ margin then read 0.046,
   0.115, 0.106 and 0.021 ns at tt, ss, ss_cold and ff, against 0.096,
   0.182, 0.180 and 0.061 ns before the comparator changed (``signoff sim``
   of ``adc`` at +0.0034 V, OTA and array extracted, one run each). The SCM
   change alone gave -0.006 ns at ff, and inv_8 on AZ's G with inv_16 on
   AZB 0.006 ns. inv_16 on AZB with SCM left on inv_2 was not measured: at
   ff its deck stopped in the supply ramp (55 ns, time step too small, cause
   unrecorded), the start-up stop described under Whole converter, which the
   chosen sizes did not meet in any run here or in CI. The codes did not
   move (515, 515, 514, 515), and
   ``ota_settle`` at ss (109.3 ns) and ``cmp_history`` at ff_hot (no wrong
   decision, 1.28 mV) read as before. ``make hot`` on commit cb6229a gave
   the codes of commit 23ba480 at ff, 105 C, with margins of 0.025 ns at
   1.32 V and 0.041 ns at 1.08 V. The margin at ff stays thin, because the
   early and late phases are one ``sg13g2_dlygate4sd1_1`` and one
   ``sg13g2_buf_4`` apart.

Whole converter
---------------

Gate nets shorted to the C5 bottom plates
   The first whole conversion at tt gave 417 for -0.2065 V (ideal 300) and
   721 for +0.4575 V (ideal 980). A2 jumped to 1.1 V in every t3. The driver
   outputs of the C5 sign groups were named C5BP and C5BN in the network, the
   same names as the bottom plates of C5, so the drivers drove the plates. The
   gate nets are now C5BS (straight) and C5BX (crossed).

Operating point of the whole converter
   At the operating point the sequencer in d_cosim has not run yet, so all its
   outputs are low, every switch is open and the gates behind CO1 and CO2
   float. Source stepping ran for minutes. Starting with ``uic`` instead left
   the amplifiers far from their operating point after 0.9 us, and the run
   stopped there with a time step too small. The ``adc`` bench holds the
   phi2 enables of auto-zero and of the C1 and C3 plate resets high for the
   first 30 ns through a bench-only OR with a power-on pulse, so the operating
   point has no floating node and converges at tt and ss. The ``adc`` bench
   used this start until the ramped start below stopped failing on clock
   edges.

Sequencer counting two edges for one
   After the plate fix, codes came out 0 and the second DONE came two cycles
   early. The bridges into d_cosim had separate low and high thresholds, and a
   level between them reads as unknown, so a phase edge went 0 to x to 1 and
   clocked the sequencer twice whenever a time point fell inside the band. The
   bridges now have one threshold at half the supply.

Start of the whole converter at ss_cold and ff
   Every operating point failed at the cold corners, and so did ``optran``
   at ff ("Transient op failed, timestep too small"). Even the phase
   generator alone has no operating point at ss_cold (gmin and source
   stepping fail, trouble with node CLK), so the kit's standard cells at
   -40 C are enough to stop it. The ``adc_ramp`` bench starts from 0 V with
   ``uic``: the supply ramps in 100 ns, the sequencer is held in reset (so the
   auto-zero, SCM and C5 reset groups are closed in both halves) and the clock
   stays low until 1.5 us, when the bias and the amplifiers have started.
   The first ss_cold conversion (+0.0034 V) gave 515, exact, in 3409 CPU
   seconds, and ff (-0.4634 V) gave 37, exact, in 3581. These runs used the
   schematics of every cell and the bias cell as it was before half of R1
   moved to rsil; they were not repeated on the drawn cells.

   We tried the same start for the ``adc`` bench of CI: the supply ramp with
   ``uic`` and the clock held low, then the forced preparatory conversion of
   ``benches/adc_seq.sv`` in place of the 32-cycle hold, with trapezoidal
   integration at reltol 1e-4 and KLU (commit f6b4c70). It needs neither an
   operating point nor the power-on OR, and it is about a third cheaper than
   ``adc_ramp``. By hand it converted at all four corners (see below), but in
   the CI run of that commit three of the first eleven conversions stopped
   with a time step too small on the first rising clock edge after the
   forced state (tt -0.2065 V, ss_cold -0.2065 V at 5.016 us, ss_cold
   -0.4634 V at 5.954 us; trouble with node VG of the bias at tt). The
   commit was reverted. The stops came from a breakpoint that the clock
   source loses (see the stops on the first rising clock edge below), and with
   that fixed the ``adc`` bench starts from the ramp again.

Codes of 0 at ss_cold after the ramped start
   With the clock started at 1.5 us, the bench of commit f6b4c70 (extracted
   OTA and array, run by hand) gave code 0 at ss_cold for +0.0034 V and in the shorted test mode, and Q never rose above
   0.62 V. The OTAs were not running yet. IB feeds the gates of the OTA's
   NMOS mirrors (about 1000 um of 2 um gate on VBN) through R1, and at
   ss_cold the bias current charges them in about 2 us. Only then did the
   OTA outputs jump from 0.35 V to their common mode, which kicked VCMI to
   0.49 V. The forced preparatory conversion had already started and left
   the loop far from any state of a normal conversion. The chip has its
   10 us hold for this. With the clock held for 4 us, which costs about 700
   time points of the idle start, the same two points gave 513 and 511. Run
   by hand with that start, the other points gave 514 at tt (+0.0034 V), 982
   at ss (+0.4575 V), 35 and 1023 at ff (-0.4634 V, and -0.3 V in reference
   mode), the same codes as the operating-point start at tt and ss.

Time step too small during start-up
   At reltol 1e-3 the ramped start stopped with "timestep too small, cause
   unrecorded" at 46 ns at ss_cold (during the ramp), at 956 ns at tt (the OTA
   boosters still moving) and on the first falling clock edge at ff
   (234.8 ns). At ff the stop stayed at the same instant with a 1 ns or 3 ns
   maximum step, rshunt of 1 TOhm, ``method=trap``, ``itl4=1000``, a looser
   vntol and abstol, and with the phase inputs of the sequencer's bridges
   tied to ground, so neither the bridges nor a floating node cause it. A
   1 us ramp moved it to the bias node VG. Holding the clock low during the
   start did not help at reltol 1e-3 (stops at 45 ns, 32 ns and 956 ns at
   ss_cold, ff and tt). Reltol 1e-4 with trtol 7 passes at every corner, while
   reltol 1e-4 with trtol 70 stopped at ff again (and with trtol 20 on the
   first clock edge, node VREFN), so the product of the two
   sets it: the time step control accepts a point on a fast edge from which
   Newton cannot continue. ``option reltol=...`` between ``stop`` and
   ``resume`` does not reach the running analysis (the counts were
   identical), so the deck cannot loosen the tolerance once the start is over.

   With the forced preparatory conversion after the ramp, the first clock
   edges after the forced state are a second hazard. Trapezoidal integration
   at reltol 1e-3 with trtol 1 passed 16 periods at ss_cold and ff with the
   clock started at 4 us, but with the clock at 6 us it stopped on the
   second or fourth rising edge after the release at tt, ss_cold and ff.
   Gear at 1e-4 stopped on the same edge at ss_cold, and trapezoidal at
   3e-4 stopped in the ramp at ss_cold (45 ns). Trapezoidal at 1e-4 passed
   eight whole conversions by hand at the four corners and the start alone
   at three, but stopped on that edge in three of eleven CI runs (see the
   start at ss_cold and ff above). Which runs stop depends on the input and
   on the exact clock timing, so a handful of passing runs proves little.
   The edge itself is the cause: the clock source loses its breakpoint at the
   end of each rising edge, and the first step then spans the whole edge (see
   the stops on the first rising clock edge below).

Stops on a clock edge at tt
   Two unseen DC inputs at tt stopped with "timestep too small" on a CLK edge
   (16.75 and 35.25 periods) in the first bench, at reltol 1e-3. The same
   stop came at ff on the first falling CLK edge after the ramped start, and
   it stayed there with the phase inputs of the bridges into d_cosim tied to
   ground, so the single-threshold bridges are not its cause. d_cosim only
   advances Icarus once a time point has been accepted, so a rejected point
   does not clock the sequencer either. The stop goes with reltol 1e-4 (see
   the start-up note). ``make sweep`` converts 19 DC inputs and both test
   modes at tt and ss_cold to cover it. The stop at 35.25 periods was on a
   rising edge and fits the lost breakpoint of the next entry. The other two
   were on falling edges, where the clock source kept its breakpoints in the
   runs read for that entry; its fix marks falling edges as well.

   With the shielded array of commit 8a98792 the operating-point start
   stopped the same way at tt for both ends (``signoff sim
   signoff/caudal-cycle.toml adc --corner tt --at vin=...``): -0.4634 V at
   16.48 us (52.75 periods, a falling CLK edge in t2 of bit 7) and +0.4575 V
   at 17.89 us (57.25 periods, a rising edge in t1 of bit 8), each with 1212
   iterations on the last time point. The array of commit 28cf4a5 converted
   both inputs in CI with the same deck, so the new netlist only moved the
   time points. These runs came before the bench set its own breakpoints on
   every clock edge (next entry).

Stops on the first rising clock edge after the forced state
   The ramped start of commit f6b4c70 stops the same way on today's cells
   (run by hand to 5.3 to 6.3 us, extracted OTA and array): tt and ss_cold at
   -0.2065 V stop at 5.015625 us, the start of the first rising CLK edge after
   the forced state, and ss_cold at -0.4634 V stops at 5.95363 us, halfway up
   the rising edge three cycles later. Each run reaches its stop in 35 to 70
   CPU seconds, so every attempt below was a run of its own.

   At the stop, ngspice rejects 13 attempts, each an eighth of the one before,
   down to 1.25e-20 s, and each one ends after 101 Newton iterations (1313
   for the last time point). The count does not move with ``itl4=50``,
   because ngspice raises the transient iteration limit to 100 anyway.
   Thirteen cuts down to the minimum step of 1e-19 s mean that the first
   attempt was between 0.86 and 6.9 ns long, while the clock edge lasts 1 ns.
   With ``set ngdebug`` the ss_cold run at -0.2065 V shows the first attempt:
   KLU's refactor meets a zero pivot, and after the full factor the solution
   is NaN already at the first node checked.

   Two things come together:

   * The pulse source sets its breakpoints one at a time, each when the
     previous one is accepted. At the start of a rising edge it takes the time
     since its delay modulo the period. Repeating its arithmetic on the
     accepted times of these runs, the remainder comes out a few 1e-22 s short
     of a whole period at every rising edge after the first, so the source
     takes the edge for the end of the previous period and sets no breakpoint
     at the end of the edge. With no breakpoint 1 ns ahead, the first step
     after the edge starts is a tenth of the step before it, and after the
     quiet 150 ns that follow the forced state that step is the 10 ns
     maximum. One 1 ns step then takes CLK from 0 to the full supply.
   * A failed Newton step is not recovered by a shorter one. As far as
     ngspice's source shows, a rejected step leaves its last iterate as the
     starting point of the next attempt, and the PSP and r3_cmc models, which
     run through OSDI, evaluate at those node voltages, where the built-in
     models predict from the last accepted point. Once one attempt has
     diverged, every shorter one fails too, down to 1e-20 s.

   Most edges survive the long first step: Newton converges, the truncation
   error rejects the point, and the edge goes on in steps of 5 to 13 ps. The
   -0.2065 V runs stop because the whole-edge step diverges. At -0.4634 V the
   first step was 72 ps, the next two doubled it, and the step after them,
   from halfway up the edge across the input inverter's threshold, failed.

   The same edge passes when anything else bounds that first step, and
   changes that leave it alone do not help. Every run below is the bench of
   commit f6b4c70 on today's cells, changed only as the first column says.

   .. list-table::
      :header-rows: 1

      * - Change
        - Runs
        - Outcome
      * - none
        - tt and ss_cold at -0.2065 V, ss_cold at -0.4634 V
        - all three stop as in CI
      * - ``itl4=50``
        - ss_cold, -0.2065 V
        - stops, with the same counts
      * - SPARSE in place of KLU
        - tt and ss_cold at -0.2065 V, ss_cold at -0.4634 V
        - both ss_cold runs pass, tt stops as before
      * - gear integration
        - tt and ss_cold at -0.2065 V
        - both pass the edge
      * - ``xmu=0.4`` (damped trapezoidal)
        - tt and ss_cold at -0.2065 V
        - ss_cold passes, tt stops as before
      * - 1 ns maximum step
        - tt, -0.2065 V
        - passes, with 3.3 times the time points up to the edge
      * - clock start moved by +1 fs, +3 fs and -1 fs
        - tt, -0.2065 V
        - all three stop at the same edge
      * - stop time at 5.0157, 5.016, 5.017 and 5.02 us
        - tt, -0.2065 V
        - all pass the edge, whose first step is then bounded by the stop
      * - stop time at 5.03, 5.04, 5.05, 5.1 and 5.2 us
        - tt, -0.2065 V
        - all stop, with the history up to the edge identical bit for bit

   SPARSE and xmu change the step history enough to move the outcome but do
   not remove the hazard, so neither the solver nor trapezoidal ringing is
   the cause, although the drivers of AZ and SCM do ring from point to point
   under trapezoidal integration. At the -0.2065 V stops nothing moves before
   the failing step except CLK, so the forced state 150 ns earlier, the
   enables' bridges and the single-threshold bridge are not involved. The
   node in "trouble with node xcore.xbias.vg" is only the first node of the
   matrix that fails on the last attempt.

   The bench now adds the missing breakpoints: a second pulse source, which
   drives a resistor and nothing else, starts a ramp at the middle of every
   clock edge. The first step of an edge is then 50 ps, and the step restarts
   at the threshold crossing. Over three cycles at ss_cold it adds 4 % of time
   points.

   With the marker, hand runs of the bench that stop 12 cycles after the
   reset release passed every edge at all four corners of the lock, 16 runs
   a corner (extracted OTA and array):

   .. list-table::
      :header-rows: 1

      * - Points
        - Inputs
      * - the rows' DC inputs, TM 00
        - -0.4634, -0.2065, +0.0034 and +0.4575 V
      * - the test modes
        - +0.3 V shorted (TM 01), -0.3 V reference (TM 10)
      * - clock and reset release a quarter and half a period later
        - -0.2065 and -0.4634 V
      * - inputs that no row names
        - -0.49, -0.3, -0.1, +0.0004, +0.2504 and +0.49 V

   All 64 runs reached their stop time, and in each the preparatory
   conversion ended with DONE at 5.645 to 5.647 us, or a quarter or half a
   period later with the moved clock. A run took 137 to 232 CPU seconds.

   Whole conversions of the fixed bench, one ``signoff sim
   signoff/caudal-cycle.toml adc --corner C --at tm=0 --at vin=X`` each on the
   uncommitted change to commit 28cf4a5 (extracted OTA and array, four runs
   sharing the machine):

   .. list-table::
      :header-rows: 1

      * - Corner, input
        - Code (ideal)
        - Opening margin (ns)
        - Time points
        - CPU seconds
      * - tt, +0.0034 V
        - 514 (515)
        - 0.092
        - 32,116
        - 1004
      * - tt, -0.4634 V
        - 35 (37)
        - 0.092
        - 32,124
        - 1038
      * - ss_cold, +0.0034 V
        - 513 (515)
        - 0.142
        - 32,000
        - 1031
      * - ss_cold, -0.4634 V
        - 34 (37)
        - 0.145
        - 31,983
        - 1071

   A conversion takes 17 to 18 CPU minutes, well inside the bench's limit of
   90 minutes.
   The tt codes are those of the operating-point start in CI. The ss_cold
   code for -0.4634 V misses the 2 LSB of ``adc_dc`` (next entry).

Code 34 at ss_cold for -0.4634 V
   The first whole conversion at ss_cold with the ramped start (above) gave
   34 for -0.4634 V, 3 LSB below the ideal 37 and 1 LSB outside ``adc_dc``.
   The same input gives 35 at tt and ss, and +0.0034 V gives 513 at ss_cold
   against 514 at tt, so the error grows toward the low end in the cold,
   where the OTA output common mode is 16 to 44 mV low. It is likely the gain
   error of the ends (see the codes at the ends of the range below) on top of
   the open CMFB fault at ss_cold, but it is not traced and not fixed.

   With the shielded array (commit f5411f6, see the codes at the ends of the
   range below) the ramped start converts every locked point at every corner
   within the rows (``signoff sim signoff/caudal-cycle.toml adc --corner C``,
   extracted OTA and array, six to eight runs sharing the machine):

   ====================  ============  ======  ============  ============  ============
   Input                 Ideal         tt      ss            ss_cold       ff
   ====================  ============  ======  ============  ============  ============
   -0.4634 V             37            36      36            35            36
   -0.2065 V             300                   299           299           299
   +0.0034 V             515                   515           514           515
   +0.4575 V             980           981     981           980           981
   +0.3 V, TM 01         512                   512           511           511
   -0.3 V, TM 10         1021 or more          1023          1023          1023
   opening margin (ns)                 0.092   0.158         0.142         0.055
   power (mW)                          0.871   0.725         0.536         1.049
   CPU seconds a run                   1329    1027 to 1063  1109 to 1336  1168 to 1358
   ====================  ============  ======  ============  ============  ============

   The tt column has only the two ends, because the shields moved them. The
   CI run of commit f9167f9 gave the same codes and added 300, 515, 511 and
   1023 at tt, with 852 to 1014 CPU seconds a conversion. The -0.4634 V code at ss_cold is at the
   2 LSB edge of ``adc_dc``. The waveforms of these runs were not read,
   because the bench saves only the gate nets and the outputs.

Whole conversion too slow
   With the XSPICE bridges in the deck, ngspice cuts trtol from 7 to 1, and a
   conversion at reltol 1e-4 took well over 30 CPU minutes. ``xtrtol=7``
   restores the default and reltol 1e-3 in the ``adc`` deck cuts the first
   2 us from 6.8 to 1.5 CPU minutes. In the CI run of the first cut a whole
   conversion took 18 to 26 CPU minutes at tt and 18 to 35 at ss, and one ss
   run passed the 45-minute limit. The whole CI run took 346 CPU minutes
   (52 minutes on 8 cores). That is well over the 4 CPU-minute budget and
   would not fit a 2-core machine. 666 transistors are simulated, and the
   phase generator and the drivers are half of them, so they are the first
   place to thin.

   The core now has 710 transistors, 288 of them in the sized drivers. With
   the ramped start, the real hold and reltol 1e-4, one run of the
   ``adc_ramp`` bench at ss (+0.4575 V, code 980) took 3310 CPU seconds: 80,505
   time points, 29 % of them rejected, 3.85 Newton iterations a point, 88 % of
   the time in device load and 8 % in factor and solve. At tt, ss_cold and ff
   the runs took 3357, 3409 and 3581 CPU seconds. Between clock edges
   the step is the 10 ns maximum. Every clock edge costs about 270 time points
   in the 10 ns after it, while the phase generator, about 50 cells deep from
   CLK to the second feedback, switches. The phase generator alone (106
   transistors) takes about 390 time points an edge at reltol 1e-4, and
   halving its gap chains saved only 12 % of them.

   Further attempts were measured with ``rusage all`` on one short deck, the
   3.75 us after the operating point at tt (extracted OTA and array) with gear
   at reltol 1e-3 and the SPARSE solver, which took 4018 time points and 19,184 Newton iterations.

   .. list-table::
      :header-rows: 1

      * - Change
        - Time points
        - Iterations
        - Outcome
      * - Trapezoidal integration
        - 2139
        - 11,952
        - not robust on the first edges (see below)
      * - One ``sg13g2_dlygate4sd3_1`` in each gap chain instead of four
        - 3048
        - 14,385
        - gap too short at ff, not kept
      * - The same, trapezoidal
        - 1794
        - 9073
        - not kept
      * - Gap from an inverter into rppd and a 10 um cmim, gear / trapezoidal
        - 3436 / 1907
        - 18,142 / 10,723
        - the slow edge costs as many points as the cells it replaces
      * - Looser abstol and vntol
        - 3999
        - 18,800
        - no gain
      * - KLU instead of SPARSE
        - 4017
        - 19,235
        - factor 42 to 12 s and solve 6.3 to 2.9 s of 191 s
      * - Device bypass, on the ramped-start deck at ss_cold
        - 10,672
        - 43,633
        - the same counts as without it

   With trapezoidal integration and one delay cell in each gap chain, about
   80 % of a period's 125 time points fall in the 5 ns after its two edges, while the switches, the drivers and both
   amplifiers move together. A shallower phase generator alone therefore
   cannot bring a conversion near 4 CPU minutes. With the ramped start at
   reltol 1e-4 and trapezoidal integration, a whole conversion took 1780 to
   2070 CPU seconds at the four corners, about 176,000 iterations and 43,000
   time points, with seven runs sharing the machine and without KLU.

Auto-zero and SCM opened in every gap
   Both groups are enabled in both halves during reset, the hold and cycle 0,
   and the a22oi driver opened them for the non-overlap gap at every phase
   change. Their drivers now add the product E1 E2 (``sg13g2_and2_1`` into
   ``sg13g2_a221oi_1``), which covers the gap, while the final opening still
   follows the phase because the sequencer clears E1 when phi2 starts. The
   resets that stay enabled across a phase change still open in the gap and
   close again for at least a half-cycle (156 ns), against a worst Ron C of
   8.3 ns (``switch_tg_rc``, ss_cold).

Drivers of one size for every load
   The AZ gate nets carry about 0.45 pF and were driven from the a22oi_1 output
   directly on the PMOS side. Each group now has a driver for its load: the
   top-plate pairs, the preamp reset and the latch clock keep a22oi_1 and an
   inverter, the bottom-plate pairs buffer the a22oi output through inv_2
   (NMOS side) and inv_4 (PMOS side), the resets and CON through two inv_2,
   and AZ through inv_4 and inv_8. Both adc benches print the worst margin
   by which each top-plate group is open before the group after it starts to
   open (gate nets at half the supply), held at 0 or more by the project's
   row ``open_order``. The worst figures are 0.093 ns at tt, 0.163 ns at ss,
   0.142 ns at ss_cold and 0.056 ns at ff, AZ before SCM at tt and ff. The
   early and late phases are still only one ``sg13g2_dlygate4sd1_1`` and one
   ``sg13g2_buf_4`` apart, so this margin is thin at ff.

   With the sized drivers, the ``adc`` bench converted +0.0034 V (ideal 515,
   0.48 LSB above the 514/515 edge) to 514 at tt and at ss, where the first
   drivers gave 515 at ss on the same drawn cells (``signoff sim ... adc
   --at vin=0.0034``, one run each). Both are within the 2 LSB of the rows.
   The shift is worth about 0.5 mV at the input and was not traced yet; the
   injection of the larger AZ and bottom-plate drivers is the first suspect.

Codes at the ends of the range 2 LSB outward
   In the CI run of commit 75a8cb3 the four inputs gave 35, 299 (ss), 514 and
   982 against 37, 300, 515 and 980, at tt and at ss, where the first cut was
   exact. That is a gain error of about +0.4 % on top of the offset above. It
   came with this revision (half of R1 in rsil, the drawn OTA and array, the
   sized drivers), and the rows are met with no margin left.

   Reading one conversion at each corner (A1, A2, the summing nodes, VCMI, Q
   and DONE at the end of every half-cycle, the ramped start of commit
   f6b4c70 run by hand, extracted OTA and array) shows the loop working as
   planned. The residues stay within +-0.5 V, VCMI sits at 0.30 to 0.32 V,
   DONE follows the last decision and the OTA common mode stays within 4 mV of
   VCM except at ss_cold, where it is 16 to 44 mV low. That is worse than the
   -26 mV that ``ota_stab`` reads for ``ota_cm_err``, and the difference is
   not traced yet. The reference that A1 holds at the start of each bit falls
   by about 0.5 % a bit at every corner, from 0.4985 V to 0.477 V at tt,
   0.469 V at ss, 0.471 V at ss_cold and 0.474 V at ff over the conversion.

   A loss that is the same in every transfer cancels, because the residue and
   the reference take the same two passes. What does not cancel is a path
   that puts a share of one into the other. We found two such paths, one in
   the array and one in the OTA, with two tools. The bench ``refresh_gain``
   (``signoff/refresh/``, outside CI) runs the loop of adc_core without the
   comparator, from the extracted OTA and array, with the drivers and the
   sequencer but with the phases from sources, for the first two bits with a
   fixed decision, in about 4 CPU minutes. A charge model of the
   phase table on the extracted array netlist (ideal switches and OTAs, a
   short script run by hand during the trace and not kept in the project)
   lets one parasitic at a time be taken out. The real-number model will
   carry these couplings as parameters.

   Every switched top plate (C1, C3, C5) is either at VCMI or on a summing
   node at the instants that count, sampling and the end of a transfer, so a
   coupling between top plates moves no charge while both ends are held. The
   trouble is the time between the phases, when C1, C3 and C5 float with both
   plates open. A floating capacitor whose bottom plate couples to an OTA
   output and whose top plate couples to a summing node is a path from that
   output to that summing node. In the array as drawn in commit 28cf4a5 the
   top straps and the top buses of different capacitors ran side by side at
   4 um pitch, and so did the bottom ones:

   ===============================  ===========  ===============================
   Coupling (extracted)             fF           Edges of 37 and 980 without it
   ===============================  ===========  ===============================
   C3T_N to S2P (C4T_P)             48.8         +1.20, +1.02 LSB
   C3B_N to A2P (C4B_P)             27.5         +1.14, +1.08 LSB
   C3T_P to S2P                     19.0         +0.40, +0.18 LSB
   C3B_P to A2P                     15.2         +0.32, +0.35 LSB
   C5B_N to A1P (C2B_P)             7.1          -0.37, +0.35 LSB
   C5T_N to S1P (C2T_P)             22.0         -0.30, +0.29 LSB
   C1T_N to C3T_P                   17.2         -0.34, 0.00 LSB
   ===============================  ===========  ===============================

   The last column is how far each code edge moves when that one coupling is
   removed in the charge model. Taking out all top-to-top couplings, or all
   bottom-to-bottom ones, brings every edge within 0.02 LSB, so the error
   needs both plates of a floating capacitor. Step by step:

   * C3 samples A1 in t1 and floats until t2. While C4 is reset in the first
     half of t2, A2P falls by half the residue, the floating C3 of side N
     follows through its bottom plate, and its top plate pulls S2P through
     the 48.8 fF. When C3 is switched onto S2N for the transfer, that charge
     stays on S2P, so the reference copy on A2 becomes k3·V plus a share of
     the residue.
   * C1 samples A2 in t3 and floats until t6. The C4 reset in t4 and the
     transfer in t5 move A2, and the floating C1 of side N passes a share of
     it into S2N (21.3 fF) and into the top plate of C3 of side P (17.2 fF)
     while the next residue is formed.
   * C5 floats from the second half of t4 to t2, apart from its reset. The C2
     reset and the transfer in t6 move A1 from the partial residue to the new
     reference, and C5 of side N passes a share of that step into S1P
     (22.0 fF). The sign of the share follows the decision.

   In the model the array alone, with ideal OTAs, moves the edges of 37 and
   980 by -1.44 and -1.63 LSB and makes the refresh gain depend on the
   decision, 0.998 to 1.002 a bit.

   The fix is in ``layout/caparray.tcl``. Each top group now has a VSS track
   on TopMetal2 between the switched capacitors and the summing node (C3P C3N
   VSS C4P, C1P C1N VSS C4N, C5P C5N VSS C2P C2N), and the top straps have a
   VSS strap on TopMetal1 between the pairs of different capacitors. The VSS
   tracks are tied to the ring at rows 0 and 7 and to every VSS strap. A top
   stub now ends at its own track rather than crossing the whole group. The
   P and N straps of one capacitor stay side by side, which costs 0.07 LSB at
   most in the model. The bottom side is unchanged, because cutting one plate
   of the path is enough. The middle groups need five tracks, so the column
   pitch grew from 65.4 to 69.4 um and the cell from 482 x 258 um to 510 x
   276 um. The largest coupling left between different capacitors' top plates
   is 2.9 fF (C3T_N to S2P).

   ======================================  ===============  ===============
   Figure, tt                              Commit 28cf4a5   Shielded tops
   ======================================  ===============  ===============
   refresh_gain, -0.4634 V, bits 0 and 1   0.9935, 0.9951   0.9956, 0.9957
   refresh_gain, +0.4575 V, bits 0 and 1   0.9916, 0.9934   0.9955, 0.9956
   Model, ideal OTA, edges of 37 and 980   -1.44, -1.63     -0.09, -0.09
   Model, gain 7000, 2.3 fF from G to A    -0.75, -2.31     +0.60, -0.77
   ======================================  ===============  ===============

   The refresh_gain figures are A1 before bit 1 over A1 before bit 0, and
   before bit 2 over before bit 1 (``signoff sim
   signoff/refresh/caudal-cycle-refresh.toml refresh_gain --corner tt --at
   vin=-0.4634 --at b=0``, and +0.4575 with b=1, extracted OTA and array).
   With the shields the refresh gain no longer depends on the decision. The
   ``cap_ratio`` row reads 0.0038 % at tt as before, and the stretch row with
   mismatch 0.1015 % in its worst sample (one of 30 above 0.1 %). The kit's
   KLayout deck (``run_drc.py``, density rules left out) finds no violation,
   and netgen matches the layout in ``signoff extract``.

   The adc bench of CI stopped on a clock edge at tt with the shielded array
   (see Stops on a clock edge at tt), so the whole conversions were run on
   the ramped-start bench (``signoff sim
   signoff/sweep/caudal-cycle-sweep.toml adc_ramp --corner tt --at tm=0
   --at vin=...``, extracted OTA and array), with both arrays:

   ==========  =====  ==============  =============  ================
   Input       Ideal  Commit 28cf4a5  Shielded tops  CPU, shielded
   ==========  =====  ==============  =============  ================
   -0.4634 V   37     36              36             2041 s
   +0.4575 V   980    982             981            2032 s
   ==========  =====  ==============  =============  ================

   The shields moved the top end by one code and left the bottom end at 36,
   where the CI bench had read 35 with the old array. The runs of commit
   28cf4a5 took 2227 and 2186 CPU seconds. Power read 0.871 mW and the
   opening margin 0.092 ns in all four runs. The charge model with the OTA coupling
   below gives 36 and 981 for the shielded array, and 38 and 982 for the old
   one, so it does not account for the old array's bottom end.

   The loss of 0.44 % a bit that is left comes from the OTA. Its extracted
   layout couples each input to the output of the same side by 2.3 fF
   (INP to OUTP, INN to OUTN). During a C2 or C4 reset the gate behind CO1 or
   CO2 floats, so it keeps a share of the output value from before the reset,
   and the next transfer carries about 0.17 % of that old value. With this
   coupling and a gain of 7000 the charge model gives a refresh gain of 0.9959 to
   0.9961 on the shielded array, close to the bench, and leaves +0.60 and
   -0.77 LSB at the edges of 37 and 980, a gain error of about +0.13 %.

   The OTA's input tracks ran beside the outputs of the same side on metal3,
   at 1.4 um pitch for 63 um. They now run between two VSS tracks, with their
   spines innermost (``doc/ota_layout.rst``), and on the extraction INP to
   OUTP fell from 2.282 fF to below 0.001 fF and INN to OUTN from 2.363 fF
   to below 0.001 fF, at about 8 fF more from each input to VSS.

   ``refresh_gain`` now runs the converter's own ``adc_core`` from the ``adc``
   deck's start, with only the sequencer's decision forced, in place of its
   own copy of the loop with pulse sources for the phases. On that deck
   (extracted OTA and array) the refresh gain of bits 0 and 1 for -0.4634 V
   at tt was 0.99571 and 0.99572 with the unshielded OTA and the old switches
   (the same deck run on the circuit of commit ca74c38), and is 0.99895 and 0.99898
   with the shielded OTA (commit e80cd36). At ss_cold it is 0.99914 and
   0.99877 for -0.4634 V and 0.99907 and 0.99870 for +0.4575 V (``signoff sim
   signoff/refresh/caudal-cycle-refresh.toml refresh_gain --corner ss_cold
   --at vin=-0.4634 --at b=0``, and +0.4575 with b=1).

A conversion past the bench's time limit in CI
   In the same run -0.2065 V at tt had not finished after 45 minutes with
   eight conversions sharing the machine, while the other tt inputs took 26
   to 36 minutes, so adc_tt and power had no value there. The limit is now 90
   minutes. Run alone, the same point gave 299 (1 LSB) after 43 CPU minutes.

One conversion read at ss_cold on the rebuilt stage
   With the shielded OTA, the wider transfer switches and the new dummy order
   (commit e80cd36), -0.4634 V converted to 36 at ss_cold, one LSB from the
   ideal 37 where the stage before gave 35. We saved A1, A2, the summing
   nodes, VCMI and the gate nodes in a copy of the ``adc`` deck (``signoff
   sim signoff/caudal-cycle.toml adc --corner ss_cold --at vin=-0.4634``,
   extracted OTA and array) and read them 5 ns before the end of every half
   of the judged conversion.

   =====  =========  =========  ===========  ===========
   Bit    A1 (V)     A2 (V)     A1 CM (mV)   A2 CM (mV)
   =====  =========  =========  ===========  ===========
   0      0.4999     -0.4634    -29.3        -24.4
   1      0.4994     -0.4273    -35.9        -25.2
   2      0.4988     -0.3561    -38.0        -24.3
   3      0.4981     -0.2146    -38.4        -23.6
   4      0.4974     +0.0676    -38.3        -23.4
   5      0.4967     -0.3623    -38.2        -25.8
   6      0.4960     -0.2290    -38.4        -24.2
   7      0.4953     +0.0365    -38.0        -23.6
   8      0.4945     -0.4222    -37.7        -28.3
   9      0.4938     -0.3509    -38.4        -25.6
   =====  =========  =========  ===========  ===========

   A1 and A2 are read at the start of each bit, the common modes against VCM.
   Each residue is twice the last one less or plus the reference, within a
   few mV, and the refreshed reference loses about 0.14 % a bit, where the
   unshielded OTA lost 0.44 %. The summing nodes end every half-cycle within
   0.064 mV of each other, at a common mode of 0.312 to 0.346 V, and VCMI
   stays at 0.314 to 0.317 V. Both OTAs' output common modes sit 17 to 46 mV
   below VCM over the whole conversion, and about 18 mV below it where the
   differential output is near zero, which is the open ``ota_cm_err``.

Inputs that no row names, read at every corner
   With the deck of commit a05edca (trtol 40, extracted OTA and array) one
   input that no row names was converted at each corner, by hand from the CI
   run's deck with A1, A2, the summing nodes, VCMI and VCM saved, and read
   5 ns before the end of every half-cycle of the judged conversion.

   =========  =========  =====  ====  ===============  ===============  ===========  ===========  =========
   Corner     Input (V)  Ideal  Code  A1 CM (mV)       A2 CM (mV)       S1, S2 (mV)  VCMI (V)     Ref. loss
   =========  =========  =====  ====  ===============  ===============  ===========  ===========  =========
   tt         +0.4985    1022   1022  -0.0 to +3.1     -0.3 to +2.9     0.080        0.316-0.318  0.105 %
   ss         -0.3377    166    165   +0.5 to +3.4     +0.1 to +3.1     0.194        0.304-0.306  0.201 %
   ss_cold    -0.0917    418    417   -40.5 to -15.2   -46.1 to -16.8   0.065        0.314-0.318  0.137 %
   ff         +0.2718    790    790   -3.6 to -0.2     -3.6 to -0.1     0.049        0.299        0.079 %
   =========  =========  =====  ====  ===============  ===============  ===========  ===========  =========

   The common modes are against VCM, S1 and S2 give the largest difference
   between the two summing nodes of each stage at the end of a half-cycle,
   and the reference loss is that of the refreshed reference on A1 a bit,
   from the first bit to the last. No run stopped. +0.4985 V, which gave 1023
   at every corner before the OTA's inputs were shielded, now converts
   exactly at tt. At tt each residue on A2 is twice the one on A1 of the
   half-cycle before, and the output common modes sit within 4 mV of VCM at
   tt, ss and ff; at ss_cold they sit 15 to 46 mV below it, the open
   ``ota_cm_err``.

   On commit cb6229a the centre of one more code was converted at each
   corner with ``signoff sim ... adc --corner C --at vin=V``, which saves the
   gate nets only: 892 at tt for +0.37158 V (ideal 892), 90 at ss for
   -0.41064 V (91), 632 at ss_cold for +0.11865 V (633) and 217 at ff for
   -0.28760 V (217). In each judged conversion AZ and SCM open once, about
   308 ns after it starts, rail to rail and with no runt pulse; AZB rises 86 to
   235 ps after AZ falls and SCM falls 21 to 115 ps after AZB rises (ff
   thinnest), and C1's top-plate pair closes 21 times.

Cost of a conversion before and after the rebuilt stage
   ``rusage all`` of the same point (-0.4634 V at ss_cold, extracted OTA and
   array, one run alone on a shared machine): before the change (commit
   ca74c38) 44,243 time points (12,242 rejected), 175,295 Newton iterations
   and 1517 s of analysis, 1349 s of it device load; after it (commit
   e80cd36) 44,102 time points (12,095 rejected), 175,022 iterations and
   1671 s, 1496 s of it device load. The step count is the same, and the
   extra time is the load of the added switch cells.

A conversion too slow for a 75-minute CI run
   The CI run of commit e80cd36 took 100 minutes on 8 cores, and the 24
   conversions of the ``adc`` bench (four inputs and both test modes at four
   corners) took about 600 CPU minutes of it. Device load is 89 % of a
   run, so only fewer Newton iterations help. Each attempt below ran the
   ``adc`` deck of that commit (extracted OTA and array, +0.0034 V) by hand
   to 12 periods after the reset release, with ``rusage all``, and compared
   A1 and A2 with the run at reltol 1e-4 2 ns before every clock edge.

   .. list-table::
      :header-rows: 1

      * - Change from reltol 1e-4, 10 ns largest step
        - Newton iterations (tt / ss_cold / ff)
        - Outcome
      * - none
        - 32,561 / 33,745 / 33,575
        - the reference
      * - reltol 3e-4
        - ss_cold and ff only: stop / 23,019
        - stopped in the supply ramp at ss_cold (44 ns)
      * - trtol 20
        - ss_cold and ff only: stop / 23,960
        - stopped in the ramp at ss_cold
      * - chgtol 1e-13 or 1e-12
        - at 1e-13: 18,113 / stop / stop
        - at 1e-13 ss_cold stopped in the ramp and ff at 0.86 us; at 1e-12
          all three stopped (ss_cold and ff in the ramp, tt at 0.96 us)
      * - abstol 1e-10 with chgtol 1e-15
        - slower than the reference
        - stopped by hand
      * - ``option reltol`` between ``stop`` and ``resume`` at 3.9 us
        - the reference's counts
        - does not reach the running analysis
      * - breakpoints every 1 ns to 300 ns, reltol 3e-4
        - 24,914 / 25,557 / stop (run with ``itl4=40``)
        - ff stopped at 0.86 us, where the OTAs' boosters start
      * - the same breakpoints, reltol 5e-4 or 1e-3
        - at 5e-4: 21,389 (with ``itl4=40``) / 22,195 / stop
        - at 5e-4 ff stopped at 0.86 us; at 1e-3 all three stopped, at
          0.96, 2.03 and 0.86 us, and ``itl4=40`` left those stops at the
          same instants
      * - breakpoints every 2 ns to 2.6 us, reltol 1e-3
        - passed 20 periods at the four corners
        - the start costs 6580 time points in place of 674
      * - reltol 1e-3, 5 ns largest step
        - 15,714 / stop / stop
        - stopped in the ramp at ss_cold and ff (36 to 55 ns)
      * - reltol 1e-3, 3 ns largest step
        - 17,479 / 18,907 / 18,209
        - passed; A1 and A2 within 4, 11 and 5 uV of the reference
      * - breakpoints every 1 ns to 300 ns, trtol 20 or 40
        - at 40: 20,985 / 21,811 / stop (ss 20,353)
        - ff stopped at 0.86 us at both; tt, ss and ss_cold passed
      * - the same at trtol 40, and a breakpoint every 3 ns from 300 ns to
          2.6 us
        - 21,007 / 21,859 / stop
        - ff stopped at 0.87 us
      * - the same at trtol 40, with a 24 MHz sine into 1 pF that decays by e
          in 0.29 us in place of the 3 ns breakpoints
        - 21,806 / 22,367 / 22,718 (ss 21,028)
        - passed; A1 and A2 within 2, 17 and 4 uV of the reference; the
          clocked part took 2889 time points at tt against 5532, the start
          1911 against 674

   The stops at 0.86 us (ff), 0.96 us (tt) and 2.03 us (ss_cold) come where
   the bias current reaches the boosters and their nodes jump by 0.25 V in
   50 ns: a 10 ns step across that jump fails. Between clock edges the
   settled steps grow to the largest allowed, so a 3 ns limit adds points
   there but about halves those on the edges.

   The setting with reltol 1e-3 and a 3 ns step then ran whole conversions
   through ``signoff sim`` at the four corners. The first to finish, -0.2065 V
   at tt, stopped at 14.7 us on a clock edge with a time step too small at
   node SU3 of the bias start-up, a node between two 10 um long PMOS that
   carries almost no current; it had taken 42,427 Newton iterations to that
   point. -0.3377 V at ss_cold, an input that no row names, stopped in the
   ramp at 57 ns in spite of the breakpoints. Newton at reltol 1e-3 is not
   safe in a bench that gates CI, so the other runs were stopped there.

   Trtol loosens only the truncation error, while Newton keeps reltol 1e-4.
   At trtol 40 only the start of the boosters at ff still failed in the
   short runs, and a step guard with no breakpoints carried it there: a
   decaying sine into a capacitor of its own keeps the step at 4 to 6 ns until
   about 2 us. Breakpoints every 3 ns in its place failed at the same
   instant.

   In CI (commit f79f321: trtol 40, a pulse of breakpoints every nanosecond
   through the ramp, the 24 MHz guard) the first conversions stopped at once:
   the four at ff at 0.86 us, the four at ss_cold in the ramp at 48 ns and
   one at ss at 43 ns. The start alone (to 3.9 us) was then run on the 24
   decks of that CI run, one per corner, input and test mode:

   .. list-table::
      :header-rows: 1

      * - Ramp guard / boosters' guard
        - Starts passed
        - Time points to 3.9 us, mean of the starts that passed
      * - a list of 300 breakpoints, 1 ns apart / 24 MHz from 300 ns,
          decaying by e in 0.29 us
        - 23 of 24 (ff, reference mode, stopped at 0.86 us)
        - 2025
      * - 100 MHz sine decaying by e in 100 ns / the same 24 MHz
        - 17 of 24 (six at ff, one at tt, 0.86 to 0.96 us)
        - 1278 (about 920 in the starts that stopped)
      * - the list of breakpoints / 48 MHz from 300 ns, by e in 0.4 us
        - 24 of 24
        - 3024
      * - the 100 MHz sine / the 48 MHz sine
        - 24 of 24
        - 1992
      * - the 100 MHz sine / 36 MHz, by e in 0.4 us
        - 24 of 24
        -
      * - the 100 MHz sine / 48 MHz, by e in 0.5 us
        - 24 of 24
        -

   The ``adc`` deck now runs at reltol 1e-4 and trtol 40 with the two sines
   (fourth row) in ``benches/adc_drive.spice``; a second guard of 36 to 48 MHz
   passes every start, and 24 MHz does not. ``adc_ramp`` and ``refresh_gain``
   keep trtol 7.

   In the CI run of commit a05edca all 24 conversions ran to the end and gave
   the same codes as the CI run of commit e80cd36 at trtol 7. A conversion
   took 837 to 992 CPU seconds, 93,500 to 100,900 Newton iterations and
   21,300 to 24,100 time points, and the whole CI run 72 minutes (4314 s) on
   8 cores, 539 CPU minutes, where it took 100 minutes before.

Sequencer
---------

Latch decision read after the reset of C4
   The first ideal loop model in ``seq_tb`` read A2 when the latch fired in t2,
   after C4 had already been reset in the same half-cycle, and every code came
   out 0. The preamplifier holds A2 on CO3 from the end of t1, so the model now
   keeps that value. The sequencer itself was right.

Stock Verilog reader refuses the sequencer
   The flow's default reader stops at ``return`` inside functions. The flow
   reads the RTL with slang (``SYNTH_HDL_FRONTEND = slang``).

Slow synthesis and 431 cells
   ``% 6`` and ``/ 6`` on the cycle count were worked out 32 bits wide, and the
   bit register was addressed by the bit number. A step counter and a shift
   register took the sequencer from 431 to 327 cells. That is still over the
   300-cell budget, because of 73 flops, port buffers on every output, the
   clock trees and hold buffers.

A routing violation at the die edge
   On a 184 um die at 30 % utilisation the router spent 16 extra passes on one
   Metal3 spacing fault between VDD and the phi1 pin. A smaller fixed die
   (155.52 um by 151.20 um) converges in 3 passes.

Unknown-output check that always fired
   Icarus 13 reported ``$isunknown`` true for the concatenated outputs while
   every bit printed as 0 or 1. The checks now use the reduction
   ``^{...} === 1'bx``.

Crossings
---------

``make crossings`` runs each block's shortest bench once where the
specification's ranges cross outside the locked corners: slow and cold
(ss_cold), fast and hot at low supply (ff_hot_low: ff, 105 C, 1.08 V), and
passives against transistors (ss_bcs: ss transistors with bcs resistors and
capacitors, -40 C, 1.08 V; ff_wcs: ff transistors with wcs ones, 105 C,
1.32 V). The figures below are from that target on commit 78ad514, with
``ota_stab`` rerun at ss_cold, ff_hot_low and ss_bcs after its margins were
read from 100 Hz up. The OTA is the extracted layout, the bias cell and the
preamp are schematics.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss_cold
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - ``bias_start``, bias current (uA) and VCMI (V)
     - 7.14, 0.315
     - 13.1, 0.262
     - 9.18, 0.250
     - 10.9, 0.355
   * - ``switch_ron``, bottom-plate gate Ron times 2 pF (ns)
     - 8.28
     - 0.26
     - 8.28
     - 0.13
   * - ``ota_stab``, worst transfer, auto-zero and CM margin (deg)
     - 101.0, 94.3, 102.9
     - 84.3, 94.3, 100.2
     - 98.7, 86.8, 101.9
     - 85.8, 93.9, 101.1
   * - ``ota_stab``, OTA DC gain at mid swing and at +-0.25 V (dB)
     - 79.6, 78.0
     - 70.7, 51.9
     - 78.7, 77.1
     - 75.2, 73.3
   * - ``ota_stab``, worst output common-mode error (mV)
     - -26.1
     - +23.7
     - -29.0
     - +34.8
   * - ``ota_settle`` (ns)
     - 106.5
     - 52.9
     - 84.6
     - 67.9
   * - ``stage_offset``, no mismatch (uV)
     - 0.8
     - 1.1
     - 1.5
     - 0.9
   * - ``pre_stab``, auto-zero and worst CM margin (deg)
     - 112.1, 62.6
     - 85.9, 62.2
     - 103.5, 60.6
     - 85.3, 61.2
   * - ``cmp_offset``, no mismatch, both signs (mV)
     - -0.06
     - -0.06
     - -0.06
     - -0.06

Every block bench of that run worked at every crossing, and two OTA figures
missed there. The
output common-mode error is outside the +-20 mV of ``ota_cm_err`` at all four,
which is the same open fault as at ss_cold. At ff_hot_low the OTA's gain falls
to 51.9 dB with the outputs at +-0.25 V per side. Its cause was not analysed
yet; the output stack's headroom at 105 C and 1.08 V, with the common mode
23 mV high, is the first place to look. Both stand in ``signoff/pending`` under
``crossings_ota``.

The same target was repeated on the rebuilt benches (commit a05edca: the OTA
benches on the network's switch cells and drivers, with the shared next-stage
load; the OTA extracted and shielded), each bench of one crossing after the
other and the four crossings side by side:

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss_cold
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - ``bias_start``, bias current (uA) and VCMI (V)
     - 7.14, 0.315
     - 13.1, 0.262
     - 9.18, 0.250
     - 10.9, 0.355
   * - ``switch_ron``, bottom-plate gate Ron times 2 pF (ns)
     - 8.28
     - 0.26
     - 8.28
     - 0.13
   * - ``ota_stab``, worst transfer, auto-zero and CM margin (deg)
     - 110.1, 91.6, 102.9
     - 88.6, 102.5, 100.3
     - 105.5, 79.9, 101.6
     - 89.1, 102.1, 101.2
   * - ``ota_stab``, OTA DC gain at mid swing and at +-0.25 V (dB)
     - 79.6, 78.0
     - 70.8, 51.4
     - 78.7, 77.1
     - 75.3, 73.4
   * - ``ota_stab``, worst output common-mode error (mV)
     - -26.1
     - +23.7
     - -29.0
     - +34.8
   * - ``ota_settle`` (ns)
     - 106.9
     - 66.6
     - 80.6
     - 79.3
   * - ``stage_offset``, no mismatch (uV)
     - 1.0
     - 0.6
     - 1.4
     - 0.7
   * - ``pre_stab``, auto-zero and worst CM margin (deg)
     - 112.1, 62.6
     - 85.9, 62.2
     - 103.5, 60.6
     - 85.3, 61.2
   * - ``cmp_offset``, no mismatch, both signs (mV)
     - -0.06
     - -0.06
     - -0.06
     - -0.06

The real switches slow ``ota_settle`` at ff_hot_low and ff_wcs by 11 to 14 ns
and leave it within 120 ns at every crossing. The two OTA faults stand as
before: the common-mode error at all four, and 51.4 dB at +-0.25 V per side
at ff_hot_low.

The comparator's benches were run again at the four crossings once its
auto-zero switch was split and its outer plates went to VCM between
decisions, with ``cmp_offset`` putting its full-scale residue before every
step and the new ``cmp_history`` (schematic, ``signoff sim``, no mismatch;
``cmp_history`` repeated on commit cb6229a, after the drivers of AZ and SCM
were resized, which neither of the other two benches uses):

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss_cold
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - ``pre_stab``, auto-zero and worst CM margin (deg)
     - 95.6, 67.8
     - 85.4, 67.5
     - 89.3, 66.4
     - 85.3, 66.7
   * - ``cmp_offset``, both signs (mV)
     - +-0.06
     - +-0.31
     - +-0.06
     - +-0.31
   * - ``cmp_history``, wrong decisions and charge moved (mV)
     - 0, 0.05
     - 0, 1.22
     - 0, 0.05
     - 0, 1.06

Every block row holds at every crossing except the two OTA figures above. At
the fast and hot crossings one full-scale residue, held on CO3 for t1 and the
latch half, still moves the comparator's threshold by about 0.3 mV, within
the +-0.5 mV of ``cmp_offset``. The whole converter was run at ff, 105 C at
both supply ends by ``make hot``: every code lies within 2 LSB of the ideal
one (README, Comparator).
