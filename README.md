# geltrimlna

geltrimlna is a 2.4 GHz low-noise amplifier hard macro on SKY130 for the radio of a low-power wireless microcontroller. It amplifies 2.40 to 2.48 GHz from a 50-ohm port into the mixer input (250 fF in parallel with 2 kohm) with a noise figure of 4.5 dB or better, from 1.62 to 1.98 V and from -40 to 85 C. A 4-bit trim of the bias current and a 3-bit trim of the load tank are set in production by a Tcl procedure.

The input stage is an inductively degenerated cascode of nfet_01v8, biased by a trimmed pfet mirror from a 100 uA bench reference. The load is a damped tank tuned by a binary cap_mim_m3_1 bank, and a source follower drives the mixer through a coupling capacitor. The leaf cells are xschem schematics and everything above them is hand-written SPICE. The gate, source and load inductors are lumped Pi models outside the core.

```
          pad           Lg 11.8 nH, Q 20     lna_core (drawn)                                   RFOUT
RFIN --+--1 ohm--[Pi]-- G --CBLK--+-- M1 -- M2 --+-- TANK --CC-- MF --COUT--+--> mixer
       |                          |    |     |    |            |             |    250 fF || 2 kohm
     200 fF                      RB    S    IBC  lna_bank, RQ  VDDF         MS
                                  |    |          |                          |
      IREF --> lna_bias --IB1--> MR2 on MR1     [Pi] Ld 2.0 nH, Q 10         IBF --> MSD
                        --IBC--> MC on RCAS        |
                        --IBF--> follower sink    VDD
                                       |
                                     [Pi] Ls 0.4 nH, Q 10
                                       |
                                 0.4 nH + 0.2 ohm ground return --> VSS

rst_n, sclk, sen_n, sdi --> geltrimlna_trim (routed, sky130hd) --pd, bias[3:0], tank[2:0]--> PD, B3..B0, T2..T0
                                   |
                                   +--> sdo, the applied word read back
```

## Results

Every amplifier figure below comes from the extracted layout: lna_core drawn by its layout scripts, extracted by Magic (capacitance only) and rejoined with the Pi models, the pad, the ground return and the drawn path parasitics, with VDD and VDDF each fed through the 1 nH bond-wire model. The worst corner of each row is from `signoff run signoff/geltrimlna.toml` as `.ci/run` ran it in a fresh clone of commit dd786a5 (five corners, 20 mismatch samples of the bias bench at each, the trim at iref_scale 0.85, 1.0 and 1.15); the runs of commits 0673978, 829c371 and b69c162 gave the same figures to the digits shown, as did a fresh-clone run of 95459e6 (its datasheet tables equal the committed ones), and later commits change no circuit, bench, layout or configuration. The tt column is the same run's figure at tt, which `make results` (`signoff sim signoff/geltrimlna.toml BENCH --corner tt --samples 0`) repeats, with mid codes unless noted. M1's estimated gate resistance (2.27 ohm) is in series in every figure; the sign-off run's tt noise deck run once more with it at 1 mohm (before it moved into the path table as r_m1_gate, at 2.27 ohm) puts its cost at 0.15 dB (2.56 against 2.41 dB). The three model rows come from the model bench at each of the five corners, and their figures are the Verilog-A model's, fitted to the extracted layout. The power-down and wake rows run the extracted core with the routed trim register beside it as the kit's standard cells from the kit's SPICE, whose own wiring is not extracted, so the sign-off run labels them met on the schematic. The trim register's rows are judged once, not at each corner, and their figures come from the logic bench (the RTL in Icarus) and the flow bench (the routed layout of the stock flow at its slow and fast Liberty corners).

| Row | Limit | Worst | Corner | tt | Source |
|---|---|---|---|---|---|
| Gain after trim, least of 9 points | at least 12 dB | 15.72 dB | ff_hot, iref_scale 1.15 | 16.43 dB | extracted |
| Noise figure, worst of 2.40 to 2.48 GHz | at most 4.5 dB | 3.39 dB | ss_hot | 2.56 dB | extracted |
| S11, worst over the band | at most -8 dB (stretch -10 dB) | -14.8 dB | ff_hot | -15.8 dB | extracted |
| Gain difference 2.40 to 2.48 GHz after trim | at most 1.5 dB | 0.54 dB | tt, iref_scale 1.15 | 0.53 dB | extracted |
| Gain difference before trim (reported) | none | 1.48 dB | ss_cold, iref_scale 0.85 | 0.53 dB | extracted |
| Rollett K, least of 0.1 to 10 GHz, 24 code pairs | above 1 | 145.7 | ff_cold | 218.0 | extracted |
| Magnitude of delta, largest | below 1 | 0.945 | ff_cold | 0.943 | extracted |
| Supply power, mid codes | at most 12 mW (tt) | 8.91 mW | tt | 8.91 mW (4.950 mA) | extracted |
| Power-down supply current, worst of three code sets | at most 2 uA (ff_hot) | 0.228 uA | ff_hot | 0.0047 uA | extracted core, register from kit SPICE |
| Bias trim reach down | at least 20 % | 23.12 % | ff_cold | 23.38 % | extracted |
| Bias trim reach up | at least 20 % | 20.20 % | ff_cold | 20.49 % | extracted |
| Largest bias trim step | at most 3 % | 2.964 % | ss_hot | 2.929 % | extracted |
| Smallest step under 20 mismatch samples | above 0 | 2.28 % | ff_cold, sample 13 | | extracted |
| Supply current after trim against the target | within 5 % | 1.63 % | tt, iref_scale 1.15 | 0.001 % | extracted |
| Inductor and bond-wire models, worst L, R or Q error | at most 2 % | 0.0011 % | tt | 0.0011 % | Pi models |
| Transient gain at 2.44 GHz, -40 dBm | at least 12 dB | 15.39 dB | ss_hot | 16.86 dB | extracted |
| Band-centre gain, model against transistors | at most 0.5 dB | 0.022 dB | ss_cold | 0.008 dB | model |
| IIP3 from the model | at least -12 dBm (stretch) | -5.91 dBm | ss_hot | -5.64 dBm | model |
| Supply current against the trim target (project row) | within 1 % (tt) | 0.001 % | tt | 0.001 % | extracted |
| Band-centre gain of the model (project row) | at least 12 dB | 15.38 dB | ss_hot | 16.86 dB | model |
| Power-down windows with other codes than written (project row) | at most 0 | 0 | | 0 | extracted core, register from kit SPICE |
| Bits of sdo off the frame written, wake bench (project row) | at most 0 | 0 | | 0 | extracted core, register from kit SPICE |
| Settled supply current after wake against its datasheet value (project row) | within 2 % | -1.71 % | ss_cold | -0.015 % | extracted core, register from kit SPICE |
| Gain once settled after wake, bias 3 and tank 6 (project row) | at least 12 dB | 12.29 dB | ss_hot | 14.81 dB | extracted core, register from kit SPICE |
| Gain at -40 dBm less gain at -30 dBm (project row) | at most 0.2 dB | 0.025 dB | ss_hot | 0.022 dB | extracted |
| Follower's lowest drain current at -30 dBm (project row), read at VDDF's source through the bond wire and the VDDF tile (see Open items) | at least 1.25 mA | 2.34 mA | ss_cold | 2.40 mA | extracted |
| Failures of the trim register's logic bench | at most 0 | 0 | | 0 | RTL |
| Unknown register outputs after reset | at most 0 | 0 | | 0 | RTL |
| Worst setup slack of the routed register | at least 0 ns | 3.04 ns | slow Liberty | 3.04 ns | routed layout |
| Worst hold slack of the routed register | at least 0 ns | 0.227 ns | fast Liberty | 0.227 ns | routed layout |
| Routing DRC, antenna, setup, hold, slew, capacitance and fanout violations | at most 0 | 0 | | 0 | routed layout |

