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
runs across the row on a 2 um TopMetal2 trunk, the narrowest that TM2.a
allows, with nothing beneath it. Below the row, metal4 lines chain each
stage's upper node to the next stage's lower node (``b1``, ``b2``, ``b3``)
and take ``rail`` out to the right, and a 1.5 um metal4 line joins every
``vss`` and the first stage's lower node. The ports are labelled in the top
cell: ``rf`` on the trunk at its left end, ``rail`` and ``vss`` on their
metal4 lines.

In each stage the rectifying branch stands at the bottom with its caps up,
and the clamp branch stands above it upside down, so that the pump caps of
both branches face the trunk, which runs between them. The coupling cap
stands in the same gap at the left, centred on the trunk and over the two
main devices. The trunk enters a stage at the left of the coupling cap,
the cap's bottom plate carries ``rf`` across, and the trunk leaves from
the right of the cap for the pump feed and the next stage. No TopMetal2
runs over a node plate. The drain-mean and store caps stand above the
clamp branch. Every net of the
stage but ``rf`` meets a metal3 bus line on the left, and the drain-mean
resistor stands to the left of the bus with its ``node`` end level with
the rectifying device's source.

Only these touch the trunk:

- the coupling cap's bottom plate, through a metal5 stub 3 um long and one
  via stack on each side,
- the pump caps of both branches, which stand level with the tallest cap
  of their branch. Their plates are wired from the top edge, joined on
  metal5 along the branch edge and dropped to the trunk under one via
  stack.

``rf`` has no track in any channel and no bus line.

A branch is one main device and its own offset unit in one device row. The
main device comes first, and the unit's tune bleed (``Xtb``)
stands right beside it. Generator, calibrator, calibrator bleed and dummy
load follow, with the unit's caps to the right of the row (the gate cap
first, then the pumps) and its gate resistor under the channel. Every device is drawn in the generator's own
orientation, so the bleed diodes and the main device have their gates in
the same direction. Each device terminal drops to a metal2 channel below
the row (S/D columns on metal1, gates on metal3, caps on metal4). The
tracks and bus lines of ``follow``, ``node``, ``node_mean``, ``gate``,
``tune`` and ``x1`` stand 1.6 um further from their neighbours than the
0.8 um pitch of the rest.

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

The figures below come from ``signoff run signoff/rectifier_core.toml --only
drc,lvs`` and ``make extracted`` on the drawn core with two-stage offset
units and the pumped nets drawn short (extracted, C only). The capacitance
of a net is the sum of the wiring capacitors on it in the extracted netlist
(``build/extracted/rectifier_core.spice``), whoever the other end is.

===================  ==========  ====  ===================  ===========
Cell                 Area        DRC   LVS                  Wiring
===================  ==========  ====  ===================  ===========
``rectifier_core``   65727 um²   none  match, 160 devices   1199.5 fF
===================  ==========  ====  ===================  ===========

The wire budget is the set of wire loads that the core's schematic is to
carry. A range covers the four stages and, for the unit nets, both units
of each stage.

==========================  ========  ==========  ==============================
Net                         Budget    Extracted   Of it to ``vss``
==========================  ========  ==========  ==============================
``rf``                      40 fF     90.1 fF     62.6 fF
``node``                    15 fF     31.6 fF     15.4 to 21.0 fF
``node_mean``               10 fF     18.2 fF     7.9 to 11.0 fF
``gate_clamp``              8 fF      14.8 fF     9.4 to 10.4 fF
``gate_rect``               8 fF      12.8 fF     7.6 to 7.9 fF
``tune``                    8 fF      19.6 to     9.2 to 11.0 fF
                                      20.3 fF
``x1``                      8 fF      7.5 to      3.5 to 4.6 fF
                                      7.7 fF
``x2``                      8 fF      7.2 to      2.7 to 3.1 fF
                                      7.5 fF
``y1``                      5 fF      16.2 to     5.5 to 7.2 fF
                                      16.6 fF
``cal``                     5 fF      19.7 to     6.7 to 8.0 fF
                                      20.2 fF
``z1``                      5 fF      6.7 to      2.6 to 4.2 fF
                                      6.9 fF
==========================  ========  ==========  ==============================

The pumped nets (``x1``, ``x2``, ``z1``) take the highest tracks of the
channel, next to the devices, and their diodes stand at the right end of
the row beside their pumps. Before, each pumped column ran about 16 um of
metal1 down past the other tracks, and the pumped nets carried 10.3 to
12.8 fF. The gate cap now stands beyond the pumps, so ``follow`` runs
further and the stage node carries 31.6 fF against 26.1 fF before.
The pumped nets still stop the generators' start at the product's coil
(``doc/failures/rectifier.rst``, Pumped nodes drawn short).

The one-stage drawing (the last row of the drawing table below) gave:

