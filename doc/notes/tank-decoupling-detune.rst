Tank pinned at code 7 with the decoupling
=========================================

Symptom
-------
With the supply model in every bench and the two decoupling tiles in the
core, the trim bench picked tank codes 3, 5 and 7 at ss_hot, tt and ff_cold
(``signoff sim signoff/geltrimlna.toml trim --corner CORNER --samples 0``),
so the fast corner had no step left. The gain after trim was 16.9 to 17.3 dB.

Cause
-----
Above the supply resonance (0.63 GHz) VDD is capacitive: 1.57 - j2.02 ohm at
2.44 GHz with the tiles on 1 nH. In series with the load inductor's
j30.7 ohm it makes Ld act about 7 % smaller, so the tank needs one unit more
capacitance. The resistive part adds to Ld's own 3 ohm, which is where most of
the gain went against the ideal supply (19.48 dB at tt before).

Fix
---
CFIX is 1.14 pF (23.7 um) instead of 1.00 pF, one unit more, and the plate's
strap to the bottom edge follows its side. The trim bench then picks codes 2,
4 and 6 at ss_hot, tt and ff_cold, with 16.8 to 17.1 dB of gain after trim.
