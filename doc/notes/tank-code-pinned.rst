Fast corners pinned the tank code at 7
======================================

Symptom
-------
With a bank of 27 % of the tank capacitance (Ld of 1.0 nH, 165 fF steps), and
again with 32 % (Ld of 1.5 nH and RQ, 130 fF steps), the trim bench picked tank
code 7 at ff_hot and ff_cold in the sign-off run, while ss_hot and ss_cold
picked codes 1 and 2. The flatness after trim at ff was 0.61 to 0.65 dB, still
inside the row, but the bank had no step left.

Cause
-----
The trim runs at 27 C and 1.8 V, and the procedure judges the output
amplitude for a fixed source, which includes the slope of the input match.
Its optimum at the fast corner lies 2.5 to 3 steps above the one at tt, and at
the slow corner 1.5 to 2 below, so a bank centred on tt with 3.5 steps each
way runs out at ff.

Fix
---
The units were enlarged to 204 fF with 80 um switches, 1.20 pF or 42 % of the
tank capacitance in steps of 6 %, and CFIX was cut to 1.72 pF to keep the tt
optimum between codes 3 and 4. The sign-off run now picks codes 2, 4 and 6 at
ss, tt and ff, with 0.77 dB of flatness after trim at worst. RQ keeps the
loaded Q near 6, so the larger step costs little flatness.
