# geltrimlna

geltrimlna is a 2.4 GHz low-noise amplifier hard macro on SKY130 for the radio of a low-power wireless microcontroller. It amplifies 2.40 to 2.48 GHz from a 50-ohm port into the mixer input (250 fF in parallel with 2 kohm) with a noise figure of 4.5 dB or better, from 1.62 to 1.98 V and from -40 to 85 C. A 4-bit trim of the bias current and a 3-bit trim of the load tank are set in production by a Tcl procedure.

The input stage is an inductively degenerated cascode of nfet_01v8, biased by a trimmed pfet mirror from a 100 uA bench reference. The load is a damped tank tuned by a binary cap_mim_m3_1 bank, and a source follower drives the mixer through a coupling capacitor. The leaf cells are xschem schematics and everything above them is hand-written SPICE. The gate, source and load inductors are lumped Pi models outside the core.

```
          pad           Lg 16.6 nH, Q 20     lna_core                                           RFOUT
RFIN --+--1 ohm--[Pi]-- G --CBLK--+-- M1 -- M2 --+-- TANK --CC-- MF --COUT--+--> mixer
       |                          |    |     |    |                          |    250 fF || 2 kohm
     200 fF                      RB    S    IBC  lna_bank, RQ               MS
                                  |    |          |                          |
      IREF --> lna_bias --IB1--> MR2 on MR1     [Pi] Ld 1.5 nH, Q 10         IBF --> MSD
                        --IBC--> MC on RCAS        |
                        --IBF--> follower sink    VDD
                                       |
                                     [Pi] Ls 0.3 nH, Q 10
                                       |
                                 0.4 nH + 0.2 ohm ground return --> VSS
```

## Results at tt

Every figure below is from the schematic (leaf cells as transistors with estimated wire loads, inductors as Pi models), at tt (1.8 V, 27 C) with mid codes unless noted. They were printed by `make results`, which runs `signoff sim signoff/geltrimlna.toml BENCH --corner tt --samples 0` for each bench.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| Transient gain at 2.44 GHz, -40 dBm | 18.90 dB | at least 12 dB | tran |
| Gain at -40 dBm less gain at -30 dBm | 0.03 dB | at most 0.2 dB (project row) | tran |
| Follower's lowest drain current over a cycle at -30 dBm | 1.98 mA | at least 1.25 mA (project row) | tran |
| Noise figure, worst of 2.40 to 2.48 GHz | 2.07 dB | at most 4.5 dB | noise |
| S11, worst over the band | -19.1 dB | at most -8 dB (stretch -10 dB) | sparam |
| Rollett K, least of 0.1 to 10 GHz, 24 code pairs | 143 | above 1 | sparam |
| Magnitude of delta, largest | 0.944 | below 1 | sparam |
| Supply current and power | 4.95 mA, 8.91 mW | at most 12 mW | supply |
| Supply current against the trim target | -0.012 % | within 1 % | supply |
| Power-down supply current, worst of three code sets | 0.025 uA | (at ff_hot) at most 2 uA | powerdown |
| M1 current at bias code 8 | 2.04 mA | | bias |
| Bias trim reach down and up | 23.37 %, 20.48 % | at least 20 % | bias |
| Bias trim step, largest and smallest | 2.928 %, 2.920 % | at most 3 %, above 0 | bias |
| I(15)/I(8) of M1 against 41/34 | -0.088 % | | bias |
| Inductor models, worst L, R or Q error | 0.0026 % | at most 2 % | inductors |
| Gain after trim, least of 9 points (iref_scale 1.0) | 18.29 dB | at least 12 dB | trim |
| Gain difference 2.40 to 2.48 GHz after trim, before trim | 0.77 dB, 0.77 dB | at most 1.5 dB | trim |
| Trim codes chosen (bias, tank) | 8, 4 | | trim |

![Gain at tank codes 2, 4 and 6, S11 and noise figure at tt](doc/plots/curves_tt.png)

The curves are from `make plots` (`doc/plots/curves.sp` on the schematic at tt, plotted by gnuplot), outside CI.

The same rows at every corner, and the trim at iref_scale 0.85, 1.0 and 1.15, come from `signoff run signoff/geltrimlna.toml` on the schematic. The worst figures of that run are a gain after trim of 17.33 dB (ff_hot), a noise figure of 2.67 dB (ss_hot), S11 of -18.4 dB (ss_cold), a flatness after trim of 0.77 dB (tt), K of 129 (ff_cold), a power-down current of 0.215 uA (ff_hot), a trim reach up of 20.37 % (ss_cold), a smallest step under 20 mismatch samples of 2.40 % (ff_cold) a supply error after trim of 1.63 % (tt, iref_scale 1.15), and a lowest follower current at -30 dBm of 1.97 mA (ss_cold). The trim picks tank code 2 at ss, 4 at tt and 6 at ff, so no corner is pinned at an end of the bank.

