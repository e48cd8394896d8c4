DC benches found their operating point by transient
===================================================

Symptom
-------
The first whole sign-off run noted that the supply, powerdown and bias benches
reached their operating point only through ngspice's transient fallback, after
gmin and source stepping failed with a singular matrix at node xdut.g.

Cause
-----
These benches left RFIN unconnected. The pad capacitance, Lg and CBLK then
held G with no DC path, so the matrix was singular.

Fix
---
Each DC bench now terminates RFIN with a quiet 50-ohm source, as the other
benches and the application do. The next run found every operating point
directly.
