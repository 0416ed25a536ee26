Bairn datasheet
===============

Bairn is a 2.45 GHz RF energy-harvesting front end on IHP SG13G2 for a
battery-free wearable patch chip. It takes the signal from a 50 ohm antenna
port and gives out a storage rail of 1.0 to 2.0 V and a power-good flag
(``pgood``) that the patch's sensor logic can trust while that logic switches
beside it. Its temperature range is 0 to 70 C.

The rectifier is a four-stage Dickson chain of thin-oxide PMOS (sg13_lv).
Each main device gets a gate bias below its own drain that lowers its
effective threshold. The bias comes from an offset generator and an offset
calibrator beside the device, small auxiliary rectifiers fed from ``rf``, and
follows the RF amplitude (self-calibrated threshold compensation). A
series-coil L-match sits in front of the chain. A shunt limiter, a nanowatt
MOS-only reference and a hysteretic power-good comparator with an rhigh
divider sit on the rail, and all three are built from sg13_hv devices.

Block diagram
-------------

::

    50 ohm port ──pad──┬── coil 14 nH, Q 20 ──┬── rf ──┬── rectifier_core ─────────────┬── rail ──┬── limiter
                       │                       │        │  4 lv PMOS stages, each main  │  100 nF  ├── reference ── vref, nbias
                    150 fF                   30 fF      │  device with its own offset   │ external ├── pgood ── pgood
                   (pad, ESD)           (coil, wires)   │  generator, calibrator and    │          │   (rhigh divider, hysteresis)
                                                        │  dummy load                   │          └── 20 pF cap_cmim
                                                        └───────────────────────────────┘

The blocks are listed below with their ports.

==================  ===============================  ================================================
Block               Ports                            Function
==================  ===============================  ================================================
``bairn``           ``rf_in rail pgood vss``         Top level, with 20 pF of rail decoupling
``lmatch``          ``rf_in rf vss``                 Series coil of Q 20 with the pad capacitance
``rectifier_core``  ``rf rail vss``                  Four-stage compensated Dickson chain
``limiter``         ``rail vss``                     Shunt clamp, biased from the rail alone
``reference``       ``rail vref nbias vss``          Reference voltage and comparator bias
``pgood``           ``rail vref nbias pgood vss``    Hysteretic comparator, ready detector and buffer
==================  ===============================  ================================================

Pins
----

=========  =========  =========================================================
Pin        Direction  Description
=========  =========  =========================================================
``rf_in``  Input      RF input from the 50 ohm antenna port, at the pad
``rail``   Output     Storage rail, 1.0 to 2.0 V, for the external storage
                      capacitor and your load
``pgood``  Output     Power-good flag, driven from ``rail``, high while the
                      rail is good
``vss``    Ground     Ground of every block and of the storage capacitor
=========  =========  =========================================================

Application circuit
-------------------

::

                          ┌──────────────────┐
     50 ohm antenna ──────┤ rf_in       rail ├──┬────────── supply of the sensor logic
                          │                  │ ─┴─
                          │      Bairn       │ ─┬─ 100 nF
                          │                  │  │
                          │            pgood ├──│────────── flag input of the sensor logic
                          │       vss        │  │
                          └────────┬─────────┘  │
                                   └────────────┴────────── ground

Connect ``rf_in`` directly to the 50 ohm antenna port. The match is part of
the IP, so no matching network of your own is needed. ``lmatch`` holds the
series coil of 14 nH with Q 20, the pad and ESD capacitance (estimated at
150 fF) and the capacitance of the coil end and its wiring (estimated at
30 fF), and it is designed for a 50 ohm source at -10 dBm. The coil is placed
outside the drawn rectifier core. The kit has no inductor model, so the
netlist gives the coil as an inductance with the series resistance that sets
Q 20 at 2.45 GHz, and every RF figure assumes a coil of that value and Q.

Place a 100 nF storage capacitor from ``rail`` to ``vss``. It is an
application requirement, and it must be on the rail before RF arrives. The
limiter's loop is far slower than the RF, so without the capacitor strong RF
can lift the rail past its range before the limiter acts, and the coil can
ring ``rf`` beyond the rating of the thin-oxide rectifier devices. The
limiter's stability and every rail figure assume this capacitor. The 20 pF of
on-chip decoupling does not replace it.

Connect ``pgood`` to the input of the sensor logic. The flag is driven from
the rail, so its high level is the rail voltage, and its load is taken to be
a logic input of about 100 fF.

Operation
---------

Normal operation
~~~~~~~~~~~~~~~~

With RF present the rectifier charges the storage capacitor, and your load
draws from the rail. The reference, the comparator and the limiter together
draw at most 300 nA at a 1.5 V rail (27 C, typical process), and the limiter
takes at most 20 nA of that. The rectifier delivers the rest of its current
to the storage capacitor and your load.

At high power the limiter holds the rail within its range. It senses the
rail with stacks of long-channel sg13_hv NMOS diodes and compares the stack
current above and below a resistor drop. Once the rail passes its trip, the
excess current is amplified into the gate of a wide sg13_hv NMOS shunt that
sinks the rectifier's surplus. The specification's limits for the limiter
are:

- a current of at most 10 uA at a 1.55 V rail, so that the rectifier's
  current at -10 dBm can still hold the rail,
- a rail of at most 1.97 V while it sinks 300 uA with 100 nF on the rail,
- a phase margin of at least 45 degrees with 100 nF at shunt currents of
  1, 10, 100 and 500 uA,
