The extraction moved the input match
====================================

Symptom
-------
The first sparam run on the extracted core at tt read S11 of -3.8 dB over the
band and S21 of 8.8 dB, against -19.1 dB and 15.0 dB on the schematic. The
noise figure still met its row (3.51 dB).

Cause
-----
The drawn gate carries more capacitance than the schematic's estimate: 36 fF
from GATE to VSS and 20 fF to S in the wiring, about 30 fF of G to VSS under
CBLK, and the extracted junctions of 80 fingers. The series resonance with Lg
moved well below the band, and the degeneration's share of the input
resistance fell from about 58 to 28 ohm per nH.

Fix
---
A one-off sweep of Lg and Ls on the extraction (outside the project) set
Lg to 11.8 nH and Ls to 0.4 nH. 11.8 nH rather than the 12.2 nH of the
deepest S11 keeps the port voltage within 0.3 dB across the band, so the
trim's flattest output amplitude also gives a flat voltage gain. RDEG followed
Ls to 16.4 ohm, 20 times the 0.81 ohm of Ls and the return. The sign-off run
reads S11 of -14.1 dB at worst and a flatness after trim of 0.76 dB.
