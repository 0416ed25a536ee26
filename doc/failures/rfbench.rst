RF benches: design failures
===========================

Free run that falls away from the crossing
------------------------------------------

The first ``pce_m10`` free run started every compensation node at zero
offset. The core then gives less current for the first 0.2 us, and on
20 pF with 50 kohm the rail needs about 0.5 us to come back, so the free
run ended at 0.869 V against a crossing of 0.884 V (1.7 %, ``signoff sim``
at tt, schematic).

Fix: the held runs still start every compensation node at zero offset and
must settle, and the free run starts from their settled state, interpolated
to the crossing. The same bench then confirmed within 0.13 %.

Clamp row with a slow limiter
-----------------------------

``clamp_0dbm`` has the limiter and the monitor as its only load. The
limiter's loop crosses over at 200 Hz to 15 kHz, so over a 0.6 us free run
its current hardly moves, and on 20 pF the rail ran away from the crossing
by 2 to 4 % (``signoff run``, tt and ff_hot, schematic).

Fix: the ``clamp_0dbm`` free run carries the 100 nF storage capacitor that
the application requires, and prints the net current into it
(``store_ua``).

That current then showed the next fault. A linear interpolation of the
limiter's current, which grows from 3.4 uA at 1.72 V to 88 uA at 1.8 V,
put the crossing at 1.761 V while 22 uA still flowed into the storage
capacitor (``signoff sim`` at tt, schematic). The load of a clamp is now
interpolated on a log scale, which puts the same crossing at 1.784 V.

Held run judged on its drift alone
----------------------------------

The first cut judged a held run only by the drift of each compensation
node's offset over the last 200 RF cycles. A node that is still far from
its end value passes that test when it moves slowly enough, and a node
pushed by a fast generator and pulled back by a slower calibrator turns
round inside the run and passes it too. In a worked case with a push of
+0.40 V (0.2 us) and a pull of -0.10 V (3 us), the means of the first
continuation are 362.0, 369.6 and 366.0 mV while the end value is 0.30 V,
and the drift is only 1.4 mV. The unit tests of the judgement use exactly
that response, and a slow exponential that passes the drift test alone.

Fix: a held run starts every compensation node at zero offset from its
reference and is judged on every node that an offset unit drives (the
gate, ``tune``, ``cal`` and the unit's own stage stores, not its pumped
nodes) and on the core's averaged output current. A run that is not
settled is continued from its own end state, at most four times. The
limits are below. The trend is read from five means of 10 RF cycles each,
spaced evenly from a quarter of the run to its end, and a step under
0.05 mV counts as zero.

.. list-table::
   :header-rows: 1

   * - Test
     - Node voltage
     - Core current, of its scale
   * - Drift of the cycle means over the last 200 cycles
     - under 2 mV
     - under 0.5 %
   * - Trend flat (every step)
     - under 0.5 mV
     - under 0.125 %
   * - Trend monotone and shrinking
     - same sign, ratio of successive steps from 0 to 0.8
     - the same
   * - Move left to go, extrapolated from the latest ratio
     - under 5 mV
     - under 1.25 %

The current's scale is its own mean, or the load resistor's current at
the held rail where that is larger, so a held rail near the core's open
circuit is not judged on a current close to zero. A continuation that
follows a failed run whose worst node is within twice its limits runs at
the judged step of 8 ps. Any other continuation runs at 12 ps, with every
node whose trend goes one way moved to its extrapolated value (by at
most 50 mV), and is not judged. The fourth continuation is always a
plain run at 8 ps, and its verdict stands.

Continued run kicked by the coil
--------------------------------

The first continuations of ``pce_m10`` (``signoff sim`` at tt, schematic)
never settled. Each restart moved ``tune`` of the stage-4 rectifying
device by about 1.2 mV, which was still there 0.15 us into the run, so
every continuation failed on its trend at any count.

Cause: ngspice starts a run from an operating point with every listed node
held, and there the coil is a short. A run that ended at a whole number of
RF cycles restarted the coil at 8.0 mA against a running current of at
most 2.3 mA, and ``rf`` rose to 0.80 V in the first half cycle against
0.48 V in steady state.

Fix: every held run now takes its end state at the last rising zero of
``v(src) - v(rf) - R * i(coil)``, where R is the source and coil
resistance, and the next run starts its source at the matching phase. The
coil then restarted at -2.30 mA against -2.34 mA one cycle later, and
the same bench settled both held rails after one continuation each.

Free run that confirms on a moving rail
---------------------------------------

On 21 pF and 1 Mohm the rail's time constant is several microseconds, so a
free run from a crossing that is 60 mV wrong still ends within the 1 %
test. The free run now also fails if the rail's net current, the on-chip
capacitance to ground times the slope of the rail's cycle means (plus the
storage capacitor's current where it is on the rail), is more than 2 % of
the load current at the crossing. The capacitance is summed from the
netlist with the corner's cap_cmim density, 21.26 pF at tt. ``pce_m10``
gave 32.9 nA, or 0.19 % of 17.76 uA (``signoff sim`` at tt, schematic).

