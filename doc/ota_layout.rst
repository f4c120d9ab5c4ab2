OTA layout
==========

The OTA is drawn by ``layout/ota.tcl``, a Magic script that places the kit's
device generators (``sg13_lv_nmos``, ``sg13_lv_pmos``, ``rppd``, ``cap_cmim``)
and wires them. ``make layout`` runs it and writes ``build/gds/ota.gds``. Magic
writes the rppd resistors without EXTBlock (111/0), so ``layout/extblock.py``
adds it over each resistor afterwards. ``signoff/ota.toml`` signs the cell off
on its own. The cell is 183.2 um wide and 259.3 um high.

.. image:: ota.png

Every device size sits in the tables at the top of the script, as in
``xschem/ota.sch`` (total width, length and fingers for transistors, w and l
for resistors and capacitors). A size change is a one-line edit there. If the
number of fingers changes, the row that holds the device must change too, and
the script stops with a message when the fingers drawn and the table disagree,
or when a resistor or capacitor is not drawn exactly once.

Floorplan
---------

The cell is built from rows, from the bottom up. Every row is centred on the
cell's axis, and the P half of the amplifier is the mirror image of the N half.
The switched-capacitor dividers of the common-mode sense sit at the top, the P
divider left of the axis and the N divider right of it.

===========  ==========================================================================
Row          Contents, left to right
===========  ==========================================================================
resistors    R4 and R5 (mirrored), then R2, R1 and R3, each turned to run along x
N1, N2       M11, M0, M0, M12 in units of 10 fingers (M0 in four units, the others in two)
N3           booster NMOS of the P half, M9, the input pair, M10, booster NMOS of the N half
N4           CMFB tails M54/M55, bias NMOS, tails M58/M59
P1           booster PMOS of the P half, bias PMOS, M60 and M87, booster PMOS of the N half
P2           M3, M5, M7, M8, M6, M4
P3           PMOS halves of the refresh switches of the P side (M66, M64, then M68 to
             M74), M61, the N side's in mirror order
N5           sense pair M52/M53, NMOS halves of the output-side switches (M65, M63) and
             of the gate-side switches (M67 to M73), M62, the N side mirrored
capacitors   CS, CP, CR1, CR2 of the P side (C1 to C4), C9, then C8, C7, C6, C5
R6           the VSB resistor
===========  ==========================================================================

The input pair is common centroid in two-finger units (ABBA ABBA) with a
one-finger dummy at each end. Each CMFB pair and each pair of tails is
interdigitated in one-finger units (ABBA) with a dummy at each end. Dummies have
drain, gate and source on the rail (VSS for NMOS, VDD for PMOS), so LVS drops
them. Every transistor row has a substrate or well tap along its bottom, and
each PMOS row sits in one n-well. The two halves of each refresh switch are
stacked, the PMOS in P3 under its NMOS in N5, with a gap in P3 where N5 holds
the sense pair. The switches sit under CR1 and CR2, and the sense pair under CS
and CP. A 1.5 um gap separates the output-side switches from the gate-side
ones, because VCM beside R1G would act as part of CR2.

In a transistor row the units are aligned at their tops, so a short device
beside a tall one (a 1 um switch beside the 15 um sense pair) has stubs as short
as its own height. A unit with an odd number of fingers right of the axis has
drain and source swapped, which makes the two halves true mirror images.

Each capacitor has its two plates tapped on its top edge. The bottom plate
(Metal5) gets a Metal5 tab, and the top plate (TopMetal1) a TopMetal1 tab down
to a Metal5 island through a TopVia1. The top-plate tab is on the side toward
the axis and the bottom-plate tab on the outer side, so the output tracks that
come from the outer spines never pass the stub of a sense gate. The sense gates
sit on the top plates of CS and CP.

Routing
-------

Inside a device the generator puts metal2 on every source and drain. Drains are
joined by a metal3 bar 1 um above the device centre and sources by one 1 um
below it (single fingers get a pad on each strip). Gates are contacted at the
top only and joined on metal1 by the generator, and a stack from metal1 to
metal3 is placed above the first finger. The switches (0.13 um long, one
finger) would have their drain and source stubs 0.25 um from the gate stack, so
their metal3 pads jog 0.6 um outward and the stubs rise from there.

Each row has a channel of metal3 tracks above it, one track per net that the
row uses. Every terminal reaches its track on a vertical metal4 stub, so stubs
cross tracks freely. A net that appears in more than one channel, or that is a
port, also gets a vertical metal5 spine at the cell's edge, P half and VDD-side
nets on the left and N half and VSS-side nets on the right, which keeps the two
halves wired alike and the complementary tracks apart.

The tracks of a channel are stacked in three groups:

* The switching lines (GATEREF, GATEREFB, GATEJOIN, GATEJOINB, OUTREF,
  OUTREFB, OUTJOIN, OUTJOINB) take the bottom tracks, so a switch's gate stub is
  about 1 um long. Their tracks run out to both sides, so they cross the stubs
  of both halves alike.