==========================  ========  ==========  ==============================
Net                         Budget    Extracted   Largest part
==========================  ========  ==========  ==============================
``rf``                      40 fF     86.5 fF     62.7 fF to ``vss``
``node``                    15 fF     26.3 fF     12.8 to 16.9 fF to ``vss``
``node_mean``               10 fF     17.3 fF     7.6 to 12.4 fF to ``vss``
``gate_clamp``              8 fF      12.7 fF     7.7 to 8.3 fF to ``vss``
``gate_rect``               8 fF      11.3 fF     6.5 to 6.7 fF to ``vss``
``tune``                    8 fF      19.8 to     9.0 to 10.8 fF to ``vss``
                                      20.4 fF
``x1``                      8 fF      15.3 fF     5.2 to 8.1 fF to ``vss``
``cal``                     5 fF      15.0 to     6.0 to 6.6 fF to ``vss``
                                      15.3 fF
``z1``                      5 fF      13.2 to     5.5 to 5.8 fF to ``cal``
                                      13.5 fF
==========================  ========  ==========  ==============================

Of the 86.5 fF on ``rf``, 7.7 fF lies between ``rf`` and the stage nodes,
in parallel with the coupling caps, and 12.5 fF between ``rf`` and the
pumps' top plates (``x1`` and ``z1``), in parallel with the pump caps.

The wiring figure includes the bodies of the twelve ``rhigh`` resistors,
which are nets of their own (see the traps).

The planted fault ``tests/faults/stage_well_on_lower.patch`` ties the clamp
device's well to the stage's lower node. LVS then finds one device body
too few on ``rail`` and one too many on ``vss``, so the fault is caught.

Capacitance on rf
-----------------

No drawing of this schematic can bring ``rf`` to 40 fF, because the caps
on ``rf`` bring about 56 fF of wiring capacitance by themselves. Magic
extracts a lone kit ``cap_cmim`` with its metal5 bottom plate to the
substrate and a fringe between its plates, both outside the device. The
figures below come from ``extract all`` and ``ext2spice`` on each lone
cell, generated at the side shown (extracted, C only).

=========  =================  ==============  ===========  ================
Side       Use on ``rf``      Bottom plate    Plate to     Per stage
                              to substrate    plate
=========  =================  ==============  ===========  ================
18 um      coupling cap       4.74 fF         1.77 fF      one
10 um      rectifying pump    2.13 fF         0.97 fF      one
9 um       clamp pump         1.87 fF         0.86 fF      one
3 um       calibrator pump    0.59 fF         0.26 fF      two
=========  =================  ==============  ===========  ================

