Monitor
=======

The monitor is two blocks. The reference (``reference rail vref nbias vss``)
is a self-biased subthreshold current generator in sg13_hv. Its ``x`` node
carries a PTAT step of about 134 mV across a string of ten long triode NMOS,
and ``vref`` is that step plus the gate-source voltage of a long NMOS pair
(``XMC1``, ``XMC2``). A start-up path pulls the mirror gate down while the
resistor gate (``gate``) is low, and stops once the core runs.

The power-good block (``pgood rail vref nbias pgood vss``) compares the tap of
a 24-unit rhigh divider with ``vref``. The flag switches two units at the
bottom of the divider for the hysteresis. A ready detector holds the gain stage
low until ``vref`` is within about 80 mV of its settled value, and an off PMOS
holds the detector in its not-ready state while there is no ``nbias``. Two MOS
capacitors keep the buffer in its flag-low state while the rail rises faster
than its picoamp currents can follow.

Typical corner
--------------

All figures come from the schematic, with ``signoff sim signoff/bairn.toml
BENCH --corner tt --samples 0``.

==================  ==============  ============  ================
Figure              Limit           Figure        Bench
==================  ==============  ============  ================
``rise_v``          1.1 to 1.5 V    1.3071 V      ``ramp``
``hyst_v``          0.04 to 0.10 V  0.0729 V      ``ramp``
``early_max_v``     0.2 V or less   0.0049 V      ``ramp``
``pg_min_frac``     0.9 or more     0.9887        ``ripple``
``total_na``        300 nA or less  112.3 nA      ``iq``
``ppm_per_c``       150 or less     1820.7        ``refdrift``
==================  ==============  ============  ================

The reference core draws 34.0 nA at 1.5 V and ``vref`` is 0.7738 V (``iq``,
``tt``). The 20 mismatch samples of ``ramp`` at ``tt`` were run one by one as
hand copies of the signoff deck (mismatch libraries, seeds 1 to 20). All 20
finished. They gave ``rise_v`` 1.3100 V with a sigma of 7.3 mV (1.288 to
1.332 V at 3 sigma), and ``hyst_v`` 73.1 mV with a sigma of 0.4 mV.

On the 2 V/ms charge from an empty rail the flag rose at a rail of 1.328 V
(``ramp``, ``tt``), against 1.234 V for the slow falling threshold. Over the
20 samples the fast rise came at 1.317 to 1.357 V and stayed at least 92 mV
above each sample's own falling threshold. Comparator delay moves the
thresholds by about 2 mV at most. A hand run of ``ramp`` at half the slope (25 V/s)
gave 1.3064 V rising and 1.2353 V falling, against 1.3071 V and 1.2343 V at
50 V/s.

Transient runs stopped with a timestep too small
------------------------------------------------

As first run, ``iq`` stopped at 0.45 ms with "timestep too small, trouble with
node rail" during the reference start-up. ``ramp`` stopped in 10 of the 20
mismatch samples at ``tt``, at the flag edges (26 ms and 49 ms) or at the
reference start-up (10 ms). Later ``refdrift`` stopped in the same way at four
of its eight temperatures.

Each stop comes at a fast internal event (the regenerative flag edge or the
start-up kick) taken with a long maximum step. The runs are chaotic in this:
any change to the tolerances or to the circuit moves the failures to other
samples. The following were tried on the 20 samples and the nominal run, or
on the samples that had stopped before. Each left at least one run stopped.
The intermediate comparator had its two flag capacitors as cap_cmim, or none
at all for the trap run.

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

Wire estimates on every internal node of both blocks did not cure the stops
either.

Fix: the decks use the default tolerances and cap the step at 2 us on the
slow ramp, 1 us on the start-up transients of ``iq`` and ``refdrift`` and
200 ns while ripple is applied. With this all 20 samples and the nominal run
of ``ramp`` at ``tt`` finished. ``ramp`` then takes 45 to 55 CPU seconds a run.

Note that a cap_cmim has a 55 mOhm series resistor in the kit's model, so a
small one makes a femtosecond node. Samples stopped more often with two
24 fF cap_cmim inside the comparator than without them, so the comparator uses
MOS capacitors instead.

