geltrimlna
==========

geltrimlna is a 2.4 GHz low-noise amplifier hard macro on SKY130 for the
radio of a low-power microcontroller. It amplifies 2.40 to 2.48 GHz from a
50-ohm port into the mixer input (250 fF in parallel with 2 kohm), from 1.62 to
1.98 V and from -40 to 85 C. A 4-bit trim of the bias current and a 3-bit trim
of the load tank are set once in production by a Tcl procedure and held in the
trim register geltrimlna_trim, which shares the amplifier's supply.

The input stage is an inductively degenerated cascode of nfet_01v8 devices
(M1, 80 fingers of 2 um, under the cascode M2). A pfet mirror fed by a 100 uA
reference biases M1 through a replica, the cascode gate and the output
follower, and all three of its outputs are trimmed by the bias code. The load
is a tank of the load inductor, a damping resistor and a binary bank of MIM
capacitors switched by the tank code. A source follower drives the mixer
through a coupling capacitor. The gate, source and load inductors are not part
of the drawn core. They are simulated as lumped Pi models with the values given
under `Inductors and pad`_, in this datasheet's figures as in sign-off.

Pins
----

.. list-table:: geltrimlna
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - Supply of the amplifier and the trim register, 1.62 to 1.98 V. The
       figures hold with up to 1 nH and 0.3 ohm of bond wire ahead of the
       pin, and were checked at 0.5 and 2 nH. On-chip decoupling of 97 pF
       sits beside the load inductor's supply end.
   * - VDDF
     - supply
     - Drain of the output follower, 3.5 mA at most, with 48.5 pF of
       on-chip decoupling. It must be tied to VDD outside the macro, through
       its own bond wire or VDD's. It is a pin of its own so that the
       follower's current can be measured.
   * - VSS
     - ground
     - Ground, along the core's bottom edge and beside TANK. The source
       inductor returns to VSS through a ground return of 0.4 nH and
       0.2 ohm, which the match is designed with.
   * - RFIN
     - input
     - RF input from the 50-ohm port, through the pad. DC is blocked inside
       the core.
   * - RFOUT
     - output
     - RF output to the mixer input, AC coupled.
   * - IREF
     - input
     - Bias reference. The reference sinks 100 uA from this pin to VSS.
   * - PD
     - input
     - Power-down, active high.
   * - B3, B2, B1, B0
     - input
     - Bias code, B3 the most significant bit.
   * - T2, T1, T0
     - input
     - Tank code, T2 the most significant bit.

The codes and PD are driven by geltrimlna_trim. The powerdown and wake benches
run the routed register as the kit's standard-cell transistors on the
amplifier's supply. The other benches drive the codes and PD from sources
through 1 kohm.

.. list-table:: geltrimlna_trim
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - sclk
     - input
     - Shift clock, up to 50 MHz. Data is taken at the rising edge.
   * - sdi
     - input
     - Serial data in.
   * - sen_n
     - input
     - Shift enable, active low. The frame is applied when sen_n rises.
   * - sdo
     - output
     - Serial data out, which shifts out the applied word.
   * - rst_n
     - input
     - Reset, active low.
   * - pd
     - output
     - To PD.
   * - bias[3:0]
     - output
     - To B3 to B0.
   * - tank[2:0]
     - output
     - To T2 to T0.

The register runs from VDD and VSS, the amplifier's supply. Its frame, reset
values and timing are in the section on the trim register.

Operating range
---------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply, VDD and VDDF
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Band
     - 2.40 to 2.48 GHz
   * - Source
     - 50 ohm
   * - Load at RFOUT
     - 250 fF in parallel with 2 kohm
   * - Reference current at IREF
     - 100 uA, and 85 % and 115 % of it in the trimmed rows
   * - sclk
     - up to 50 MHz

Every row of the specification is judged at the five corners below. The
reference is scaled by iref_scale 0.85, 1.0 and 1.15 in the rows that are
trimmed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ff_hot
     - ff
     - 1.98
     - 85
     - low
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low

