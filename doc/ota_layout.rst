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

The ports (VDD, VSS, INP, INN, OUTP, OUTN, VCM, IB) and the internal net CMF are
labelled on their metal5 spines in the top cell. ``benches/ota_stab.sp`` probes
``xota.cmf`` and finds it on the extracted netlist.
