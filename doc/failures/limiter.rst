Limiter
=======

The limiter (``limiter rail vss``) is biased from the rail alone. A diode
stack of long sg13_hv NMOS (``upper``, six in series) feeds a second long
diode stack (``lower``) through ``rdrop``, about 9 MOhm of rhigh. Two copies of
the lower stack compare the current above and below the drop: the ``dropped``
copy is doubled by a PMOS mirror and set against the ``straight`` copy at
node ``sum``. Below the trip the doubled copy wins and ``sum`` sits near the
rail. Once the drop across ``rdrop`` passes about 64 mV (7 nA of stack current
at typical) the straight copy wins, the excess is scaled by 100 into the gate
node, and the wide shunt (W = 100 um, L = 0.5 um) sinks the rail. A copy of
the stack current bleeds the gate node, so the shunt stays off below the trip.

Typical corner
--------------

All figures below come from the schematic, bench ``limiter_iv`` at ``tt``
(27 C). No design failure was seen at this corner.

=================================  ======  =========
Quantity                           Target  Figure
=================================  ======  =========
Current at 1.5 V (``i_1v5_na``)    20 nA   6.08 nA
Current at 1.55 V (``i_1v55_ua``)  0.2 uA  0.0081 uA
Rail at 300 uA (``v_300ua_v``)     1.97 V  1.847 V
Rail at 10 uA (``v_10ua_v``)       none    1.740 V
=================================  ======  =========

Both fed rails settle within the bench's 1 mV drift check over the last
millisecond, with 100 nF on the rail. The bench takes about 6 CPU seconds at
one corner.

Below the trip the current is the bias of the sense stacks alone, so the
figure at 1.55 V cannot be made much smaller without slowing the sense nodes.

Locked corners
--------------

These figures come from the schematic, bench ``limiter_iv`` at ``ss_cold``
and ``ff_hot``. The design was not tuned for them.

=================  ===========  ==========  =====================
Quantity           ``ss_cold``  ``ff_hot``  Budget
=================  ===========  ==========  =====================
Current at 1.5 V   1.64 nA      17.7 nA     none
Current at 1.55 V  0.0026 uA    0.0215 uA   10 uA, fast and hot
Rail at 300 uA     1.869 V      1.892 V     1.97 V, slow and cold
Rail at 10 uA      1.795 V      1.740 V     none
=================  ===========  ==========  =====================

Loop stability
--------------

The ``limloop`` bench opens the loop at the shunt gate in a bench copy of
the limiter, so the product circuit carries no probe. It reads the limiter
from the netlist that signoff supplies, brings the gate and drain of
``xshunt`` out as ports, and closes the gate through a 0 V source. A DC
sweep of the held rail finds the rail voltage and every inner node at each
shunt current. Each AC run then feeds the rail from a current source with
100 nF and starts the operating point from that sweep. One copy is driven
by voltage injection and a second copy by current injection at the break,
and the two are combined so that the loading of the gate on the drive node
is counted. A run fails if the shunt current is more than 2 % from the set
value or if no unity-gain crossing is found.

Note that a plain operating point of a current-fed rail landed on a dead
rail (11 mV at 1 uA) in the first trial of this bench. The bench catches
that case, and the nodeset from the held-rail sweep avoids it.

All figures below come from the schematic, ``signoff sim`` of ``limloop``
at each locked corner. Each entry gives the unity-gain frequency and the
phase margin in degrees.

======  ==============  ==============  ==============
Shunt   ``tt``          ``ss_cold``     ``ff_hot``
======  ==============  ==============  ==============
1 uA    206 Hz, 90.0    218 Hz, 89.8    233 Hz, 90.0
10 uA   749 Hz, 89.8    1.07 kHz, 88.8  578 Hz, 90.3
100 uA  4.52 kHz, 86.6  6.55 kHz, 82.2  3.11 kHz, 89.0
500 uA  15.3 kHz, 77.5  20.7 kHz, 66.3  10.9 kHz, 84.5
======  ==============  ==============  ==============

The low-frequency loop gain is 70 to 154, so the rail pole sits between
about 2 Hz (1 uA) and 140 Hz (500 uA), well above the 1 mHz start of the
sweep. The margin falls as the crossover moves up with shunt current. The
lowest margin is 66.3 degrees at 500 uA, slow and cold, so no change was
needed.

The bench takes about 3 CPU seconds at one corner, and ``limiter_iv`` about
4.

