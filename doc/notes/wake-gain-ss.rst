Gain at the slow corners with tank code 6
=========================================

Symptom
-------
The first sign-off run with the wake bench (``signoff run
signoff/geltrimlna.toml`` in a fresh clone at 333ff44) failed wake_gain at
ss_hot with 11.21 dB against at least 12 dB, and read 12.51 dB at ss_cold. The
register wrote its frame correctly (0 readback errors) and the supply current
settled within 1.7 % of its datasheet value at every corner. A one-off .ac
run on the same extraction at ss_hot with bias 3 read 11.24 dB at 2.44 GHz
with tank code 6, against 17.66 dB with code 2, the code that the trim picks
there.

Cause
-----
The frame's tank code 6 is the fast corners' optimum, four steps above the
slow corners'. That detuning is the process spread of the tank itself, so it
does not shrink with the step size. Far from resonance the tank's impedance is
about omega Ld over twice the fractional detuning, and with Ld of 1.5 nH
(23 ohm) it left 6.4 dB less gain than at resonance. Bias code 3 costs another
0.7 dB against code 8.

Fix
---
Ld was raised to 2.0 nH at the same Q of 10 and RQ kept at 400 ohm, so the
loaded Q fell a little and the tank's impedance rose both at resonance and
away from it. The bank was scaled to three quarters (units of 153 fF, 8.6 um
square) and CFIX cut to 1.00 pF (22.2 um), so the step stays 6 % of the tank
capacitance. The same one-off .ac run on the new extraction reads 14.01 dB
at ss_hot and 15.36 dB at ss_cold with bias 3 and tank 6, and the trim still
picks codes 2, 4 and 6 at ss, tt and ff with a least gain after trim of
18.50 dB (ff_hot, iref_scale 1.15, ``signoff sim signoff/geltrimlna.toml trim
--corner ff_hot``). The one-off deck is ``tests/cases/review/tank_scan.sp``.
