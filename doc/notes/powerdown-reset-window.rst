Power-down current below zero at ss_cold
========================================

Symptom
-------
The sign-off run after the tank change (``signoff run
signoff/geltrimlna.toml`` in a fresh clone at de0b9fc) read the power-down
current at the reset codes at ss_cold as -0.031 uA, a current back into the
supply, where the run before it had read 0.001 uA. A copy of the same deck
run by hand read 0.005 uA, and the windows after the two frames agreed with
the sign-off run within 0.1 %.

Cause
-----
The register's shift stages (edfxtp cells) have no reset. In the operating
point from which the transient starts at ss_cold, the outputs of stages 3 and
7 sat at 0.13 V (of the three that were printed) and the supply drew 1.28 uA
of crossover current. At -40 C those nodes
were still moving in the reset window, 20 to 60 ns after reset, so the window
held the tail of that settling rather than leakage, and its value depended
on the time steps.

Fix
---
The powerdown bench now holds reset for 440 ns and shifts eight zeros in at
50 MHz first, in a frame that closes inside reset and is discarded. Every
later event moved by 400 ns. With that, ``signoff sim
signoff/geltrimlna.toml powerdown --corner ss_cold`` reads 0.0018 uA at the
reset codes, 0.0025 uA after all ones and 0.0023 uA after all zeros, and the
codes at the pins are the words written. At ff_hot, where the row is judged,
the three windows read the same as before (0.145, 0.228 and 0.123 uA).
