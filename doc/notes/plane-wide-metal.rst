Wide-metal spacing on the ground plane
======================================

Symptom
-------
The first VSS plane under the leaves had met1 to met4 stacked from the bottom
edge up to the leaves' own 2 um VSS strips. DRC failed in both decks with
met1.3b (Magic, 168 places) and m1.3ab (KLayout): met1 wider than 3 um needs
0.28 um to unrelated met1.

Cause
-----
The plane's met1 abutted each leaf's met1 strip, so the joined met1 was 8 um
tall, and the bank's switch gate pads and guard-ring met1, drawn 0.14 to
0.28 um from their strip, came under the wide-metal rule.

Fix
---
The plane is met2, met3 and met4. The leaves' strips join it on met2, and each
leaf keeps its met1 strip at 2 um. DRC is clean in both decks.