Flag at 0.13 V on the fast charge
---------------------------------

On the 2 V/ms charge the flag reached 0.051 V at a rail of 0.51 V (``ramp``,
``tt``) and 0.126 V in mismatch sample 11. Below about 0.6 V the buffer devices
carry picoamps, so ``flagb`` lagged the rail (0.37 V at a 0.52 V rail) and the
output stage pulled the flag up.

Fix: an sg13_hv PMOS capacitor (4 by 4 um) from the rail to ``flagb`` and an
NMOS capacitor of the same size from ``stage`` to ``vss``. The fast charge now
peaks at 3.8 mV and ``early_max_v`` is 4.9 mV (``ramp``, ``tt``), with 4.2 to
6.3 mV over the 20 samples.

Drift and ripple decks
----------------------

``refdrift`` did not run, because it set the temperature with ``set temp``
from a vector expression that ngspice could not expand. It now uses ``option
temp`` in the loop and keeps every plot, because ``destroy all`` also dropped
the vectors that collect the results.

``ripple`` ran for more than 3 CPU minutes. Its zero-amplitude ripple source
put a breakpoint every 0.5 us into the threshold run, and the hold run capped
the step at 2 ns over its whole 2.1 ms. The ripple now starts after the end of
the threshold run, and the hold run caps the step at 200 ns. The deck takes
about 50 CPU seconds.

Reference drift (open, stretch row)
-----------------------------------

``ppm_per_c`` is 1820.7 ppm/C against 150 (``refdrift``, ``tt``). ``vref``
falls from 0.8053 V at 0 C to 0.7084 V at 70 C, about -1.4 mV/K, which is three
times the residual coefficient that the plan expects. The core current falls
from 43.7 nA to 19.6 nA over the same range, so the triode MOS resistor does
not turn the PTAT step into a PTAT current. No attempt at this row has been
made yet.

Locked corners
--------------

These figures come from the schematic, bench ``ramp`` with ``--samples 0``.
The design was not tuned for these corners.

=================  ===========  ==========  ==============
Figure             ``ss_cold``  ``ff_hot``  Limit
=================  ===========  ==========  ==============
``rise_v``         1.4583 V     0.9029 V    1.1 to 1.5 V
``hyst_v``         0.0809 V     -0.0783 V   0.04 to 0.10 V
``early_max_v``    0.0052 V     0.998 V     0.2 V or less
=================  ===========  ==========  ==============

At ``ss_cold`` the fast charge raised the flag at 1.474 V, against 1.377 V
for the slow falling threshold.

Flag rises at 0.9 V on the slow ramp at ``ff_hot`` (open)
---------------------------------------------------------

On the slow ramp at ``ff_hot`` the flag rose at a rail of 0.903 V and fell
again at 0.981 V, so the deck reads these edges as the thresholds. A hand run
of the same ramp shows the cause. From a rail of 0.5 V to 0.88 V the core
sits in a partial state, with ``nbias`` at about 0.3 V (0.42 V when settled)
and ``vref`` pulled up with the rail (0.73 V at a 0.82 V rail). The ready
detector reads that high ``vref`` as settled and releases at once. When the
core then starts at 0.9 V, ``vref`` drops to 0.52 V while the tap is at
0.53 V, and the comparator raises the flag. The true rising edge of that run
came at 1.074 V, because ``vref`` settles at 0.629 V at ``ff_hot``. This is
also below the 1.1 V limit before any mismatch.

The ready detector compares ``vref`` only with a copy of the core current, and
that comparison does not tell a settled core from one whose ``vref`` floats
high. At ``tt`` the same detector also releases during the ``vref`` overshoot
of the start-up kick (0.715 V at 0.36 ms on the fast charge), before the dip to
0.54 V. The flag stays low there only because the tap is still below
``vref``. A detector that holds the flag low while ``vref`` is either above or
below a replica of the ``vref`` branch biased from the core current would
cover both cases. The spread of ``vref`` (0.629 V at ``ff_hot``, 0.863 V at
``ss_cold``, against 0.774 V at ``tt``) must come down for the threshold row
at the corners. No attempt at either has been made yet.
