Rectifier model
===============

The model is fitted at each corner by the ``model`` bench from held-rail
runs of the product's core (schematic) at three powers and two rails each.
The plan put the low power at -16 dBm.

Low-power points that do not settle
-----------------------------------

At tt, the -16 dBm held runs did not settle within the four continuations
that every RF bench allows, as ``sens_m16`` does not at tt either. Each run
below was warm-started from the -10 dBm end state of the same bench
(``signoff sim signoff/bairn.toml model --corner tt`` for the first two,
the same bench's functions on that run's netlist for the rest, schematic):

=================================  =======  ==========================================
Start of the -16 dBm offsets       Rail     End of the fourth continuation
=================================  =======  ==========================================
-10 dBm offsets as they are        0.5 V    0.80 uA, 1 of 57 unsettled: core current
                                            still rising, 0.6 % left
0.62 of the -10 dBm offsets        0.5 V    0.82 uA, 14 of 57 unsettled: every tune
                                            creeping by about 0.1 mV a trend step
0.62 of the -10 dBm offsets        0.9 V    0.21 uA, 1 of 57 unsettled: core current
                                            drift 0.64 %
=================================  =======  ==========================================

Cause: at -16 dBm the bleeds carry a few nA, so the offset units' slowest
time constant is several microseconds, far above the 0.7 us that the plan
asked of the units. The share 0.62 is where the offsets ended at -16 dBm
in the first run (0.60 to 0.65 of their -10 dBm values).

Fix: the bench fits at -13 dBm. From 0.8 of the -10 dBm offsets, the held
runs at 0.7 and 1.0 V each settled after one continuation at tt (6.03 and
4.31 uA, 484 CPU s for both). The model below -13 dBm, and the datasheet's
curves down to -20 dBm, are then the fitted equations carried beyond the
fitted points, and the datasheet says so. The core's slow start at low power
is open under ``vout_m16`` in ``signoff/pending``.
