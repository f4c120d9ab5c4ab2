OTA layout
==========

The OTA is drawn by ``layout/ota.tcl``, a Magic script that places the kit's
device generators (``sg13_lv_nmos``, ``sg13_lv_pmos``, ``rppd``) and wires them.
``make layout`` runs it and writes ``build/gds/ota.gds``. Magic writes the rppd
resistors without EXTBlock (111/0), so ``layout/extblock.py`` adds it over each
resistor afterwards. ``signoff/ota.toml`` signs the cell off on its own.

.. image:: ota.png

Every device size sits in the table at the top of the script, as in
``xschem/ota.sch`` (total width, length, fingers). A size change is a one-line
edit there. If the number of fingers changes, the row that holds the device must
change too, and the script stops with a message when the fingers drawn and the
table disagree.

Floorplan
---------

The cell is built from rows, from the bottom up. Every row is centred on the
cell's axis, and the P half of the amplifier is the mirror image of the N half.

===========  ==========================================================================
Row          Contents, left to right
===========  ==========================================================================
resistors    R4, then R5, then R2, R1 and R3, each turned to run along x
N1, N2       M11, M0, M0, M12 in units of 10 fingers (M0 in four units, the others in two)
N3           booster NMOS of the P half, M9, the input pair, M10, booster NMOS of the N half
N4           CMFB tails M54/M55, pair M52/M53, bias NMOS, pair M56/M57, tails M58/M59
P1           booster PMOS of the P half, bias PMOS and M60, booster PMOS of the N half
P2           M3, M5, M7, M8, M6, M4
===========  ==========================================================================

The input pair is common centroid in two-finger units (ABBA ABBA) with a
one-finger dummy at each end. Each CMFB pair and each pair of tails is
interdigitated in one-finger units (ABBA) with a dummy at each end. Dummies have
drain, gate and source on the rail (VSS for NMOS, VDD for PMOS), so LVS drops
them. Every transistor row has a substrate or well tap along its bottom, and
each PMOS row sits in one n-well.

Routing
-------

Inside a device the generator puts metal2 on every source and drain. Drains are
joined by a metal3 bar 1 um above the device centre and sources by one 1 um
below it (single fingers get a pad on each strip). Gates are contacted at the
top only and joined on metal1 by the generator, and a stack from metal1 to
metal3 is placed above the first finger.

Each row has a channel of metal3 tracks above it, one track per net that the
row uses. Every terminal reaches its track on a vertical metal4 stub, so stubs
cross tracks freely. A net that appears in more than one channel, or that is a
port, also gets a vertical metal5 spine at the cell's edge, P half and VDD-side
nets on the left and N half and VSS-side nets on the right, which keeps the two
halves wired alike and the complementary tracks apart.

The input tracks are shielded from the outputs. In the channel above the input
pair row, INN and INP take the two top tracks, with a VSS track below them and a
VSS shield track above them, both running from the input spines to the VSS spine.
The output tracks of that channel lie below the lower VSS track, so no output
stub crosses an input track, and the input spines are the innermost ones, so no
other spine crosses the input tracks either.

The ports (VDD, VSS, INP, INN, OUTP, OUTN, VCM, IB) and the internal net CMF are
labelled on their metal5 spines in the top cell. ``benches/ota_stab.sp`` probes
``xota.cmf`` and finds it on the extracted netlist.

Input to output coupling
------------------------

A coupling from an input to the output of the same side puts a share of the
output into the summing node, and in the converter it mixes a share of the
residue into the refreshed reference. Only the difference between the same-side
and the opposite-side coupling matters, and it should stay below 0.1 fF. The
figures below are the coupling capacitors between the nets in the extracted
layout (``make layout``, then the ``Cw`` elements of
``build/extracted/ota.spice``). Magic extracts capacitance only, with a
sidewall halo of 8 um, and prints every coupling down to 1 aF.

==============  ==================================  ===============
Coupling (fF)   Without shields (commit afc7d0d)    Shielded inputs
==============  ==================================  ===============
INP to OUTP     2.282                               below 0.001
INP to OUTN     below 0.001                         below 0.001
INN to OUTN     2.363                               below 0.001
INN to OUTP     below 0.001                         below 0.001
INP to INN      1.951                               2.448
INP, total      33.2                                40.9
INN, total      31.6                                39.8
==============  ==================================  ===============

Without shields, INP and OUTP ran on metal3 at 1.4 um pitch for 63 um between
the input pair and the left spines, with only the unused OUTN track position
between them, and INN and OUTN did the same on the right. The shields add about
8 fF from each input to VSS, which is small beside the gate capacitance of the
input pair.