The trim picks tank code 2 at ss, 4 at tt and 5 at ff, at every iref_scale, so no corner is pinned at an end of the bank. I(15)/I(8) of M1 is 0.082 % under 41/34 at tt. The gain is about 3 dB under that of the core before the supply model and the decoupling (19.48 dB at tt with an ideal supply): the bond wire and the decoupling's damping leave VDD at about 1.6 - j2.0 ohm at 2.44 GHz, in series with Ld's own 3 ohm.

`signoff run signoff/lna_core.toml` judges the core alone at tt, ss_hot and ff_cold: zero DRC errors in Magic's full rules and in the kit's KLayout deck, an LVS match against the leaves (412 devices and 17 ports), the extraction, and its mid-code supply current within 0.82 % of the trim target at all three corners (limit 5 %). `signoff run signoff/lna_core_rc.toml` asks for the resistance extraction of the same core on every run (see Open items).

![Gain at tank codes 2, 4 and 6, S11 and noise figure at tt](doc/plots/curves_tt.png)

The curves are from `make plots` (`doc/plots/curves.sp` on the extracted core at tt, plotted by gnuplot), outside CI.

### The drawn core

![lna_core as drawn by layout/lna_core.tcl](doc/plots/lna_core.png)

lna_core is 620.5 um by 129.4 um (0.080 mm2): one row of lna_bias, lna_stage, lna_bank, lna_follower and the VDDF tile on a VSS plane along the bottom edge, two lna_decap tiles on VDD above the stage and the bank, and a PD and IBF channel and a VDD rail along the top edge. The picture is written by `doc/plots/layout.py` from the GDS (`make plots`). `make layout` draws the whole core in a few seconds and prints each bias group's centroid offset from the array centre (the diode and the three outputs at 0.000 um, bit 0 of IBC and IBF 4.2 um off and their fixed units 0.162 um the other way), MR1's distance from M1's centroid (10.3 um), M1's gate resistance and the path table (Power, ground and decoupling). M1 is 80 fingers of 2 um with a poly contact at both ends of every finger, end dummies and a VSS guard ring with met1 all round, tied to the VSS strip on every side. MR1 sits under M1 with its own end dummies, and MR2 and MC beside M2 in the same orientation and finger width. Every port is labelled on met2 or met3 at the core's edge.

### Input match on the extraction

In a one-off run on the extracted core at tt (`tests/cases/review/match_extracted.sp`, after `signoff extract signoff/lna_core.toml lna_core`, with the supply model and the path parasitics), S11 is -15.76 dB at worst over the band and the input seen through Lg at 2.44 GHz is 38.78 + j2.18 ohm. With the return's 0.4 nH set to 1 pH (its 0.2 ohm kept), the real part falls to 28.16 ohm and S11 to -11.20 dB, so the return supplies 10.6 ohm and the 0.8 nH of degeneration about 22 ohm of the input resistance.

### One-off runs on the extraction

Magic's MIM extraction adds a met3 to met4 overlap capacitance across every MIM, which the top plate shields. `tests/cases/review/mim_overlap.tcl` extracts one isolated MIM of each drawn size, removes that overlap from a copy of the extraction (16 elements across 30 MIMs, 1473 fF in all, 4.4 to 5.2 % of each MIM) and scans the band gain (least of 2.40, 2.44 and 2.48 GHz) at every tank code at bias 8. Without the overlap the best code moves up by one, from 3 (16.95 dB) to 4 (16.68 dB) at tt and from 4 (17.15 dB) to 5 (17.03 dB) at ff_cold. The trim procedure on that netlist (`benches/trim.tcl` with it as the core, iref_scale 1.0) picks code 3 at ss_hot and 6 at ff_cold, where it picks 2 and 5 on the extraction, so the bank keeps a code of reach at each end either way. Before the VDDF tile was added (R43 in the design review), the same run picked code 7 at ff_cold.

