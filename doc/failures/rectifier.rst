Rectifier core: design failures
===============================

The runs below are held-rail transients of the match and the core alone at
the typical corner, schematic, -10 dBm available, with the rail held at
1.0 V through 10 ohm for 0.6 us. Each compensation node starts at zero
offset from its reference node. The output current is the mean over the
last 200 RF cycles. They are exploration runs outside the repository,
made with the coil at 12 nH unless a line says otherwise.

Clamp offset of zero
--------------------

The first core took the clamp device's offset unit from the pumped node and
pumped it from the stage below. The clamp offset stayed near 0 V and the
efficiency near 0 %.

Cause: the unit's last diode and its output both swung with the node, so
the second generator stage did no work.

Fix: the unit's output became a stored node (``tune``), and the gate takes
its DC level from ``tune`` through a resistor and its RF swing from the
drain through a capacitor.

Gate that follows too little of the node
----------------------------------------

With a 63 fF gate store against about 60 fF of main-gate and rhigh
capacitance, the clamp gate followed 62 % of the node swing, so the clamp
device leaked in reverse and conducted weakly forward. The core gave
2.8 uA.

Fix: a shorter gate resistor (150 kohm, so that its own capacitance is
small) and a larger gate store for the clamp device.

Compensation that doesn't settle in 0.6 us
------------------------------------------

A 5 Mohm rhigh bleed on ``tune`` and a 10 Mohm bleed on ``cal`` carry about
80 fF of their own at each end, so the nodes settled in about 0.5 us. The
gate offsets still moved by 9 to 13 mV over the last 200 cycles, while the
core gave 10.4 uA.

Fix: a diode-connected lv PMOS of the main device's length bleeds ``tune``.
It also holds ``tune`` near the device threshold. The rectifying device's
offsets then settled within 2 mV, but the clamp device's still moved by
5 to 8 mV.

RC mean that can't take the pump current
----------------------------------------

The clamp device's offset unit returned its pump charge into the RC mean
of the pumped node. That node has 54 fF against the pump's 120 fF, so it
rippled by ±155 mV and its mean moved by 100 mV during the run. The clamp
offset reached only 0.14 to 0.19 V and the core gave 8.8 uA.

Fix: every pump of an offset unit returns its charge into a stage store
(``supply``, the stage below for the clamp device), and only the bleed
current flows in the RC mean. The clamp offset rose to 0.27 V, every gate
and ``tune`` settled within 1 mV, and the core gave 14.6 uA at 1.0 V and
8.3 uA at 1.55 V.

Calibrator that creeps
----------------------

With a bleed of two small diodes on ``cal``, ``cal`` crept by 10 mV over
the last 200 cycles of a ``pce_m10`` held run. It was heading for the dummy
load's threshold, so a longer run would have pulled the offset back at
-10 dBm.

Fix: one diode-connected lv PMOS bleeds ``cal``, and the dummy load is lv
PMOS on the same gate, so the dummy load mirrors a fixed share of the
calibrator's current. ``cal`` then settles in about 60 ns.

Offsets that don't settle at -16 dBm
------------------------------------

At -16 dBm the peak at ``rf`` is about 0.3 V, so the generator and
calibrator diodes work in deep subthreshold. In the first held run of
``sens_m16`` (tt, schematic, 0.9 V) every ``tune`` and gate still moved by
6 to 10 mV, and every ``cal`` by 8 to 13 mV, over the last 200 cycles, so
the bench gives no figure. This is open. A stronger generator at low
amplitude (a third stage, or wider diodes with larger pumps) is the next
attempt.

Clamp offset that grows at 0 dBm
--------------------------------

The bleed and dummy load of the clamp device's offset unit draw their
current from the RC mean of the pumped node. At 0 dBm the generator pushes
about 1 uA into them, which drops about 0.2 V across the 220 kohm of the RC
mean. In the free run of ``clamp_0dbm`` (tt, schematic, rail 1.787 V) the
clamp devices' mean drain-to-gate voltage was 0.57 to 0.63 V against 0.33 to
0.34 V for the rectifying devices, so the clamp devices are
over-compensated and leak in reverse. This is the first cause to remove for
``pce_0dbm``. This is open.

Attempts at ``pce_0dbm``
------------------------

