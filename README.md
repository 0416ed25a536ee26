# Bairn

Bairn is a 2.45 GHz RF energy-harvesting front end on IHP SG13G2 for a
battery-free wearable patch. It turns the signal at a 50 Ω port into a storage
rail of 1.0 to 2.0 V and a power-good flag that the patch's sensor logic can
trust. The rectifier is a four-stage PMOS Dickson chain. Each main device's
gate bias comes from a narrow replica of it, biased by a copy of the
reference's current, so that the offset follows the device's threshold over
the corners. Two auxiliary rectifiers fed from `rf` complete the
compensation: an offset generator pumps a rail below vss for the gates of
stage 1, and a calibrator biases the replicas before the rail runs the
reference (the self-calibrated threshold compensation). A coil L-match, a shunt limiter, a nanowatt reference and a
hysteretic power-good comparator complete it. The datasheet,
[`doc/datasheet.rst`](doc/datasheet.rst), gives the pins, the application
circuit, the operating modes, every figure and the curves.

```
 50 Ω port ──pad──┬── coil 11.7 nH, Q 20 ──┬── rf ──┬── rectifier_core ──────────────┬── rail ──┬── limiter
                  │                         │        │  4 lv PMOS stages, each main   │  100 nF  ├── reference ── vref, nbias
               150 fF              20 fF cap_cmim    │  device biased by its own      │ external ├── pgood ── pgood
              (pad, ESD)           and 30 fF wires   │  replica at the reference's    │          │   (rhigh divider, hysteresis)
                                                     │  current; offset generator     │          └── 20 pF cap_cmim
                                                     │  (vneg) and calibrator         │
                                                     └────────────────────────────────┘
```

## Results

The rectifier core runs on replica offsets biased by a copy of the
reference's current (`circuits/rectifier_core.sp`), and the match is
completed by a shunt cap. Every figure in this table comes from `.ci/run`
on a clean clone of commit 38bbc2e (empty HOME, green, 54 minutes
on 8 cores), schematic, but for the function, `iq`, `pg_*`,
`ref_startup`, brown-out and `ref_drift` rows, which come from `signoff
sim` of each bench at each corner on commit 27d17f3, after the reference's
start-up sense changed; the threshold rows run over 20 fixed-seed mismatch
samples (mean and 3 sigma). The RF rows' held-run currents are those of
the earlier clean-clone CI of c48937b to every digit printed. No row of
this table runs on an extracted layout; the drawn core is the earlier one
(see Layout).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| `pce_m10` | 15 % or more | no figure: 0.85 and 1.0 V settled, 1.15 V still creeping (crossing near 1.02 V, about 21 %) | no figure, solve open | no figure, still creeping | open |
| `pce_0dbm` | 20 % or more | no figure, still creeping | no figure, still creeping | no figure, solve open (125.2 uA at 1.4 V, a miss) | open |
| `vout_m16` | 1.0 V or more | no figure, solve open (1.11 uA at 0.9 V, near the load line: a miss) | no figure, solve open | no figure, `vneg` still creeping (0.758 uA at 0.9 V, a miss) | open |
| `rail_0dbm`, `oxide_0dbm` (own row) | 2.0 V, 1.65 V or less | no figure, still creeping | no figure, still creeping | no figure, solve open | open |
| `function_tt_charge`, `function_tt_flag` | 0 uA, 0.9 | 11.93 uA, 1.00 | | | met |
| `function_charge`, `function_flag` | 0 uA, 0.9 | 11.93 uA, 1.00 | 11.38 uA, 1.00 | 8.05 uA, 1.00 | met |
| `iq` | 300 nA or less | 130.0 nA | | | met |
| `pg_rise` | 1.1 to 1.5 V | 1.282 to 1.367 V | 1.361 to 1.447 V | 1.191 to 1.275 V | met |
| `pg_hyst` | 40 to 100 mV | 78 to 81 mV | 83 to 87 mV | 71 to 75 mV | met |
| `pg_low_start` | 0.2 V or less | 2.1 mV | 2.7 mV | 5.8 mV | met |
| `pg_ripple` | 0.9 or more | 0.973 | 0.974 | 0.970 | met |
| `ref_startup` | 1 % or less | 0.0 % | 0.0 % | 0.0 % | met |
| `limiter_stability` | 45 deg or more | 77.5 deg | 66.3 deg | 84.5 deg | met (lowest of 1 to 500 uA) |
| `limiter_idle` (own row) | 20 nA or less | 6.08 nA | | | met |
| `limiter_leak` (own row) | 10 uA or less | 0.008 uA | 0.003 uA | 0.021 uA | met |
| `limiter_clamp` (own row) | 1.97 V or less | 1.847 V | 1.868 V | 1.892 V | met |
| `brownout_rise` (own row) | 1.1 to 1.5 V | 1.322 V | 1.401 V | 1.230 V | met |
| `brownout_vref` (own row) | 1 % or less | 0.0 % | 0.0 % | 0.0 % | met |
| `brownout_drain_rise` (own row) | 1.1 to 1.5 V | 1.320 V | | | met |
| `ref_drift` | 150 ppm/C or less | 206 ppm/C | 206 ppm/C | 207 ppm/C | stretch, missed |
| `model_agreement`, `model_charge` | 15 %, 50 ms | no figure | no figure | no figure | open, the model bench needs `pce_m10` |