The crossings of the specification's ranges (ss at -40 C, ss at 85 C and 1.62 V with low passives, ff at -40 C and 1.98 V with high passives, ff at 85 C and 1.62 V) are run outside CI by `make crossings`, which records sparam, noise, supply, bias, tran and trim in `crossings/results.txt`. Every row holds there on the schematic, and the least gain after trim is 16.99 dB, at ss with low passives.

## Getting started

On a fresh machine with the PDK under `PDK_ROOT`, ngspice, xschem and `signoff`:

```
bash .ci/run
make results
```

`.ci/run` installs what is missing from Debian, builds the netlists, runs the product tests and the whole sign-off, and prints the pending list and its wall time. `make results` prints every bench at tt.

The project needs `signoff`, the sign-off tool of this workplace. `make test` (which CI runs) ends with `signoff run signoff/geltrimlna.toml`, whose last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.

## Design

### Input match with the ground return

The source inductor reaches VSS through a ground return of 0.4 nH and 0.2 ohm, which is kept at circuit level (Kraemer, Dragomirescu and Plana, Accurate Electromagnetic Simulation and Measurement of Millimeter-wave Inductors in Bulk CMOS Technology, section III-B). The match is designed with it in place. The real part of the input impedance is the degeneration's wT (Ls + Lret) plus the series losses. M1 runs at 2 mA and 12.5 uA/um (gm 26 mS, Cgg 119 fF), and at 2.44 GHz the core presents 52 ohm through Lg, 11 ohm of it series loss and 41 ohm from the 0.7 nH of degeneration. The return supplies 0.4 nH of that, so Ls is only 0.3 nH. In a one-off run with the return's inductance set to 1 pH (its 0.2 ohm kept), the real part seen through Lg fell to 34 ohm. Lg (16.6 nH at Q 20, 10.7 ohm) resonates with the gate capacitance in series with CBLK, and with the pad's 200 fF in parallel the port sees 55 + j1 ohm, so S11 stays under -18 dB over the band at every corner.

### Blocks

| Block | View | Ports | Contents |
|---|---|---|---|
| lna_stage | xschem leaf | VDD VSS G S TANK IB1 IBC PD | CBLK, RB, M1, M2, replica cascode MR2 on MR1 with RDEG, cascode gate generator MC on RCAS, decoupling, power-down switches |
| lna_bank | xschem leaf (generated) | VDD VSS TANK T2 T1 T0 | CFIX, 7 switched units of 204 fF with 80 um switches, pull-ups to the inverted bit, damping resistor RQ |
| lna_follower | xschem leaf | VDD VSS TANK RFOUT IBF PD | CC, gate bias from VDD through RFG, follower MF, sink MS with diode MSD, COUT, power-down switches |
| lna_bias | xschem leaf (generated) | VDD VSS IREF PD B3 B2 B1 B0 IB1 IBC IBF | 34-unit pfet diode, three trimmed outputs of 26 + code units, IREF shunt and gate pull-up for power-down |
| lna_core | SPICE | VDD VSS G S TANK RFOUT IREF PD B3 B2 B1 B0 T2 T1 T0 | the four leaves and estimated wire loads |
| inductors | SPICE | per model | ind_gate, ind_source, ind_load, gnd_return, rf_pad, each with its stated values |
| geltrimlna | SPICE | VDD VSS RFIN RFOUT IREF PD B3 B2 B1 B0 T2 T1 T0 | lna_core with pad, Pi models and ground return |

lna_bank and lna_bias are regular arrays, so their schematics are written by `xschem/lna_bank.tcl` and `xschem/lna_bias.tcl` with the drawing procs of `xschem/drawing.tcl`. Both schematics are committed beside their generators, `make schematics` renews them, and sign-off's rebuilt check fails if a committed one differs from a fresh copy. lna_stage and lna_follower are hand-written. Each device carries a note with the reason for its size.

### Bias

Each output of lna_bias gives I(code) = Iu (26 + code), 100 uA at mid code 8. Every unit (W 4 um, L 2 um) is its own instance with its own series switch, so the ratio is exact at a fixed output voltage and the switches cascode the units. IB1 drives a low-voltage cascode replica: MR2 (1/20 of M2) on MR1 (1/20 of M1) with RDEG (13 ohm, 20 times the DC resistance of Ls and the return). M1's gate is the input node, one Vgs above ground, and M1 and MR1 both sit at the cascode gate less one M2 Vgs, so M1 carries 20 times IB1 at every code. IBC drives an M2 replica on a 3 kohm resistor that sets the cascode gate about 0.3 V above M2's Vgs. IBF drives the sink's diode, and the sink carries 25 times IBF. The follower gate is held at VDD through 24 kohm, which carries no DC current, so every DC current of the macro apart from the reference follows the trimmed mirror.

