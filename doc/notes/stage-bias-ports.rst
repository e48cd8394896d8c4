Bias ports left open in the first stage schematic
=================================================

Symptom
-------
The first netlist of lna_stage had IB1 and IBC on its port list but on no
device, so M1's replica branch and the cascode gate would have floated.

Cause
-----
The ports were drawn as labels beside the nets VB1 and VCAS, and two labels
at different points join nothing in xschem without a wire.

Fix
---
The nets were renamed to the port names, IB1 at M1's replica input and IBC at
the cascode gate, and the netlist was read again before any simulation. The
bias bench then read 2.04 mA in M1 at code 8 at tt (`make results`).