``pce_0dbm`` (20 % or more at 0 dBm into 10 kohm) is missed at the typical
corner. Each attempt below is a held-rail run of the match and the core at
1.2 V, 0 dBm, tt, schematic, coil 14 nH, 0.6 us.

1. The first core (two-stage offset units): the core gives
   87.3 uA at 1.2 V (first held run of ``pce_0dbm`` under ``signoff sim``),
   against the 120 uA that 10 kohm takes there.
2. The clamp device's reference taken as the stage midpoint, from two
   100 kohm rhigh from the stage below and the stage output, in place of
   the RC mean: 109.5 uA at 1.2 V, so the crossing moves up to about
   1.12 V, or about 12.5 %. The same change lowers the output at -10 dBm
   and 0.85 V from 18.1 to 17.5 uA, which would leave ``pce_m10`` with less
   than 0.5 % of margin, so it was not kept.
3. The one-stage offset units with the two-diode bleed described below
   (the last row of its table, with the old 20 fF estimate at ``rf`` and a
   16 nH coil): 96.9 uA at 1.3 V after 1.5 us, against the 130 uA that 10 kohm
   takes there. The power budget of that run was 33.7 % reflected, 7.2 %
   coil loss and a core efficiency of 21.3 %, so the match, which is
   designed at -10 dBm, now costs more than the core.

Exploration with held gate offsets
----------------------------------

To find the offset each main device wants, the offset units were replaced
in hand runs outside the repository by ideal sources that hold every
rectifying gate a fixed ``vr`` below its drain and every clamp gate a fixed
``vc`` below its drain's swing. The match, the four stages and the held
rail were otherwise as in the product (tt, schematic, 0.6 us, coil 10 nH,
0.3 pF extra at ``rf`` to stand in for the pumps). These runs are not
product.

=========  ==============  =============  ========================
Power      Rail            Best vr, vc    Core current at the best
=========  ==============  =============  ========================
-16 dBm    1.0 V           0.35, 0.35 V   1.41 uA
-10 dBm    1.0 V           0.35 to 0.4 V  21.8 to 22.5 uA
0 dBm      1.3 V           0.4, 0.3-0.4   160 uA
=========  ==============  =============  ========================

The core's own efficiency peaked at 30 to 31 % at -10 dBm and 25 to 26 % at
0 dBm even with the ideal offsets, so the plan's 40 % is out of reach for
this stage with these devices. The first core held the offsets at 0.25 to
0.28 V at -10 dBm, below the optimum.

One-stage offset units with a two-diode bleed
---------------------------------------------

The offset units were cut from 14 to 8 devices each (one generator stage,
one calibrator stage, a single dummy-load device, and a bleed of two
diodes in series), and the core from 120 to 72 devices. Each row below is
a held run of the match and the core at 1.0 V, -10 dBm, tt, schematic,
1.5 us, with the old 20 fF estimate at ``rf``. The offsets are the cycle
means of drain less gate, clamp and rectifying device.

===============================================  =======  ============  ========
Change                                           Coil     Offsets       Current
===============================================  =======  ============  ========
first core (0.6 us)                              14 nH    0.27, 0.25 V  16.6 uA
one-stage units, one 6 um bleed diode            14 nH    0.26, 0.22 V  13.0 uA
two 2 um bleed diodes, rectifying pump 8 um      14 nH    0.33, 0.30 V  17.0 uA
two 1 um bleed diodes, rectifying pump 10 um     14 nH    0.33, 0.31 V  17.5 uA
same                                             16 nH    0.33, 0.31 V  20.6 uA
rectifying generator diodes 8 um, 4 fingers      16 nH    0.33, 0.31 V  20.6 uA
===============================================  =======  ============  ========

The last design took 64 CPU seconds for a 0.6 us held run against 116 for
the first core. It gave 96.9 uA at 0 dBm and 1.3 V, and 0.95 uA at -16 dBm
and 1.0 V against 0.66 uA before the wider generator diodes. At ss_cold
it gave 16.7 uA at -10 dBm, and at ff_hot 13.8 uA, where the core's own
efficiency fell to 17 %. At -16 dBm and ss_cold the offsets reached only
35 to 54 mV after 1.5 us, and the core gave 3 nA, because a one-stage
generator's diodes hardly conduct below their threshold there.

Drawn core capacitance that stops the rectifier
-----------------------------------------------

