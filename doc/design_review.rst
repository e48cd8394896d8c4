Design review
=============

The plan of geltrimlna was read before design work by readers who had only
the requirements and the plan, and who reported faults they could show with a
failing case. A second reading of the plan added three cases. The first cut
then found two more in simulation, and the first sign-off run with the wake
bench one more (R27), which changed the tank. Each fault is listed below with its
severity, the fix and the test or run that covers it. No limit was eased for
any of them.

The figures of R1 to R15 come from the first cut's schematic (leaf cells as
transistors with estimated wire loads, Pi models for the inductors). From R16
on they come from the extracted core rejoined with the Pi models, unless a
row says otherwise. "The sign-off run" means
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
     - The bank spans 42 % of the tank capacitance in steps of 6 %,
       with the procedure's optimum at tt between codes 3 and 4. Banks of
       27 % and 32 % still picked code 7 at ff, because the trim now runs at
       27 C (see R11).
     - Trim bench. The sign-off run picks tank code 2 at ss_hot and ss_cold,
       4 at tt and 6 at ff_hot and ff_cold, at every iref_scale.
   * - R5
     - medium
     - At 28 dB of gain a -30 dBm tone at ff_cold cuts the 1.2 mA follower off
       every cycle.
     - Gain is set near 19 dB at tt by Ld (1.5 nH in the first cut, 2.0 nH
       since R27) and the damping resistor RQ. The follower carries 2.5 mA (25 times IBF). The tran tone is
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

Review of the first cut
-----------------------

