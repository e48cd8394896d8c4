The core's first wiring shorted every port
==========================================

Symptom
-------
LVS of the first lna_core reported every port shorted to the substrate's
net, while each leaf matched on its own and DRC was clean.

Cause
-----
The core script read each leaf's pin boxes with findlabel. In Magic's batch
mode with no layout window, findlabel left the box where it was, at the
leaf's whole bounding box, so every VSS stub and VDD riser was painted over
a whole leaf.

Fix
---
The core script takes each leaf's pins from a table of the shapes that the
leaf draws at its edges. LVS of lna_core then matched.