- a rail of at most 2.0 V at 0 dBm with only the monitor as load.

Throughout normal operation ``pgood`` stays asserted. The specification
requires that the flag does not toggle when the rail sits 150 mV above the
rising threshold and carries a 50 mV peak-to-peak 1 MHz square ripple with
2 ns edges, as the switching sensor logic can put on it. The flag must then
stay above 0.9 of the rail. It must also stay above 0.9 of the rail when
the whole front end runs at -10 dBm from a rail precharged to 1.55 V.

Start-up from an empty rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~

When RF arrives on an empty rail, the rectifier starts at once, because it
needs no bias from the rail. Its offset generators and calibrators are
pumped by ``rf`` itself and referenced to the mean of each main device's own
drain. At first every offset is zero and each gate simply follows its own
drain, and the offsets then build up with the RF amplitude within
microseconds. The limiter is biased from the rail alone, so it can clamp
while the reference is still starting.

The reference starts by itself as the rail rises. Its start-up path
conducts only while the reference's current mirror carries no current, and
then pulls the mirror on, which turns on every branch at once. As soon as
the mirror carries current the start-up path turns off and draws nothing.
The specification requires the reference to start from a 100 ms rail ramp
at every corner, including the 1.0 V rail of the slow and cold corner, and
to settle within 1 % of its live value.

``pgood`` stays low while the reference is missing or only half started. A
ready detector compares a copy of the reference's bias current with a long
rhigh resistor. A half-started reference carries a hundredth of its settled
current or less, so the detector holds the comparator's gain stage low until
the reference has settled. The detector's pull-up is rhigh and needs no
bias, and the gain stage's own pull-up is a copy of the bias current, so the
flag is held low without bias as well. Two MOS capacitors keep the output
buffer in its flag-low state while the rail rises faster than the buffer's
currents can follow. The flag stays at 0.2 V or less while the rail rises
from 0 to 1.0 V.

``pgood`` rises once the reference has settled and the rail passes the
rising threshold. The comparator sets this threshold at 22/13 of ``vref``
through the rhigh divider, with no trim. It lies between 1.1 and 1.5 V at
every corner, including 3 sigma of mismatch. On a fast charge from an empty
rail (2 V/ms, about what 0 dBm gives) the reference and the ready detector
settle later than the rail, so the flag can rise at a higher rail than the
threshold. The flag is then late, but it is never raised early.

Brown-out
~~~~~~~~~

When the RF falls away, your load and the monitor drain the storage
capacitor, and the rail falls. The limiter carries almost nothing below its
trip. While the flag is high, two more divider units at the bottom of the
divider are switched in, which raises the comparator's input. The flag
therefore falls only when the rail drops below the rising threshold by the
hysteresis (the falling threshold). The hysteresis lies between 40 and
100 mV at every corner, including 3 sigma of mismatch. The hysteresis is set by a resistor ratio.

Below the falling threshold the flag stays low. If the rail falls so far
that the reference loses its bias, the ready detector's pull-up and the
gain stage's bias-limited pull-up still hold the flag low. When RF returns,
the rail charges again and the flag rises at the rising threshold, after
the reference has settled as in start-up.

Flag summary
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Condition
     - ``pgood``
   * - Rail rising from 0 V, reference absent or half started
     - Low, and 0.2 V or less up to a 1.0 V rail
   * - Reference settled, rail below the rising threshold
     - Low
   * - Reference settled, rail above the rising threshold
     - High, at the rail voltage
   * - Rail clamped by the limiter
     - High
   * - Rail 150 mV above the rising threshold with switching ripple
     - High, 0.9 of the rail or more
   * - Rail falling, less than the hysteresis below the rising threshold
     - High
   * - Rail below the falling threshold
     - Low

Absolute maximum ratings
------------------------

The highest available power at ``rf_in`` is +4 dBm. Up to it, no gate-source,
gate-drain or gate-bulk voltage of a thin-oxide rectifier device exceeds
1.65 V at any corner, with only the monitor as load and the 100 nF storage
capacitor on the rail. The figures come from the ``clamp_0dbm`` bench at
higher powers (``make ratings``: ``signoff sim signoff/bairn.toml clamp_0dbm
--corner CORNER --at dbm=3,6,10``, and ``--at dbm=4,5`` at tt and ss_cold),
on the schematic.

===========  ==============  ==============  ==============
Power        tt              ss_cold         ff_hot
===========  ==============  ==============  ==============
0 dBm        1.406 V         1.489 V         1.322 V
+3 dBm       1.523 V         1.603 V         1.440 V
+4 dBm       1.567 V         1.646 V
+5 dBm       1.615 V         1.692 V
+6 dBm       1.667 V         1.742 V         1.590 V
+10 dBm      1.942 V         1.999 V         1.848 V
===========  ==============  ==============  ==============

Above +4 dBm the limiter still holds the rail (1.77 to 1.85 V at +10 dBm),
but the RF swing at ``rf`` grows with the power, and the largest stress of a
thin-oxide device rises by about 0.05 V a dB. At the slow and cold corner
the 1.65 V rating is passed between +4 and +5 dBm, and at +10 dBm every
corner is over it. Keep the antenna's available power at +4 dBm or less.
The 0 dBm row comes from the sign-off run under Results.

Logic, testbench and digital flow
---------------------------------

Bairn contains no clocked logic. The flag is the buffered output of an
analog comparator, so the IP has no logic testbench, no planted logic fault
and no OpenROAD flow. Every block is simulated as transistors in ngspice.
