Design review
=============

The plan of the Bairn front end was reviewed against the specification
before design work started, by working concrete cases through it by hand.
A second reading of the plan added three cases (C1 to C3). The review of the first cut added R14 to R23, design work found C4 to C7,
and the review of the replica core's plan added R24 to R33. The table keeps
each finding with its fix and the test or run that covers it. "Exists" in
the last column means that the bench or test is in the repository and runs
in CI now; "later" means that it is listed in ``signoff/pending`` as not
built yet.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - With ``vref`` at 0.6 V, process spread and the residual temperature
       coefficient put the fast and hot rising threshold at 1.06 V after
       3 sigma of mismatch, below the 1.1 V limit.
     - ``vref`` sits at 0.75 to 0.8 V on a long-channel hv NMOS, with an
       asymmetric budget (-9 % fast and hot, +8 % slow and cold).
     - ``ramp`` (``pg_rise``), exists at every corner with 20 mismatch
       samples.
   * - R2
     - serious
     - A trip made of three stacked hv gate-source voltages spreads about
       520 mV over the corners, more than the 400 mV window between 1.55 V
       and 1.95 V.
     - Two long-channel hv NMOS diodes drive a gain stage and a wide hv
       shunt. The window is set by 10 uA or less at 1.55 V fast and hot and
       300 uA at 1.97 V slow and cold.
     - ``limiter_iv`` with the project's own rows ``limiter_idle``,
       ``limiter_leak`` and ``limiter_clamp``, and ``clamp_0dbm``. Exist.
       The trip also follows the rhigh corner (see
       ``failures/limiter.rst``).
   * - R3
     - serious
     - The clamp device's drain sits half a stage below the stage output,
       so a gate bias taken from the stage output leaves it under-compensated
       by about 150 mV at a 1.2 V rail.
     - Each main gate is referenced to the mean of its own drain. The clamp
       device's offset unit works from an RC mean of the pumped node, and
       the rectifying device's from the stage output.
     - Every RF bench prints the mean drain-to-gate voltage of each main
       device (``vdg_*``). Exists.
   * - R4
     - serious
     - Compensation nodes charged by tiny auxiliary diodes settle in
       microseconds to milliseconds, so a 1 us run would judge the starting
       guess.
     - Each compensation node has a designed bleed (a diode-connected lv
       PMOS on ``tune`` and on ``cal``) and each gate path has R·C of 30 ns
       or less. The held-rail runs start every compensation node (``tune``,
       ``cal`` and the gate) at zero offset from its reference node. The
       free run starts from the held runs' settled state at the crossing.
       Every run fails when the offset of any of these nodes drifts by more
       than 2 mV over the last 200 cycles.
     - ``measure.check_settled`` with its unit test on a drifting node, run
       inside every RF bench. Exists.
   * - R5
     - minor
     - A main device sees about 2V\ :sub:`p` less a drop, up to about
       1.0 V at the 2.0 V clamp, not one stage voltage.
     - Corrected in the plan. ``clamp_0dbm`` prints the largest
       \|V\ :sub:`GS`\| and \|V\ :sub:`DS`\| of the main devices.
     - ``clamp_0dbm`` (``main_vgs_max_v``, ``main_vds_max_v``). Exists.
   * - R6
     - minor
     - The ``vref`` branch holds the PTAT step as well as a gate-source
       voltage and needs about 0.93 V at slow and cold.
     - The headroom is stated. It still fits the 1.0 V rail.
     - ``refstart`` at slow and cold, later.
   * - R7
     - minor
     - An NMOS-input comparator with no tail current floats its output high
       through the load's leakage and raises the flag while ``nbias`` is
       absent.
     - The flag path has a pull-down that works without ``nbias``.
     - ``ramp`` (``pg_low_start``). Exists.
   * - R8
     - serious
     - A precharged rail on 100 nF barely moves in a short run, so a dead
       rectifier passes an end-value check.
     - The RF rows hold the rail at bracketing voltages, cross the core's
       current with the load line and confirm with a free run within 1 %.
       No crossing gives no figure. With the limiter as the only load, its
       loop is far slower than a run, so the ``clamp_0dbm`` free run carries
       the 100 nF storage capacitor and prints its net current.
     - ``bairn.rfbench`` and the tests of ``bairn.measure`` (no crossing
       fails). Exists.
   * - R9
     - serious
     - A start-up path that does not conduct leaves the reference dead, and
       a baseline taken from ngspice's operating point can be dead too, so
       the deviation reads 0 %.
     - The baseline starts live by initial conditions, and a figure is
       printed only for a live run. ``iq`` has the same check.
     - ``iq`` and ``refstart`` (``ref_startup``). Exist.
   * - R10
     - serious
     - The limiter's rail pole moves with shunt current, so one clamp point
       can pass a limiter that rings at another.
     - The phase margin is judged with 100 nF at 1, 10, 100 and 500 uA.
     - ``limloop`` (``limiter_stability``) at every corner. Exists.
   * - R11
     - serious
     - The RF rows, the model fits and the faults add up to about 400 CPU
       minutes at 5 minutes a run, beyond a 30-minute CI on 8 cores.
     - RF runs of 0.6 us, faults aimed at short benches and the layout fault
       caught by LVS.
     - The closing figures of each CI run (wall time and the longest bench).
   * - R12
     - minor
     - With the limiter biased from ``nbias`` and no storage capacitor, 0 dBm
       lifts the rail to 2.0 V before the reference starts, and the coil
       rings ``rf`` beyond the thin-oxide rating.
     - The limiter is biased from the rail alone. The 100 nF storage
       capacitor must be on the rail before RF arrives.
     - ``limiter_iv`` runs the limiter without the monitor. Exists.
   * - R13
     - minor
     - Main devices sized for 0 dBm put more capacitance at ``rf`` than the
       plan assumed.
     - The coil is derived from the sized core.
     - ``pce_m10`` and ``pce_0dbm``. Exist.
   * - C1
     - serious
     - With strong RF on an empty rail (about 2 V/ms at 0 dBm), ``nbias``
       comes up near 0.9 V while ``vref`` is still near 0 V, so a comparator
       released by bias alone raises the flag far below the 1.1 V limit.
       The slow ramp can't show it.
     - The flag is held low until ``vref`` is near its settled value, not
       only until bias exists. ``ramp`` adds a 0 to 1.8 V ramp at 2 V/ms,
       and ``early_max_v`` is the higher of the two ramps.
     - ``ramp`` (``pg_low_start``). Exists.
   * - C2
     - serious
     - At 0 dBm the offset generator's output can reach 1.7 to 1.9 V below
       its reference, and a thin-oxide gate across it is overstressed while
       no row judges any device voltage.
     - ``tune`` and ``cal`` are each held near one threshold by a diode
       bleed, so the generator and calibrator stay within the thin-oxide
       rating. ``clamp_0dbm`` prints the largest of \|V\ :sub:`GS`\|,
       \|V\ :sub:`GD`\| and \|V\ :sub:`GB`\| over every core device
       (``oxide_max_v``), and the project's own row ``oxide_0dbm`` holds it
       to 1.65 V at every corner. Every core device is thin oxide.
     - ``clamp_0dbm`` (``oxide_0dbm``). Exists.
   * - C3
     - serious
     - The whole-circuit run starts the monitor live with the flag high and
       is shorter than the comparator's delay, so a flag that should fall is
       still high at the end and ``pg_min_frac`` passes.
     - ``frontend`` runs a second phase: the monitor alone at the lowest
       rail of the RF run, started with the flag low, for 100 us, and
       ``pg_min_frac`` is the lower of the RF run and the settled flag.
     - ``frontend`` (``function_tt_flag``, ``function_flag``). Exists.
   * - R14
     - serious
     - At -10 dBm 2.7 % is reflected and 29 % lost in the coil, but the core
       converts only 23 % of its input, and at 0 dBm 16 %.
     - Every RF bench prints reflected power, coil loss, core input power and
       core efficiency, which must close on the available power within
       1 %. The offset units were resized toward the offsets that
       held-source runs found best.
     - Every RF bench; ``tests/test_measure.py`` on a resistive case. Exists.
   * - R15
     - serious
     - Offset units fast enough to settle in 0.6 us bleed more than the
       generators give at -16 dBm, slow and cold.
     - Held runs are continued from their own end state, at most four times,
       with the count printed.
     - ``sens_m16`` at every corner. Exists, row open.
   * - R16
     - serious
     - The reference's core current fell from 43.7 to 19.6 nA over 0 to 70 C,
       so ``vref`` spread from 0.63 V (fast and hot) to 0.86 V (slow
       and cold).
     - The triode resistor's gate comes from a branch of the core itself, so
       the core current rises with temperature. ``vref`` is 0.726 to
       0.825 V over the corners.
     - ``ramp`` (``pg_rise``), ``refdrift`` at every corner. Exist.
   * - R17
     - serious
     - On the fast and hot slow ramp the ready detector released on a half-
       started reference and the flag rose at 0.9 V.
     - The ready detector compares a copy of the core current with an rhigh
       load, and an rhigh pull-up holds it not ready without bias.
     - ``ramp`` (``pg_low_start``, ``pg_rise``) at every corner. Exists.
   * - R18
     - serious
     - The first cut's CI took 34 minutes on 8 cores, about 2 hours on 2.
     - RF rectifier mismatch stays outside CI, and the RF runs were made
       cheaper (R21).
     - The closing figures of each CI run.
   * - R19
     - serious
     - A node pushed by a fast generator and pulled back by a slower
       calibrator turns round inside a run, and the drift and
       extrapolation checks both pass 66 mV from its end.
     - Settled also needs a flat, or monotone and shrinking, trend over five
       means spaced across the run, on every compensation node and on
       the core's current.
     - ``tests/test_measure.py`` (turning response, slow exponential, noisy
       settled node). Exists.
   * - R20
     - serious
     - A 0.3 V move needs 4.1 time constants to come within 5 mV, so a slow
       unit gives no figure after four continuations.
     - The slowest unit is to settle within 0.7 us at -16 dBm, slow and cold.
       Held runs found that a bleed of two diodes in series can't settle in
       time, and one bleed diode settles the drawn core's units with a time
       constant of about 0.25 us at tt (``doc/failures/rectifier.rst``,
       Bleed that sets the settling time).
     - ``sens_m16`` prints its continuation count. Exists, row open.
   * - R21
     - serious
     - The CPU table priced an RF run below its measured cost.
     - Every ngspice run prints its CPU seconds. The offset units were cut
       from 14 to 8 devices. A looser tolerance and a 10 ps step were
       compared and not kept.
     - ``cpu_s`` of every RF bench; the closing figures of each CI run.
   * - R22
     - serious
     - On 21 pF a 0.6 us free run moves only 3 to 16 % of the way to its true
       point, so a crossing 60 mV too high still ends within 1 %.
     - The free run also fails when the rail's net current is more than 2 %
       of the load current.
     - ``tests/test_measure.py`` (rising and falling rails); every RF bench.
       Exists.
   * - R23
     - serious
     - The coil current is set by the Q of the core's input, so capacitance
       at ``rf`` costs coil loss.
     - The drawn core has a wire budget (40 fF on ``rf``, 15 fF on each
       stage node, 5 to 8 fF on the unit nodes); held runs of its schematic
       with that budget found the best coil at 11 to 12 nH. The product's
       schematic (the first core) keeps its earlier estimates (20 fF on
       ``rf``, 14 nH) until the drawn core joins the product.
     - The power budget printed by ``pce_m10``. Exists.
   * - C4
     - serious
     - The first drawing of the core put 163 fF on ``rf`` and 50 fF on
       each pumped node, and its extracted netlist gave no current at
       -10 dBm with any coil from 9 to 16 nH.
     - The core was redrawn (86.5 fF, then 91.7 fF on ``rf`` with two-stage
       units). The extracted netlist of the last drawing starts from zero
       offset over several microseconds, because its pumped nodes carry
       10 to 13 fF of wiring, and gave 3.4 uA after 3.6 us at 9 nH. The
       product's rows stay on the schematic until a drawn core meets its
       budget.
     - ``signoff/rectifier_core.toml`` extracts the drawn core; ``make
       extracted`` writes it for held runs. Listed open.
   * - C5
     - serious
     - The kit's cap_cmim has a 55 mOhm series resistor, so a rail decoupled
       by it directly is a femtosecond node, and monitor runs stopped
       with a timestep too small at the flag edge.
     - The monitor benches reach the decoupling through a 1 ohm route
       estimate, and the gain stage's pull-up is limited.
     - ``ramp``, 20 samples at each corner. Exists.
   * - C6
     - serious
     - With slow and cold devices and best-case rhigh at 0 C, the ready node
       reached only 0.44 V and the flag never rose.
     - The ready sink was widened and the ready resistor lengthened to 126
       MOhm.
     - A crossing run of ``ramp`` outside CI, recorded in
       ``doc/failures/monitor.rst``.
   * - C7
     - serious
     - After the rail fell to 0 V and returned, the reference restarted at
       picoamps, so the flag rose at 1.60 V (tt), or not within 100 ms
       (ss_cold).
     - Start-up senses the mirror current against a chain of long sg13_hv
       NMOS gated by the rail, which keeps the reference MOS-only
       (``tests/test_reference_devices.py``).
     - ``brownout``, ``brownout_drain``. Exists.
   * - R24
     - serious
     - With offsets near the optimum a series coil alone can't match the
       core (37 % reflected at its best value).
     - ``lmatch`` is an L-match, the coil of Q 20 with a shunt cap_cmim at
       ``rf``. The pumps of the offset generator and calibrator and the
       core's wiring bring about 110 fF at ``rf``, so a held-offset sweep of
       shunt cap and coil chose 20 fF with 11.7 nH
       (``doc/failures/rectifier.rst``, Ideal-level offsets).
     - Every RF bench prints the reflection and the core's R_in and C_in.
       Exists.
   * - R25
     - serious
     - The best offset sits about 80 mV under each device's own threshold
       at every corner, and an offset that doesn't track it fails at
       ff_hot.
     - Each main device's gate comes from its own diode-connected replica
       (0.6/10 um; 10 um is the length that an operating-point sweep found
       to follow the optimum over the corners, and the width puts the offset
       between the -16 and -10 dBm optima). The bias current was
       first the calibrator's, whose spread over corners (a hundredfold, set
       by the diodes' threshold) left ss_cold about 80 mV under- and ff_hot
       50 mV over-compensated; it is now a copy of the reference's current
       through ``nbias``, 1.7 / 2.3 / 3.2 nA at ss_cold / tt / ff_hot, which
       gives 0.363 / 0.301 / 0.223 V from stage 4's replica
       (``doc/failures/rectifier.rst``, Bias current from the reference).
       The core thereby has a fourth port, ``nbias``.
     - Each RF bench prints every main device's drain-to-gate mean beside
       its replica's source-gate voltage; ``replica_bias`` prints the bias
       and stage 4's offset without RF at every corner. Exists.
   * - R26
     - serious
     - Stage 1's gates and stage 2's clamp bias must sit below vss at low
       rails, or the core collapses.
     - The offset generator pumps ``vneg``. Stage 1's two replicas and
       stage 2's clamp replica sink into it at a third of the mirror
       current (``negative_bias``), so their outputs can sit below vss; a sink into
       vss turned round below vss and pushed 7.7 nA into stage 2's clamp
       bias (``doc/failures/rectifier.rst``, Slow-node solve).
     - ``pce_m10`` and ``sens_m16`` print ``vneg`` and every offset.
       Exists.
   * - R27
     - serious
     - The clamp replica's current through the RC mean's resistor adds to
       the offset, and a weak gate coupling loses swing.
     - The replica's current, 1 to 15 nA, flows through a 1 Mohm RC mean, 1
       to 15 mV. The clamp gate is coupled by 0.5 pF and fed by 0.5 Mohm, so
       it carries about 93 % of the node's swing.
     - The ideal-level comparison in ``doc/failures/rectifier.rst``.
   * - R28
     - serious
     - Eight replicas at 100 nA take more than the whole load at -16 dBm.
     - The replicas run at the reference's 1.7 to 3.2 nA (a third of it in
       the three that sink into ``vneg``), with no degeneration; with the
       mirror's own copies the core's bias takes about 22 nA at tt, 2 %
       of the load current at -16 dBm.
     - Each RF bench prints the replicas' total current. Exists.
   * - R29
     - minor
     - 12 um main devices leave PCE on the table.
     - The main devices are 24 um (27.8 uA against 21.7 uA with ideal
       offsets at the same match, -10 dBm, 0.866 V, tt).
     - ``pce_m10`` power budget. Exists.
   * - R30
     - serious
     - The first core's RF runs were too costly for CI on two cores.
     - The replica core has 49 MOS devices. A 0.6 us held run costs 45 to
       60 CPU seconds at -10 and -16 dBm and about 165 at 0 dBm, where the
       step is 3 ps, above the plan's 30; the clean-clone CI of commit
       abb7f62 spent 347 CPU minutes in the RF and model benches; that of
       commit 7837d79 spent 288 in the sixteen that ended, and two more
       (``pce_0dbm`` and ``clamp_0dbm`` at tt) were stopped at signoff's
       60 minutes, so the CPU table is not met. The clean-clone CI of
       commit e9d669f (the reference's bias) spent 251 CPU minutes in the
       RF and model benches, every one of which ended: ``pce_m10`` 7.4 /
       9.4 / 11.2, ``pce_0dbm`` 21.3 / 21.3 / 24.3, ``sens_m16`` 10.8 /
       9.5 / 6.9, ``clamp_0dbm`` 24.9 / 22.1 / 25.2, ``frontend`` 11.5 /
       8.1 / 7.1 and ``model`` 7.8 / 10.4 / 11.9 minutes at tt / ss_cold /
       ff_hot; its ``make test`` took 47 minutes on 8 cores. That of
       commit c48937b (the generator's smaller stores) spent 284 CPU
       minutes: ``pce_m10`` 21.7 / 10.6 / 12.6, ``pce_0dbm`` 23.4 / 23.6 /
       27.0, ``sens_m16`` 10.4 / 10.6 / 7.9, ``clamp_0dbm`` 25.4 / 22.9 /
       25.1, ``frontend`` 10.6 / 7.7 / 6.8 and ``model`` 18.4 / 9.0 / 10.6
       minutes, more where more held rails settled; its ``make test`` took
       57 minutes.
     - ``cpu_s`` of every RF bench. Open.
   * - R31
     - serious
     - An auxiliary rectifier can't carry the replicas' current at low
       power.
     - The calibrator adds a trickle to the mirror input, and the reference
       sets the bias. The generator carries the three currents of the
       replicas that sink into ``vneg`` and their mirror input, each a
       third of the bias (about 3 nA in all at tt), more than the plan's
       gates-only load, paid for with 20 fF pumps.
     - ``sens_m16`` at ss_cold prints ``vneg``. Exists.
   * - R32
     - serious
     - Compensation nodes fed by nanoamps can't settle in a 0.6 us run.
     - The held runs hold ``vbn``, every ``gate_rect`` and every
       ``bias_clamp`` by sources, each replica output against its replica's
       source. Each moves by the log of its own diode's current over what
       the rest of the node asks of it (a replica's sinks, read from the
       devices), kept between the runs on either side of its zero. The
       solve ends when every held current is within the plan's limit and
       every node's step is 5 mV or less, then the nodes are released and
       the released run is judged. ``vneg`` is not held, against the plan:
       it settles by itself in 0.1 to 0.3 us, and held it carried its
       pumps' microsecond settling (1 to 9 nA run to run at -10 dBm, 44 to
       88 nA at 0 dBm, against its 0.74 nA limit), so no solve ended.
       Every held run starts from its conditions: it has a shunt of 10 pS
       from each node to ground, and runs again with the next shunt while
       ngspice's operating point falls back to the transient one, which
       ignores the conditions (it had in 1 to 6 of every 10 held runs of
       the clean-clone CI of commit abb7f62); where every shunt falls back,
       the conditions move by 0.1 mV and the shunts are tried again (one
       such deck converged at every move from -0.5 to +2 mV). The held
       runs hold ``nbias`` at the reference's value on the same rail, and
       start every replica output 30 mV over the offset that the last
       stage's replica gives without RF, with the bias mirror at its levels
       in that run, so the start follows the corner.
     - ``tests/test_held.py`` (a known zero, a small held current that is
       not enough, a clamp bias through a charging transient, coupled
       nodes, a moving store, a sink near its floor, no convergence);
       ``tests/test_rfbench.py`` (the shunt, the first shunt whose
       operating point converges, a run that falls back with every shunt,
       no shunt without conditions, the 0.1 mV move, the start from the
       bias without RF). The start-up run from zero
       offset at -10 dBm, tt, outside CI, reached the solved core current
       in about 50 us (``doc/failures/rectifier.rst``, Start-up from zero
       offset). Exists.
   * - R33
     - serious
     - With 12 um devices no match closes all three powers at every corner,
       and the compensation may lose only about 4 % at 0 dBm, ff_hot.
     - 24 um devices. The comparison with ideal offsets at the chosen
       match, at -16, -10 and 0 dBm and three corners, is in
       ``doc/failures/rectifier.rst`` (Compared with ideal offsets): at
       0 dBm, ff_hot, the compensation gives 150.8 uA against 164.5 uA
       (8 % short), so the 4 % is not met; ss_cold and ff_hot lose most,
       from the bias current's spread over corners.
     - ``pce_0dbm`` at every corner. Open.