Four crossings of these ranges (ss at -40 C, ss at 85 C and 1.62 V with low
passives, ff at -40 C and 1.98 V with high passives, ff at 85 C and 1.62 V) are
run outside CI by ``make crossings`` on the extracted core, which records each
row's verdict in ``crossings/results.txt``.

Trim register
-------------

The register takes an 8-bit frame on sdi at the rising edge of sclk while
sen_n is low. The frame holds pd, then bias[3:0] and then tank[2:0], each code
most significant bit first. The frame is applied to the amplifier only when
sen_n rises after exactly 8 bits. A shorter or longer frame leaves the applied
word as it was. sdo shifts out the applied word, so a tester can read back the
codes it wrote.

.. list-table:: Frame, in shift order
   :header-rows: 1

   * - Bit
     - Field
     - Reset value
   * - 1
     - pd
     - 1
   * - 2 to 5
     - bias[3:0]
     - 8 (1000)
   * - 6 to 8
     - tank[2:0]
     - 4 (100)

With rst_n low the register holds pd 1, bias 8 and tank 4, so the amplifier
starts powered down at mid codes (frame 11000100). The trim procedure writes
its frame with ``trim::frame``, which gives ``format %d%04b%03b $pd $bias
$tank``. For example, bias 3 and tank 6 with the amplifier on are written as
00011110.

The host writes the register in SPI mode 0 at up to 50 MHz. sclk is low
between frames, sdi is sampled at rising sclk, and rst_n is asynchronous.
During a frame sdo shifts out the word applied before it, pd first: pd is on
sdo from the falling sen_n, and each further bit follows a falling sclk, so
the host reads the last frame back by sending the next one. sclk while sen_n
is high leaves the outputs as they are.

.. list-table:: Timing that the host keeps, at 50 MHz
   :header-rows: 1
   :widths: 60 40

   * - Condition
     - Value
   * - sclk period
     - at least 20 ns
   * - sen_n falling to the first rising sclk
     - at least half an sclk period
   * - last rising sclk to sen_n rising, with sclk low
     - at least half an sclk period
   * - sdi and sdo change
     - at falling sclk
   * - rst_n released
     - with sen_n high and sclk low

A frame that is open when reset is released is discarded whole. The register
is built by the kit's stock OpenROAD flow on sky130hd, timed at the slow
Liberty (ss, 1.60 V, 100 C) and the fast one (ff, 1.95 V, -40 C) with 5 %
derates and a 0.2 ns hold margin; its figures are in the table of rows. Its
die is 3675 um2 (``make register``, the floorplan metrics of the flow), with
97 cells that hold logic, and it is placed beside the core, not in it.

Each output of the bias mirror carries Iu (26 + code), 100 uA at the mid code
8, and M1 carries 20 times its replica's current. A higher tank code adds bank
capacitance and lowers the tank's resonance.

Trim procedure
--------------

The procedure (``tcl/trim.tcl``) sees only a tester, at 27 C and 1.8 V.

1. With the mid tank code it reads the supply current at each of the 16 bias
   codes and picks the code whose current is nearest the trim target. It fails unless that current is within
   5 % of the target.
2. At that bias code it reads the output amplitude at 2.40, 2.44 and 2.48 GHz
   for every tank code, and picks the code with the smallest spread, the lower
   code on a tie.
3. It writes both codes as one frame with pd 0.

The trim target, 4.95 mA, is the typical supply current at mid codes. It is
the datasheet constant ``trim_target`` in ``spice/datasheet.spice``. A tester
reading must be a plain finite decimal within the tester's stated window, or
the procedure stops with a named error.

A shipped part keeps one pair of codes over supply and temperature. The trim
bench therefore runs the procedure at 27 C and 1.8 V with each corner's
process, passives and reference, and then measures the gain at the corner's
own supply and temperature with those codes. The table below gives the codes
it chose in ``signoff run signoff/geltrimlna.toml`` on the extracted core,
with the supply current's error from the target after trim and the least gain
and gain difference over the band.

.. include:: datasheet/codes.rst