In the same CI run, "solve open" means that the slow-node solve of a held
rail did not end within its ten runs, and "still creeping" that the
released run still moved after four continuations. Held-run currents,
which are not row figures: `pce_m10` at tt settled at 23.42 uA on the held
0.85 V rail and 20.82 uA on the 1.0 V rail, where 50 kohm and the monitor
take about 20.2 uA, and gave 18.14 uA at 1.15 V (still creeping), so its
crossing lies near 1.02 V, about 21 % PCE; at 0.85 V it gave 19.92 uA at
ss_cold (solve open) and 22.42 uA at ff_hot (still creeping), against
17.3 uA; `pce_0dbm` on the held 1.4 V rail 154.1 / 161.6 / 125.2 uA at tt
/ ss_cold / ff_hot against 140 uA; `sens_m16` on the held 0.9 V rail 1.11
/ 0.41 / 0.758 uA against about 1.07 uA of load and monitor. What stops
the figures at -16 dBm and at ss_cold is stage 1's clamp bias, which must
sit about 0.25 V below vss while `vneg` is only 0.2 to 0.3 V deep there;
elsewhere it is nodes that still move by 0.05 to 0.6 mV a trend step
after four continuations
([`doc/failures/rectifier.rst`](doc/failures/rectifier.rst), Attempts on
the reference's bias). `signoff/pending` gives every open row with its
reason. At -10 dBm and 1.55 V (`frontend`, same run) the power splits into
15.3 % reflected, 25.1 % lost in the coil and a core efficiency of 31.5 %
at tt, 19.5 / 28.8 / 34.6 % at ss_cold and 12.1 / 21.6 / 19.4 % at ff_hot,
with the core's input at 1.94 kohm parallel 267 fF at tt. The eight
replicas take 18.5 / 11.4 / 36.9 nA (tt / ss_cold / ff_hot, 0.10 to 0.45 %
of the load current), and `vneg` is -386 / -216 / -480 mV. The bias itself
is 1.73 / 2.28 / 3.16 nA at ss_cold / tt / ff_hot, which gives stage 4 an
offset of 0.363 / 0.301 / 0.223 V without RF (`signoff sim
signoff/bairn.toml replica_bias --corner CORNER`, outside CI, schematic).
From zero offset, at -10 dBm and tt with the rail held at 0.85 V, the
calibrator's bias of the earlier commit abb7f62 reached the solved core
current in about 50 us (one run outside CI, same failure notes, Start-up
from zero offset); that run has not been repeated on the reference's bias.

Rectifier mismatch (`make mismatch`) was last run on the earlier core and
not on the replica core.

## Blocks

| Block | Ports | File |
|---|---|---|
| `bairn` | `rf_in rail pgood vss` | `circuits/bairn.sp`, the top with 20 pF of rail decoupling |
| `lmatch` | `rf_in rf vss` | `circuits/lmatch.sp`, L-match: series coil of Q 20 and a shunt cap_cmim, with pad and coil estimates |
| `rectifier_core` | `rf rail nbias vss` | `circuits/rectifier_core.sp`; `nbias` from the reference sets the replicas' bias |
| `limiter` | `rail vss` | `circuits/limiter.sp` |
| `reference` | `rail vref nbias vss` | `circuits/reference.sp` |
| `pgood` | `rail vref nbias pgood vss` | `circuits/pgood.sp` |

The external 100 nF storage capacitor is an application requirement and must
be on the rail before RF arrives. The limiter and every rail figure here
assume it.

## Getting started

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`),
Python 3.10 or later, GNU make, Magic and KLayout (with `$PYTHON_EXE`
pointing at a Python that has the `klayout` module), and `signoff`, the
sign-off tool that this project is judged by. On a fresh machine these two commands set up and run
everything:

    make sim     # the whole front end at the typical corner (bench frontend)
    make test    # the Python tests and the whole sign-off run

`make sim` prints the bench's progress as it runs (about five minutes on one
core) and ends with its figures and what each means for your design.

Both install the Python packages of `requirements.txt` into `build/venv`
first. CI runs `.ci/run`, which installs the Debian packages it needs, runs
`make test`, prints `signoff/pending` and fails unless both sign-off
configurations end in SIGNOFF PASS or SIGNOFF OPEN.

## Sign-off

`signoff run signoff/bairn.toml` judges every row of the specification at
the typical, slow and cold (0 C, 1.0 V) and fast and hot (70 C, 2.0 V)
corners. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which holds each unmet row with its best figure and each
part that is not built yet. While you work on a block, run one bench at one
corner:

    signoff sim signoff/bairn.toml pce_m10 --corner tt

The RF rows (`pce_m10`, `pce_0dbm`, `sens_m16`, `clamp_0dbm`) and
`frontend` are command benches, started by `bairn/rfbench.py`: the held
runs and the slow-node solve are in `bairn/held.py`, the crossing and the
free run in `bairn/freerun.py`, the reports in `bairn/rfreport.py`, and the
core is found by `bairn/coremap.py` from its subcircuits' names and ports.
Each bench holds the rail at two voltages that bracket the operating point,
takes the limiter and monitor current from a short run at the same
voltages, crosses the core's current with the load line, and confirms the
crossing within 1 % with a free run of the whole front end.

The core's slow nodes (`vbn`, `gate_rect_*` and `bias_clamp_*`,
`held.SLOW_NODES`) are solved, not waited for. Every held rail holds each
of them with a voltage source, a replica output against its replica's
source so that the held value is the offset itself. Each moves by the log
of its own diode's current over what the rest of the node asks of it (a
replica's sinks, read from the devices' drain currents with the direction
taken from their terminals), kept between the runs on either side of its
zero. `vneg` settles by itself within 0.3 us and follows the generator's
pumps, so it is started from a guess and judged, but not held. The solve
runs at most ten times and ends when every mean source current over the
last 200 RF cycles is below what would move its node 2 mV over those
cycles, on the node's capacitance in the netlist (capacitors and cap_cmim
on the net, w times l times the kit's oxide capacitance for each gate on
it, and for a clamp bias the clamp gate that it feeds through the gate
resistor), and every node's next step would be 5 mV or less. A solve that
doesn't end there gives no figure. The nodes are then released from their
solved values, and the run is continued from its own end state, at most
four times, until it is settled: every slow node, every clamp gate, every
stage store and the core's current drifts by under 2 mV (0.5 %) over the
last 200 RF cycles, has a flat or monotone, shrinking trend, and has under
5 mV left to go by extrapolation. An unsettled run names what failed, with
its numbers. The later held rail starts from the settled state of the
first, with every offset kept, and is solved again. `frontend` solves the
slow nodes on a held 1.55 V rail before its free run.
A continued run restarts where the coil's current
is continuous. Every held run starts from its initial conditions through an
operating point with those nodes held. Each gets a shunt from every node to
ground, the first of 10, 33, 100, 3.3 and 1 pS with which that operating
point, run alone, converges; if none does, or the run's own operating point
still falls back to ngspice's transient one, which ignores the conditions,
the bench stops.

The free run also fails if the rail's net current is more than 2 % of the
load current. Every RF bench prints its power budget, the core's input as
R_in parallel C_in at 2.45 GHz (from the coil current less the match's
capacitance at `rf`), each main device's mean drain-to-gate voltage beside
its replica's source-gate voltage (or `vneg`), the replicas' total current
read from their sinks' drain currents, `vneg`, `vbn`, and the CPU seconds
of each ngspice run. With the limiter and monitor as the only load
(`clamp_0dbm`), their load is run at 17 rails across the bracket and
crossed on a log scale, and the free run carries the 100 nF storage
capacitor, because the limiter's loop is far slower than the run.
`frontend` also settles the monitor alone for 100 us from a low flag at the
lowest rail of its RF run, so a flag that should fall can't pass on its
starting state.

## Rectifier model

`model/bairn_rectifier.va` is a Verilog-A model of the rectifier with its
match: the averaged current into the rail against the available port power
(the voltage on its `pav` pin, in dBm) and the rail voltage. It is a
compensated Dickson: each of the four stages gives twice the amplitude that
the match brings to the core, less what a compensated stage still loses,
behind an output resistance that falls with power. The amplitude grows more
slowly than the root of the power once the core loads the match (`p_sat`). `make model` compiles it
with OpenVAF, and `bairn/rectmodel.py` holds the same equations in Python and
the fit.

The `model` bench (`bairn/modelbench.py`) fits the model at each corner. It
measures the transistor monitor's rising threshold on a slow ramp, runs
`pce_m10` on transistors (two held rails and a free run at -10 dBm into
50 kohm), and holds the rail at two voltages at -16 and at 0 dBm, each power
warm-started from the -10 dBm state. It holds the rail at -13 dBm rather than
-16 dBm, because at -16 dBm the core's offsets still creep after four
continuations at tt (`doc/failures/model.rst`). It prints the fitted parameters and the
model's error at each fitted point, then runs the compiled model in
ngspice: its PCE at -10 dBm into 50 kohm against the transistors'
(`model_agreement`), and the time to charge 100 nF from 0 V to the measured
threshold at -10 dBm, with the limiter and monitor on the rail
(`model_charge`).

## Layout

The product's replica core is not drawn yet. What `layout/` draws is the
earlier core with per-device offset units, kept with its tools for the
replica core's drawing.

The earlier rectifier core is drawn by `layout/rectifier_core.tcl` with the kit's Magic
device generators (`make layout`). `signoff/rectifier_core.toml` finds it DRC
clean and LVS matched (160 devices), and LVS catches its planted fault. The
drawn core holds the next core (`layout/rectifier_core.sp`): offset units with
two-stage generators and one bleed diode, which settle in about 1.5 us in
held runs of the schematic. It extracts 90.1 fF of wiring on `rf` and 6.7 to
7.7 fF on each pumped node of the units (extracted, capacitance only). Even
that much on the pumped nodes stops the generators' start at the product's
coil: held runs of the extracted core give at most 5.89 uA at -10 dBm and
1.0 V after 2.5 us (9 nH, tt) and 0.49 uA at 12 nH, against 15.39 uA at
12 nH with the pumped nodes' wiring left out. So the product's rows still run
on the first core's schematic (`doc/failures/rectifier.rst`, Pumped nodes
drawn short).

`signoff/rectifier_core.toml` also holds the drawn core's own row,
`core_m10`: a held-rail run of the extracted core with the product's match
at -10 dBm, where the core must give 17.3 uA into a rail held at 0.866 V
(the current at which 50 kohm takes 15 % of the available power). It gave
1.23 uA at ff_hot and no figure at tt and ss_cold (`signoff run
signoff/rectifier_core.toml` in the same `.ci/run`, extracted), because the
extracted core's offsets rise from zero over several microseconds, and it
is listed in `signoff/pending`.

`make extracted` writes the drawn core's netlist for simulation: Magic's
extraction from `signoff extract`, with the fingers of each device joined by
`bairn/fingers.py` (120 fingers into 80 devices), so a held run costs about
what the schematic does. The RF benches accept such a flat core: they find
its slow nodes and devices in the schematic (`--schematic`) and name them as
the extraction does (`xs1/gate_clamp` becomes `xs1_gate_clamp`), and a
replica's sink by its model and nets. `core_m10` signs off on
this netlist (the configuration's `extracted` key), which keeps all of
Magic's capacitance.

![Rectifier core layout](doc/rectifier_core.png)

## Documents

- `doc/datasheet.rst`: the datasheet, with the figures of the sign-off run,
  the curves (`make plots` draws them from the last sign-off run), the
  absolute maximum ratings (`make ratings`, outside CI) and the model's error
  budget.
- `doc/design_review.rst`: the review of the plan, each finding with its fix
  and the run that covers it.
- `doc/failures/`: design failures of each block, with cause, fix and every
  attempt at a limit that is still missed. `layout.rst` covers the layout
  flow and its DRC and LVS traps.
