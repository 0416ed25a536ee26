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

The loop was opened at the shunt gate in hand AC runs of the schematic (100 nF
on the rail, fed by a current source). These are not the ``limloop`` bench.
Voltage injection at the gate is accurate near these crossovers, because the
gate node's impedance is far above that of the drive node there. Above about
300 kHz it reads the capacitive divider between the two nodes instead of the
loop.

======  ===============  ================  =================
Shunt   tt, 27 C         ss, 0 C, res wcs  ff, 70 C, res bcs
======  ===============  ================  =================
1 uA    200 Hz, 90 deg   215 Hz, 90 deg    230 Hz, 90 deg
10 uA   750 Hz, 90 deg   1.1 kHz, 89 deg   575 Hz, 90 deg
100 uA  4.5 kHz, 87 deg  6.5 kHz, 83 deg   3.1 kHz, 89 deg
500 uA  15 kHz, 79 deg   20 kHz, 68 deg    11 kHz, 85 deg
======  ===============  ================  =================

Each entry gives the unity-gain frequency and the phase margin.

Note that in these hand runs ngspice placed the operating point of a
current-fed rail at a dead rail for some node sets (0.1 mV at 1 uA, 30 mV at
300 uA). Check the rail voltage and the low-frequency loop gain of every
operating point that a loop run rests on. The I-V bench avoids this by
starting its fed rails at 1.7 V with ``.ic``.

Trip follows the rhigh corner (open)
------------------------------------

What failed
   Hand DC sweeps of the schematic at crossings of the MOS corner against the
   resistor corner miss both corner budgets of the limiter. At ss, 0 C with rhigh
   at bcs the rail is 2.037 V at 300 uA (budget 1.97 V). At ff, 70 C with
   rhigh at wcs the current at 1.55 V is 14.2 uA (budget 10 uA).

Cause
   The trip is a stack current, about 64 mV over ``rdrop``, so it moves by the
   ratio of the rhigh sheet resistance (1020 to 1700 ohm per square). The
   stack current rises only about 20 % per 40 mV of rail near the trip, so
   this ratio moves the trip by 170 to 220 mV. In the locked corners the
   resistor corner happens to work against the MOS corner (wcs with ss, bcs
   with ff) and hides the effect.

Fix
   None yet. The drop must be made to track the stack, for example by a long
   hv NMOS in triode biased from ``tap`` in place of ``rdrop``, so that the
   trip becomes a ratio of device sizes.

========================  =======  =======  =======  =======
Hand DC sweep, schematic  1.5 V    1.55 V   10 uA    300 uA
========================  =======  =======  =======  =======
tt, 0 C, res typ          4.0 nA   5.7 nA   1.753 V  1.853 V
tt, 70 C, res typ         10.4 nA  13.0 nA  1.731 V  1.849 V
sf, 27 C, res typ         4.3 nA   6.0 nA   1.815 V  1.937 V
fs, 27 C, res typ         8.4 nA   10.9 nA  1.666 V  1.759 V
ss, 0 C, res bcs          1.7 nA   2.6 nA   1.955 V  2.037 V
ff, 70 C, res wcs         1.55 uA  14.2 uA  1.540 V  1.676 V
========================  =======  =======  =======  =======
