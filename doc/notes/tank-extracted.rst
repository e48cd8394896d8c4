The extracted tank fell to code 2 at tt
=======================================

Symptom
-------
With the schematic's CFIX of 28.9 um, the trim on the extracted core picked
tank code 2 at tt, and the mid-code flatness was 2.06 dB. The slow corners
would have pinned at code 0.

Cause
-----
The extraction adds about 120 fF from TANK to VSS in the wiring and 44 fF to
the follower gate, and Magic adds a met4-to-met3 overlap capacitance across
every MIM, about 4.5 % of its value, on top of the kit's device model. That
overlap lies under the MIM's top plate and is probably counted twice, but it
is kept, so the extracted tank is the heavier of the two.

Fix
---
CFIX was cut to 25.4 um first, which overshot to code 5 at tt and code 7 at
ff_cold, and then set to 27.2 um. The sign-off run picks codes 2, 4 and 6 at
ss, tt and ff at every iref_scale, and the crossings pick 2 to 6.
