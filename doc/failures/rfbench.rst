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