* The other nets follow in alphabetical order.
* The quiet nets take the top tracks between a VSS track below and a VSS
  shield track above. They are the inputs (INP, INN) and the nodes of the
  sense gates (SGP, SGN, the gate-side plates R1GP, R1GN, R2GP, R2GN, in the
  symmetric order SGP R1GP R2GP R2GN R1GN SGN). VSB lies between two more VSS
  tracks under them.

No stub of another net reaches above the quiet tracks, so no output or
switching stub crosses them, and their spines are the innermost ones, so no
other spine crosses them either. The nets of the dividers and VSB have their
spines just beside the rows of the dividers rather than at the cell's edge,
which keeps the sense-gate wiring short. The VSS tracks run from the outermost
quiet spine to the VSS spine. VSB serves both halves, so it has a spine on each
side and its tracks run out to both. Beside a gate-side plate, VSB would act as
part of CR2 in the joining half, which is why it does not share the quiet
group.

The ports (VDD, VSS, INP, INN, OUTP, OUTN, VCM, IB and the eight switching
lines) are labelled on their metal5 spines at the cell's edge, in the order of
the schematic's port list. The internal nets CMF, CMD, SGP, SGN, VSB, SA1, SA2,
SB1, SB2 and VBN are labelled too, so benches can probe them (``xota.sgp`` for
example) on the extracted netlist.

Coupling between nets
---------------------

The figures below are the coupling capacitors between nets in the extracted
layout, in fF (``make layout``, then the sum of the ``Cw`` elements between the
two nets in ``build/extracted/ota.spice``). Magic extracts capacitance only,
with a sidewall halo of 8 um, and prints every coupling down to 1 aF.

A coupling from an input to the output of the same side puts a share of the
output into the summing node, and in the converter it mixes a share of the
residue into the refreshed reference. Only the difference between the
same-side and the opposite-side coupling matters, and it must stay below
0.1 fF.

=============  ==================  ===============  ===============
Coupling       Commit afc7d0d      Shielded inputs  With dividers
=============  ==================  ===============  ===============
INP to OUTP    2.282               below 0.001      below 0.001
INP to OUTN    below 0.001         below 0.001      below 0.001
INN to OUTN    2.363               below 0.001      below 0.001
INN to OUTP    below 0.001         below 0.001      below 0.001
INP to INN     1.951               2.448            2.448
INP, total     33.2                40.9             40.5
INN, total     31.6                39.8             39.4
=============  ==================  ===============  ===============

In commit afc7d0d, INP and OUTP ran on metal3 at 1.4 um pitch for 63 um between
the input pair and the left spines, with only the unused OUTN track position
between them, and INN and OUTN did the same on the right. The shields add about
8 fF from each input to VSS, which is small beside the gate capacitance of the
input pair. The inputs couple to no divider net, switching line or VCM.

The sense gates are high-impedance nodes, so their coupling to the outputs
and to the switching lines was kept down in the same way. The first drawing of
the dividers had the switches beside the 15 um sense pair with bottoms
aligned, and their gate stubs ran 15 um beside their drain and source stubs
(SGP to GATEJOIN 4.06 fF). With tops aligned, switching tracks at the bottom of
the channel and the quiet tracks at the top, the largest couplings left are:

========================  ======  ======
Coupling                  P side  N side
========================  ======  ======
sense gate to output      1.421   1.422
sense gate to R1O         0.325   0.349
sense gate to GATEJOIN    0.549   0.554
sense gate to GATEJOINB   0.388   0.392
sense gate to GATEREF     0.124   0.129
R1G to output             0.033   0.039
R1G to R1O                1.300   1.300
R1G to VCM                0.567   0.558
R1G to GATEREF            0.266   0.266
R2G to output             0.033   0.035
========================  ======  ======

VSB couples 1.032 fF to GATEREF and 0.919 fF to GATEREFB, from the four
gate-side switches of each side that connect to it.

About 1.1 fF of the coupling from a sense gate to its output and the 1.3 fF
from R1G to R1O are the fringe of the capacitor's own top plate to its bottom
plate rim, so they add about 0.9 % to CS and 1 % to CR1. The other 0.3 fF
appeared when the output-side switches moved under CR1, where their output
tracks cross the sense-gate stubs and spine. R1O joins the output in one half,
so the 0.3 fF from a sense gate to it adds to CS there.

Complementary lines move in opposite directions, so only the difference
between a line and its complement injects charge, at most 0.16 fF on a sense
gate (about 0.5 mV on its 0.35 pF for a 1.2 V edge) and 0.26 fF on VSB.

The wiring also loads the divider nodes to ground (totals over all nets:
SGP 67.7, SGN 68.7, R1GP 55.2, R1GN 55.9, R2GP 47.8, R2GN 48.5 fF). About
31 fF of each sense gate's load is to VSS and 21 fF to its own R1G. The
schematic's CP and CR2 have to allow for these loads.
