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
