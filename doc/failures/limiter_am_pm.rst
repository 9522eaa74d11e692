Limiter delay following its input amplitude
===========================================

The first ``lamp`` runs, with the first-cut limiter behind the split-dump array, moved OUT's delay by 1.75 deg at
tt, 5.60 deg at ss_cold and 3.71 deg at ff_hot between 0.96 and 1.04 of the sum's amplitude, against 0.27 deg.
OUT's duty cycle was 47.0, 46.7 and 37.0 %. The codes of the weight table spread the sum's amplitude over about
the same range, so codes with less amplitude came out late and the largest error at ss_cold was above half a step.

Cause
-----

The complementary stage had both input pairs on one gate level and both tails on the self-bias node, so its pfet
and nfet devices shared the supply as a CMOS inverter does. At 1.62 V and -20 C the two thresholds add up to about
the supply, and an operating point showed 14 uA in the stage, against 222 uA at tt and 769 uA at ff_hot. The
stage then amplified almost linearly and slowly, and X's edge, and the restoring inverter's delay behind it,
followed the slope of the input. An NMOS pre-amplifier alone ahead of that stage brought the figure down to
0.51, 1.96 and 0.24 deg. Splitting the figure by stage showed the starved stage and the restoring inverter each
carrying about half of it at ss_cold. More gain ahead did not remove it.

Fix
---

The stage's nfet half now has a tail of its own on VBN_W and takes its gates directly from a limiting stage, and
only the pfet half is coupled and biased at the self-bias point, with its tail on that node as before. Both
halves run in strong inversion at every corner, at about 200 uA. Ahead of it, the pre-amplifier (gates at VB_IN,
200 uA) feeds a dc-coupled limiting stage (300 uA, about 1 kohm loads), whose symmetric clipping turns the
amplitude into a shape that hardly depends on it. The limiting stage's loads were cut from about 1.8 to 1 kohm,
because its deeper swing drove the nfet half into triode and left 0.30 deg at ss_cold. The restoring inverter is
biased from a replica of itself. ``lamp`` then gives 0.09, 0.21 and 0.002 deg, with OUT's duty at 49.8, 49.5
and 50.3 %. It also prints the stage's own part (X against its time average) and the amplitudes of the
pre-amplifier and the limiting stage, which were 205, 332 and 115 mV and 230, 270 and 167 mV a side at tt,
ss_cold and ff_hot.
