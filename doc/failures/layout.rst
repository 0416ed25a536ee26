Layout: design failures
=======================

The rectifier core is drawn by ``layout/rectifier_core.tcl``, which places
the kit's own Magic device generators (``sg13_lv_pmos``, ``cap_cmim``,
``rhigh`` and ``via``) and wires them at coordinates written in the script.
No router is used. One command draws every cell into ``build/layout``:

.. code-block:: sh

   magic -dnull -noconsole \
       -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
       layout/rectifier_core.tcl

The script starts one Magic for each cell that it writes (see the traps
below), then runs ``layout/resistor_layers.py`` on each GDS with
``$PYTHON_EXE``, which must have the ``klayout`` module.

So far it draws one ``offset_unit`` (the rectifying device's, default
sizes), its clamp variant (``offset_unit_clamp``, gp = 9 um, gw = 8 um,
four fingers, cg = 10 um) and one ``rectifier_stage`` that holds both. In
each unit the devices stand in one n-well row on ``ref``, tapped along the
top, and every terminal drops into a metal2 channel below the row. S/D
columns drop on metal1, gates on metal3 and the caps, which stand to the
right of the row, on metal4. In the stage the two units stand below the
stage's own row (the main devices in one n-well on ``upper``, and the
coupling, store and drain-mean caps), every net meets a metal3 bus on the
left, and ``rf`` leaves on a 3 um TopMetal2 trunk along the top.

Results
-------

The figures below come from ``signoff run signoff/rectifier_stage.toml -j 1
--only drc,lvs,pex`` on the drawn cells (extracted, C only).

===================  ========  ====  =====  ==============  ============
Cell                 Area      DRC   LVS    Wiring          On ``rf``
===================  ========  ====  =====  ==============  ============
``offset_unit``      3534 um²  none  match  188 fF          not a port
``rectifier_stage``  17293 um² none  match  512 fF          64.6 fF
===================  ========  ====  =====  ==============  ============

The LVS schematic is ``layout/rectifier_stage.sp``. It holds the present
``offset_unit`` and ``rectifier_stage`` of the rectifier core without their
wire estimates, because LVS refuses ideal capacitors. It must follow the
core's schematic until the core drops its wire estimates for the drawn
view.

The stage puts 64.6 fF of extracted capacitance on ``rf``, against a whole
core budget of about 0.27 pF (C_rf times R_in of 0.3 pF·kohm). Of this,
42.7 fF goes to the substrate and ``vss``, mostly from the pump tracks,
which run under all four pump caps of each unit, and from the bus line and
trunk. The first drawing ran ``rf`` beside ``lower``, ``upper`` and the gate
nets in the bus and the channels and gave 91.5 fF, of which 49.7 fF was
coupling to those neighbours. ``rf`` and ``pump`` now have 2.4 um to their
neighbours, and ``rf`` is the outermost bus line. Placing the pump caps
next to the trunk is the next change to make in the final cell.

Run times
---------

Each figure is the wall time of one run on one core.

===============================================  ======
Step                                             Time
===============================================  ======
Drawing script, three cells                      2.4 s
DRC, KLayout deck, both cells                    12 s
DRC, four stages side by side, not wired         14 s
LVS, Magic extraction and netgen, both cells     1.3 s
Extraction (C only), both cells                  1.3 s
===============================================  ======

Most of the DRC time is the deck's own start, so a drawn four-stage core
should stay near 15 s. The four-stage figure comes from a GDS made outside
the project that places four copies of the stage, checked once with
``signoff run --only drc``. Without ``-j 1``, ``signoff run`` gave KLayout
two cores for DRC.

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
   from a well tie (LU.a). Each row has a tap strip along its top.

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

Open points
-----------

- The four-stage core is not drawn. The stage is drawn from the present
  schematic, which is being changed to have fewer auxiliary devices.
- ``signoff/rectifier_stage.toml`` has no ``[[spec]]`` row, so its spec
  check fails, and no layout key is in ``signoff/bairn.toml``.
- CI must draw the cells before it runs this configuration.