`tests/cases/review/two_tone.tcl` runs two tones at 2.42 and 2.46 GHz on the transistors (the extraction in geltrimlna, mixer load, bias 8, tank 4) at -40 and -30 dBm available from 50 ohm, and takes the fundamentals and the third-order products at 2.38 and 2.50 GHz by Fourier over 50 ns after 120 ns of settling. The products rise by 3.06 dB a dB at tt and 3.00 at ss_hot, and the input IP3 from the -40 dBm level is -6.51 dBm at tt and -7.26 dBm at ss_hot. The model's closed form from its fitted cubic reads -6.53 and -6.90 dBm, and the model's own two-tone figure, which the iip3 row judges, -5.49 and -5.77 dBm (`signoff sim signoff/geltrimlna.toml model --corner tt,ss_hot --samples 0`), 1.0 and 1.5 dB above the transistors' two-tone.

The crossings of the specification's ranges (ss at -40 C, ss at 85 C and 1.62 V with low passives, ff at -40 C and 1.98 V with high passives, ff at 85 C and 1.62 V) and the bond wire at 0.5 and 2 nH at ss_hot and ff_cold are run outside CI by `make crossings` on the extracted core, which records sparam, noise, supply, bias, tran and trim (trim at the four range crossings) with every row's verdict in `crossings/results.txt` (35 minutes on one thread). Every row of the specification holds there. The least gain after trim is 14.96 dB (ss at 85 C with low passives, tank code 5), the worst S11 -14.06 dB and the worst noise figure 3.45 dB (ss_hot with 0.5 nH); the trim picks tank codes 2 to 5. With 2 nH of bond wire K is at least 143 and |delta| at most 0.945 (ff_cold). The project row trim_target, which defines the target at tt and is judged there alone, reads -1.62 % to +1.18 % at the range crossings, and the trim brings the supply current within 0.68 % there.

### Trim register on transistors