The first drawing of the core (``signoff/rectifier_core.toml``, extracted,
capacitance only) put 163 fF of wiring on ``rf``, 114 fF of it to vss, and
50 fF on each stage's pumped node. A held run of the extracted core at
-10 dBm and 1.0 V (tt) gave 0.003 uA or less with any coil from 9 to
16 nH. The power budget at 9 nH was 65 % reflected and 33 % lost in the
coil, with a peak of 0.32 V at ``rf``. The capacitance at ``rf`` sets the
match's Q, so the match can't raise the swing above the rectifier's
threshold. The same run took 600 CPU seconds against 180 for the
schematic, because the extraction splits every finger into a device of its
own.

Fix: the schematic now carries the wire budget that the layout must meet
(``rf`` 40 fF, each pumped node 15 fF, the compensation nodes 2 to 8 fF),
and the drawn core is to be redrawn to it. With that budget the best coil
is 10 to 11 nH. Held runs at -10 dBm and 1.0 V (tt, schematic, 1.5 us)
gave the following.

=============================================  =======  ========  =========  ========
Core                                           Coil     Reflect   Coil loss  Current
=============================================  =======  ========  =========  ========
one-stage units, wire budget                   13 nH    36.5 %    35.5 %     7.3 uA
same                                           12 nH    21.5 %    34.9 %     11.4 uA
same                                           11 nH    15.0 %    32.9 %     13.6 uA
same                                           10 nH    19.3 %    29.9 %     13.3 uA
coupling cap 14 um and main devices 8 um       11 nH    14.9 %    32.2 %     13.5 uA
=============================================  =======  ========  =========  ========

The core's own efficiency stayed at 26 % in every run, so the loss moved
into the coil.

One-stage core that does not settle
-----------------------------------

The one-stage core with the wire budget and an 11 nH coil was then run
through the whole sign-off (``signoff run``, schematic, stopped after about
20 minutes once every RF bench had ended). The held runs were continued
four times at every RF bench and corner and were still not settled. At
``pce_m10``, tt, the rectifying gate of stage 3 rose steadily through
328.3 to 328.9 mV across the last run, with no sign of slowing, and the
judgement gave 42 mV left to go. ``frontend`` starts its free run at zero
offset and its clamp gates still moved by 4.8 mV (tt) and 18.9 mV
(ss_cold) over the last 200 cycles. Only ``pce_m10`` (12.52 %),
``pce_0dbm`` (8.40 %) and ``frontend`` at ff_hot, and ``clamp_0dbm`` at
tt, gave figures.

Cause: the two 1 um bleed diodes hold the higher offset by carrying only a
few nA, so ``tune`` and the gate store behind it creep by about 1.5 mV/us,
far slower than four continuations of 0.6 us can follow (R20).

Fix: none yet. The product keeps the first core, whose ``pce_m10`` and
``frontend`` settle at tt, and the one-stage core stands in
``layout/rectifier_core.sp`` as the drawn next core. Its next attempt is a
stronger generator, so that a wider bleed can hold the same offset with
ten times the current, weighed against the pump capacitance at ``rf``.

Bleed that sets the settling time
---------------------------------

The runs below are held runs outside the repository, made with an
exploration script that calls ``bairn.rfbench``'s held run directly (tt,
-10 dBm, rail held at 1.0 V, schematic, every compensation node starting at
zero offset, 80 fF at ``rf`` and 25 fF at each stage node standing in for
the drawn core's wiring). The offsets are those of stage 3's ``tune``,
clamp and rectifying unit, over the last 200 cycles, and the creep is the
largest move of any compensation node over the last 0.4 us.

