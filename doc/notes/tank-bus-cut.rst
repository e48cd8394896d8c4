The bank's tank bus was cut when CFIX shrank
============================================

Symptom
-------
After CFIX was cut from 28.9 to 25.4 um, LVS of lna_core reported one more
net in the layout than in the schematic: M2's drains and CFIX's top plate on
a net of their own, away from TANK. The trim bench failed because no bias
code came within 5 % of the target.

Cause
-----
lna_bank's met4 tank bus began at x = 30 um and reached CFIX's top plate only
over its right edge, and the left port met only the plate's top corner. A
smaller CFIX, placed by its lower-left corner, left both.

Fix
---
The bus and the left port's met4 now run to CFIX's centre, taken from its
placement, so they reach its top plate at any size. LVS matches again.