In a one-off ngspice run at tt (`tests/cases/logic/register_tt.sp`, after `make register`), the register's netlist of kit cells, driven through 1 kohm with 100 ps edges and loaded with 20 fF on every output, reads pd 1, bias 8 and tank 4 after reset. The frame 10011110 at 50 MHz sets pd 1, bias 3 and tank 6, and the frame 00011110 then sets pd 0, bias 3 and tank 6 while sdo reads 10011110 at its rising sclk edges. A second run at ff, 1.98 V and 85 C (`tests/cases/logic/register_ff_idle.sp`) puts the idle supply current after a frame with pd 1, clocks stopped and sen_n high, at 0.017 uA (the mean from 1.0 to 1.5 us of a transient), against the register's share of 0.3 uA of the power-down budget. The runs take 136 s and 236 s on one thread. In sign-off the powerdown and wake benches run the same netlist beside the extracted core at all five corners (the rows above and the datasheet's tables by corner).

## Getting started

On a fresh machine with the PDK under `PDK_ROOT`, ngspice, OpenVAF, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD, the OpenROAD flow scripts under `FLOW_HOME` and `signoff`:

```
bash .ci/run
make results
```

`.ci/run` installs what is missing from Debian, builds the netlists and the drawn core, runs the product tests and both sign-off configurations, and prints the pending list and its wall time. `make results` prints every bench at tt.

The project needs `signoff`, the sign-off tool of this workplace. `make test` (which CI runs) ends with `signoff run signoff/lna_core.toml` and `signoff run signoff/geltrimlna.toml`, whose last lines are the verdicts. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.

## Design

### Input match with the ground return

The source inductor reaches VSS through a ground return of 0.4 nH and 0.2 ohm, which is kept at circuit level (Kraemer, Dragomirescu and Plana, Accurate Electromagnetic Simulation and Measurement of Millimeter-wave Inductors in Bulk CMOS Technology, section III-B). The match is designed with it in place. The real part of the input impedance is the degeneration's wT (Ls + Lret) plus the series losses. M1 runs at 2 mA and 12.5 uA/um (gm 26 mS). On the extracted core the drawn gate adds about 80 fF of wiring capacitance, which lowers wT, so the return's 0.4 nH and an Ls of only 0.4 nH supply about 22 ohm, and Lg's own loss, M1's gate resistance and the source path most of the rest, 38.8 ohm in all at 2.44 GHz. Lg (11.8 nH at Q 20, 8.0 ohm) resonates with the gate capacitance in series with CBLK, slightly above the band, which keeps the port voltage within 0.3 dB from 2.40 to 2.48 GHz so that the trim's flattest output amplitude is also a flat voltage gain. S11 stays under -14 dB over the band at every corner.

### Blocks

| Block | View | Ports | Contents |
|---|---|---|---|
| lna_stage | xschem leaf | VSS G S TANK IB1 IBC PD VSSK | CBLK, RB, M1, M2, replica cascode MR2 on MR1 with RDEG to the Kelvin pin VSSK, cascode gate generator MC on RCAS, decoupling, power-down switches |
| lna_bank | xschem leaf (generated) | VDD VSS TANK T2 T1 T0 | CFIX, 7 switched units of 153 fF with 80 um switches, pull-ups to the inverted bit, damping resistor RQ |
| lna_follower | xschem leaf | VDD VDDF VSS TANK RFOUT IBF PD | CC, gate bias from VDD through RFG, follower MF with its drain on VDDF, sink MS with diode MSD, COUT, power-down switches |
| lna_bias | xschem leaf (generated) | VDD VSS IREF PD B3 B2 B1 B0 IB1 IBC IBF | 34-unit pfet diode, three trimmed outputs of 26 + code units, IREF shunt and gate pull-up for power-down |
| lna_decap | xschem leaf | VDD VSS | 48.5 pF tile: four MIMs and a short-channel MOS undamped (10.6 pF), 39.4 pF of MOS behind RDAMP (8.04 ohm) |
| lna_core | SPICE, drawn in Magic | VDD VDDF VSS VSSK G S TANK RFOUT IREF PD B3 B2 B1 B0 T2 T1 T0 | the four leaves, two lna_decap tiles on VDD and one on VDDF; drawn by `layout/lna_core.tcl` from one script a leaf |
| inductors | SPICE | per model | ind_gate, ind_source, ind_load, gnd_return, rf_pad and the supply's bond wire (supply), each with its stated values |
| geltrimlna | SPICE | VDD VDDF VSS RFIN RFOUT IREF PD B3 B2 B1 B0 T2 T1 T0 | lna_core with pad, Pi models, M1's gate resistance, ground return and the drawn path parasitics |
| geltrimlna (model) | Verilog-A for OpenVAF | RFIN RFOUT VSS | port impedance, cubic voltage gain and input noise voltage at band centre |
| geltrimlna_trim | SystemVerilog, sky130hd through the stock OpenROAD flow | rst_n sclk sen_n sdi sdo pd bias[3:0] tank[2:0] | the trim register, 67 cells after synthesis |

lna_bank and lna_bias are regular arrays, so their schematics are written by `xschem/lna_bank.tcl` and `xschem/lna_bias.tcl` with the drawing procs of `xschem/drawing.tcl`. Both schematics are committed beside their generators, `make schematics` renews them, and sign-off's rebuilt check fails if a committed one differs from a fresh copy. lna_stage and lna_follower are hand-written. Each device carries a note with the reason for its size. VDDF, the follower's drain, is a pin of its own so that the follower's current can be read on the extraction, whose devices are renumbered; it is tied to VDD outside the macro, and every bench feeds it from its own source at VDD.

The kit's MIM generator draws no side over 30 um, so CBLK is four units of 18.93 um and COUT two of 21.88 um. Every MIM's bottom plate (met3, which carries the substrate capacitance) faces the lower-impedance net: COUT's the follower's source, CC's TANK, CBLK's G, the bank units' their switches and the decoupling MIMs' VSS. RDEG is a metal1 resistor, which has no contact heads. RQ and the bias resistors are high-resistance poly of the kit's drawn widths, whose model holds its heads.

The core is drawn in Magic in batch mode with the kit's device generators and explicit wires, one script a leaf (`layout/lna_bias.tcl`, `lna_stage.tcl`, `lna_bank.tcl`, `lna_follower.tcl` and `lna_decap.tcl`), the drawing steps they share in `layout/drawing.tcl` and `layout/lna_core.tcl` placing and wiring them. `make layout` writes `build/layout/lna_core.gds` and `build/layout/lna_core_paths.spice`. The GDS and extraction are never committed.

### Bias

Each output of lna_bias gives I(code) = Iu (26 + code), 100 uA at mid code 8. Every unit (W 4 um, L 2 um) is its own instance with its own series switch, so the ratio is exact at a fixed output voltage and the switches cascode the units. IB1 drives a low-voltage cascode replica: MR2 (1/20 of M2) on MR1 (1/20 of M1) with RDEG, 131.44 um of metal1 whose ground end runs on its own wire to the Kelvin pin VSSK, where the ground return lands. RDEG and that wire are 20 times the DC resistance of Ls, the return and M1's drawn source path. MR1 sits 10.3 um from M1's centroid with end dummies, as M1 has. M1's gate is the input node, one Vgs above ground, and M1 and MR1 both sit at the cascode gate less one M2 Vgs, so M1 carries 20 times IB1 at every code. IBC drives an M2 replica on a 3 kohm resistor that sets the cascode gate about 0.3 V above M2's Vgs. IBF drives the sink's diode, and the sink carries 25 times IBF. The follower gate is held at VDD through 24 kohm, which carries no DC current, so every DC current of the macro apart from the reference follows the trimmed mirror.

### Tank and trim

The load inductor (2.0 nH at Q 10) is damped by RQ (400 ohm), which with the decoupling's resistance in series sets the gain near 16.5 dB at tt and lowers the loaded Q to about 6, so a tank step moves the band's slope less. The bank switches 7 units of 153 fF, about 42 % of the tank capacitance. That is more than the 27 % first planned, because the trim runs at 27 C and the procedure's optimum at the fast corner lies 2.5 steps above the typical one. CFIX (23.7 um, 1.14 pF) is set on the extraction with the supply model and the decoupling in place. The decoupling leaves VDD slightly capacitive at 2.44 GHz, in series with Ld, so the tank needs one unit more than with an ideal supply. At tt the procedure picks code 4, and the slow and fast corners, whose MIM capacitance moves by 11.5 %, pick codes 2 and 5 (5 rather than 6 since the VDDF tile holds the follower's drain at RF ground, so its gate-drain capacitance loads TANK through CC). The inductor is larger than the 1.5 nH first planned, with the bank scaled to three quarters, because a tank code four steps off a corner's optimum must still leave 12 dB of gain (the wake bench's frame, bias 3 and tank 6, at ss). Far from resonance the tank's impedance is about omega Ld over twice the fractional detuning, so it grows with Ld at an equal loaded Q. With 1.5 nH the wake bench read 11.21 dB at ss_hot (note 'Gain at the slow corners with tank code 6').

The trim procedure (`tcl/trim.tcl`) sees only a tester. It picks the bias code whose supply current is nearest the datasheet target and fails unless that is within 5 %, then the tank code with the smallest spread of the output amplitudes at 2.40, 2.44 and 2.48 GHz, the lower code on a tie, and writes both as one 8-bit frame (pd, bias[3:0], tank[2:0]). A reading must be a plain finite decimal inside the tester's stated window, or the procedure stops with a named error. Because a shipped part keeps one pair of codes, the trim bench runs the procedure at 27 C and 1.8 V with the corner's process, passives and reference, and then measures the gain at the corner's own supply and temperature with those codes.

The trim target, the typical supply current at mid codes, is the datasheet constant `trim_target` in `spice/datasheet.spice` (4.95 mA).

### Power, ground and decoupling

VDD and VDDF each reach the macro through a bond wire, which every bench holds as the stated model `supply` in `spice/inductors.spice` (1 nH and 0.3 ohm, Q 51.1 at 2.44 GHz, checked by the inductors bench) from its ideal source. Supply currents are read at the ideal sources. VSS is the reference node, where the ground return lands.

