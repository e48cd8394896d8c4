Output port unstable above the band with VDDF on its bond wire
===============================================================

Symptom
-------
The first crossings of the redrawn core (``make crossings``) missed
stability_k and stability_delta with 2 nH of bond wire at ss_hot and at
ff_cold: K fell to -4436.2 and -1218.6 and |delta| rose to 1.2559 and 1.0445,
at every code pair. With 1 nH every row held.

Cause
-----
A sweep of the ff_cold deck past 10 GHz put |S22| at 1.027 near 9.9 GHz with
2 nH and at 1.057 near 13.6 GHz with 1 nH. The peak follows the inductance on
VDDF alone: the follower's drain had no decoupling, so above its resonance
with the bond wire the drain was inductive, and the follower's output turned
potentially unstable. At 1 nH the peak sat above the sparam bench's 10 GHz,
where the rows do not look.

Fix
---
A third lna_decap tile sits on VDDF, right of the follower on the plane, and
RFOUT leaves on met5 over it. ``tests/cases/review/output_stability.sp`` now
reads K of at least 191 and |S22| of at most 0.949 from 0.1 to 30 GHz at
ff_cold with 0.5, 1 and 2 nH. The core grew from 485.0 to 620.5 um wide.