Crossings outside the locked corners
------------------------------------

Both limiter benches were run once, outside CI, at the crossings of the
specification's ranges that the locked corners leave out. They used
``signoff sim`` on a configuration kept outside the project that adds these
corners to the project's own. The supply has no bearing on either bench,
because each feeds or holds its rail itself.

================  =======  ======  =============
Crossing          MOS      Temp    rhigh and MIM
================  =======  ======  =============
``ss_hot``        ss       70 C    wcs
``ff_cold``       ff       0 C     bcs
``ss_cold_rbcs``  ss       0 C     bcs
``ff_hot_rwcs``   ff       70 C    wcs
``ss_hot_rbcs``   ss       70 C    bcs
``ff_cold_rwcs``  ff       0 C     wcs
================  =======  ======  =============

These figures come from the schematic. The rail at 10 uA is the figure of
``limiter_iv`` where its rail settled, and otherwise the held-rail sweep of
``limloop`` at 10 uA of shunt current.

================  =======  ========  =========  =========  ==========
Crossing          1.5 V    1.55 V    10 uA      300 uA     Worst PM
================  =======  ========  =========  =========  ==========
``ss_hot``        5.9 nA   0.008 uA  1.755 V    1.847 V    73.3 deg
``ff_cold``       8.6 nA   0.011 uA  1.735 V    1.871 V    82.3 deg
``ss_cold_rbcs``  1.7 nA   0.003 uA  1.955 V    2.037 V    77.6 deg
``ff_hot_rwcs``   1.53 uA  13.6 uA   1.540 V    1.676 V    78.8 deg
``ss_hot_rbcs``   6.1 nA   0.008 uA  1.976 V    2.077 V    81.8 deg
``ff_cold_rwcs``  8.1 nA   1.24 uA   1.590 V    1.710 V    75.7 deg
================  =======  ========  =========  =========  ==========

The loop holds at least 73 degrees of margin at every crossing. Three
crossings miss a limiter budget, each where the rhigh corner works with
the MOS corner instead of against it.

- ``ss_cold_rbcs``: 2.037 V at 300 uA, against 1.97 V.
- ``ss_hot_rbcs``: 2.077 V at 300 uA, against 1.97 V. The 10 uA rail of
  ``limiter_iv`` had not settled within 1 mV after 4 ms, so the bench
  voided that run, and its other figures there are read from the run log.
- ``ff_hot_rwcs``: 13.6 uA at 1.55 V, against 10 uA.

These are listed in the section below and are not mended.

Trip follows the resistor corner (open)
---------------------------------------

What failed
   At three crossings of the MOS corner against the rhigh corner the
   limiter misses its clamp or leak budget (see the section above). The
   locked corners pass only because their resistor corner works against
   the MOS corner (wcs with ss, bcs with ff).

Cause
   The trip is a stack current, set by about 64 mV over ``rdrop``, so it
   scales inversely with the sheet resistance. The sense stacks run in
   strong inversion with a few hundred mV of overdrive, and the rail moves
   with the square root of the stack current. A sheet resistance change of
   dR/R therefore moves the trip by about half the summed overdrive times
   dR/R. Across the rhigh range of 1020 to 1700 ohm per square that is
   168 mV at 300 uA (slow and cold) and 200 mV at 10 uA (fast and hot) in
   the figures above. The negative temperature coefficient of rhigh also raises
   the trip when hot, so slow and hot with bcs is the highest clamp.

Attempt 1
   ``rdrop`` was changed to rppd (w = 0.5 um, l = 19.1 mm, 9.7 Mohm like
   the rhigh resistor), whose corners span only 234 to 286 ohm per square.
   Run: ``signoff sim`` of ``limiter_iv`` at every locked corner and
   crossing, schematic. The clamp at ``ss_cold_rbcs`` fell from 2.037 to
   2.002 V and at ``ss_hot_rbcs`` to 1.959 V, and the current at 1.55 V at
   ``ff_hot_rwcs`` fell from 13.6 to 10.9 uA. Both the clamp and the leak
   budgets were still missed, the locked ``ss_cold`` clamp rose from 1.869 to
   1.915 V, and the resistor would take about 2.5 times the area. The
   change was not kept.

