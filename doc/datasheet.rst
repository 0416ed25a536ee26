Bairn datasheet
===============

Bairn is a 2.45 GHz RF energy-harvesting front end on IHP SG13G2 for a
battery-free wearable patch chip. It takes the signal from a 50 ohm antenna
port and gives out a storage rail of 1.0 to 2.0 V and a power-good flag
(``pgood``) that the patch's sensor logic can trust while that logic switches
beside it. Its temperature range is 0 to 70 C.

The rectifier is a four-stage Dickson chain of thin-oxide PMOS (sg13_lv).
Each main device gets a gate bias below its own drain that lowers its
effective threshold. The bias is the source-gate voltage of a narrow replica
of the device at a copy of the reference's current, so it follows the
device's threshold over the corners. Two small auxiliary rectifiers fed from
``rf`` complete it: an offset generator pumps a rail below vss for the gates
of stage 1, and a calibrator biases the replicas before the rail runs the
reference (self-calibrated threshold compensation). An L-match, a coil and
a shunt cap, sits in front of the chain. Parts of this datasheet (the
block diagram's match and core, the figures and the curves) still describe
the earlier core with per-device offset units, and are rewritten with the
model of the product core; the README gives the product core's results. A shunt limiter, a nanowatt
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
``rectifier_core``  ``rf rail nbias vss``            Four-stage compensated Dickson chain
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

When RF arrives on an empty rail, the rectifier starts at once, with every
offset near zero, so each main device works as a plain diode. The
calibrator, pumped by ``rf`` itself, gives the replicas a small bias at
once, and the reference's current takes over as the rail rises and the
reference starts. A start-up run from an empty rail on the reference's bias
has not been made; the one recorded (held rail, zero offsets, -10 dBm, tt)
was made on the earlier calibrator bias. The limiter is biased from the rail alone, so it can clamp
while the reference is still starting.

The reference starts by itself as the rail rises. Its start-up path
conducts while the reference's current mirror carries less than a fraction
of its settled current (about 3, 19 and 38 % at ss_cold, tt and ff_hot),
and then pulls the mirror on, which turns on every branch at once. Once the
reference has settled, the path is off and draws only the saturation
current of its sense chain of long sg13_hv NMOS (0.7, 5.9 and 15.9 nA
there).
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
threshold (1.50, 1.77 and 1.26 V at tt, ss_cold and ff_hot, nominal
runs of ``ramp`` on commit 27d17f3, schematic). The flag is then late, but
it is never raised early.

Brown-out
~~~~~~~~~

When the RF falls away, your load, the monitor and the rectifier core drain
the storage capacitor, and the rail falls. The core's bias mirrors run from
the rail, and its compensated main devices conduct in reverse without RF, so
size the hold-up time on the current of the whole front end, not on the
monitor's. The limiter carries almost nothing below its trip. While the
flag is high, two more divider units at the bottom of the divider are
switched in, which raises the comparator's input. The flag therefore falls
only when the rail drops below the rising threshold by the hysteresis (the
falling threshold). The hysteresis lies between 40 and
100 mV at every corner, including 3 sigma of mismatch. The hysteresis is set by a resistor ratio.

Below the falling threshold the flag stays low. If the rail falls so far
that the reference loses its bias, the ready detector's pull-up and the
gain stage's bias-limited pull-up still hold the flag low. When RF returns,
the rail charges again and the flag rises at the rising threshold, after
the reference has settled as in start-up. This holds after a fall to 0 V
as well. A fast fall can leave the reference carrying picoamps, and the
start-up path fires on such a small current as it does on none, so the
reference settles before the rail reaches the rising threshold.

============================================  ===========  ===========  ===========
After a fall to 0 V                           tt           ss_cold      ff_hot
============================================  ===========  ===========  ===========
Flag rise, 0.1 V/ms down, 0.05 V/ms back      1.322 V      1.401 V      1.230 V
``vref`` 100 ms after the return, deviation   0.0 %        0.0 %        0.0 %
Flag rise, 20 kohm drain, 2.0 V via 300 kohm  1.320 V      not run      not run
============================================  ===========  ===========  ===========

In the first two rows the rail falls to 0 V at 0.1 V/ms, stays there for
2 ms and returns at 0.05 V/ms, driven through 1 kohm (``brownout``). In the
last, a 20 kohm load drains the 100 nF storage capacitor from 1.6 V to near
0 V in 20 ms, and weak RF, 2.0 V behind 300 kohm, then charges it
(``brownout_drain``). The figures come from ``signoff sim`` of each bench
at each corner on commit 27d17f3, on the schematic.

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

Performance
-----------

Every figure below comes from one ``signoff run signoff/bairn.toml`` in
``.ci/run`` on a clean clone of commit 141a483, at the three corners: tt
(27 C), ss_cold (0 C, resistors and capacitors wcs) and ff_hot (70 C, bcs).
The monitor rows from ``iq`` to ``brownout_drain_rise`` come instead from
``signoff sim`` of each bench on commit 27d17f3, after the reference's
start-up path changed.
The transistor figures are from the schematic, since the product's rows do
not run on an extracted core yet. The threshold rows hold over 20
fixed-seed mismatch samples (mean ± 3 sigma). "No figure" means that the
bench's compensation nodes were still moving after four continuations, so
no steady state was signed off.

=======================  =================  ================  ================  ================  ==========
Row                      Limit              tt                ss_cold           ff_hot            View
=======================  =================  ================  ================  ================  ==========
``pce_m10``              15 % or more       15.64 %           no figure         12.98 %           schematic
``pce_0dbm``             20 % or more       10.21 %           no figure         no crossing       schematic
``vout_m16``             1.0 V or more      no figure         no figure         0.883 V           schematic
``rail_0dbm``            2.0 V or less      1.778 V           1.833 V           1.746 V           schematic
``oxide_0dbm``           1.65 V or less     1.406 V           1.489 V           1.322 V           schematic
``function_charge``      0 uA or more       10.10 uA          no figure         2.68 uA           schematic
``function_flag``        0.9 or more        1.00              no figure         1.00              schematic
``iq``                   300 nA or less     130.0 nA                                              schematic
``pg_rise``              1.1 to 1.5 V       1.282 to 1.367 V  1.361 to 1.447 V  1.191 to 1.275 V  schematic
``pg_hyst``              40 to 100 mV       78 to 81 mV       83 to 87 mV       71 to 75 mV       schematic
``pg_low_start``         0.2 V or less      2.1 mV            2.7 mV            5.8 mV            schematic
``pg_ripple``            0.9 or more        0.973             0.974             0.970             schematic
``ref_startup``          1 % or less        0.0 %             0.0 %             0.0 %             schematic
``brownout_rise``        1.1 to 1.5 V       1.322 V           1.401 V           1.230 V           schematic
``brownout_vref``        1 % or less        0.0 %             0.0 %             0.0 %             schematic
``brownout_drain_rise``  1.1 to 1.5 V       1.320 V                                               schematic
``limiter_stability``    45 deg or more     77.5 deg          66.3 deg          84.5 deg          schematic
``limiter_clamp``        1.97 V or less     1.847 V           1.868 V           1.892 V           schematic
``limiter_leak``         10 uA or less      0.008 uA          0.003 uA          0.021 uA          schematic
``ref_drift`` (goal)     150 ppm/C or less  206 ppm/C         206 ppm/C         207 ppm/C         schematic
``model_agreement``      15 % or less       1.2 %             no figure         3.3 %             model
``model_charge``         50 ms or less      7.06 ms           no figure         7.26 ms           model
=======================  =================  ================  ================  ================  ==========

``limiter_stability`` gives the lowest phase margin over shunt currents of
1, 10, 100 and 500 uA. ``oxide_0dbm``, ``limiter_clamp``, ``limiter_leak``,
``limiter_idle`` (6.08 nA at tt, 20 nA or less) and the three brown-out
rows (Operation, Brown-out) are the design's own rows. At -10 dBm into
50 kohm (tt), 2.7 % of the available power is reflected at the port,
29.3 % is lost in the coil, and the core turns 23.2 %
of what reaches it into DC.

The open rows, each with its cause, are listed in ``signoff/pending``. The
PCE rows are limited by the core's own efficiency, and the slow and cold
corner by the slow start of the offset units.

Curves
~~~~~~

The curves are drawn by ``doc/plots.py`` from the same sign-off run
(``make plots``). The model curves use the model refitted to the held points
that the ``model`` bench printed at each corner. ss_cold has no fitted
model. The shaded band is the range of fitted powers (-13 to 0 dBm), and a
curve stops where the model's rail would pass 1.75 V, where the limiter,
which the model leaves out, takes the surplus.

.. figure:: pce_vs_power.png

   PCE against available power, model (lines) and transistor runs of
   ``pce_m10`` (filled, 50 kohm) and ``pce_0dbm`` (open, 10 kohm).

.. figure:: vout_vs_power.png

   Output into 1 Mohm against available power, model (lines) and the
   transistor run of ``sens_m16`` (dot). The dotted line is the 1.0 V limit.

.. figure:: rail_charge.png

   The 100 nF storage capacitor charging from 0 V at -10 dBm, model with
   the rectifier alone, up to the rising threshold measured on the
   transistor monitor (dotted). The ``model_charge`` figure comes from
   ngspice with the limiter and monitor on the rail as well.

.. figure:: rectifier_core.png

   The drawn rectifier core (65727 um², DRC clean, LVS matched). It is not
   yet the product's core.

Rectifier model
---------------

``model/bairn_rectifier.va`` gives the averaged current into the rail
against the available power at ``rf_in`` (the voltage on pin ``pav``, in
dBm) and the rail voltage, with the match folded in. You can use it to
size the storage capacitor and the load of your patch over milliseconds,
where transistor runs of the RF front end take hours.

.. math::

   A = \frac{g\sqrt{P}}{1 + \sqrt{P / P_{sat}}}, \qquad
   V_{oc} = N\,(2A - v_{stage}), \qquad
   R = r_{ref} \left(\frac{P_{ref}}{P}\right)^{\beta}, \qquad
   I = \frac{v_{soft}}{R} \ln\left(1 + e^{(V_{oc} - V)/v_{soft}}\right)

The ``model`` bench fits g, v_stage, P_sat, r_ref and beta at each corner
(N = 4, P_ref = 100 uW, v_soft = 20 mV) from held-rail runs of the
transistors: two rails each at -13, -10 and 0 dBm. Fitted in the sign-off
run above:

===========  ===========  =========  ==========  ==========  =======
Corner       g            v_stage    P_sat       r_ref       beta
===========  ===========  =========  ==========  ==========  =======
tt           117.8 V/√W   1.000 V    1869 uW     157.9 kohm  0.110
ff_hot       337.2 V/√W   1.000 V    7.8 uW      69.5 kohm   0.315
===========  ===========  =========  ==========  ==========  =======

v_stage lies at the top of its range at both corners, so g, P_sat and
v_stage are effective values that fit the output, not the amplitude that
reaches the core.

The model's error against the transistors, at each fitted point:

=====================  ====================  ====================
Point                  tt                    ff_hot
=====================  ====================  ====================
-13 dBm, 0.70 V        +0.5 % (6.03 uA)      +5.0 % (7.78 uA)
-13 dBm, 1.00 V        -0.2 % (4.31 uA)      -2.3 % (4.81 uA)
-10 dBm, 0.70 V                              -5.9 % (18.23 uA)
-10 dBm, 0.85 V        -1.8 % (18.09 uA)     -2.3 % (15.37 uA)
-10 dBm, 1.00 V        +1.1 % (16.63 uA)     +3.5 % (12.42 uA)
0 dBm, 0.95 V          -4.7 % (105.1 uA)     -5.8 % (62.41 uA)
0 dBm, 1.10 V          +4.7 % (94.53 uA)     +6.3 % (51.10 uA)
=====================  ====================  ====================

At ff_hot the -10 dBm crossing needed a third rail (0.70 V). Against a
free-running transistor run at -10 dBm into 50 kohm, the model's PCE is
15.45 % against 15.64 % at tt (1.2 % apart) and 12.55 % against 12.98 % at
ff_hot (3.3 % apart). Budget about ±6 % on the current within the fitted
rails and powers, and more outside them: the model has not been checked
against transistors below -13 dBm or above 0 dBm, nor at rails outside
0.7 to 1.1 V. Its current is never negative, so it leaves out the core's
reverse current without RF (Brown-out).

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
