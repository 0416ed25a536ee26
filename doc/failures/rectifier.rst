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

1. The design as listed in ``circuits/rectifier_core.sp``: the core gives
   87.3 uA at 1.2 V (first held run of ``pce_0dbm`` under ``signoff sim``),
   against the 120 uA that 10 kohm takes there.
2. The clamp device's reference taken as the stage midpoint, from two
   100 kohm rhigh from the stage below and the stage output, in place of
   the RC mean: 109.5 uA at 1.2 V, so the crossing moves up to about
   1.12 V, or about 12.5 %. The same change lowers the output at -10 dBm
   and 0.85 V from 18.1 to 17.5 uA, which would leave ``pce_m10`` with less
   than 0.5 % of margin, so it was not kept.