==================================================  =====  =====  ============  =========  ===========
Offset units                                        Coil   Run    Offsets       Current    Creep
==================================================  =====  =====  ============  =========  ===========
one-stage generator, two 1 um bleed diodes (drawn)  11 nH  3.5 us 342, 319 mV   16.77 uA   3.8 mV/us
two-stage generator (5 um pumps, 2 um diodes),      11 nH  1.5 us 333, 343 mV   17.73 uA   27 mV/us
two 4 um bleed diodes
same, two 8 um bleed diodes                         11 nH  3.5 us 341, 334 mV   17.61 uA   2.4 mV/us
same, dummy load left out                           11 nH  3.5 us 357, 341 mV   17.82 uA   3.6 mV/us
two-stage generator, one 1 um bleed diode           11 nH  2.5 us 290, 279 mV   14.79 uA   0.1 mV/us
one 2 um bleed diode                                11 nH  2.5 us 276, 266 mV   13.97 uA   0.1 mV/us
one 0.5 um bleed diode                              11 nH  2.5 us 304, 293 mV   15.66 uA   0.1 mV/us
one 1 um bleed diode, 0.5 um long                   11 nH  1.5 us 293, 283 mV   15.03 uA   1.2 mV/us
one 0.3 um bleed diode                              11 nH  1.5 us 315, 306 mV   16.34 uA   9.0 mV/us
one 0.5 um bleed diode                              12 nH  1.5 us 307, 296 mV   16.94 uA   3.0 mV/us
one 0.5 um bleed diode                              10 nH  1.5 us 295, 285 mV   12.28 uA   9.0 mV/us
==================================================  =====  =====  ============  =========  ===========

