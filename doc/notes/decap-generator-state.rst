Decoupling tiles drawn with the wrong devices
=============================================

Symptom
-------
lna_decap was DRC clean when drawn alone, but inside lna_core the first
assembly gave about 1,000 errors in each tile in both decks (poly width, bends
in transistors, li spacing, met4 spacing), and the tile's MOS devices came out
about 12 by 24 um where they should be 130 by 25 um.

Cause
-----
The tile's devices were made with magic::gencell_makecell after lna_follower
had placed its devices with magic::gencell. A run that drew lna_follower
before the tile reproduced the errors, and one that drew any other leaf before
it did not. After the follower's calls the generator returned cells of the
same name but other geometry for the tile's parameters. Starting each call
from the kit's default parameters (lna_device in layout/drawing.tcl) did not
change that.

Fix
---
layout/lna_core.tcl draws lna_decap first, before every other leaf, with a
comment on why. The whole core is DRC clean in Magic and KLayout and LVS
matches.
