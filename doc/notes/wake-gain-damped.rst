The wake bench read 3.7 dB of gain
==================================

Symptom
-------
The first run of the wake bench at tt (``signoff sim signoff/geltrimlna.toml
wake --corner tt --samples 0``) read back the frame without error and put the
settled supply current within 0.02 % of its datasheet value, but read a gain
of 3.67 dB once settled, where tran reads 15.07 dB with the same codes.

Cause
-----
The deck's largest step was 100 ps for the whole run, including the tone:
about four points in a period of 2.44 GHz. ngspice's step control did not
shorten the steps, because its charge tolerance is taken relative to each
node's whole charge, and the tone's few millivolts are a small part of the
bias charge. Gear integration at that step damps the tone.

Fix
---
The tone comes from a Verilog-A source (``benches/tone.va``) that starts on a
breakpoint and from then bounds the step to a 200th of its period, 2.05 ps, as
fine as tran's 2 ps. Until the tone the largest step stays 100 ps.
The bench later took a 150th of the period, 2.73 ps, and a shorter window to
save CI time (note 'The wake bench took most of CI's 30 minutes').