Cause: a bleed diode in weak inversion has a conductance of I/(n·kT/q),
so a node held by it settles with a time constant of C·n·kT/q/I whatever
the diode's size, and two diodes in series double it. Two diodes hold a
higher offset only by carrying a few nA, so the clamp unit's ``tune`` and
its 150 fF gate store still moved after 3.5 us, whether the diodes were 1,
4 or 8 um wide and with or without the dummy load. With one diode at the
same offset the bleed carries more current through a single junction, and
every node settled within about 1.5 us (a time constant of about 0.25 us,
read from the successive moves of the clamp unit's ``tune``), at 30 to
40 mV less offset and about 10 % less current.

Fix: the drawn core (``layout/rectifier_core.sp``) now has two-stage
generators with 5 um pumps and 2 um diodes, and one 0.5 um bleed diode.
It is not yet the product's core: with the wire budget of the schematic
(40 fF at ``rf``, 15 fF at each stage node, 2 to 8 fF on the unit nodes)
it gave 14.15, 14.92 and 15.08 uA at 11, 11.5 and 12 nH after 1.2 us at
tt, with the clamp unit's ``tune`` still moving 27 mV/us; at ss_cold it
gave 5.93 uA at -10 dBm (still moving 54 mV/us) and 0.002 uA at -16 dBm
and 0.9 V (offsets under 1 mV); at ff_hot 15.75 uA, settled. The first
core stays in the product, because its sign-off figures at tt meet
``pce_m10`` and the function rows, and the drawn core has not been run
through the sign-off.

Extracted core that starts too slowly
-------------------------------------

The drawn core with two-stage units was extracted (``make extracted``:
Magic's netlist from ``signoff extract``, with the fingers of each device
joined by ``bairn/fingers.py``, 120 fingers into 80 devices) and run in the
same held runs (tt, -10 dBm, 1.0 V). A 1.5 us run took 261 CPU s against
about 270 s for the schematic with the same devices.

With every extracted capacitance, no coil from 7 to 14 nH gave more than
0.31 uA after 0.6 to 1.5 us, although ``rf`` swung to 0.48 V peak at
9 nH, as in the schematic runs that gave 16 to 17 uA. The offsets stayed
under 0.1 V and were still rising. Runs at 16 nH and 0.6 us with parts of
the extracted wiring left out found the cause:

==============================================================  =========
Wiring kept (extracted devices in every row)                    Current
==============================================================  =========
none (the extracted devices with ``pre_layout=0``)               9.78 uA
none, the devices as the schematic gives them                   16.07 uA
``rf`` only                                                     19.97 uA
``rf`` and the stage nodes                                      16.67 uA
``rf`` and the gates                                            19.81 uA
``rf`` and every unit node                                       0.005 uA
``rf`` and ``tune``                                             20.67 uA
``rf`` and ``cal``                                              21.07 uA
``rf`` and ``y1``                                               20.37 uA
``rf`` and the pumped nodes ``x1``, ``x2``, ``z1``               0.028 uA
``rf`` and the pumped nodes' wiring to vss and the stage nodes   8.68 uA
``rf`` and the pumped nodes' wiring to the unit nodes           18.40 uA
==============================================================  =========

Cause: the pumped nodes carry 10 to 13 fF of wiring against a 38 fF pump
(14 fF for the calibrator), and part of it couples their swing into the
stores beside them (``z1`` to ``cal`` 6.6 fF against a 9 fF store, ``x1``
and ``x2`` to ``y1`` and ``tune`` 2 to 3 fF). The generators then build
their offsets far more slowly from zero, and the rectifier gives almost
nothing until they have. Moving the pumped nodes' tracks apart from the
stores (``z1`` to ``cal`` 2.5 fF) did not change the figure at 8.5 to
11.5 nH in 0.6 us runs.

Longer held runs of that extracted core (4 us, tt, -10 dBm, 1.0 V) show a
start that is slow rather than dead. At 9 nH the core gave 0.33, 1.23,
2.17, 2.90 and 3.42 uA at 0.6, 1.35, 2.1, 2.85 and 3.6 us, with the
rectifying unit's ``tune`` at 95, 154, 185, 202 and 212 mV and still rising
by 16 mV/us at the end; at 10.5 nH it reached 1.39 uA and at 12 nH
0.03 uA. The calibrators' offsets rose to 100 to 133 mV on the way, so
the dummy loads pull back against the generators during the start. The
sign-off's four continuations of 0.6 us can't follow such a start, and the
chip would take several microseconds more to reach its operating point.
Two redrawings were tried in the same held run (9 nH, 2.5 us, each drawn
with the script's size variables, extracted and checked by LVS against a
copy of the schematic with the same sizes, outside the repository):

=====================================  ==============  =================
Drawn change                           Current at end  Rectifying tune
=====================================  ==============  =================
none (5 um pumps, 1 um dummy load)     about 2.5 uA    about 195 mV
dummy loads 0.5 um wide                2.59 uA         192 mV at 2.35 us
pumps 7 um                             3.12 uA         224 mV at 2.35 us
pumps 7 um, dummy loads 0.5 um wide    3.14 uA         224 mV at 2.35 us
=====================================  ==============  =================

The dummy load makes no difference during the start, so the generators'
own current is what limits it: their diodes work in weak inversion at the
swing that reaches the pumped nodes, so their current falls
exponentially with each femtofarad that the wiring takes from that swing.

Pumped nodes drawn short
------------------------

Magic's node areas showed where the pumped nodes' wiring sat: each
pumped column ran about 16 um of metal1 down past the other tracks of the
channel to its own, with side capacitance along the whole length. The
drawing now puts ``x1``, ``x2`` and ``z1`` on the highest tracks, next to
the devices, and stands the generator and calibrator diodes at the right
end of the row with their pumps first right of it
(``layout/rectifier_core.tcl``, committed). Each step was extracted
(``make extracted``) and run in the same held run (tt, -10 dBm, 1.0 V,
2.5 us from zero offset, outside the repository):

==========================================  =============  ==========  ==========
Drawing                                     Pumped nodes   Coil        Current
==========================================  =============  ==========  ==========
diodes beside the pumps, tracks as before   9.5 to 10.9 fF 9 nH        2.62 uA
                                                           12 nH       0.005 uA
pumped tracks highest, diodes beside the    6.7 to 7.7 fF  9 nH        5.89 uA
pumps (the committed drawing)                              12 nH       0.49 uA
                                                           14 nH       0.008 uA
as committed, calibrator diodes first       6.0 to 9.1 fF  10.5 nH     5.39 uA
                                                           12 nH       0.62 uA
as committed, 7 um pumps                    7.2 to 8.3 fF  12 nH       0.15 uA
calibrator diodes first, 7 um pumps         6.5 to 9.4 fF  10.5 nH     4.11 uA
                                                           12 nH       0.17 uA
==========================================  =============  ==========  ==========

The committed drawing brings the pumped nodes within their 5 to 8 fF
budget, and doubles the current at 9 nH, but the core is still far below
the 17.3 uA that ``core_m10`` needs. Leaving parts of its wiring out of
the same runs shows that the pumped nodes still decide it:

=====================================================  =======  ==========
Wiring left out of the committed drawing               Coil     Current
=====================================================  =======  ==========
none                                                   12 nH    0.49 uA
every capacitor on a pumped node                       9 nH     7.58 uA
every capacitor on a pumped node                       12 nH    15.39 uA
``x1`` and ``x2`` only                                 12 nH    12.87 uA
``z1`` only                                            12 nH    3.20 uA
pumped nodes to ``vss``, ``rf`` and the stage nodes    12 nH    12.15 uA
pumped nodes to the other unit nodes                   12 nH    4.03 uA
``rf`` (90.1 fF)                                       9 nH     5.95 uA
the stage nodes (31.6 fF)                              9 nH     5.90 uA
=====================================================  =======  ==========

With its pumped wiring left out, the drawn core gives 15.39 uA at 12 nH,
settled, about what its schematic gave with the wire budget (15.08 uA).
About 3 fF to the substrate on each generator node is enough to stop it,
and bigger pumps add more on ``rf`` than they win on the pumped nodes. The
generator's offset is four diode drops short of four times the pumped
swing, so a two-stage generator loses about four times what its pumped
node loses, and at 12 nH its diodes then fall into deep weak inversion.
The few femtofarads that a kit diode and its via stack bring can't be
drawn away, so this is out of reach for the two-stage generator with small
pumps, whatever the drawing. Four drawings are recorded here and in the
table above. The next step is in the circuit: a generator whose offset
depends less on its pumped swing, not another drawing.

Rectifier mismatch
------------------

``make mismatch`` runs ``pce_m10`` at tt over ten fixed-seed mismatch
samples of the product's core (schematic, the kit's mismatch libraries,
``signoff sim signoff/bairn.toml pce_m10 --corner tt --samples 10``). It is
outside CI, because each sample costs about 11 CPU minutes, and the plan
brings three seeds into CI only once an RF run costs 1.5 CPU minutes or
less. The run of this design gave:

======  ========  ======  ======  ======  ======  ======  ======  ======  ======  ======
Run     nominal   1       2       3       4       5       6       7       8       9
======  ========  ======  ======  ======  ======  ======  ======  ======  ======  ======
PCE %   15.64     15.59   15.73   15.54   15.67   15.53   15.76   15.56   15.66   15.72
======  ========  ======  ======  ======  ======  ======  ======  ======  ======  ======

Sample 10 gave 15.57 %. Every sample met ``pce_m10`` (15 % or more), with a
spread of 15.53 to 15.76 % and a sigma of 0.085 %. Every sample settled its
held rails after one continuation. The power budget moved little: 2.63 to
2.81 % reflected, 29.13 to 29.35 % lost in the coil, core efficiency 23.10
to 23.35 %. Each sample took 659 to 694 CPU s. No sample failed.

Crossings outside the locked corners
------------------------------------

``pce_m10``, the rectifier's shortest RF bench, was run once, outside CI,
at the crossings of the specification's ranges that the locked corners
leave out, on the product's core (schematic). The runs used ``signoff sim``
on a configuration kept outside the project that adds these corners to the
project's own, as the limiter's crossings did (``doc/failures/limiter.rst``).

================  =======  ======  =============  ========  ========  =========  ===========  ======
Crossing          MOS      Temp    rhigh and MIM  PCE       Reflected Coil loss  Core         CPU
================  =======  ======  =============  ========  ========  =========  ===========  ======
``ss_hot``        ss       70 C    wcs            13.16 %   5.26 %    32.05 %    21.21 %      1127 s
``ff_cold``       ff       0 C     bcs            16.80 %   0.95 %    26.09 %    23.25 %      695 s
``ss_cold_rbcs``  ss       0 C     bcs            no figure                                   
``ff_hot_rwcs``   ff       70 C    wcs            12.03 %   1.98 %    20.56 %    15.68 %      839 s
``ss_hot_rbcs``   ss       70 C    bcs            12.32 %   4.74 %    32.31 %    19.78 %      1212 s
``ff_cold_rwcs``  ff       0 C     wcs            17.06 %   1.39 %    25.26 %    23.46 %      719 s
================  =======  ======  =============  ========  ========  =========  ===========  ======

The cold crossings of the fast corner meet ``pce_m10`` and the hot ones
miss it, as ``ff_hot`` does: at 70 C the core's own efficiency falls to
16 to 21 %. At ``ss_cold_rbcs`` the held run at 0.85 V gave 14.33 uA after
four continuations, with eight of 57 nodes still creeping by about
0.15 mV every 0.12 us (the clamp unit's ``y1`` in stage 4), which the
settling judgement rejects, as at ``ss_cold``. These are the same causes as
the open rows ``pce_m10`` and the RF rows at ``ss_cold``, so no new row is
listed.
