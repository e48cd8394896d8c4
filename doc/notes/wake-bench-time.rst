The wake bench took most of CI's 30 minutes
============================================

Symptom
-------
With the tone bounding the step to a 200th of its period and the gain taken
over periods 40 to 48, the wake bench took 14 min 33 s at tt on one thread
(``signoff sim signoff/geltrimlna.toml wake --corner tt --samples 0``). The
sign-off run schedules the project's rows after the specification's, so the
five wake runs started about 7.5 minutes into ``signoff run
signoff/geltrimlna.toml`` in a fresh-clone run of ``.ci/run`` and would have
ended near the 30-minute bar.

Cause
-----
Every step before the tone is at the 100 ps bound, 14,300 steps in 1.43 us,
and the tone added 9,600 steps of 2.05 ps, about 40 ms a step with the
register's 1,480 devices. Comparing a copy whose tone took 150 points a
period (746 s) with one that took 200 (842 s) puts the 1.43 us before the
tone at about 458 s and the tone at about 384 s.

Tries
-----
Three copies of the bench, each a one-off ``signoff sim`` run:

- A 100th of the period, 4.1 ps, with the tone at 1.43 us: 15.011 dB at tt,
  0.061 dB under the tran bench's 15.072 dB, outside the 0.05 dB that design
  review R25 allows. Gear damps the tone at that step.
- The same, with the tone 600 ns after PD is released instead of 1 us: the
  supply current had not settled. At tt it read 1.00 % under its datasheet
  value, at ss_hot 3.90 % and at ss_cold 4.81 % under, where the limit is
  2 %. A deck with codes and PD from sources, no register and 1 ns steps
  (``tests/cases/review/wake_settle.sp``, run once at the five corners), then
  put the current within 1 % of its final value 500 ns after PD falls at the
  ff corners and 700 ns after at the others, and within 0.05 % 1 us after, at
  every corner. The settled current at
  bias code 3 itself lies 1.64 % under the datasheet value at ss_cold and
  1.49 % over at ff_hot, so the wait of 1 us stays.
- A 150th of the period and a 200th, with the gain over periods 16 to 24,
  24 to 32, 32 to 40 and 40 to 48 of one run each: 15.062, 15.063, 15.063
  and 15.063 dB at a 150th, 15.079, 15.080, 15.080 and 15.080 dB at a 200th.
  The output has settled by period 16.

Fix
---
The tone bounds the step to a 150th of its period, 2.73 ps, and the gain is
taken over periods 16 to 24, so the run stops 9.84 ns after the tone starts
instead of 19.67 ns. The tone adds 3,600 steps instead of 9,600.

Later
-----
After the tank change (design review R27) and the powerdown bench's reset
frame, a fresh-clone ``.ci/run`` took 2074 s. The five wake runs were queued
about 12 minutes into the sign-off run and the last of them ran for 14.5
minutes beside the others. The wake bench now solves with KLU
(``.option klu``): at tt it took 8 min 27 s against 13 min 56 s with the
default solver, with the same figures to the last printed digit. The
powerdown bench, whose steps are ten times as long, ran slower with KLU and
keeps the default. The wake rows also stand ahead of the other project rows
in the configuration. The next fresh-clone ``.ci/run`` took 1492 s, with the
spec check at 1090 s.