Clamp crossing that the net current rejects
-------------------------------------------

With the net current check in place, ``clamp_0dbm`` at tt gave no figure
(``signoff sim``, schematic). Each attempt is listed with what the free
run's storage capacitor gave up, against the limiter and monitor current
at the crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Rail
     - Out of the storage capacitor
   * - Two load points on a log scale (3.36 uA at 1.72 V, 88.5 uA at
       1.8 V)
     - 1.7835 V
     - 9.66 uA, 21.4 % of 45.1 uA
   * - Load run at 17 rails across the bracket
     - 1.7786 V
     - 1.03 uA, 2.26 % of 45.5 uA
   * - The same, with a third held rail at 1.779 V
     - 1.7786 V
     - 1.01 uA, 2.22 %
   * - Both runs crossed on the rail as measured behind the hold resistor
     - 1.7782 V
     - 0.34 uA, 0.76 %

A run that holds the limiter and monitor at 1.7835 V takes 53.5 uA, where
the two-point log scale read 45.1 uA, because the limiter is far from
exponential across 80 mV. The third held rail gave 45.44 uA against
45.45 uA interpolated, so the core's own current is linear there and the
extra hold was dropped. The last error was the 10 ohm hold resistor. The
core lifts its held rail by about 0.45 mV, and the load run pulls its
rail down by as much, which at the limiter's 1.5 mA/V slope is about
0.7 uA. Both runs now give the mean rail that they measured, and the
crossing is taken on those values. The clamp row then gave a rail of
1.7782 V and 1.406 V across the largest thin-oxide gate.

Settling at -16 dBm
-------------------

``sens_m16`` still gives no figure at tt. Its first held rail (0.9 V) is
not settled after four continuations, which is 3.0 us of simulated time
(``signoff sim`` at tt, schematic, 746 CPU s on a busy machine).

.. list-table::
   :header-rows: 1

   * - Run
     - Step
     - Core current
     - Unsettled nodes
     - Worst node
   * - held run
     - 8 ps
     - 0.013 uA
     - 46 of 57
     - ``xs4.xoc.y1``, rising 10 mV every 0.11 us
   * - continuation 1
     - 12 ps, moved
     - 0.077 uA
     - 48 of 57
     - ``xs3.xor.tune``, rising 1.1 to 2.2 mV a step
   * - continuation 2
     - 12 ps, moved
     - 0.146 uA
     - 36 of 57
     - ``xs4.xoc.cal``, rising 0.4 mV a step
   * - continuation 3
     - 12 ps, moved
     - 0.172 uA
     - 21 of 57
     - ``xs2.xor.w1``, rising 0.4 to 0.5 mV a step
   * - continuation 4
     - 8 ps, judged
     - 0.198 uA
     - 17 of 57
     - ``xs3.xor.w1``, rising 0.23 to 0.29 mV a step

The calibrator stores still climb at a steady rate with no sign of
slowing, so the move left to go can't be bounded, and the core's current
still grows by about 15 % a continuation. The 1 Mohm load and the monitor
take about 1.0 uA at 0.9 V, five times what the core gives there, so the
row would have no crossing near 0.9 V even once settled. The offset units
at -16 dBm are a matter for the core.

Tolerance and step
------------------

Each change below was run on ``pce_m10`` at tt (schematic) against the
present options (``method=gear reltol=1e-4``, 8 ps maximum step), and kept
only if ``pce_pct`` moved by under 0.1 % absolute.

.. list-table::
   :header-rows: 1

   * - Change
     - ``pce_pct``
     - CPU
     - Kept
   * - none (``signoff sim``)
     - 15.697 %
     - 115 to 120 s a held run, 212 s for the free run
     - present
   * - ``reltol=1e-3`` (``signoff sim``, whole bench)
     - 15.697 %
     - 116 to 120 s a held run, 212 s for the free run
     - no, because it saves nothing
   * - 10 ps maximum step (the same free run, rerun by hand)
     - 15.585 %
     - 175 s for the free run
     - no, the figure moved by 0.11 %

At an 8 ps maximum step every run takes about 51 steps a cycle whatever
the tolerance, so the tolerance does not set the CPU time here. The
12 ps step is kept for the continuations that are not judged, where it
saves a quarter of a held run's CPU time.

CPU time of the RF benches
--------------------------

Every ngspice run prints its own CPU time, and each bench prints the sum
as ``cpu_s``. The figures below are ``signoff sim`` at tt (schematic) on
the shared 8-core machine. The same ``pce_m10`` code took 585 s on one run
and 777 s on a later one while the machine was busier, so compare these
figures only within one column.

.. list-table::
   :header-rows: 1

   * - Bench
     - Held runs and continuations
     - Load runs
     - Free run
     - Total
   * - ``pce_m10``
     - 144, 157 and 171 s (one continuation at 0.85 V)
     - 7 s
     - 297 s
     - 777 s
   * - ``pce_0dbm``
     - 118 and 122 s
     - 4 s
     - 230 s
     - 474 s
   * - ``sens_m16``
     - 176, 121, 151, 136 and 163 s, then no figure
     - none
     - none
     - 746 s
   * - ``clamp_0dbm``
     - 154 and 163 s
     - 42 s (17 rails)
     - 346 s
     - 704 s
   * - ``frontend``
     - none
     - 5 s (live start and load)
     - 210 s
     - 216 s