Two lna_decap tiles of 48.5 pF sit on VDD above the stage and the bank, beside TANK, where the load inductor meets VDD. Each tile holds 10.6 pF undamped (four 30 um MIMs over a 2 um-channel MOS) and 39.4 pF of 4 um-channel MOS behind RDAMP (8.04 ohm of metal1 at tt), so that the resonance of the bond wire with the decoupling stays damped. In a one-off run (`tests/cases/review/supply_resonance.sp`, the tiles' schematic netlist on 1 nH and 0.3 ohm) the pair resonates at 0.633 GHz with a Q of 1.76 at tt, 0.809 GHz and 1.94 at ss_hot and 0.542 GHz and 1.96 at ff_cold, and VDD reads 1.57 - j2.02 ohm at 2.44 GHz at tt. With 0.5 nH the Q reaches 2.42 at ss_hot and with 2 nH 2.50 at ff_cold, which the supply crossings run. A third tile sits on VDDF, right of the follower, with RFOUT carried over it on met5. Without it the follower's drain sits on its bond wire alone, and the crossings found the output port potentially unstable with 2 nH (|S22| over 1 near 9.9 GHz, K -1218.6 at ff_cold); at 1 nH the same peak lay at 13.6 GHz, beyond the sparam bench's 10 GHz. With the tile, `tests/cases/review/output_stability.sp` reads K of at least 191 and |S22| of at most 0.949 from 0.1 to 30 GHz at ff_cold with 0.5, 1 and 2 nH on both supplies (at least 536 and 0.946 at ss_hot). One tile on 1 nH resonates at 1.17 GHz with a Q of 1.98 at tt and 2.54 at ss_hot (`tests/cases/review/supply_resonance.sp`).

A VSS plane of met2, met3 and met4 runs along the whole bottom edge, which is the VSS pin, under each leaf's own stacked VSS strip. Every consumer returns straight down to it. A VSS riser beside TANK joins the tiles' VSS and ends in a VSS pin beside TANK at the top edge, with the VDD rail along the top edge. Magic's resistance extraction crashes on the core (see Open items), so `make layout` prints the resistance, the inductance of a straight bar (Grover's formula) and the current load of each named current path from the geometry it draws, sheet resistance by squares and vias by the cuts Magic writes, both from the kit's technology LEF. The currents are those at bias code 15 and the highest trim reference (41/34 and 1.15 times the mid-code currents). The tank return carries no DC, so it is sized for the tank's RF current at the tran bench's largest swing. `make layout` stops if any part of a path runs above half the kit's current limit or a path inside the core (one node in its extraction) exceeds 0.5 ohm. The paths with a node of their own are written to `build/layout/lna_core_paths.spice`, which `spice/geltrimlna.spice` includes, so every row holds them.

| Path | From, to | Resistance | Inductance | Current | Load | In the netlist |
|---|---|---|---|---|---|---|
| m1_gate | Lg's end to M1's fingers | 2.268 ohm | | 1.0 mA (RF) | 0 % | r_m1_gate, LG to G |
| rdeg_ground | RDEG's ground end to VSSK | 1.010 ohm | 24 pH | 0.14 mA | 2 % | r_rdeg_ground, VSSK to VSS |
| stage_source | M1's sources to S | 0.290 ohm | 6 pH | 2.77 mA | 15 % | r_stage_source, in series with Ls |
| stage_tank | M2's drains to the tank bridge | 0.418 ohm | 9 pH | 2.77 mA | 15 % | inside the core |
| stage_vss | the stage's VSS track to the plane | 0.017 ohm | 3 pH | 0.28 mA | 0 % | inside the core |
| tank_return | CFIX's plate to the VSS pin | 0.011 ohm | 3 pH | 1.50 mA (RF) | 1 % | inside the core |
| bank_unit_return | a unit's switch sources to the plane | 0.202 ohm | 1 pH | 0.23 mA (RF) | 1 % | inside the core |
| bias_vdd | the VDD rail down to lna_bias | 0.009 ohm | 3 pH | 0.62 mA | 0 % | inside the core |
| follower_drain | VDDF pin to MF's drains | 0.887 ohm | 58 pH | 3.47 mA | 14 % | r_follower_drain, in series with VDDF |
| follower_output | MF's sources to MS's drains | 0.307 ohm | 4 pH | 3.47 mA | 23 % | inside the core |
| follower_sink | MS's sources to the VSS pin | 0.187 ohm | 5 pH | 3.61 mA | 24 % | inside the core |

The load is the worst part of the path against the kit's average current limit at 90 C (via cuts and metal widths). Under each path the printed table gives every strip and every via array with its cuts and current a cut, for example 183 via2 cuts at 0.019 mA from the VDDF riser into the follower's drain bus, 1456 via2 cuts at the bias's VDD riser and 396 via2 cuts at 0.007 mA under M1's source bus. The figures are from `make layout` on the drawn geometry. The stage's VSS carries only the replicas' and switches' returns, M1's current leaving by S, and lna_stage draws nothing from VDD, so its unused VDD port was removed. M1's gate resistance, 2.27 ohm from the drawn fingers (1.58 ohm), taps, strap and link, is a path of the same table (m1_gate, from LG to G), so it too reaches every row from the drawing.

### Trim register

geltrimlna_trim (`rtl/geltrimlna_trim.sv`) holds the trim codes and PD, and its outputs drive the amplifier's PD, B3 to B0 and T2 to T0 pins. It shares the amplifier's supply. The host writes it over a serial port in SPI mode 0 at up to 50 MHz.

| Port | Direction | Function |
|---|---|---|
| rst_n | input | asynchronous reset, active low |
| sclk | input | serial clock, low between frames |
| sen_n | input | frame enable, active low |
| sdi | input | serial data, sampled at rising sclk |
| sdo | output | read-back of the applied word, launched at falling sclk |
| pd | output | power-down, to PD |
| bias[3:0] | output | bias code, bias[3] to B3 |
| tank[2:0] | output | tank code, tank[2] to T2 |

