Layout: design failures
=======================

The rectifier core is drawn by ``layout/rectifier_core.tcl``, which places
the kit's own Magic device generators (``sg13_lv_pmos``, ``cap_cmim``,
``rhigh`` and ``via``) and wires them at coordinates written in the script.
No router is used. One command draws the core into
``build/layout/rectifier_core.gds``:

.. code-block:: sh

   magic -dnull -noconsole \
       -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
       layout/rectifier_core.tcl

The script starts a fresh Magic for the cell that it writes (see the traps
below), then runs ``layout/resistor_layers.py`` on the GDS with
``$PYTHON_EXE``, which must have the ``klayout`` module. To write a lower
cell on its own, for example while you look for an LVS error, set
``LAYOUT_CELLS`` to its name (``clamp_branch``, ``rectifying_branch`` or
``rectifier_stage``). The picture in ``doc/rectifier_core.png`` is made by
``$PYTHON_EXE layout/render.py build/layout/rectifier_core.gds
doc/rectifier_core.png``.

Every size of the offset units and of the stage is a variable at the top of
the script. A change of size is one edit there and the same edit in the LVS
schematic. Two trials were drawn and checked this way, each against a
copy of the schematic with the same sizes. The first set the rectifying
unit's pump to 10 um, its generator diodes to 6 um in three fingers, the
tune bleed to 3 um and the dummy load to 0.5 um long. The second set the
clamp unit's pump to 12 um, its generator diodes to 10 um in five fingers
and its gate cap to 12 um, every generator diode to 0.15 um long, the
calibrator pump to 4 um, the calibrator bleed to 1.5 um, the gate resistor
to 60 um, the coupling cap to 20 um and the drain-mean resistor to 80 um.
Both came out clean in DRC and matched in LVS, after the two traps they
found were mended (see the traps).

Floorplan
---------

The four stages stand in a row, 5 um apart, all in one orientation. ``rf``
runs across the row on a 3 um TopMetal2 trunk. Below the row, metal4 lines
chain each stage's upper node to the next stage's lower node (``b1``,
``b2``, ``b3``) and take ``rail`` out to the right, and a 1.5 um metal4 line
joins every ``vss`` and the first stage's lower node. The ports are
labelled in the top cell: ``rf`` on the trunk at its left end, ``rail`` and
``vss`` on their metal4 lines.

In each stage the rectifying branch stands at the bottom and the clamp
branch above it. The trunk runs above the branches, and the drain-mean,
coupling and store caps stand along it on the other side. Every net of the
stage meets a metal3 bus line on the left, and the drain-mean resistor
stands to the left of the bus. The coupling cap's bottom plate (``rf``)
goes straight down to the trunk on metal5.

A branch is one main device and its own offset unit in one device row. The
main device comes first, and the unit's tune bleed (``Xtb`` and ``Xtb2``)
stands right beside it. Generator, calibrator, calibrator bleed and dummy
load follow, with the unit's caps to the right of the row and its gate
resistor under the channel. Every device is drawn in the generator's own
orientation, so the bleed diodes and the main device have their gates in
the same direction. Each device terminal drops to a metal2 channel below
the row (S/D columns on metal1, gates on metal3, caps on metal4).

Each stage has three n-wells, apart from those of every other stage:

=====================  ===============================  ===============
Well                   Devices                          Net
=====================  ===============================  ===============
Rectifying branch      ``Xmr`` and its offset unit      upper node
Clamp device           ``Xmc``                          upper node
Clamp offset unit      the clamp device's offset unit   ``node_mean``
=====================  ===============================  ===============

The clamp device's well and its unit's well stand 2.4 um apart (NW.b1 asks
for 1.8 um between wells on different nets).

Results
-------

The figures below come from ``signoff run signoff/rectifier_core.toml -j 1
--only drc,lvs,pex,faults`` on the drawn core (extracted, C only). The
capacitance of a net is the sum of the wiring capacitors on it in the
extracted netlist of that run
(``build/signoff/rectifier_core/netlists/rectifier_core.spice``).

===================  ==========  ====  ===================  ===========
Cell                 Area        DRC   LVS                  Wiring
===================  ==========  ====  ===================  ===========
``rectifier_core``   48846 um²   none  match, 136 devices   1195.5 fF
===================  ==========  ====  ===================  ===========

======================  ================  ===================================
Net                     Wiring            Largest part
======================  ================  ===================================
``rf``                  158.2 fF          110.5 fF to ``vss`` and substrate
``b1``                  113.4 fF          52.8 fF to ``vss``
``b2``                  116.4 fF          49.2 fF to ``vss``
``b3``                  113.4 fF          46.1 fF to ``vss``
``rail``                71.8 fF           38.8 fF to ``vss``
``node``, every stage   49.6 to 49.8 fF   19.2 fF to ``vss``
======================  ================  ===================================

In the first stage, whose lower node is ``vss``, the drain has 31.9 fF
to ``vss``.

The wiring figure includes 115.2 fF on twelve nets that connect to nothing.
They are the bodies of the twelve ``rhigh`` resistors (see the traps).

The planted fault ``tests/faults/stage_well_on_lower.patch`` ties the clamp
device's well to the stage's lower node. LVS then finds one device body
too few on ``rail`` and one too many on ``vss``, so the fault is caught.

Capacitance on rf
-----------------

``rf`` carries 158.2 fF of wiring, nearly 60 % of the core's budget of
about 0.27 pF (C_rf times R_in of 0.3 pF·kohm), before any device is
counted. By the extraction's own coefficients, most of it comes from the
edges of the trunk, the four ``rf`` bus lines, the pump tracks of the eight
units and the bottom plates of the coupling and pump caps, each a few
femtofarads to the substrate. Each drawing below was checked with
``signoff run signoff/rectifier_core.toml -j 1 --only lvs,pex`` (extracted,
C only).