The first cut was read again as a design review before the core was drawn.
Where a built part carries a finding, its case was run first, one bench at
one corner, and then mended at its cause.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R16
     - high
     - The kit's generator refuses a cap_mim_m3_1 side over 30 um. Asked for
       CBLK's 38 by 38 um it printed "Capacitor width must be <= 30.0" and
       drew 30 um, so LVS would have compared unlike devices.
     - CBLK is four equal units of 18.93 um (2.91 pF) and COUT two of
       21.88 um (1.94 pF), each unit its own instance, sized so that
       (W + dw)(L + dw) keeps the capacitance.
     - LVS of lna_core matches (``signoff run signoff/lna_core.toml``). On
       the extraction the sign-off run gives S11 of -14.2 dB at worst
       (ff_hot) and a transient gain of 17.86 dB at worst (ss_hot).
   * - R17
     - high
     - rgatemod = 0 in the kit's nfet_01v8 and a capacitance-only extraction
       leave M1's poly gate resistance out of every simulation.
     - M1 is drawn as 80 fingers of 2 um with a poly contact at both ends of
       every finger. The estimate from the drawn fingers is 1.6 ohm (643 ohm
       end to end per finger, a twelfth of it, and two 145 ohm contacts in
       parallel, over 80 fingers) plus 0.3 ohm of bars and strap. The
       1.9 ohm stand in the rejoined netlist as rgate_m1, although the rule
       asks for it only above 2 ohm.
     - The noise bench holds it: 2.29 dB at tt against 2.17 dB without it in
       a one-off run, a cost of 0.12 dB. The sign-off run reads 3.05 dB at
       worst (ss_hot).
   * - R18
     - medium
     - Drawn in the schematic's order, a 1 mV threshold gradient across the
       bias array tilts each output against the diode by a few tenths of a
       percent, with 0.37 % of margin on the reach up.
     - The array places the diode, IB1, IBC and IBF units as point-symmetric
       pairs dealt out by radius, with a ring of shorted dummies. MR1 sits
       beside M1, MR2 and MC beside M2, in the same orientation and finger
       width. The bank units share one orientation.
     - ``make layout`` prints every group's centroid offset. The diode and
       the three outputs sit at 0.000 um, and so do bits 1 to 3 of every
       output. Bit 0 of IBC and of IBF sits 4.2 um off, and the fixed units
       of those outputs 0.162 um the other way. On the extraction the
       reach up is 20.23 % at worst (ff_cold) and I(15)/I(8) is 0.084 %
       under 41/34 at tt.
   * - R19
     - medium
     - The smallest step under mismatch (2.40 % in the first cut) says that
       on some sample the largest step passes 3 % and the reach may fall
       under 20 %.
     - The datasheet gives the largest and smallest step and the least
       reach over the 20 samples at every corner, generated from the bias
       bench runs of the sign-off run.
     - The datasheet's mismatch table from the sign-off run on the
       extraction: sample 1 has a largest step over 3 % and sample 5 a
       reach up under 20 % at every corner, beyond the nominal rows' limits;
       the smallest step stays over 2 % (2.43 % at worst, ff_cold, sample
       5), so the trim stays monotonic.
   * - R20
     - medium
     - Listing the four leaves keeps the drawn wiring out of every row, and
       listing lna_core with wire-load capacitors fails LVS on ideal
       elements.
     - The models configuration lists lna_core alone with its layout key.
       Its schematic netlist is the four leaves and spice/lna_core.spice,
       which holds no wire loads.
     - The sign-off run reads build/layout/lna_core.gds among its inputs and
       simulates the netlist "extracted by Magic" in every bench.
   * - R21
     - medium
     - A MIM's bottom plate carries its substrate capacitance. A one-off
       sparam run at tt on the first cut with 33 fF on RFOUT and 17 fF on
       the follower gate (COUT and CC as first drawn) lowered S21 over the
       band from 15.00 to 14.74 dB. The same capacitance on OUT and TANK
       gave 14.89 dB.
     - COUT's bottom plates are on the follower's source, CC's on TANK, and
       CBLK's on G, beside Lg's own port capacitance. Every bank unit keeps
       its bottom plate on its switch, and every decoupling MIM on VSS.
     - The extraction of lna_follower shows 3.6 fF from RFOUT to VSS and
       42 fF from OUT to VSS. sparam, noise and tran run on the extraction
       in the sign-off run.
   * - R22
     - high
     - Once the core is drawn, a slip patched into a leaf schematic alone is
       never simulated, and LVS does not compare resistor bodies.
     - Each core slip is one patch to the leaf and to layout/lna_core.tcl,
       with a build that redraws, or a slip in the core's own wiring.
     - tank_bridge_missing (the bank-to-follower tank bridge left out) is
       caught by lvs in signoff/lna_core.toml. bias_bits_reversed (bias bits
       taken most significant first in the generator of lna_bias and in the
       drawn array) passes LVS and is caught by trim_target at -19.96 % at
       tt. load_inductor_swapped (the load inductor instantiated from the
       source inductor's model) is caught by model_gain, the project row on
       the model's own band-centre gain, which the refitted model cannot
       hide. long_frame_applied (the register's apply condition without
       its exact-count term) is caught by logic_bench. All four are run by
       the sign-off run in CI.
   * - R23
     - high
     - A one-off bias run at tt with the poly RDEG's contact heads (29 ohm)
       added read 2.125 mA in M1 and a largest step of 3.025 %, over the
       row.
     - RDEG is res_generic_m1, which has no heads. Once Ls was re-centred on
       the extraction it became 16.4 ohm (W 0.8 um, L 100.8 um), 20 times
       the 0.81 ohm of Ls and the return. RQ is res_high_po_5p73, whose
       model holds its heads (about 58 of its 400 ohm). RB, RFG and the
       bank pull-ups are res_high_po_0p35 and RCAS res_high_po_1p41, the
       kit's drawn widths.
     - Bias bench on the extraction: I(15)/I(8) 0.084 % under 41/34 at tt,
       largest step 2.958 % at worst (ss_hot). The met1 joins and vias of
       RDEG add about 2 ohm that the extraction does not see (0.2 mV at
       MR1's source). ngspice ignores the tref of the kit's
       res_generic_m1 model (a warning in every log), so RDEG's temperature
       coefficient runs from 27 C instead of 30 C, about 1 % of its value.
   * - R24
     - high
     - A bit-order or pin slip between the register, the trim frame and the
       core pins passes every short bench.
     - Wake bench rows at every corner, sdo read back, and the Icarus bench
       fed frames from the trim procedure's own writer.
     - The logic bench decodes the frames that trim::frame wrote for all 256
       code sets against their codes and reads each applied word back on
       sdo. The wake bench runs the routed register as transistors: at tt
       (``signoff sim signoff/geltrimlna.toml wake --corner tt --samples
       0``) it reads 0 bits of sdo off the frame written, a settled supply
       current 0.018 % under its datasheet value and a settled gain of
       17.472 dB. The sign-off run holds wake_readback, wake_supply and
       wake_gain at every corner, with 0 bits off everywhere, the supply
       current from -1.70 % (ss_cold) to +1.49 % (ff_hot) of its datasheet
       value and the gain from 13.98 dB (ss_hot, see R27) to 19.54 dB
       (ff_cold). The powerdown bench checks that the written codes reach
       the core's pins (powerdown_codes).
   * - R25
     - medium
     - A wake bench written like tran takes about 40 minutes a corner.
     - An explicit largest step of 100 ps until the tone starts. The tone
       comes from a Verilog-A source that starts on a breakpoint and then
       bounds the step to a 150th of its period, 2.73 ps, since 100 ps steps
       through the tone damped it to a gain of 3.67 dB in a first run. The
       gain is taken by Fourier integrals over periods 16 to 24.
     - At tt the wake bench reads 17.472 dB against the tran bench's
       17.480 dB at bias 3 and tank 6 (``signoff sim
       signoff/geltrimlna.toml tran --corner tt --at bias=3 --at tank=6``),
       0.008 dB apart, and takes 8 min 27 s with the KLU solver (13 min
       56 s with ngspice's default one, with the same figures), beside one
       to three other single-thread runs (README). Before the tank change of R27 it read
       15.062 dB against 15.072 dB in 11 min 18 s. A 100th of the period
       read 0.061 dB under tran; one-off copies that read the gain over
       periods 16 to 48 found it settled by period 16 (note 'The wake bench
       took most of CI's 30 minutes').
   * - R26
     - medium
     - The extraction renumbers devices. A one-off tran run at tt on the
       extraction with the @m probe of MF's drain read follower_min as 0, so
       the function, tran_compression and follower_current rows got no
       value.
     - MF's drain has its own pin VDDF on lna_follower, lna_core and
       geltrimlna, fed at VDD by every bench through its own source. tran
       reads the follower's current as -i(vddf), and the supply, powerdown,
       sparam and trim benches add it to I(VDD).
     - follower_current on the extraction: 1.97 mA at worst (ss_cold) in the
       sign-off run.

Found in sign-off
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R27
     - high
     - The first sign-off run with the wake bench read wake_gain of
       11.21 dB at ss_hot and 12.51 dB at ss_cold. Tank code 6 is the fast
       corners' optimum and four steps above the slow corners', and with
       Ld at 1.5 nH the detuned tank left 6.4 dB less gain than code 2
       (note 'Gain at the slow corners with tank code 6').
     - Ld is 2.0 nH at the same Q, RQ stays 400 ohm, and the bank is scaled
       to three quarters (units of 153 fF, CFIX 1.00 pF), so the step stays
       6 % of the tank capacitance and the detuned impedance rises with
       omega Ld. The trim still picks codes 2, 4 and 6 at ss, tt and ff, and
       the crossings were run again on the new extraction.
     - wake_gain in the sign-off run: 13.98 dB at worst (ss_hot). The
       least gain after trim rose from 16.66 to 18.50 dB (ff_hot), K fell
       from 109.5 to 80.8 at worst (ff_cold) and the model's IIP3 from
       -5.84 to -6.46 dBm at worst (ss_hot).

Review of the drawn core
------------------------

The drawn core was read again with the supply connection and the wire
resistance that a capacitance-only extraction with an ideal supply leaves out.
Each case of R28 to R30 was run first on the extraction of the core as it was
then (``tclsh tests/cases/review/ground_cases.tcl``, which splits VSS in a
copy of the extraction where the review found the wire, and reruns the bias,
noise and tank-scan decks at one corner), and then mended at its cause. The
baseline of that run reads 19.48 dB at tank code 4 and bias 8 at tt, M1 at
2.038 mA, a largest bias step of 2.928 % and 3.06 dB of noise figure at
ss_hot. Magic's resistance extraction still crashes on the redrawn core (see
Open items in the README), so the drawn paths reach the rows through the path
table that ``make layout`` prints and writes to
``build/layout/lna_core_paths.spice``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R28
     - high
     - The bank and CFIX returned to the only VSS pin through about 250 um
       of met2 rail. With 6.85 ohm between the bank's ground and VSS, the
       gain at tank code 4 fell from 19.48 to 15.18 dB at tt and the best
       code moved from 3 to 2; with 0.3 nH added it fell to 13.37 dB and the
       best code to 1, and at ss_hot to 10.99 dB (best code 0) with
       4.12 dB of noise figure.
     - A VSS plane of met2, met3 and met4 along the whole bottom edge, with
       the VSS pin along it, under every leaf's own stacked VSS strip. CFIX's
       plate drops to the bottom edge on 29 um of met3 and the switch
       sources on 9.9 um straps. A VSS riser beside TANK joins the
       decoupling tiles and ends in a VSS pin beside TANK at the top edge.
     - The path table: tank_return 0.011 ohm and 2.8 pH, one unit's return
       0.20 ohm, both inside the core. The trim and sparam benches on the
       extraction in the sign-off run.
   * - R29
     - high
     - With 1 nH and 0.3 ohm on VDD and VDDF and no decoupling, the gain at
       tank code 4 fell to 10.32 dB at tt (the best code 0 gave 15.02 dB)
       and to 7.83 dB at ss_hot, with 4.78 dB of noise figure there.
     - Every bench feeds VDD and VDDF through the stated supply model
       (subckt supply, 1 nH and 0.3 ohm, Q 51.1 at 2.44 GHz, checked by the
       inductors bench) from its ideal source, and reads the supply current
       at the source. Two lna_decap tiles sit on VDD above the stage and the
       bank, beside TANK.
     - Every row of the sign-off run with the supply model in the harness.
   * - R30
     - high
     - With RDEG's ground and the follower's sink on one node 3.79 ohm from
       VSS, M1 ran 15.2 % high (2.347 mA), the largest bias step read
       3.24 % and I(15)/I(8) 1.56 % off 41/34.
     - RDEG's ground runs on its own wire to a Kelvin pin VSSK beside S,
       which geltrimlna joins to VSS through the drawn wire (r_rdeg_ground,
       1.01 ohm). RDEG is 131.44 um, so that RDEG and the wire are 20 times
       the source inductor, the return and M1's drawn source path
       (stage_source, 0.29 ohm). The follower's sink drops to the plane on
       its own stacked sheet (follower_sink, 0.19 ohm). MR1 has end
       dummies and sits 10.3 um from M1's centroid (23.6 um before).
     - The bias bench on the extraction with the path parasitics; the
       planted fault source_bus_end_tap (M1's source bus joined to its met3
       at one end only, stage_source 1.53 ohm, DRC and LVS clean) is caught
       by trim_target at -1.40 % at tt.
   * - R31
     - medium
     - The follower's drain bus reached the VDDF riser through three via2
       cuts, 0.83 mA a cut at 2.5 mA against the kit's 0.48 mA.
     - Via arrays and widths on every supply path at no more than half the
       kit's limits at bias code 15 and the highest reference (currents
       41/34 and 1.15 times the mid-code ones); ``make layout`` prints each
       path's cuts, current a cut and load, and stops above half a limit.
     - The path table: the worst part of any path runs at 24 % of the
       kit's limit (follower_sink); the VDDF path has 183 via2 cuts at
       0.019 mA a cut.
   * - R32
     - medium
     - M1's guard ring was local interconnect only, tied at one point, about
       0.55 kohm from VSS in the worst place.
     - mcon and met1 on the whole of M1's and M2's rings, tied to the VSS
       strip on every side; the gate bars moved inside the rings and are
       tapped up every fourth stripe.
     - About 2 ohm at worst by hand from the drawn ties (the extraction holds
       no resistance). The noise bench on the extraction in the sign-off
       run, with M1's gate resistance now 2.27 ohm from the drawn taps.
   * - R38
     - high
     - 10 to 20 pF of decoupling on 1 nH resonates at 1.1 to 1.6 GHz and
       leaves VDD capacitive in series with Ld at 2.44 GHz.
     - lna_decap, a tile of 48.5 pF (132.5 by 55.0 um): 10.6 pF undamped
       (four MIMs and a short-channel MOS) and 39.4 pF of MOS behind RDAMP
       (8.04 ohm at tt), two tiles on VDD and, from R43, one on VDDF. CFIX
       is 1.14 pF (23.7 um), which brought the trim back to codes 2, 4 and 6
       at ss_hot, tt and ff_cold; with the VDDF tile they are 2, 4 and 5.
     - ``tests/cases/review/supply_resonance.sp``: with two tiles on 1 nH
       the supply resonates at 0.633 GHz with a Q of 1.76 at tt, 1.94 at
       ss_hot and 1.96 at ff_cold, and VDD reads 1.57 - j2.02 ohm at
       2.44 GHz at tt. The sign-off run's trim picks codes 2, 4 and 5 at ss,
       tt and ff at every iref_scale.

Minor, from the same review: the MIMs' met3 to met4 overlap capacitance,
which the top plate shields, is still in the extraction. In a one-off run
without it (``tests/cases/review/mim_overlap.tcl``, README) the best code
moves up by one, and the trim picks codes 3 and 6 at ss_hot and ff_cold
against 2 and 5 with it; with only the VDD tiles it had picked code 7 at
ff_cold, and half a unit more CFIX would have taken the wake frame's gain at
ss_hot under 12 dB (11.89 dB by tran); the shorted end dummies still carry the whole S
and CASN junctions (pessimistic); MR1 is mended under R30; the register's
findings (rst_n power-up, host timing, the wake bench's timer comment) belong
to the register's repair, which comes next.

Found in the crossings of the redrawn core:

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R43
     - high
     - With only the VDD pair of tiles, ``make crossings`` read K of
       -1218.6 and |delta| of 1.0445 at ff_cold and K of -4436.2 at ss_hot
       with 2 nH of bond wire: |S22| rose to 1.027 near 9.9 GHz. With 2 nH
       on VDDF alone the peak stayed, with 2 nH on VDD alone it did not, and
       at 1 nH the same peak sat at 13.6 GHz, beyond the sparam bench's
       10 GHz, so the rows held only because of their range.
     - A third lna_decap tile on VDDF, right of the follower on the plane,
       its top edge strapped to the VDDF riser above the follower; RFOUT
       leaves on met5 over it.
     - ``tests/cases/review/output_stability.sp`` from 0.1 to 30 GHz at mid
       codes with 0.5, 1 and 2 nH: K at least 191 and |S22| at most 0.949 at
       ff_cold, K at least 536 at ss_hot. The supply crossings of
       ``make crossings`` at 2 nH and the sparam bench in the sign-off run.

The VDDF tile has a cost in measurement: the tran bench reads the follower's
current at VDDF's ideal source, which the bond wire and the tile now filter,
so follower_current (2.34 mA at ss_cold, 1.97 mA before the tile with the same
DC current) no longer sees MF's own lowest current over a cycle. That stands
open in signoff/pending until the bench reads MF's drain inside the core.

Not applicable
--------------

No block of geltrimlna is self-biased and no amplifier closes a feedback
loop, so no start-up or loop-stability row applies. The amplifier's stability
is judged by K and the magnitude of delta of the sparam bench.