A frame is the string that `trim::frame` writes, sent left to right while sen_n is low.

| Bit sent | 1 | 2 to 5 | 6 to 8 |
|---|---|---|---|
| Field | pd | bias[3] to bias[0] | tank[2] to tank[0] |

The frame is applied when sen_n rises after exactly 8 rising sclk edges. A frame of any other length, and sclk while sen_n is high, leave the outputs unchanged. Reset gives pd 1, bias 8 and tank 4 (the frame 11000100). During a frame, sdo shifts out the word applied before it, pd first, so the host reads back the last frame by sending the next one. pd is on sdo from the falling sen_n, and each further bit follows a falling sclk.

The host must keep to the following, which `flow/constraint.sdc` models with a strobe clock on sen_n whose edges fall on falling sclk edges. sen_n falls at least half an sclk period (10 ns at 50 MHz) before the first rising sclk and rises at least half a period after the last one, with sclk low. sdi changes at falling sclk. rst_n is released with sen_n high and sclk low. A frame that is open when reset is released is discarded whole, because the register waits for the next falling sen_n.

sen_n only clocks registers. Its falling edge flips two toggles, and its rising edge copies one of them and applies the word. The sclk registers compare the toggles with their own copies to find the start and the end of a frame, so every crossing is a register-to-register path that the flow times. The shift register has no reset, which lets it map onto the kit's enable flop.

`flow/run.tcl FOLDER` runs the stock OpenROAD flow on sky130hd in FOLDER, with `flow/config.mk`, at a 50 MHz sclk with 0.1 ns of clock uncertainty and 5 % early and late derates. It times the slow Liberty (ss, 1.60 V, 100 C, which covers 1.62 V at 85 C) and the fast one (ff, 1.95 V, -40 C) in one session and repairs hold with a 0.2 ns margin. The kit has no fast Liberty at 1.98 V, so the 30 mV between them is left to that margin. The port budgets are re-read against the built tree before timing repair. The delay cell dlygate4sd3_1 is not used, because the kit's ss model of its 0.42/0.5 um pfet_01v8_hvt leaks about 0.5 uA a device when off. The worst setup path is the release of rst_n against rising sclk. The routed register has 97 cells with logic, among them 21 hold delay cells, beside 44 taps and 297 fill cells.

`make register` runs the flow into `build/flow` and writes `build/netlists/geltrimlna_trim.spice` with `flow/netlist.tcl`. The netlist is Yosys's write_spice of the routed database with supply pins (VPWR and VPB on VDD, VGND and VNB on VSS), with the kit's subcircuit of every cell that it uses, so a deck needs this one include beside the kit's models.

```
.subckt geltrimlna_trim VDD VSS RST_N SCLK SEN_N SDI SDO PD B3 B2 B1 B0 T2 T1 T0
```

The tap and fill cells (tapvpwrvgnd_1, fill_1 to fill_8) hold no transistors and are left out. The flow places no decap cells.

### Power-down

PD grounds the gates of M1, M2 and the follower, opens every output of the mirror, pulls the mirror gate to VDD and shunts IREF to VSS. The follower's gate bias opens through a pfet. The bank's pull-ups go through 24 kohm to the inverted bit, so no code leaves a path from VDD through a switch.

### Verilog-A model

`model/geltrimlna.va` is a continuous-time two-port of the amplifier at band centre, written for OpenVAF. `make model` compiles it into `build/model/geltrimlna.osdi`, which ngspice loads with `pre_osdi`. Every parameter is an instance parameter, so the model bench passes the fitted values on the instance line and nothing in the model comes from a run.

| Parameter | Unit | Meaning | Taken from |
|---|---|---|---|
| a1 | V/V | voltage gain from the port to RFOUT | fit of the tone sweep |
| a3 | 1/V2 | third-order term of the gain | fit of the tone sweep |
| rin | ohm | real part of the port impedance at f0 | .ac at 2.44 GHz |
| xin | ohm | imaginary part of the port impedance at f0 | .ac at 2.44 GHz |
| f0 | Hz | frequency at which xin holds | 2.44 GHz |
| nf | dB | noise figure from a source of rs | .noise at 2.44 GHz |
| rs | ohm | source resistance of the noise figure | 50 ohm |

The port presents rin in series with an inductance of xin/(2 pi f0), or with a capacitance of -1/(2 pi f0 xin) when xin is negative. RFOUT is an ideal source of vout = a1 vin + a3 vin^3, where vin is the voltage across the port impedance, so the model drives the mixer load with the transistors' loaded gain. A white noise voltage of density 4 k T0 rs (10^(nf/10) - 1), with T0 = 290 K, sits in series ahead of the port impedance. It therefore adds to the source EMF, and the model's noise figure from rs is nf at every frequency and temperature. The phase of the gain is not modelled.

The model bench (`benches/model.tcl`) runs ngspice three times at its corner. The first run takes the transistors' gain, port impedance, S11 and noise figure at 2.44 GHz from .ac and .noise, with the noiseless source of the noise bench. The second drives a 2.44 GHz tone of -40, -31, -27, -25 and -23 dBm available power, each from the operating point for 24 periods, and `fourier` gives the fundamentals of v(rfin) and v(rfout) over the last eight. It uses trapezoidal integration with 5 ps steps and reltol 1e-4, because gear's numerical damping lowers the tone at such steps. `tcl/fit.tcl` fits the gain |vout|/|vin| against vin^2 by least squares, whose intercept is a1 and whose slope is 3/4 a3. The bench stops unless a3 is negative, the cubic meets every level within 5 % of its gain change over the sweep, and the top level lies at least 6 dB under the input 1 dB compression point of the fit, where vin^2 = (1 - 10^(-1/20)) a1 / (-3/4 a3). The third run places the model with the fitted parameters in the harness's mixer load, repeats .ac and .noise, and drives two tones of -40 dBm each at 2.43 and 2.45 GHz. Their IIP3 is taken from the weaker fundamental and the stronger third-order product, as available power from 50 ohm.