Electrical characteristics
--------------------------

The table below gives every row of the specification at its worst corner, from
``signoff run signoff/geltrimlna.toml``. The worst is taken over the five
corners and, where a row has them, over iref_scale 0.85, 1.0 and 1.15 and over
20 mismatch samples. The margin is the distance from the limit, positive when
the limit is met. The source says what was simulated.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Source
     - Simulated
   * - extracted
     - The extraction of the drawn lna_core, rejoined with the Pi models of the
       inductors, the pad, M1's gate resistance and the ground return.
   * - schematic
     - The leaf schematics, where no extraction was available.
   * - extracted core, register from kit SPICE
     - The extraction of lna_core as above, with the trim register's routed
       netlist of kit cells beside it, each cell from the kit's SPICE. The
       register's own wiring is not extracted.
   * - Pi models
     - The inductor models alone.
   * - model
     - The Verilog-A model.
   * - RTL in Icarus
     - The trim register's RTL.
   * - routed netlist
     - The trim register after its flow.

A row that was not measured is not met.

.. include:: datasheet/rows.rst

.. list-table:: Further figures
   :header-rows: 1
   :widths: 36 22 26 16

   * - Figure
     - Value
     - Run
     - Source
   * - 1 dB compression of V(RFOUT)/V(RFIN), 2.44 GHz, tt, mid codes
     - -14.6 dBm available
     - ``make plots`` (``doc/plots/compression.tcl``)
     - extracted
   * - M1's gate resistance, in series in every figure
     - 2.27 ohm
     - ``make layout``, estimated from the drawn fingers, taps and strap
     - layout
   * - Noise figure with and without M1's gate resistance, tt
     - 2.56 dB against 2.41 dB
     - the sign-off run's tt noise deck, once more with the gate resistance at 1 mohm
     - extracted
   * - Wake at tt: settling within 1 % after sen_n rises, settled supply
       current, gain once settled
     - 543 ns, 4.2444 mA (-0.015 % of 4.245 mA), 14.805 dB
     - the sign-off run's wake bench at tt
     - extracted core, register from kit SPICE
   * - Trim register die
     - 3675 um2
     - ``make register`` (the flow's floorplan metrics)
     - routed layout
   * - Core size
     - 620.5 um by 129.4 um
     - ``make layout``
     - layout
   * - On-chip decoupling, VDD and VDDF
     - 97.0 pF and 48.5 pF, supply resonance Q 1.76 at tt with 1 nH
     - ``tests/cases/review/supply_resonance.sp``
     - schematic

The kit's nfet_01v8 has no gate resistance model (rgatemod = 0) and the
extraction holds capacitance only. M1's poly gate resistance is therefore
estimated from the drawn fingers, each contacted at both ends, as 1.58 ohm
over the 80 fingers and 0.69 ohm of taps, strap and link. The 2.27 ohm are
placed in series with M1's gate in the macro's netlist by ``make layout``, as the path m1_gate. They cost 0.15 dB of
noise figure at tt.

Curves
~~~~~~

.. figure:: plots/curves_tt.png

   Gain at tank codes 2, 4 and 6, and S11 and noise figure at tank code 4,
   with bias code 8 at tt. From ``make plots`` (``doc/plots/curves.sp``) on
   the extracted core.

.. figure:: plots/compression_tt.png

   Gain of the fundamental, V(RFOUT)/V(RFIN), at 2.44 GHz against the
   available input power, at tt with mid codes. Each point is a transient run
   on the extracted core with a tone from a 50-ohm source, in 2 ps steps,
   measured over periods 40 to 48. From ``make plots``
   (``doc/plots/compression.tcl``), which prints where V(RFOUT)/V(RFIN) is
   1 dB down. V(RFIN) falls as the stage compresses, so the output against
   the available input power reaches 1 dB of compression at a lower level.

Bias trim under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~

The specification judges the largest step and the reach of the bias trim on
each corner's nominal run, and the smallest step on each of 20 mismatch
samples. The samples have fixed seeds, so sample N is the same draw at every
corner. The table gives the nominal figure at each corner and the worst of the
20 samples, with the sample that gave it. Sample N of a corner is the bias
bench's run ``CORNER_sample_N`` of ``signoff run signoff/geltrimlna.toml`` on
the extracted core.

.. include:: datasheet/mismatch.rst

At every corner of this run, sample 1 has a largest step over 3 % and sample 5
a reach up under 20 %, beyond the limits that the specification sets for the
nominal runs. The reach down stays over 20 % and the smallest step over 2 % on
every sample, so the trim stays monotonic. The trim bench runs without
mismatch.

Power-down and wake-up
----------------------

PD grounds the gates of M1, M2 and the follower, opens every output of the
mirror, pulls the mirror's gate to VDD and shunts IREF to VSS. The follower's
gate bias opens through a pfet, and the bank's pull-ups go to the inverted bit
through 24 kohm, so no tank code leaves a path from VDD.

The powerdown bench runs the routed register as the kit's standard cells on
the amplifier's supply, so the power-down current holds its leakage. The
register's shift stages have no reset, so the bench first shifts eight zeros
in while reset is held, because from the operating point their storage nodes
sit between the rails and draw crowbar current. It then measures
I(VDD) + I(VDDF) with PD high at the reset codes, and 600 ns after
the register has applied all ones and then all zeros, with the clocks stopped
and sen_n high, and checks that those codes reach the core's pins. The bank's
pull-ups take hundreds of nanoseconds to settle after a code change: a
one-off run at tt read 0.114 uA 60 ns after all zeros were applied and
0.004 uA 800 ns after. The limit of 2 uA holds at 85 C, the fast corner and
1.98 V.

After reset the amplifier is powered down. It is woken by a frame with pd 0
and the trimmed codes, which takes effect when sen_n rises. The wake bench
writes the frame 1 0011 110 and then 0 0011 110 (bias 3, tank 6) at 50 MHz
through 1 kohm with 100 ps edges, reads sdo back during the second frame
against the first, and releases PD when sen_n rises at 430 ns. It reports the
time after that edge until the supply current stays within 1 % of its settled
value (the mean over the last 100 ns before the tone), the settled supply
current against its datasheet value, 4.245 mA at bias code 3 (the supply
current at tt with that code), and the gain at 2.44 GHz and -40 dBm from a
tone that starts 1 us after PD is released. Its largest step is 100 ps until
the tone, whose source then bounds the step to a 150th of its period,
2.73 ps. The gain is taken by Fourier integrals of the input and output over
periods 16 to 24 of the tone. At tt the sign-off run reads 14.805 dB,
0.032 dB over the tran bench's 14.773 dB at the same codes (``signoff sim
signoff/geltrimlna.toml tran --corner tt --at bias=3 --at tank=6``). The figures at every corner are in the tables by
corner below.