Window
   The leak budget holds where the rail at 10 uA is 1.55 V or more, and the
   clamp budget where the rail at 300 uA is 1.97 V or less. Whatever the
   centring, both can hold at every corner only if the highest rail at
   300 uA and the lowest rail at 10 uA, over the three locked corners and
   the six crossings, lie within 0.42 V of each other. The limiter spans
   0.152 V over the locked corners alone and 0.537 V over all nine. The
   attempts below are judged by this span, from hand DC sweeps of the
   schematic at the nine corners (held rail, 1.0 to 2.3 V in 2 mV steps),
   which agree with ``limiter_iv`` within 1 mV.

Attempt 2
   An rhigh resistor was put between the rail and the upper stack, with
   the stack's gates on its lower end, and every sense and copy device was
   widened to lower its overdrive. The resistor's drop at the trip is a
   ratio to ``rdrop``, so it adds trip voltage without sheet-resistance
   spread. The span over the nine corners came out as follows.

   =====================  ==================  ========  ==============
   Device width           Series rhigh        Span      Slope, 10 to
                          (w = 0.5 um)                  300 uA at tt
   =====================  ==================  ========  ==============
   0.3 um (as is)         none                0.537 V   107 mV
   0.3 um                 l = 3000 um         0.586 V   144 mV
   0.45 um                l = 1500 um         0.506 V   116 mV
   0.6 um                 l = 3000 um         0.485 V   126 mV
   1.2 um                 l = 3000 um         0.455 V   108 mV
   1.2 um                 l = 6000 um         0.466 V   139 mV
   2.4 um                 l = 6000 um         0.452 V   125 mV
   0.3 um, rdrop in rppd  none                0.456 V   106 mV
   =====================  ==================  ========  ==============

   The series resistor halves the resistor-corner shift (91 instead of
   168 mV at slow and cold, with 1.2 um devices and l = 6000 um), but it softens the sense stack and so steepens
   the clamp slope, and the MOS and temperature spread of the two stacked
   thresholds remains. No variant reached 0.42 V, and none was kept.

Attempt 3
   The clamp slope was steepened instead. ``rdrop`` became rppd
   (w = 0.5 um, l = 16.7 mm) and ``rgate`` eight times longer
   (l = 2400 um), so the excess current gives more gate drive. The span over
   the nine corners fell to 0.401 V, and the DC window held at every corner
   (lowest rail at 10 uA 1.559 V at ``ff_hot_rwcs``, highest at 300 uA
   1.960 V at ``ss_cold_rbcs``, idle current at tt 6.15 nA). The loop then
   failed. ``limloop`` gave -1.3 degrees at tt and -27.0 degrees at
   ``ss_cold``, both at 500 uA, and 29.8 degrees at ``ff_hot``, because
   the crossover moved from 15 to 33 kHz at tt. There the ``tap`` node,
   which carries a few nA into the gates of 18 long devices, lags by
   42 degrees. A cap_cmim of 0.6 or 1.35 pF across ``rgate`` moved the
   margins by less than 7 degrees. Runs: hand DC sweeps at the nine
   corners and ``signoff sim`` of ``limloop`` on a working copy, schematic.
   The change was not kept.

What a fix needs
   The trip current must scale with the stack's own transconductance
   factor, so that the overdrive at the trip stays fixed, or the stack must
   run near weak inversion so that a current error costs only about
   90 mV per decade. By square-law analysis, a drop made by a triode NMOS
   whose gate sits on the upper stack turns the comparison into a pure
   device ratio, which never trips, so the drop element must see a
   gate-source voltage that does not follow the stack. Two stacked devices
   in weak inversion would trip near twice their threshold, which leaves
   less of the trip to overdrive but was not simulated against the idle
   budget. A steeper clamp also needs the ``tap`` pole moved well above the
   crossover, for example with fewer or shorter devices on ``tap``. None of
   these was tried yet, and the three crossings stay listed as misses.

Earlier hand sweeps
   Hand DC sweeps of the schematic at other crossings gave the figures
   below (rail held, currents at 1.5 and 1.55 V, rail at 10 and 300 uA fed).

========================  =======  =======  =======  =======
Hand DC sweep, schematic  1.5 V    1.55 V   10 uA    300 uA
========================  =======  =======  =======  =======
tt, 0 C, res typ          4.0 nA   5.7 nA   1.753 V  1.853 V
tt, 70 C, res typ         10.4 nA  13.0 nA  1.731 V  1.849 V
sf, 27 C, res typ         4.3 nA   6.0 nA   1.815 V  1.937 V
fs, 27 C, res typ         8.4 nA   10.9 nA  1.666 V  1.759 V
========================  =======  =======  =======  =======
