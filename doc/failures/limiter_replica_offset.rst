Replica inverter off its inverter's threshold
=============================================

With a restoring inverter of 6/2 um and a shorted replica of half its width, an operating point of ``lloop`` at
ss_cold had the inverter's output at 0.33 V while its input sat exactly at the replica's node (0.73 V), where
both should be equal. ``lamp`` at ss_cold then also drifted for about 80 ns: the coupled input's mean was still
12 mV from the replica's node 64 ns into the run.

Cause
-----

The replica's 3/0.18 pfet and 1/0.15 nfet were narrower than the inverter's devices, and the narrow-width shift
of the threshold put the replica about 30 mV off the inverter. At ss_cold the half-width replica also carried
only about 1 uA, so its node and the 160 kohm coupling resistor settled with a time constant of about 20 ns.

Fix
---

The inverter is drawn as two fingers of 3/0.18 and 1/0.15, and the replica repeats it finger for finger. The
coupling resistor is 80 kohm. The coupled input then settles to within 1 mV of the replica's node by 50 ns at
ss_cold. The replica draws 2 uA there, 34 uA at tt and 124 uA at ff_hot, and nothing in sleep.
