Monitor
=======

The monitor is two blocks, the reference and the power-good comparator.

The reference (``reference rail vref nbias vss``) is a self-biased
subthreshold generator in sg13_hv. A weak-inversion pair (``XM1`` and
``XM2``, 40 to 1 in W/L at a 2 to 1 current ratio) puts a PTAT step of about
0.13 V on node ``x``. Five long NMOS in triode (``XR1`` to ``XR5``) turn the
step into the core current. Their gate ``vgate`` is the step plus the
moderate-inversion gate-source voltage of four long NMOS (``XC1`` to
``XC4``), so the triode overdrive rises with temperature by about as much as
the mobility falls, and the core current is PTAT. ``vref`` is the step plus
the gate-source voltage of a long NMOS pair (``XO1``, ``XO2``). Every branch
is a copy of one PMOS mirror unit.

The start-up path conducts while the mirror carries less than a fraction of
its settled current. Eight mirror units (``XPS``) drive ``sense`` into a
chain of twelve long sg13_hv NMOS with their gates on the rail (``XSK1`` to
``XSK12``, 0.3/1800 um in all). While the core current is low, ``sense``
stays under the inverter's threshold, the inverter lifts ``start``, and
``XSA`` pulls the mirror gate down, which turns on every branch at once. At
the inverter's threshold the chain carries 0.71, 5.9 and 14.7 nA
(``ss_cold``, ``tt``, ``ff_hot``, hand DC runs at each corner's rail), and
it saturates at 0.71, 5.9 and 15.9 nA. Settled, ``XPS`` therefore sits in
triode at the rail, the inverter draws no current, and the path takes the
chain's saturation current. As the chain follows the rail's overdrive, the
path fires below about 3, 19 and 38 % of the settled mirror current of 3.17,
3.86 and 4.84 nA a unit there. An NMOS capacitor (``XCS``) holds ``sense``
low while the rail is still below the chain's threshold voltage. The
reference is built from sg13_hv MOS alone, wire estimates aside, which
``tests/test_reference_devices.py`` checks.

The power-good block (``pgood rail vref nbias pgood vss``) compares the tap
of a 24-unit rhigh divider with ``vref``. The flag switches two units at the
bottom of the divider for the hysteresis, so the rising threshold is
``vref`` times 22/13. A ready detector holds the gain stage low until the
reference carries its settled current. A copy of the core current develops
about 0.97 V across 126 MOhm (``tt``) of rhigh at node ``ready``, which turns ``XRN``
on against a 100 MOhm rhigh pull-up on ``notready``. A half-started core
carries a hundredth of its current or less, and with no ``nbias`` it carries
none, so ``notready`` stays at the rail through the pull-up and ``XRS`` holds
the flag low. The pull-up needs no bias, which also covers the comparator
without bias. The gain stage's pull-up is a copy of the core current, so it
can't raise the flag without ``nbias`` either. Two MOS capacitors keep the
buffer in its flag-low state while the rail rises faster than its picoamp
currents can follow.

Figures at the locked corners
-----------------------------

All figures come from the schematic, with ``signoff sim signoff/bairn.toml
BENCH --corner CORNER`` on commit 27d17f3. The threshold rows are taken over
the 20 fixed-seed mismatch samples, as mean and 3 sigma.

===================  ==============  ================  ================  ================
Figure               Limit           ``tt``            ``ss_cold``       ``ff_hot``
===================  ==============  ================  ================  ================
``rise_v``, 3 sigma  1.1 to 1.5 V    1.282 to 1.367 V  1.361 to 1.447 V  1.191 to 1.275 V
``hyst_v``, 3 sigma  0.04 to 0.10 V  77.8 to 81.1 mV   83.4 to 86.5 mV   71.3 to 75.0 mV
``early_max_v``      0.2 V or less   2.1 mV            2.7 mV            5.8 mV
``pg_min_frac``      0.9 or more     0.9725            0.9741            0.9703
``vref_error_pct``   1.0 % or less   0.0 %             0.0 %             0.0 %
``total_na``         300 nA or less  130.0 nA          not judged        not judged
``ppm_per_c``        150 (stretch)   206.1             205.9             206.8
brownout rise        1.1 to 1.5 V    1.322 V           1.401 V           1.230 V
brownout vref        1.0 % or less   0.0 %             0.0 %             0.0 %
brownout_drain rise  1.1 to 1.5 V    1.320 V           not judged        not judged
===================  ==============  ================  ================  ================

The 20 samples of ``ramp`` finished at every corner. Over them ``rise_v``
has a mean of 1.3242 V at ``tt``, 1.4037 V at ``ss_cold`` and 1.2326 V at
``ff_hot``, each with a sigma of 14 mV (7.3 mV with the first cut's
reference), and ``hyst_v`` a sigma of 0.5 to 0.6 mV. ``early_max_v`` was
6.7 mV at most over the ``ff_hot`` samples.
``pg_low_start`` is judged on the nominal run. ``vref`` settles at 0.7792 V
(``tt``), 0.8252 V (``ss_cold``, 1.0 V rail) and 0.7260 V (``ff_hot``), with
currents of 32.9, 22.8 and 49.7 nA (``refstart``), of which 5.9, 0.7 and
15.9 nA flow in the start-up path's sense chain. The ramped and live
copies of ``refstart`` agree to the six digits printed at every corner.
The whole front end (``frontend``) gave 11.93, 11.38 and 8.05 uA into the
storage capacitor with ``pg_min_frac`` of 1.0 at ``tt``, ``ss_cold`` and
``ff_hot``.

Reference current and drift (R16)
---------------------------------

The first cut's core current fell from 43.7 nA at 0 C to 19.6 nA at 70 C,
because the gate of its triode resistor sat on two diode gate-source voltages
that fall with temperature. ``vref`` fell by 1.4 mV/K and spread from
0.629 V (``ff_hot``) to 0.863 V (``ss_cold``), outside the 0.70 to 0.84 V
budget, and the ``ff_hot`` rising threshold came out at 0.92 V.

Fix: the resistor gate is taken from a branch of the core itself, the PTAT
step plus the gate-source voltage of ``XC1`` to ``XC4``. The sizes were found
in hand DC sweeps of the reference alone over 0 to 70 C (schematic, rail held
at the corner supply). Each attempt is listed below.

=================================================  =============================  =====================================================
Attempt                                            ``vref`` at ``tt``, 0/27/70 C  Outcome
=================================================  =============================  =====================================================
Resistor gate on ``vref``                          0.910, 0.911, 0.909 V          128 to 151 nA, ``vref`` too high for a 1.0 V rail
Own gate branch, ``XC`` 0.3/10 um                  0.778, 0.770, 0.758 V          ``vgate`` 0.93 V at ``ss_cold``, 70 mV under the rail
Own gate branch, ``XC`` 2/10 um, ``XR`` 0.8/10 um  0.782, 0.779, 0.771 V          kept, ``vgate`` 0.80 V at ``ss_cold``
=================================================  =============================  =====================================================

With the final sizes the core current rises from 23.4 nA at 0 C to 32.2 nA
at 70 C (``refdrift``, ``tt``). ``vref`` falls by 0.16 mV/K, so
``ppm_per_c`` is about 206 at every corner. The stretch row of 150 ppm/C is
still missed. The residual is the curvature of the gate-source voltage, and
no further attempt at it was made.

Start-up of the new core
------------------------

Two start-up circuits failed in hand transient runs before the one above was
kept. Each was run from a 100 ms ramp, a 0.9 ms ramp and a 1 ns step to the
rail at the three locked corners and at ``ss`` 2.0 V and ``ff`` 1.0 V.

- A leakage pull-up on ``start`` against a mirror copy of ``nbias``. At
  ``ss`` and 0 C with a 1.0 V rail the two leakages balanced with ``start`` at
  0.38 V, too low to turn ``XSA`` on, and the core stayed dead after the
  0.9 ms ramp and after the step.
- A PMOS that fed ``nbias`` while ``sense`` was low. It lifted ``nbias`` but
  left ``vgate`` low, so the triode resistor stayed off, ``x`` floated to
  0.33 V and cut ``XM2`` off. The core stayed dead at every corner on the fast
  ramps.

Pulling the mirror gate down turns on every branch at once, including the
resistor gate, and this start-up brought the core up in all 18 cases.

On the 50 V/s slow ramp the core lags the rail. It carries little current
until the rail reaches about 0.93 V at ``tt`` and 1.05 V at ``ss_cold``, and
then settles within a millisecond. Held at 1.0 V at ``ss_cold`` (or at
0.8 V at ``tt``) it settles within 18 ms. The ready detector keeps the flag
low through this lag.

Restart after a fall to 0 V (C7)
--------------------------------

``brownout`` brings the rail of the whole front end up to 1.6 V at
0.05 V/ms through 1 kOhm, with no RF, holds it, lets it fall to 0 V at
0.1 V/ms, holds it there for 2 ms and brings it back at 0.05 V/ms.
``brownout_drain`` drains the storage capacitor through 20 kOhm for 20 ms
instead, then feeds it from 2.0 V behind 300 kOhm, as weak RF would. With
the earlier start-up path, whose ``sense`` was held low only by the leakage
of an off NMOS (``XSL``, 4/0.5 um), the flag came back late (``signoff sim``
of each bench at each corner, schematic, commit 3d58b44):

===================  =======================================  ===========  ===========
Figure               ``tt``                                   ``ss_cold``  ``ff_hot``
===================  =======================================  ===========  ===========
``brownout`` rise    1.600 V, 82 ms after the rail was back   no rise      1.230 V
``brownout`` vref    0.0 %                                    57.4 % low   0.0 %
``brownout_drain``   1.706 V, 71 ms after the RF returned     1.399 V      1.228 V
===================  =======================================  ===========  ===========

Cause: at the bottom of the fall every device is off, and ``x`` and
``pgate`` are left 0.16 to 0.24 V below vss with ``nbias`` near 0.1 V, so
``XM2`` sees about 0.25 V between gate and source and conducts a little as
soon as the rail returns. The mirror copies those picoamps into ``XPS``,
which beat the leakage of ``XSL``, so the start-up never fired. The core then grew only as its own picoamps charged ``vgate``,
over tens to hundreds of milliseconds, while the ready detector rightly held
the flag low. Hand runs of the reference, comparator and limiter alone gave
the same figures, and at ``tt`` a fall to 0.15 V already put the rise at
1.524 V.

A first version of ``brownout`` started the monitor live by initial
conditions at 1.6 V instead of on a ramp. The whole front end then came
back at its normal threshold at ``tt`` and ``ss_cold``, so the state that
the fall leaves is marginal, and the bench now ramps the rail up first.

First fix: ``sense`` was pulled down by rhigh, so the path detected too
little current rather than none. The inverter's threshold is 0.68, 0.48 and
0.84 V at rails of 1.5, 1.0 and 2.0 V (``tt``, ``ss_cold``, ``ff_hot``), and
a segment of rhigh is 6.2, 8.3 and 4.2 MOhm there (hand DC runs). Both
attempts below were first run by hand on the monitor alone at 1.6 V, falling
to 0 V at every corner and to 0.15 V at ``tt``.

======================  ===========================================  ======================================
Attempt                 Threshold and settled ``sense``              Outcome
======================  ===========================================  ======================================
4 units, 125 MOhm       1.36 / 0.72 / 2.47 nA a unit (40, 26 and     mended at every corner, but ``sense``
                        58 % of 3.4 / 2.8 / 4.2 nA)                  settled at 1.64 V on a 2.0 V rail at
                                                                     ``ff_hot``, 1.9 times the threshold
8 units, 125 MOhm       0.68 / 0.36 / 1.24 nA a unit (20, 13 and     kept until the MOS sense chain below,
                        29 %)                                        ``sense`` at the rail at every corner
======================  ===========================================  ======================================

With the kept rhigh path (``signoff sim`` at each corner, schematic, commit
b7df247), the flag rose at 1.322, 1.401 and 1.230 V after the fall in
``brownout``, as on the first ramp, and ``vref`` 100 ms after the return
was within 0.0 % of its value before. ``brownout_drain`` rose at 1.320 V at
``tt``. The reference's total current rose from 27.0 to 38.9 nA at ``tt``
(28.1 nA at ``ss_cold``, 57.2 nA at ``ff_hot``, ``refstart``), and ``iq``
from 124.1 to 136.0 nA. ``vref``, ``ppm_per_c``, ``pg_min_frac`` and
``vref_error_pct`` did not move, and ``function_charge`` fell by 0.01 to
0.02 uA (11.93, 11.38 and 8.04 uA, ``frontend``). The thresholds moved by
the bench change described under the timestep stops below.

Start-up sense of MOS devices alone
-----------------------------------

The rhigh sense resistor broke the structure that the specification names
for the reference, a MOS-only design in sg13_hv, and no bench checked which
devices a block is built from. ``tests/test_reference_devices.py`` now fails
on any element of the reference that is not an sg13_hv MOS, wire estimates
aside; it failed on the rhigh netlist (commit 40aaaf9).

Fix: the sense resistor is a chain of long sg13_hv NMOS with their gates on
the rail, which conducts like a resistor while ``sense`` is low and
saturates near the path's threshold current. Each attempt was run with
``signoff sim`` (schematic).

=========================  =====================================  ==========================================
Attempt                    Runs                                   Outcome
=========================  =====================================  ==========================================
20 by 0.5/150 um, gates    ``refstart`` and ``brownout`` at the   ``refstart`` and the ``tt`` and ``ff_hot``
on the rail, no capacitor  three corners, ``iq`` (``tt``)         brown-outs held, but ``iq`` stopped at
                                                                  0.94 ms and ``brownout`` at ``ss_cold``
                                                                  at 14.4 ms, timestep too small on the
                                                                  rail
12 by 0.3/150 um (same     the same, then every monitor row at    kept, every row held (commit 27d17f3)
W/L) and a 10/10 um NMOS   each corner
capacitor on ``sense``
=========================  =====================================  ==========================================

Cause of the first attempt's stops: below its threshold voltage the chain is
off, and ``sense`` followed the rail at 0.7 to 0.83 of it through the drain
junction and overlap of ``XPS``, whose bulk and gate ride with the rail
while the core is dead. ``start`` therefore stayed low until the chain
conducted, at a rail of 0.71 V on the slow ramp at ``ss_cold``, and on
``iq``'s 1.5 V/ms ramp, where the charge of the chain's 1500 um2 of gate
also lifted ``sense``, not until 1.4 V. The late kick then moved the rail
faster than the run could follow (hand copies of both runs with the inner
nodes saved). The kept chain has 540 um2 of gate, and the capacitor holds
``sense`` low until the chain conducts: on ``iq``'s ramp ``start`` now rises
at a rail of about 0.44 V.

With the kept chain the flag rises at 1.322, 1.401 and 1.230 V after the
fall in ``brownout``, ``vref`` returns within 0.0 %, and ``brownout_drain``
rises at 1.320 V (``tt``), as with rhigh. The reference takes 32.9, 22.8 and
49.7 nA (``refstart``) and ``iq`` is 130.0 nA. ``ppm_per_c``, ``pg_ripple``
and ``vref`` did not move, nor did the nominal rising threshold (1.3218 V
at ``tt``). The 20-sample threshold ranges moved by up to 5 mV, as the
mismatch draws of ``pgood`` shift with the devices ahead of it in the
netlist (see the timestep stops below). ``function_charge`` is 11.93, 11.38
and 8.05 uA.

The chain's current follows the rail's overdrive, so at ``ss_cold`` the path
fires only below about 3 % of the settled current, against 13 % with rhigh.
On the 2 V/ms charge of ``ramp`` at ``ss_cold`` the kick, from a rail of
about 0.5 V, ends at 0.7 V while the core is only partly up, and the core
then grows by itself, so the flag rises later: at 1.771 V (1.00 ms) at
``ss_cold`` and 1.498 V (0.75 ms) at ``tt``, against 1.443 and 1.371 V with
rhigh, and at 1.258 V at ``ff_hot`` as before (nominal runs of ``ramp``,
commit 27d17f3, and a hand copy of the ``ss_cold`` charge with the inner
nodes saved). The flag is late there, never early. At ``ff``, 0 C and 2.0 V
the path already fires below 63 % of the settled current (17.8 nA in the
chain at the inverter's threshold against 3.52 nA a unit, hand DC runs), so
the chain was not made stronger.

Flag released on a half-started reference (R17)
-----------------------------------------------

On the slow ramp at ``ff_hot`` the first cut's flag rose at a rail of 0.903 V.
From 0.5 to 0.88 V the core sat in a partial state with ``vref`` pulled up
with the rail (0.73 V at 0.82 V), and the ready detector, which compared
``vref`` with a copy of the core current, read it as settled.

A comparison of ``vref`` with any replica biased from the core current can't
tell a settled core from a half-started one, because ``vref`` is always the
step plus the replica's voltage at the present current. What differs is the
current itself, which is a hundredth or less of its settled value in every
partial state seen. The ready detector therefore compares a copy of the core
current with rhigh.

The first version of the new detector kept the old leakage pull-up on
``notready``. At ``ss_cold`` the leakage held ``notready`` at only 0.24 to
0.36 V, so ``XRS`` could not hold the gain stage, and the flag rose at a rail
of 1.009 V on the slow ramp and fell again at 1.142 V (``ramp``,
``ss_cold``). The pull-up is now 100 MOhm of rhigh.

With ``XRN`` at 2/2 um and 88 MOhm on ``ready``, the flag never rose on the
slow ramp with ``ss`` devices and bcs passives at 0 C (a hand copy of the
``ramp`` deck). ``ready`` reached only 0.44 V there, against 0.66 V with wcs
passives, and ``XRN`` could not sink the pull-up current. ``XRN`` is now
2 by 10/1 um and ``ready`` sits on 126 MOhm.

On the 2 V/ms charge from an empty rail the reference and the ready detector
settle later than the rail. The flag stays low until then, so it rose at a
rail of 1.498 V at ``tt`` (0.75 ms), 1.771 V at ``ss_cold`` (1.00 ms) and
1.258 V at ``ff_hot`` (nominal runs of ``ramp``, commit 27d17f3; see Start-up
sense of MOS devices alone). Before the start-up path of C7 it rose at
1.72 V at ``tt`` and not within the 1.1 ms of that run at ``ss_cold``. This
delays the flag and never raises it early.

Transient runs stopped with a timestep too small
------------------------------------------------

As first run, ``iq`` stopped at 0.45 ms with "timestep too small, trouble with
node rail" during the reference start-up. ``ramp`` stopped in 10 of the 20
mismatch samples at ``tt``, at the flag edges (26 ms and 49 ms) or at the
reference start-up (10 ms). Later ``refdrift`` stopped in the same way at four
of its eight temperatures.

The following were tried on the first cut's 20 samples and the nominal run,
or on the samples that had stopped before. Each left at least one run
stopped. The intermediate comparator had its two flag capacitors as cap_cmim,
or none at all for the trap run.

========================================  ============  ============
Change                                    Comparator    Runs stopped
========================================  ============  ============
abstol 1e-13, chgtol 1e-16, 20 us step    as found      10 of 20
default tolerances, 20 us step            final         9 of 21
default tolerances, 10 us step            intermediate  4 of 21
vntol 1e-5                                intermediate  8 of 21
reltol 1e-3                               intermediate  11 of 21
abstol 1e-14, chgtol 1e-17                intermediate  7 of 21
trtol 20                                  intermediate  5 of 13
maxord 1                                  intermediate  4 of 8
itl4 100                                  intermediate  4 of 8
method trap                               intermediate  6 of 11
KLU solver                                final         2 of 7
ideal 20 pF decoupling capacitor          final         3 of 7
========================================  ============  ============

The decks then capped the step at 2 us on the slow ramp and 1 us on the
start-up transients, and all 20 ``tt`` samples of the first cut finished.

With the new reference and detector the stops came back: 1 of 20 ``ramp``
samples at ``tt`` (sample 19, at the flag's rising edge, 26.0 ms), and then,
after a change to the flag buffer, sample 3 at ``tt`` (0.34 ms into the fast
charge, at the reference start-up) and sample 1 at ``ss_cold`` (at the flag
edge, 28.2 ms). ``refstart`` stopped at ``tt`` at 88 ms, where its ramped
rail passes the rising threshold. Every stop named the rail node.

Cause: the rail is a femtosecond node. The kit's cap_cmim has only 55 mOhm
in series with its 20 pF, and the rail's own capacitance is tens of fF, so
any fast change in the rail current at the flag edge or the start-up kick
moves the rail within femtoseconds. The runs that stopped (``tt`` sample 3,
``ss_cold`` sample 1 and the ``tt`` ``refstart``) all finished when the
cap_cmim was replaced by an ideal 20 pF capacitor, and all finished with
1 Ohm in series with the cap_cmim. Adding 50 fF of rail wire alone did not
stop ``refstart`` from failing.

Fix: every monitor bench reaches the decoupling through a 1 Ohm route
estimate, and carries the 50 fF rail trunk estimate of the top level. The
flag's output stage is also long (1/2 um and 0.5/2 um) so that the rail sees
no sharp current step at the flag edge. The top level (``bairn``) still
connects its decoupling directly.

With this, 1 of 20 ``tt`` samples still stopped (sample 15, 0.91 ms into the
fast charge, trouble with node rail). There the ready detector released the
flag with the rail already at 1.8 V, and the unlimited gain-stage PMOS drove
``stage`` at microamps. A hand copy of that run stopped in 2 CPU seconds, and
any small change let it finish (an ideal decoupling capacitor, no limiter,
no 100 fF flag load, no rail trunk estimate, 10 Ohm of route, or 1 pF more on
the rail), so no single node could be blamed by removal. The gain stage's
pull-up is now limited to a copy of the core current (``XGL``, about 7.7 nA),
which bounds the slew of ``stage`` at the flag edge to about 0.2 V/us and
also keeps the flag low without ``nbias``. Comparator delay moved the rising
threshold by 0.8 mV (``ramp``, ``tt``). With this all 60 ``ramp`` samples
finished at the three corners.

``refstart`` first capped its step at 20 us, and its ramped copy stopped at
``ff_hot`` at 61.5 ms, where the rail passes the rising threshold (trouble
with node railramp). It now caps the step at 2 us as ``ramp`` does, and it
finished at every corner. The flag edge taken with a long step is therefore
still a hazard in any new monitor deck.

A ``ramp`` sample now takes 26 to 32 CPU seconds.

The start-up path of C7 added devices ahead of the comparator in the
netlist, which moved every mismatch draw of ``pgood``. With the 2 us cap
3 of 20 ``ramp`` samples at ``ss_cold`` and 1 of 20 at ``ff_hot`` then
stopped at a flag edge (trouble with node rail). At the rising edge the
flag's own switching current dipped the rail by about 3 mV through the
10 kOhm source within a few microseconds, and the threshold was read in that
dip. Hand copies of the stopped samples finished with a 1 us cap (at twice
the CPU) and with the 100 nF storage capacitor on the rail. The slow ramp
now carries the storage capacitor, as the application does, and all 60
samples finish at the 2 us cap. ``rise_v`` moved up by about 3 mV at every
corner (1.3218 V at ``tt``, as ``ripple`` and ``brownout`` read it), and
the falling threshold by 0.2 mV or less. The fast charge runs without it, because
100 nF would slow it.

Note that a small cap_cmim makes a femtosecond node for the same reason, so
the comparator uses MOS capacitors instead.

Flag at 0.13 V on the fast charge
---------------------------------

On the 2 V/ms charge the first cut's flag reached 0.051 V at a rail of 0.51 V
(``ramp``, ``tt``) and 0.126 V in mismatch sample 11. Below about 0.6 V the
buffer devices carry picoamps, so ``flagb`` lagged the rail (0.37 V at a
0.52 V rail) and the output stage pulled the flag up.

Fix: an sg13_hv PMOS capacitor (4 by 4 um) from the rail to ``flagb`` and an
NMOS capacitor of the same size from ``stage`` to ``vss``.

Drift and ripple decks
----------------------

``refdrift`` did not run, because it set the temperature with ``set temp``
from a vector expression that ngspice could not expand. It now uses ``option
temp`` in the loop and keeps every plot, because ``destroy all`` also dropped
the vectors that collect the results.

``ripple`` ran for more than 3 CPU minutes. Its zero-amplitude ripple source
put a breakpoint every 0.5 us into the threshold run, and the hold run capped
the step at 2 ns over its whole 2.1 ms. The ripple now starts after the end of
the threshold run, and the hold run caps the step at 200 ns.

Crossings of the specification's ranges
---------------------------------------

``ramp`` (nominal, ``--samples 0``) and ``refstart`` were run once at the
crossings that the locked corners leave out. The ``--at`` runs use signoff
directly. The passive crossings are hand copies of the signoff decks with the
resistor and capacitor libraries swapped, run with the models that signoff
loads. All are schematic.

==============================  ==========  ==========  ===============  ==================
Crossing                        ``rise_v``  ``hyst_v``  ``early_max_v``  ``vref_error_pct``
==============================  ==========  ==========  ===============  ==================
ss, 70 C, 1.0 V, wcs            1.3775 V    79.5 mV     2.8 mV           0.0 %
ff, 0 C, 2.0 V, bcs             1.2455 V    72.1 mV     2.0 mV           0.0 %
ff, 70 C, 1.0 V, bcs            not run     not run     not run          0.0 %
ss, 0 C, 1.0 V, bcs (by hand)   1.3980 V    81.6 mV     2.7 mV           0.0 %
ff, 70 C, 2.0 V, wcs (by hand)  1.2270 V    70.3 mV     5.3 mV           0.0 %
==============================  ==========  ==========  ===============  ==================

``ramp`` sweeps the rail itself and does not use the corner supply, so the
1.0 V crossing at ``ff`` and 70 C applies to ``refstart`` alone. The slow ramp
passes through 1.0 V with the flag low at every crossing.

The ``ss`` with bcs crossing found a failure, which is mended. With the
earlier ready detector (``XRN`` at 2/2 um, 88 MOhm on ``ready``) the flag never
rose on the slow ramp there, as described above.

The table above was made before the start-up path of C7. With the rhigh
sense of that path (commit 9c35041), ``refstart`` gave 0.0 % at ``ff_hot``
with a 1.0 V rail and at ``ss_cold`` with a 2.0 V rail, and hand runs of the
monitor alone on the brown-out of ``brownout`` gave a rise at 1.380, 1.248,
1.400 and 1.230 V at the four crossings below, and the same rises after a
fall to 0.15 V at the first two.

With the MOS sense chain (commit 27d17f3), ``refstart`` again gave 0.0 % at
``ff_hot`` with a 1.0 V rail and at ``ss_cold`` with a 2.0 V rail (``signoff
sim --at vdd=...``). ``brownout`` on the whole front end gave a rise at
1.381 V at ``ss``, 70 C, wcs and at 1.249 V at ``ff``, 0 C, bcs (``signoff
sim --at temp=...``), and at 1.401 V at ``ss``, 0 C, bcs and 1.230 V at
``ff``, 70 C, wcs (hand copies of the signoff decks with the resistor,
capacitor and HBT libraries swapped), with ``vref`` within 0.0 % at all
four. The fall to 0.15 V was not run again, and ``ramp`` was not run again
at the crossings.

CPU time
--------

CPU seconds of one run, measured with ``time`` around ``signoff sim``. The
``tt`` column of ``ramp`` (its nominal run), ``brownout``,
``brownout_drain``, ``refstart`` and ``iq`` was measured on commit 27d17f3,
with five runs sharing the machine; the ``ss_cold`` and ``ff_hot`` columns
of ``ramp`` and ``brownout`` on commit b7df247, and the rest before the
start-up path of C7.

==================  ======  ===========  ==========
Bench               ``tt``  ``ss_cold``  ``ff_hot``
==================  ======  ===========  ==========
``ramp``            38      36           32
``brownout``        178     166          155
``brownout_drain``  159     not run      not run
``refstart``        97      81           80
``ripple``          40      43           35
``refdrift``        23      27           27
``iq``              12      not run      not run
==================  ======  ===========  ==========

Before the start-up path of C7, the 21 ``ramp`` runs took 566, 665 and
552 CPU seconds at ``tt``, ``ss_cold`` and ``ff_hot``.