The free run costs about twice a held run because it carries the
limiter, the reference and the comparator, and ``clamp_0dbm`` saves the
nets of every core device for its oxide figure. A held run keeps every
node of the core in memory, because the restart values are read from them,
but writes out only the judged nodes, the hold current and the source and
coil vectors.

Slow nodes of the replica core
------------------------------

The replica core feeds its bias nodes with nanoamps, so the bench solves
them in held runs instead of waiting for them (``bairn/held.py``). The first
``signoff sim`` of ``pce_m10`` at tt on the first-cut sizes held seven
nodes, with these capacitances on the nets themselves and the held-current
limits that move a node 2 mV over 200 cycles:

.. list-table::
   :header-rows: 1

   * - Node
     - Capacitance
     - Limit
   * - ``vneg``
     - 279.9 fF
     - 6.86 nA
   * - ``vbn``
     - 207.4 fF
     - 5.08 nA
   * - ``gate_rect_2`` to ``_4``
     - 58.65 fF each
     - 1.44 nA
   * - ``bias_clamp_3``, ``_4``
     - 3.97 fF each
     - 0.097 nA

The gate capacitance is w times l times the oxide capacitance of the kit's
TOXO (1.9704 nm lv PMOS, 2.2404 nm lv NMOS in ``sg13g2_moslv_parm.lib``,
times the corner's factor in ``cornerMOSlv.lib``). The kit passes w to PSP
as the width of all fingers, so ng adds nothing: a 24/0.13 um device gave
nearly the same C_gg with ng 12 and ng 1 in an operating point (12.6 and
12.3 fF). C_gg of that device is about 13 fF against 55 fF from w times l,
so the limits of the rectifying gates are about four times looser than the
gate's real load.

From the guesses (``vbn`` 0.3 V, ``vneg`` -0.25 V, replica gates 0.35 V
below their stores) every node pushed hundreds of nanoamps: at 0.3 V the
mirror pulled 1.36 uA from ``vbn`` and each sink about 300 nA from its
gate. After eight held runs ``vbn`` (92 mV), ``vneg`` and the three
rectifying gates were within or near their limits, but ``bias_clamp_3``
and ``_4`` still carried 5.4 and 6.4 nA against 0.097 nA, so the solve
failed and the row had no figure (298 CPU s). Sixteen runs by hand did not
end either: run to run, each node's current moves by several nanoamps as
``vbn`` and the stores move, so a node with a 0.1 nA limit chases that
scatter. A ``bias_clamp`` net carries only its replica's gate and wiring;
its DC goes on through 0.5 Mohm into the clamp gate's 0.5 pF, so a held
current of I would move it about I times 0.66 Mohm over 200 cycles, or
2 mV at 3 nA. Which capacitance that limit should count is open.

With every limit loosened by hand to let the solve end after two runs, the
released 0.85 V rail was not settled after four continuations (the clamp
gates and ``bias_clamp_3`` still rose about 1.5 mV a trend step, 12 to
14 mV left), and its message named each failure with its numbers. A free
run of the whole front end from the core's start at 0.87 V printed every
report: the sinks' drain currents (``@n.<path>.xsink.nsg13_lv_nmos[ids]``,
saved in the transient) summed to 7.7 nA, ``vneg`` -152 mV, ``vbn`` 95 mV,
and the core's input 0.92 kohm parallel 237 fF at 0.35 V peak, from the
coil current less the match's 175.6 fF at ``rf``.

Reference run stopped at its start-up kick
------------------------------------------

The held runs hold ``nbias`` at the value that a run of the reference alone
gives on the held rail (``held.nbias_at``), a 1 ms ramp through 10 ohm. With
the reference's MOS sense chain (commit 27d17f3) that run stopped at
0.316 ms, at the start-up kick, with a timestep too small on the rail, in
``clamp_0dbm`` at ``tt`` (1.72 V) in the clean-clone CI of commit 6b2c0ff,
so ``rail_0dbm`` and ``oxide_0dbm`` failed on the error before any held run.
The rail had only the reference's own femtofarads on it. Hand copies of the
run at 0.85, 0.9, 1.0, 1.15, 1.4, 1.55 and 1.72 V at each corner stopped in
2 of 21 cases (``tt`` 1.72 V, ``ss_cold`` 1.15 V).

Fix: the run carries the chip's 20 pF decoupling behind its 1 ohm route and
the 50 fF rail trunk, as the monitor benches do. The same 21 hand copies
then all finished, and every ``nbias`` and ``vref`` that both versions gave
agrees to the seven digits printed. The monitor's load run and live-state
run in the RF benches still ramp the rail through 10 ohm with no
decoupling; both finished at every corner in that CI.
