A hold delay cell leaked half a microampere at ss
=================================================

Symptom
-------
In one-off ngspice runs of the routed register's cells at ss, the off-state
current of the hold delay cell sky130_fd_sc_hd__dlygate4sd3_1 was about
0.5 uA a device, so a few of them would pass the register's share of 0.3 uA
of the power-down budget.

Cause
-----
Hold repair places dlygate4sd3_1 cells by default. Their pfet_01v8_hvt of
0.42/0.5 um is the only device of that size in the register's cells, and the
kit's ss model of it leaks about 0.5 uA when off.

Fix
---
``flow/config.mk`` keeps the flow off that cell (DONT_USE_CELLS). Hold is
repaired with other buffers and delay cells, and the flow's hold slack stays
0.227 ns. The register's idle current after a frame is 0.017 uA at ff,
1.98 V and 85 C in a one-off run (``tests/cases/logic/register_ff_idle.sp``).