That is 14.0 fF a stage and 56 fF for the core, of which 39.7 fF goes to
the substrate. The TopMetal2 adds about 21 fF (586 um² and 606 um of edge,
by the extraction's own coefficients), because the trunk must span three
stage pitches of 109 um. A budget for ``rf`` below about 77 fF therefore
needs a change of the schematic (smaller pump or coupling caps, or the
pump caps turned over so that ``rf`` is on the top plate) or of the
architecture's row of four stages, which sets the trunk's length.

Each drawing below was checked with ``signoff run
signoff/rectifier_core.toml -j 1 --only drc,lvs,pex`` (extracted, C only).
The first row is the drawing described under Earlier drawings below.

===========================================================  ========  ==========
Drawing                                                      ``rf``    ``node``
===========================================================  ========  ==========
Branches stacked, pump tracks in the channels, 3 um trunk    163.1 fF  49.8 to
on the whole stage width                                               50.0 fF
Pump plates straight up to a 2 um trunk that runs only       108.1 fF  42.5 to
between its feeds, no ``rf`` bus line                                  42.6 fF
Node, gate, tune and ``x1`` tracks and buses 1.6 um apart    111.9 fF  35.4 to
                                                                       35.5 fF
The same 3.0 um apart (not kept)                             115.3 fF  37.5 fF
Clamp branch upside down facing the trunk, coupling cap      97.0 fF   31.5 to
on the trunk over the main devices                                     33.3 fF
Drain-mean resistor raised to the lowest node connection     97.0 fF   30.7 to
                                                                       32.3 fF
Trunk joined to each coupling cap's bottom plate on both     93.1 fF   30.7 to
sides, none over the node plate                                        30.8 fF
Pump caps raised to the branch edge, plates wired from the   85.9 fF   30.7 to
top                                                                    30.8 fF
Gate cap first in each branch                                86.6 fF   27.6 fF
Fingers of wide devices strapped below the device, one       86.5 fF   26.3 fF
drop per net (drawn)
===========================================================  ========  ==========

The first change took 55 fF off ``rf``. The pump tracks of the eight units
had run the full channel to a port at the left and up an ``rf`` bus line,
and the trunk had run the full width of every stage. Spreading the tracks
took 7 fF off each ``node``, mostly side coupling to ``lower`` and
``upper`` along the clamp channel and the bus, at the cost of 3.8 fF on
``rf`` from the taller stage. A gap of 3.0 um gave more on every net,
because the device drops then run further. Turning the clamp branch over
took 14.9 fF off ``rf``. It removed the rectifying branch's TopMetal2
riser over the clamp branch, and the coupling cap's metal5 drop from the
caps above the trunk. Carrying ``rf`` across the coupling cap on its own
plate took 1.5 fF a stage off ``rf`` to ``node``, where the trunk had run
over the node plate. Raising the pump caps cut each branch's metal5 risers
from about 27 um to 13 um, which cost 0.4 fF on each ``z1`` because the
calibrator pump's drop grew. Putting the gate cap first took 3.2 fF off
each ``node`` (the clamp unit's ``follow`` track) and 2.0 to 2.5 fF off
each ``gate``, against 0.7 fF more on ``rf`` and 0.6 to 2.1 fF more on
``tune``, ``x1``, ``cal`` and ``z1``, whose caps moved 15 um further out.
Each femtofarad on ``node`` counts as about 0.7 fF at ``rf``, so the
trade was kept. Strapping the fingers of the main devices and generator
diodes took 3.4 fF off each ``x1``, 2.2 fF off each ``tune`` and 1.3 fF off
each ``node``, mostly side coupling between parallel S/D columns, and the
deeper channel added 0.2 to 0.5 fF to ``node_mean``, ``cal`` and ``z1``.

``node`` stays near 26 to 32 fF because it must reach the clamp device's drain
and the gate cap in the clamp channel, the rectifying device's source at
the bottom, the coupling cap and the drain-mean resistor, so its bus line
spans 45 um of the stage. ``node_mean`` runs from the drain-mean cap above
the clamp branch down to the clamp unit's ``ref`` port and the resistor's
far end. The offset units' stores and gates (``gate``, ``tune``, ``y1``, ``cal``)
run from their devices on the left of the row to their caps on the right,
as long as the channel. Meeting their budgets needs a branch with the caps
over the devices, which was not drawn here.

Earlier drawings
----------------

Before the wire budget, the branches stood stacked under the trunk and
every unit's pump reached ``rf`` through a track in its channel. These
drawings were checked with ``signoff run signoff/rectifier_core.toml -j 1
--only lvs,pex`` (extracted, C only).

=========================================================  ==========
Drawing                                                    On ``rf``
=========================================================  ==========
Units stacked under the stage row, coupling cap via bus    188.6 fF
Coupling cap straight up to the trunk                      171.7 fF
Branch rows, pump track at the bottom of the channel       180.8 fF
Branch rows, pump track at the top                         176.7 fF
Pump caps first in each unit                               169.9 fF
Trunk between the branches and the stage caps              157.8 fF
Coupling cap's drop moved 0.5 um off the plate             158.2 fF
=========================================================  ==========

Run times
---------

Each figure is the wall time of one step on one core. The checks come
from the run of the drawn core above, and the drawing script was timed on
its own.

===============================================  ======
Step                                             Time
===============================================  ======
Drawing script                                   1.4 s
DRC, KLayout deck                                13.4 s
LVS, Magic extraction and netgen                 1.1 s
Extraction (C only)                              1.1 s
Layout fault, drawing and LVS                    2.5 s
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
   A metal5 line that runs beside a cap's bottom plate must keep 0.6 um
   off it once the run passes 10 um beside a plate wider than 5 um (M5.f).
   With a 20 um coupling cap, its drop stood 0.55 um off. Every metal5
   line beside a plate, such as a pump riser, now stands 1 um off.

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

Two via stacks side by side
   The pump plates of the two branches reach the trunk 1 um apart. With a
   via stack at each, the two TopMetal1 pads stood 0.7 um apart (TM1.b
   asks for 1.64 um). The plates are joined on metal5 and meet the trunk
   through one stack.

Via stack beside a cap
   A metal5 to TopMetal2 stack puts a TopMetal1 pad down, which must stand
   1.64 um off every cap's TopMetal1 (TM1.b). The coupling cap's feed
   stands 3 um off its plate, and the trunk 3 um off each branch's pump
   line.

Trunk width
   TopMetal2 is at least 2 um wide (TM2.a), so a 1 um trunk fails DRC. The
   trunk's capacitance is mostly at its edges, so its length matters more
   than its width.

Open points
-----------

- ``signoff/rectifier_core.toml`` has no ``[[spec]]`` row yet, so its spec
  check fails.
- The drawn core meets none of the wire budgets. ``rf`` has a floor of
  about 80 fF in a row of four stages (see Capacitance on rf).
- The branches keep their caps to the right of the device row, which sets
  the length of every offset unit net.
- CI must draw the core before it runs this configuration.

Two vias 60 nm apart
   With the shorter channel, the drain-mean resistor's ``node_mean`` end
   landed 60 nm from the ``node_mean`` track of the cap row, and the two
   via2 cuts merged into one shape of the wrong size (V2.a). An end within
   a track's pitch of its own net's track now joins that track's via.
