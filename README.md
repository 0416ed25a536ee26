# Bairn

Bairn is a 2.45 GHz RF energy-harvesting front end on IHP SG13G2 for a
battery-free wearable patch. It turns the signal at a 50 Ω port into a storage
rail of 1.0 to 2.0 V and a power-good flag that the patch's sensor logic can
trust. The rectifier is a four-stage PMOS Dickson chain whose gate bias comes
from auxiliary rectifiers beside each device (self-calibrated threshold
compensation). A coil L-match, a shunt limiter, a nanowatt reference and a
hysteretic power-good comparator complete it.

```
 50 Ω port ──pad──┬── coil 14 nH, Q 20 ──┬── rf ──┬── rectifier_core ─────────────┬── rail ──┬── limiter
                  │                       │        │  4 lv PMOS stages, each main  │  100 nF  ├── reference ── vref, nbias
               150 fF                   30 fF      │  device with its own offset   │ external ├── pgood ── pgood
              (pad, ESD)           (coil, wires)   │  generator, calibrator and    │          │   (rhigh divider, hysteresis)
                                                   │  dummy load                   │          └── 20 pF cap_cmim
                                                   └───────────────────────────────┘
```

## Results

Every figure below comes from the schematic (no block is drawn yet), at the
typical corner (tt, 27 C).

| Row | Limit | Typical figure | Run | Status |
|---|---|---|---|---|
| `pce_m10` | 15 % or more | 15.68 % | CI run | met at tt, open at the other corners |
| `pce_m10_stretch` | 20 % or more | 15.68 % | CI run | stretch, missed |
| `pce_0dbm` | 20 % or more | 10.21 % | CI run | missed |
| `vout_m16` | 1.0 V or more | no figure, the offsets do not settle at -16 dBm | CI run | open |
| `rail_0dbm` | 2.0 V or less | 1.783 V | CI run | met at tt and ff_hot, open at ss_cold |
| `oxide_0dbm` (own row) | 1.65 V or less | 1.41 V, a main clamp device | CI run | met at tt and ff_hot, open at ss_cold |
| `function_tt_charge` | 0 uA or more | 10.11 uA | CI run | met |
| `function_tt_flag` | 0.9 or more | 1.00 | CI run | met |
| `iq` | 300 nA or less | 112.3 nA | CI run | met |
| `pg_rise` | 1.1 to 1.5 V | 1.310 V, 3 sigma 21 mV | CI run, 20 samples | met at tt, open at ff_hot |
| `pg_hyst` | 40 to 100 mV | 73.1 mV, 3 sigma 1.1 mV | CI run, 20 samples | met at tt, open at ff_hot |
| `pg_low_start` | 0.2 V or less | 6.3 mV | CI run, 20 samples | met at tt, open at ff_hot |
| `pg_ripple` | 0.9 or more | 0.989 | CI run | met at every corner |
| `limiter_idle` (own row) | 20 nA or less at 1.5 V | 6.08 nA | CI run | met |
| `limiter_leak` (own row) | 10 uA or less at 1.55 V | 0.0081 uA | CI run | met at every corner |
| `limiter_clamp` (own row) | 1.97 V or less at 300 uA | 1.847 V | CI run | met at every corner |
| `ref_drift` | 150 ppm/C or less | 1821 ppm/C | CI run | stretch, missed |
| `ref_startup`, `limiter_stability` | | not built yet | | open |
| `model_agreement`, `model_charge` | | not built yet | | open |

"CI run" is `.ci/run` on a fresh clone of this design, which runs
`signoff run signoff/bairn.toml` at every corner (34 minutes of wall time on
8 cores). `signoff/pending` gives the figures at the other corners and the
reason for each open row.

## Blocks

| Block | Ports | File |
|---|---|---|
| `bairn` | `rf_in rail pgood vss` | `circuits/bairn.sp`, the top with 20 pF of rail decoupling |
| `lmatch` | `rf_in rf vss` | `circuits/lmatch.sp`, series coil of Q 20 with pad and coil estimates |
| `rectifier_core` | `rf rail vss` | `circuits/rectifier_core.sp` |
| `limiter` | `rail vss` | `circuits/limiter.sp` |
| `reference` | `rail vref nbias vss` | `circuits/reference.sp` |
| `pgood` | `rail vref nbias pgood vss` | `circuits/pgood.sp` |

The external 100 nF storage capacitor is an application requirement and must
be on the rail before RF arrives. The limiter and every rail figure here
assume it.

## Getting started

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`),
Python 3.10 or later, GNU make, and `signoff`, the sign-off tool that this
project is judged by. On a fresh machine these two commands set up and run
everything:

    make sim     # the whole front end at the typical corner (bench frontend)
    make test    # the Python tests and the whole sign-off run

Both install the Python packages of `requirements.txt` into `build/venv`
first. CI runs `.ci/run`, which installs the Debian packages it needs, runs
`make test`, prints `signoff/pending` and fails unless the sign-off ends in
SIGNOFF PASS or SIGNOFF OPEN.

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
`frontend` are command benches in `bairn/rfbench.py`. Each holds the rail at
two voltages that bracket the operating point, takes the limiter and monitor
current from a short run at the same voltages, crosses the core's current
with the load line, and confirms the crossing within 1 % with a free run of
the whole front end. Every compensation node starts at zero offset from its
reference node in the held runs, and a run fails if the offset of any
`tune`, `cal` or gate node moves by more than 2 mV over the last 200 RF
cycles. With the limiter and monitor as the only load (`clamp_0dbm`), the
limiter's current is crossed on a log scale, and the free run carries the
100 nF storage capacitor, because the limiter's loop is far slower than the
run. `frontend` also settles the monitor alone for 100 us from a low flag
at the lowest rail of its RF run, so a flag that should fall can't pass on
its starting state.

## Documents

- `doc/design_review.rst`: the review of the plan, each finding with its fix
  and the run that covers it.
- `doc/failures/`: design failures of each block, with cause, fix and every
  attempt at a limit that is still missed.
