Design review
=============

The plan of geltrimlna was read before design work by readers who had only
the requirements and the plan, and who reported faults they could show with a
failing case. A second reading of the plan added three cases. The first cut
then found two more in simulation. Each fault is listed below with its
severity, the fix and the test or run that covers it. No limit was eased for
any of them.

Figures come from the schematic (leaf cells as transistors with estimated wire
loads, Pi models for the inductors). "The sign-off run" means
``signoff run signoff/geltrimlna.toml``, whose figures at every corner are in
``build/signoff/geltrimlna/spec/values.csv``, and "at tt" means
``make results``.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - Bias trim at every corner. A base of 26 units leaves I(15)/I(8) only
       0.49 % above the 20 % reach, and M1's Vds, its source resistance and
       its output conductance differ from its diode's, so the reach read 18.5
       to 19.9 %.
     - M1's replica MR1 sits under a replica cascode MR2, so both drains sit at
       the cascode gate less one M2 Vgs. MR1's source carries RDEG, 20 times
       the DC resistance of Ls and the return. Trim units are 2 um long, each
       with its own switch.
     - The bias bench prints ratio_15_8 and ratio_error_pct beside the reach.
       At tt the error is -0.088 % (reach up 20.48 %). The sign-off run gives
       a reach up of 20.37 % at ss_cold, the least of the five corners.
   * - R2
     - high
     - The .sp ports are 0 V sources behind 50 ohm at DC, so a DC-coupled
       RFOUT would carry the follower into 49 ohm and K and delta would judge
       another circuit.
     - COUT (2 pF) couples RFOUT, and CBLK the gate. The sparam bench prints
       supply_ma from its operating point.
     - At tt, sparam prints 4.9494 mA and supply 4.9494 mA.
   * - R3
     - high
     - Trim at ss with iref_scale 0.85: untrimmed currents pull the supply
       current 6 to 10 % below target, so the trim fails.
     - All three mirror outputs are trimmed. The follower gate is held at VDD
       through 24 kohm, which carries no DC current (see R14), and no DC flows
       into the 2 kohm.
     - Trim bench. The sign-off run gives current_error_pct of 0.71 % with
       bias code 14 at ss_cold and ss_hot with iref_scale 0.85, and 1.63 % at
       most over all corners.
   * - R4
     - medium
     - A bank that reaches four steps down and three up pins the fast corners
       at code 7, which alone costs 0.8 to 1.2 dB of flatness.
     - The bank spans 1.20 pF, 42 % of the tank capacitance, in steps of 6 %,
       with the procedure's optimum at tt between codes 3 and 4. Banks of
       27 % and 32 % still picked code 7 at ff, because the trim now runs at
       27 C (see R11).
     - Trim bench. The sign-off run picks tank code 2 at ss_hot and ss_cold,
       4 at tt and 6 at ff_hot and ff_cold, at every iref_scale.
   * - R5
     - medium
     - At 28 dB of gain a -30 dBm tone at ff_cold cuts the 1.2 mA follower off
       every cycle.
     - Gain is set near 19 dB at tt by Ld (1.5 nH) and the damping resistor
       RQ. The follower carries 2.5 mA (25 times IBF). The tran tone is
       -40 dBm.
     - tran reads 18.90 dB at tt and 16.80 dB at ss_hot, the least corner.
       It repeats the tone at -30 dBm and prints the follower's lowest drain
       current over a cycle, 2.10 mA at ff_cold, and the gain lost, 0.02 dB.
       Two rows of the project's configuration hold them (at least 1.25 mA,
       at most 0.2 dB).
   * - R6
     - medium
     - A resistor with temp= gets a noise temperature of temp plus
       (tnom - 273.15) in ngspice, so the noise figure reads low.
     - The noise bench's source is noiseless (noisy=0) and F = 1 + Nout /
       (4 k 290 Rs abs(H)^2), with H from the source EMF.
     - tests/test_noise.tcl runs the bench's own measurement on a 50-ohm
       load and reads 3.4928 dB at 85 C and 2.5623 dB at -40 C, against
       10 log10(1 + T/290) within 0.05 dB.
   * - R7
     - medium
     - Q taken from y11 includes the shunt capacitance at port 1, so a model
       built with R = wL/Q reads 16.0 for 20.
     - Each Pi model states Q as its y11 value at 2.44 GHz, with its series R
       solved for it, and states L and R as the y21 values.
     - The inductors bench reads 0.0026 % worst error. tests/test_yparams.tcl
       checks a Pi with 50 fF on 17 nH against the closed form (15.994).
   * - R8
     - medium
     - Tank code 0 holds every bank switch off with VDD across it, and a pfet
       pull-up gated by the inverted bit conducts into an on switch.
     - Each switch drain is pulled up through 24 kohm to the inverted bit, so
       no code leaves a path from VDD. The powerdown bench runs the reset
       codes, all ones and all zeros.
     - powerdown at ff_hot reads 0.215 uA, worst of the three code sets, in
       the sign-off run.
   * - R9
     - medium
     - A tester reading of Inf, 1e999, NaN or 0x10 passes Tcl's string is
       double, so the trim succeeds on a garbled reading.
     - A reading must be a plain finite decimal inside the tester's stated
       window, or the procedure stops with a named error.
     - tests/test_trim.tcl covers Inf, 1e999, NaN, 0x10 and an empty reading
       at a bias code and at a tank code, each with its named error.
   * - R10
     - medium
     - A transient that writes the register, releases PD and settles under a
       tone takes 5 to 20 CPU minutes a corner and breaks the 30-minute
       budget.
     - tran starts from its operating point. Sweeps use alter, and the
       tester's amplitudes come from .ac.
     - The README gives each bench's tt time. The sign-off run took 1 min
       39 s of wall time on 8 cores. The register and its wake bench are not
       built yet.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R11
     - high
     - The trim rows re-trimmed at every corner, but a shipped part keeps one
       pair of codes over supply and temperature, so a per-corner trim hides
       lost flatness and gain.
     - The trim bench runs the procedure at 27 C and 1.8 V with the corner's
       process, passives and iref_scale, then measures gain and flatness at
       the corner's own supply and temperature with those codes.
     - Trim bench. In the sign-off run the worst flatness after trim is
       0.77 dB and the least gain 17.33 dB (ff_hot). A one-off copy of the
       bench that trimmed at each corner's own supply and temperature chose
       the same tank codes at ss and ff and moved the bias code by one at
       iref_scale 1.15, with flatness within 0.02 dB of the 27 C trim.
   * - R12
     - high
     - One mirror output fed M1's diode and the cascode stack in series, two
       Vgs above ground. At ss, -40 C and 1.62 V the stack settles at 1.605 V
       and takes 11.3 uA instead of 100 uA.
     - Separate trimmed outputs IB1 and IBC, each one Vgs above ground, with
       the replica cascode of R1. The follower's sink diode takes IBF alone.
     - tests/cases/review/stack_ss_cold.sp, run once by hand, shows the
       failing plan. The bias bench reads a ratio error of -0.18 % at
       ss_cold.
   * - R13
     - medium
     - The planned corners never pair slow transistors with low capacitors,
       where the trim closes the bank switches at their highest resistance.
     - The crossings are ss at 85 C and 1.62 V with low passives, ff at -40 C
       and 1.98 V with high passives, ff at 85 C and 1.62 V, and ss_cold, and
       the trim bench is among the benches run there.
     - ``make crossings`` (outside CI) records sparam, noise, supply, bias,
       tran and trim at those four corners in crossings/results.txt. At
       ss_hot_low the trim picks tank code 6 and the gain after trim is
       16.99 dB.

Found in the first cut
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R14
     - high
     - A follower gate biased from a mirrored current into a follower
       replica stacked on the sink's diode needs two nfet Vgs, about 1.5 V at
       tt and more at ss_cold, so it does not fit a 1.62 V supply.
     - The gate is held at VDD through 24 kohm, opened by a pfet in
       power-down. It carries no DC current, so the supply still follows the
       mirror.
     - The sign-off run meets the function row at every corner, 16.80 dB at
       ss_hot the least.
   * - R15
     - medium
     - With the cascode at L = 0.15 um, M2 at 1.5 V of Vds and its replica at
       0.5 V differ by 38 mV of Vgs through drain-induced barrier lowering,
       so I(15)/I(8) of M1 read 0.29 % under 41/34.
     - M2, MR2 and MC are 0.25 um long.
     - The bias bench reads -0.088 % at tt. The note "Cascode DIBL skewed
       the bias ratio" gives the details.

Not applicable
--------------

No block of geltrimlna is self-biased and no amplifier closes a feedback
loop, so no start-up or loop-stability row applies. The amplifier's stability
is judged by K and the magnitude of delta of the sparam bench.
