Stacked bias diodes do not fit a 1.62 V supply
==============================================

Symptom
-------
The first plan fed M1's diode and the cascode stack in series from one mirror
output, and biased the follower from a mirrored current into a follower
replica stacked on the sink's diode. At ss, -40 C and 1.62 V the stacked M2
replica on M1 replica, fed by one output of lna_bias, settles at 1.605 V and
passes 11.3 uA instead of 100 uA (`tests/cases/review/stack_ss_cold.sp`, run once
by hand with ngspice after `make netlists`).

Cause
-----
An nfet_01v8 at the current densities of this design needs 0.75 V of Vgs at tt
and 0.9 V at ss_cold, not the 0.6 V the plan assumed, and the replica of M2
adds body effect. Two Vgs are then more than the supply less the pfet's
headroom.

Fix
---
Each bias input now stands one Vgs above ground. IB1 drives a low-voltage
cascode replica (MR2 on MR1) whose input node is M1's gate, and a separate
trimmed output IBC drives the cascode gate generator, an M2 replica on a 3 kohm
resistor, so M1 keeps about 0.3 V of Vds. The follower's sink diode takes IBF
alone, and the follower gate is held at VDD through 24 kohm, which carries no
DC current. At ss_cold the ratio I(15)/I(8) of M1 reads -0.18% from 41/34
(`signoff sim signoff/geltrimlna.toml bias --corner ss_cold --samples 0`).