Behavioural model
-----------------

A Verilog-A model of geltrimlna (``model/geltrimlna.va``) stands in for the
transistors at system level. It is a two-port at band centre: an input
impedance rin + j xin fitted to S11, vout = a1 vin + a3 vin^3 into the mixer
load, and a white input noise voltage from the noise figure. Every parameter
is an instance parameter. The model bench fits them at each corner to the
extracted core at mid codes: .ac for the gain and S11, .noise for the noise
figure, and a five-level tone sweep at 2.44 GHz whose top level stays 6 dB
under the input 1 dB compression point, fitted to a cubic. It then runs the
compiled model in ngspice. Its band-centre gain must agree with the
transistors' within 0.5 dB at each corner (model_agreement), and must itself
be at least 12 dB (model_gain, which the model-moving fault fails). Its IIP3
from a two-tone run on the model is a stretch row; the closed form
10 log10(2 a1 / (3 a3 50 ohm 1 mW)) is printed beside it. The model's IIP3
lies above the closed form by the port's mismatch, because an input under
50 ohm takes less than half the EMF.

Figures by corner
-----------------

The tables are generated from the sign-off run on the extraction (``make
datasheet`` after ``signoff run signoff/geltrimlna.toml``). The model's figures
are the Verilog-A model's, fitted to the extracted core; the power-down and
wake figures are from the extracted core with the register's kit cells from
the kit's SPICE.

