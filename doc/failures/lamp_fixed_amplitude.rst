Limiter AM-PM bench with a fixed tap amplitude
==============================================

``lamp`` drove stage 0's taps with a sine whose amplitude and common mode were written into the deck for each
corner (265 mV and 1.27 V at tt, 357 mV and 1.00 V at ss_cold, 198 mV and 1.60 V at ff_hot) and chosen by the
supply alone.

Cause
-----

The figures were read off whole-chain runs made before the array was drawn, the same hazard as ``quad``'s fixed
control current (``doc/failures/quad_window.rst``). The extracted array loads the taps differently, and a corner
chosen by its supply gives the wrong drive at a crossing with the other supply (fast devices at 1.62 V took the
slow corner's figures). The row holds the limiter to +-4 % around the sum's amplitude, so a drive 4 % off the
real one moves the whole window. At tt the ring with the extracted array gives 276.4 mV and 1.243 V: the fixed
drive was 4.1 % low.

Fix
---

``lamp`` is a command bench (``benches/lamp.tcl``). It searches the control current for f_op on the analog chain,
as ``rot`` does, and the search's last ring run measures stage 0's amplitude a side and common mode at code 0 with
the array as its load; the deck body ``benches/lamp.sp`` takes them. One ``signoff sim signoff/diophase.toml lamp
--corner tt`` on 2026-12-23: tap 276.38 mV at 1.2432 V, sum 65.1 mV a side, AM-PM 0.097 deg (the fixed drive gave
0.093 deg in the CI run of commit ec9adcf). The two ring runs add about three minutes of one thread a corner.