| Figure | Meaning |
|---|---|
| gain_error_db | difference of gain_db and transistor_gain_db, as an absolute value (row model_agreement) |
| gain_db, transistor_gain_db | 20 log10 of v(rfout)/v(rfin) at 2.44 GHz, model and transistors |
| iip3_dbm | IIP3 of the model's two-tone run (row iip3) |
| iip3_closed_dbm | 10 log10(2 a1 / (3 abs(a3) 50 ohm 1 mW)), the cubic's IIP3 at a matched port |
| p1db_dbm | input 1 dB compression point of the fit, as available power |
| top_margin_db | distance of the top level under p1db_dbm |
| fit_residual_pct | largest miss of the cubic, as a share of its gain change over the sweep |
| s11_db, transistor_s11_db | S11 at 2.44 GHz |
| nf_db, transistor_nf_db | noise figure at 2.44 GHz |
| a1, a3_per_v2, rin_ohm, xin_ohm | the fitted parameters |

iip3_dbm lies above iip3_closed_dbm by the port's mismatch, -20 log10 abs(2 Zin / (Zin + 50 ohm)), because an input under 50 ohm takes less than half the EMF.

The fitted parameters and the model's figures at each corner are given once, in the datasheet's table of the Verilog-A model fitted to the extracted core (Figures by corner), which `make datasheet` writes from the model bench's runs in `signoff run signoff/geltrimlna.toml` (the same as `signoff sim signoff/geltrimlna.toml model --corner CORNER`).

## Benches

| Bench | Kind | Measures | tt time |
|---|---|---|---|
| sparam | deck | .sp at mid codes over the band; K and delta from 0.1 to 10 GHz at every tank code with bias codes 0, 8 and 15; I(VDD) + I(VDDF) of its operating point | 22.2 s |
| noise | deck | .noise to RFOUT at 9 points, noiseless source, F against 4 k 290 Rs | 7.6 s |
| supply | deck | mean I(VDD) + I(VDDF) of a settled transient, power, error from the trim target | 11.6 s |
| powerdown | deck | the register as transistors shifts eight zeros in during reset, then writes all ones and all zeros at 50 MHz; I(VDD) + I(VDDF) with PD high at the reset codes and 600 ns after each frame, steps of up to 1 ns; the codes that reach the core | 3 min 50 s |
| bias | deck | M1's DC current at the 16 bias codes, set with alter in one run | 14.5 s |
| tran | deck | tones of -40 and -30 dBm at 2.44 GHz from the operating point, gain from settled amplitudes, the follower's lowest drain current as I(VDDF) | 108.6 s |
| wake | deck | the register as transistors writes 1 0011 110 and then 0 0011 110 at 50 MHz, sdo read back, PD released at 430 ns; settling time, settled supply current against its datasheet value; a -40 dBm tone at 2.44 GHz from 1.43 us, steps of a 150th of its period, and the gain by Fourier integrals over periods 16 to 24; KLU as the solver | 8 min 27 s |
| inductors | command | Y-parameters of each Pi model, L, R and Q by `tcl/yparams.tcl`; it lists no cell, since it simulates the Pi models alone | 1.1 s |
| trim | command | trim procedure with a simulated tester in one ngspice pipe, then 9-point gains | 27.2 s |
| model | command | .ac and .noise at 2.44 GHz, a five-level tone sweep fitted to a cubic, then the compiled model's .ac, .noise and two-tone run | 65.8 s |
| logic | command | `benches/logic_tb.sv` and `benches/reset_tb.sv` on the register's RTL in Icarus | 1.0 s |
| flow | command | the stock OpenROAD flow on the register, then its own reports | 85.8 s |

The times are wall times of one `signoff sim ... --corner tt --samples 0` each on the extraction, which includes the core's extraction. The wake bench's time was taken beside one to three other single-thread runs; with ngspice's default solver it took 13 min 56 s. The logic and flow benches run once, with no corner. In the powerdown and wake benches the routed register drives the codes and PD as the kit's standard cells; in the other decks codes and PD come from sources through 1 kohm. The sparam bench's ports are 50 ohm at DC too, which CBLK and COUT keep out of the operating point, and it prints the same supply current as the supply bench (4.9499 mA at tt).

The logic bench holds its own model of the register and counts every mismatch. It writes frames of 8, 7, 9, 0, 1, 15 and 16 bits (600 random ones from a fixed seed among them), sclk traffic with sen_n high, frames cut by reset after 0 to 7 bits, with and without the rest sent after the reset, and reset pulses, and it reads sdo back at every rising sclk. It also sends the 256 frames of `tests/cases/logic/frames.txt`, which `tests/cases/logic/frames.tcl` writes with `trim::frame` (`make frames`), and checks the outputs against the codes on each line. A missing or garbled frames file stops it. Run on a copy of the RTL with the bias bits applied least significant first, it counts 1841 failures. The reset test counts every output bit that is X or Z at 10 moments around resets from an unknown state, inside a frame and with sclk high.

The flow bench prints the flow's routing DRC, antenna, setup, hold, slew, capacitance and fanout violation counts and their sum, from the route and finish metrics and the router's DRC report, which must agree, and the worst setup and hold slack over both Liberty corners. A report that is missing or can't be read fails the bench.

## Tests