=========================================================  ==========
Drawing                                                    On ``rf``
=========================================================  ==========
Units stacked under the stage row, coupling cap via bus    188.6 fF
Coupling cap straight up to the trunk                      171.7 fF
Branch rows, pump track at the bottom of the channel       180.8 fF
Branch rows, pump track at the top                         176.7 fF
Pump caps first in each unit                               169.9 fF
Trunk between the branches and the stage caps              157.8 fF
Coupling cap's drop moved 0.5 um off the plate (drawn)     158.2 fF
=========================================================  ==========

On the second drawing, a trunk of 1 um in place of 3 um gave 3.9 fF less,
because the trunk's capacitance is mostly at its edges, so it was not kept.
The branch rows cost 5 fF against the stacked units, and were kept because
each bleed diode now stands beside its own main device. Moving the trunk
down to the branches shortened every ``rf`` bus line and the coupling cap's
drop. The next change to try is to place the pump caps next to the trunk,
which would take the pump tracks out at the cost of longer lines on ``x1``
and ``z1``.

Run times
---------

Each figure is the wall time of one step on one core. The checks come
from the run above, and the drawing script was timed on its own.

===============================================  ======
Step                                             Time
===============================================  ======
Drawing script                                   0.9 s
DRC, KLayout deck                                13.6 s
LVS, Magic extraction and netgen                 1.0 s
Extraction (C only)                              0.9 s
Layout fault, drawing and LVS                    2.6 s
===============================================  ======

Most of the DRC time is the deck's own start. Without ``-j 1``,
``signoff run`` gives KLayout two cores for DRC.

Traps
-----

Generator call in batch mode
   ``magic::gencell`` stops with "Box tool must be present" under
   ``-dnull``. Generate with ``magic::gencell_makecell``, then place with
   ``getcell`` and name with ``identify``.

Unstrapped fingers
   A multi-finger ``sg13_lv_pmos`` comes with no S/D strap, and its last
   S/D column carries no label. Each column is found from the pitch of
   ``D0`` and ``S1`` and dropped to the channel on its own.

Gate strap on one finger
   ``conn_gates 1`` on a single finger (w = 0.15 um, l = 0.5 um) puts the
   gate strap within 0.18 um of the S/D contacts (M1.b). The strap is
   drawn only for more than one finger.

Small metal at stacked vias
   A stack of single vias leaves 0.084 um² of metal2 or metal3 between
   cuts, below the 0.144 um² minimum (M2.d, M3.d), and the gate contact's
   metal1 falls below 0.09 um² (M1.d). Every intermediate level gets a
   0.42 um pad, and each gate contact a 0.21 by 0.5 um metal1 pad. A wider
   gate pad broke M1.b against the S/D contacts.

Via on an rhigh head
   The kit's rhigh cell already has via1 and metal2 on each head. A second
   via1 over it merged into a cut that is not 0.19 um square (V1.a). The
   resistor's stacks start from metal2.

Well ties
   One tap at the end of a 40 um row leaves P+ diffusion more than 20 um
   from a well tie (LU.a). Each well has a tap strip along its top.

rhigh without its implants
   Magic writes rhigh with neither nSD (7/0) nor EXTBlock (111/0), so LVS
   finds no resistor. ``layout/resistor_layers.py`` adds both over the
   resistor's poly, 0.2 um across and 0.18 um along it, as the kit's PCell
   does. It fails on a bent resistor or one that already has the layers.

Second write of one rhigh cell
   When one Magic session wrote the same rhigh cell into a second GDS, its
   pSD came out as a ring with a hole over the body. DRC then reported
   EXTB.c (EXTBlock 0.31 um from pSD) and LVS lost the resistor. The script
   therefore draws each written cell in a fresh Magic.

Drops that pass a track
   The gate resistor lies under the channel, so its drops come up from
   below. A drop that passed a higher track met any gate or cap drop that
   came down to that track at the same place. The metal merged, so DRC was
   clean and only LVS saw the short (8 resistors found in place of 12). It
   showed only in the first size trial, which moved a drop. The resistor's
   nets and ``vss`` now take the lowest tracks.

Metal5 beside a wide plate
   The coupling cap's bottom plate is wired by a metal5 line down its
   side. With a 20 um cap the run beside the plate passed 10 um, and M5.f
   asked for 0.6 um where the line stood 0.55 um off. The line now stands
   1 um off the plate.

Well tap past the resistor's substrate drop
   The clamp device's well tap first came down to a track below ``vss``
   and passed 0.115 um from the gate resistor's substrate drop (M1.b).
   Every well's track now stands above ``vss``.

Floating resistor bodies
   Magic extracts each ``rhigh`` body as a net of its own with its
   capacitance to the substrate (8 fF for 51 um, 12 fF for 75 um), tied to
   nothing. The ``wiring_fF`` figure counts them. The R3-CMC model already
   has the body's capacitance to ``bn``, so read a net's own capacitors
   rather than that figure.

Places in the DRC report
   The places in a DRC report are those of the checked copy,
   ``build/signoff/rectifier_core/drc/checked.gds``, which stood 6 um
   higher than the drawn GDS here. Look a marker up in that copy.

Open points
-----------

- ``signoff/rectifier_core.toml`` has no ``[[spec]]`` row yet, so its spec
  check fails.
- The drawn core holds the next offset unit, which the core's schematic
  does not yet hold, so no layout key is in ``signoff/bairn.toml`` and the
  rectifier rows still run on the schematic.
- ``rf`` wiring takes nearly 60 % of the core's C_rf budget.
- CI must draw the core before it runs this configuration.