.. include:: datasheet/corners.rst

Inductors and pad
-----------------

The drawn core holds no inductor. The core's pin G takes the gate inductor
from the pad, S the source inductor to the ground return, and TANK the load
inductor from VDD. Every figure holds with VDD and VDDF each fed through a
bond wire from the supply. Each inductor is a Pi model whose L and R are the series
branch and whose Q is its y11 value at 2.44 GHz with port 2 shorted. The
inductors bench checks each model against its stated values (the inductor row
in the table).

.. list-table:: Stated values at 2.44 GHz
   :header-rows: 1

   * - Part
     - L (nH)
     - R (ohm)
     - Q
     - Shunt C at each port (fF)
   * - Gate inductor Lg
     - 11.8
     - 8.04
     - 20
     - 40
   * - Source inductor Ls
     - 0.4
     - 0.613
     - 10
     - 10
   * - Load inductor Ld
     - 2.0
     - 3.02
     - 10
     - 30
   * - Ground return
     - 0.4
     - 0.2
     - 30.7
     -
   * - Pad
     -
     - 1
     -
     - 200
   * - Bond wire of VDD and of VDDF
     - 1.0
     - 0.3
     - 51.1
     -

Layout
------

lna_core is drawn in Magic by one script a leaf, placed and wired by
``layout/lna_core.tcl``. It is one row of lna_bias, lna_stage, lna_bank and
lna_follower on a VSS plane of met2, met3 and met4 along the bottom edge, two
lna_decap tiles on VDD above the stage and the bank and one on VDDF right of
the follower, and a PD and IBF channel and a VDD rail above them. RFOUT leaves
on met5 over the VDDF tile. VSS is a pin along the bottom edge and beside TANK, VDD
along the top edge. RDEG's ground has its own pin VSSK beside S, which the
macro joins to VSS where the ground return lands. Every other port is labelled
on met2 or met3 at the core's edge. ``signoff run signoff/lna_core.toml``
judges the core's DRC in Magic and in the kit's KLayout deck, its LVS against
the leaves and its extraction.

The drawn paths that carry a supply current are listed with their resistance
and current load in the README (Power, ground and decoupling). Every part of
every path runs at no more than half the kit's average current limit at bias
code 15 and the highest trim reference.

.. figure:: plots/lna_core.png

   lna_core as drawn, 620.5 um by 129.4 um. From ``make plots``
   (``doc/plots/layout.py``) on the GDS of ``make layout``.

Limits of the simulation
------------------------

- The noise figure comes from a small-signal noise analysis at the operating
  point. No periodic noise analysis was run, so noise under a large signal is
  not known.
- The extraction holds capacitance only, because Magic's resistance
  extraction crashes on the core. The drawn paths with a node of their own
  (RDEG's Kelvin wire, M1's source path, the follower's drain) and M1's gate
  resistance are in every simulation as computed from the drawn geometry; the
  paths inside the core's nets are each under 0.5 ohm and are not simulated.
  The met1 joins and vias of the replica's degeneration resistor add about
  2.5 ohm that the extraction does not see (design review R23).
- The MOS decoupling's gate leakage is not simulated: the kit's nfet_01v8 has
  igcmod = igbmod = 0.
- The core holds no ESD device. The pad is simulated as 200 fF and 1 ohm, and
  an ESD device at RFIN will move the match and the noise figure.
- The inductors and the ground return are the lumped models above, not drawn
  or field-solved parts.
- Mismatch is simulated in the bias bench alone.
- The trim register runs as the kit's SPICE of each standard cell, with no
  extraction of its cells or its routed wiring. The kit's cell netlists give
  no drain and source areas or perimeters, so the junction leakage that
  scales with them is missing from the power-down current.
- The register's timing is from the flow's static timing at the slow and fast
  Liberty corners; the wake bench checks one frame at 50 MHz on the
  transistors at each corner.