`tclsh tests/run.tcl` runs the product code's tests and closes on a line `N passed, N failed`. A failing case that is listed in `tests/misses` is printed as a miss and does not fail CI. The tests cover the Y-parameter routine (known RL and Pi answers, a factor of 2 or a sign slip, missing and garbled files), the trim procedure with a table-driven tester (known answers, unequal amplitudes in both orders, ties, an unreachable target, and missing or garbled readings at a bias and a tank code), and the noise bench's own measurement against a 50-ohm load, which must read 10 log10(1 + T/290) within 0.05 dB at 85 C and -40 C. The model's fit is tested with a known cubic in any order of its levels, with unequal levels whose top one comes first or last, a sign slip, a top level too close to compression, a sweep that is no cubic, and missing or garbled sweeps and fourier tables (`tests/cases/fit/`). The bench's own measurement runs on a cubic source behind a noisy 75-ohm port and must return its gain, impedance, S11, noise figure, a1 and a3. The tests also cover the reading of the flow's reports and of bench figure lines (known counts and slacks, missing, truncated, garbled and disagreeing reports), and the committed trim frames against a fresh copy from their generator. The compiled model must reproduce its gain, an inductive and a capacitive port impedance, its noise figure at 85 C, the sign of its compression and the closed-form IIP3 less the port's mismatch, so `make model` comes before the tests. The path table's arithmetic (`layout/paths.tcl`) is tested under tclsh with a round-numbered technology LEF (`tests/cases/paths/`): a strip on one metal and on two stacked, a strip across its long side, a bus fed along its length, a via array, the inductance of a straight bar, the 0.5 ohm and half-limit checks, the netlist it writes, and a missing, short or garbled LEF; the kit's own LEF must give the values the drawing is sized with.

Five planted faults stand as [[fault]] entries, each a patch in `tests/faults/` that sign-off applies to a copy and whose first lines say that it is a deliberate test bug. tank_bridge_missing leaves the bank-to-follower tank bridge out of the core's wiring and is caught by LVS in `signoff/lna_core.toml`. bias_bits_reversed takes the bias bits most significant first in lna_bias's schematic generator and in its drawing alike, so LVS still matches and the build redraws the core; it is caught by the trim_target row (-19.96 % at tt). load_inductor_swapped instantiates the load inductor from the source inductor's model (0.4 nH for 2.0 nH), which tunes the tank far above the band; the model bench refits the model from the same transistors, so the agreement row cannot see it (design review R22), and the fault is caught by model_gain, the project row on the model's own band-centre gain. long_frame_applied drops the exact-count term from the register's apply condition, so a frame of 9 or more bits is applied with its last 8 bits; it is caught by logic_bench (1265 failures in a run of the logic bench on a patched copy). source_bus_end_tap joins M1's source bus in lna_stage to its met3 by via2 at the bus's left end only, with met3 run back along the bus to the drop to S. DRC and LVS still pass and the path check holds (50 % of the kit's limit), but the printed stage_source path rises from 0.29 to 1.53 ohm in the rejoined netlist, so M1's current falls; it is caught by trim_target (-1.40 % at tt in a run on a patched copy, `signoff sim signoff/geltrimlna.toml supply --corner tt`). Each fault aims at a short bench, never at tran or wake.

## CI

`.ci/run` checks the tools, then runs `make test`: the netlists from xschem, the drawn core and its path table from the layout scripts, the trim register through the stock flow and its netlist of kit cells (`make register`), the compiled model, the product tests, `signoff run signoff/lna_core.toml` (DRC in Magic and KLayout, LVS, extraction, the core's supply row at three corners, and the tank_bridge_missing fault), `signoff run signoff/lna_core_rc.toml` (the resistance extraction, open with its two 'tool:' rows) and `signoff run signoff/geltrimlna.toml` on the extraction at all five corners, with 20 mismatch samples of the bias bench at each, the trim at three reference currents, the model, powerdown and wake benches at every corner, the register's logic and flow benches once, and the bias_bits_reversed, load_inductor_swapped, long_frame_applied and source_bus_end_tap faults. In the last `.ci/run` in a fresh clone with an empty HOME (commit 117c971, nothing else running), the whole run took 2882 s of wall time: the spec check of the models configuration 2124 s, its four faults 562 s, and the build, the product tests and the two lna_core configurations the rest. The run of 95459e6 before it took 2979 s (spec 2234 s, faults 547 s). The fresh-clone run of dd786a5 took 1735 s (spec 1315 s, faults 266 s), and no circuit, bench or configuration changed between it and these two runs, so the difference lies in the machine. The last two runs are over the 30-minute aim. The five wake runs start about 5 minutes into the spec check and run side by side. `.ci/run` prints its own wall time.

## Open items

`signoff/pending` holds twelve rows. The project's own row follower_current_reading says that the tran bench reads the follower's current at VDDF's ideal source, which the bond wire and the VDDF tile now filter, so the follower_current row (2.34 mA at ss_cold) no longer sees MF's own lowest current over a cycle; before the tile the same bench read 1.97 mA there with the same DC current. The other two rows are of `signoff/lna_core_rc.toml` and both start 'tool:'. That configuration asks signoff for lna_core's resistance extraction (`parasitics = "rc"`) on every CI run, with the core's supply row on it. Magic 8.3.629 crashes there (exit -11, "Cell flat boundary was redefined"). Of the leaves alone, lna_stage and lna_decap crash the same way, the two with a metal1 resistor (RDEG and RDAMP). With the metal1 resistor marker removed from a copy of the GDS, both and the whole core extract with resistance, which is the fault reported for Magic's extresist on metal resistors (RTimothyEdwards/magic issue 528). The stand-in is the path table of `make layout`, whose paths with a node of their own are in every row of `signoff/geltrimlna.toml`.

The other nine rows are the parts not yet built, each with the best figure known and the run it comes from: the tank's RF loop closed locally (R44), the supply damped in series (R45), a path table that follows the drawing (R46), the VDDF tile on a node of its own (R47), the RF rows on the core's own resistance extraction (R50, where the design review's run reads a noise figure of 4.67 dB at ss_hot, over the specification's 4.5 dB), the register's repairs (R33 to R37, R42), the macro with its LEF and Verilog view (R48), the sub-GHz band (R39, R40, R49) and lower power (R41). The R numbers are those of the design review of the architecture.

Every row of the specification and every project row is met on the capacitance extraction with the drawn paths at all five corners, the two stretch rows are met, and all five planted faults are caught. What was not simulated is listed in the datasheet (no periodic noise analysis, a capacitance-only extraction with the drawn paths stated, the register's own wiring not extracted, no ESD device in the core). The design review is kept in `doc/design_review.rst`, and the notes on design failures met on the way are in `doc/notes/`.
