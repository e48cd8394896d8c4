Cascode DIBL skewed the bias ratio
==================================

Symptom
-------
With M2, its replica MR2 and the cascode gate diode MC at L = 0.15 um, the bias
bench at tt read I(15)/I(8) of M1 as 1.2023, 0.29% under 41/34, which is more
than the 0.25% the trim range can lose. The operating point showed M1's drain
at 0.321 V and its replica's drain at 0.283 V.

Cause
-----
M2 works with 1.5 V across it and MR2 with 0.5 V. At L = 0.15 um the drain
lowers the threshold by about 40 mV per volt, so M2 needed 38 mV less Vgs than
its replica at the same current density. M1 then ran with 38 mV more Vds than
MR1, and because both sit only 0.3 V above ground, near the edge of saturation,
the offset grew with the code and bent the ratio.

Fix
---
M2, MR2 and MC were lengthened to L = 0.25 um. The offset fell to 13 mV and the
ratio error to -0.088% at tt (bias bench, schematic, `signoff sim
signoff/geltrimlna.toml bias --corner tt`), -0.18% at ss_cold and -0.15% at
ff_cold. The noise bench at tt, before the input was retuned, moved from 1.96 to
2.12 dB, which the 4.5 dB row leaves room for.