### Tank and trim

The load inductor (1.5 nH at Q 10) is damped by RQ (400 ohm), which sets the gain near 19 dB at tt and lowers the loaded Q, so a tank step moves the band's slope less. The bank spans 1.20 pF, 42 % of the 2.83 pF that resonates with Ld, in 7 steps of 6 %. That is more than the 27 % first planned, because the trim runs at 27 C and the procedure's optimum at the fast corner lies 2.5 steps above the typical one. At tt the procedure's optimum lies between codes 3 and 4, and the slow and fast corners, whose MIM capacitance moves by 11.5 %, pick codes 2 and 6.

The trim procedure (`tcl/trim.tcl`) sees only a tester. It picks the bias code whose supply current is nearest the datasheet target and fails unless that is within 5 %, then the tank code with the smallest spread of the output amplitudes at 2.40, 2.44 and 2.48 GHz, the lower code on a tie, and writes both as one 8-bit frame (pd, bias[3:0], tank[2:0]). A reading must be a plain finite decimal inside the tester's stated window, or the procedure stops with a named error. Because a shipped part keeps one pair of codes, the trim bench runs the procedure at 27 C and 1.8 V with the corner's process, passives and reference, and then measures the gain at the corner's own supply and temperature with those codes.

The trim target, the typical supply current at mid codes, is the datasheet constant `trim_target` in `spice/datasheet.spice` (4.95 mA).

### Power-down

PD grounds the gates of M1, M2 and the follower, opens every output of the mirror, pulls the mirror gate to VDD and shunts IREF to VSS. The follower's gate bias opens through a pfet. The bank's pull-ups go through 24 kohm to the inverted bit, so no code leaves a path from VDD through a switch.

## Benches

| Bench | Kind | Measures | tt time |
|---|---|---|---|
| sparam | deck | .sp at mid codes over the band; K and delta from 0.1 to 10 GHz at every tank code with bias codes 0, 8 and 15; I(VDD) of its operating point | 7.1 s |
| noise | deck | .noise to RFOUT at 9 points, noiseless source, F against 4 k 290 Rs | 1.7 s |
| supply | deck | mean I(VDD) of a settled transient, power, error from the trim target | 2.6 s |
| powerdown | deck | transient with PD high at the reset codes, all ones and all zeros, 100 ps edges | 5.6 s |
| bias | deck | M1's DC current at the 16 bias codes, set with alter in one run | 3.2 s |
| tran | deck | tones of -40 and -30 dBm at 2.44 GHz from the operating point, gain from settled amplitudes, the follower's lowest drain current | 30.7 s |
| inductors | command | Y-parameters of each Pi model, L, R and Q by `tcl/yparams.tcl`; it lists no leaf cell, since it simulates the Pi models alone | 1.2 s |
| trim | command | trim procedure with a simulated tester in one ngspice pipe, then 9-point gains | 7.6 s |

The times are wall times of one `signoff sim ... --corner tt --samples 0` each. Codes and PD come from sources through 1 kohm. The sparam bench's ports are 50 ohm at DC too, which CBLK and COUT keep out of the operating point, and it prints the same supply current as the supply bench (4.9494 mA at tt).

## Tests

`tclsh tests/run.tcl` runs the product code's tests and closes on a line `N passed, N failed`. A failing case that is listed in `tests/misses` is printed as a miss and does not fail CI. The tests cover the Y-parameter routine (known RL and Pi answers, a factor of 2 or a sign slip, missing and garbled files), the trim procedure with a table-driven tester (known answers, unequal amplitudes in both orders, ties, an unreachable target, and missing or garbled readings at a bias and a tank code), and the noise bench's own measurement against a 50-ohm load, which must read 10 log10(1 + T/290) within 0.05 dB at 85 C and -40 C.

## CI

`.ci/run` runs `make test`: the netlists from xschem, the product tests, and `signoff run signoff/geltrimlna.toml` at all five corners, with 20 mismatch samples of the bias bench at each and the trim at three reference currents. That is 5 runs each of sparam, noise, supply, powerdown, bias and tran, 100 mismatch runs of bias, 15 of trim and one of inductors. The whole sign-off took 1 min 39 s of wall time (about 10 min of CPU) on 8 cores, and `.ci/run` took 93 s in a fresh clone with an empty HOME. `.ci/run` prints its own wall time.

## Open items

`signoff/pending` lists what is not met or not built: the Verilog-A model, the trim register with its Icarus bench and flow, the layout of lna_core, the planted faults, the wake bench, and the datasheet. The design review is kept in `doc/design_review.rst`, and the notes on design failures met on the way are in `doc/notes/`.
