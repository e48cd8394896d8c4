v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=G}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=S}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=TANK}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=IB1}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=IBC}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=PD}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=VSSK}
T {input pair} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -300 0 0 {name=CBLK1 model=cap_mim_m3_1 W=18.93 L=18.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -330 0 0 {name=l001 lab=GATE}
C {devices/lab_pin.sym} -300 -270 0 0 {name=l002 lab=G}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -300 0 0 {name=CBLK2 model=cap_mim_m3_1 W=18.93 L=18.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -330 0 0 {name=l101 lab=GATE}
C {devices/lab_pin.sym} -200 -270 0 0 {name=l102 lab=G}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -300 0 0 {name=CBLK3 model=cap_mim_m3_1 W=18.93 L=18.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 -330 0 0 {name=l201 lab=GATE}
C {devices/lab_pin.sym} -100 -270 0 0 {name=l202 lab=G}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CBLK4 model=cap_mim_m3_1 W=18.93 L=18.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l301 lab=GATE}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l302 lab=G}
T {2.91 pF in four units, since the kit draws no side over 30 um; ten times Cgs so the match barely sees it} 30 -240 0 0 0.2 0.2 {}
T {bottom plates on G, beside the gate inductor's own port capacitance, where re-centring Lg absorbs them} 30 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M1 W=160 L=0.15 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l3 lab=CASN}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l4 lab=GATE}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l5 lab=S}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l6 lab=VSS}
T {2 mA at 12.5 uA/um, gm 26 mS; with Ls and the 0.4 nH return it gives 41 of the 52 ohm seen through Lg; 2 um fingers contacted at both ends keep the gate near 1.6 ohm} 240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=M2 W=160 L=0.25 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l7 lab=TANK}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l8 lab=IBC}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l9 lab=CASN}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l10 lab=VSS}
T {cascode equal to M1 so M2 and its replica run at one density} 240 -260 0 0 0.2 0.2 {}
T {M1 bias} 800 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -300 0 0 {name=RB L=23 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l11 lab=IB1}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l12 lab=GATE}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l13 lab=VSS}
T {24 kohm, far above the 500 ohm that the input network shows at the gate} 630 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=MR2 W=8 L=0.25 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l14 lab=IB1}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l15 lab=IBC}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l16 lab=REPN}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l17 lab=VSS}
T {M2 at 1/20, so its source sits where M2's does} 840 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MR1 W=8 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l18 lab=REPN}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l19 lab=IB1}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l20 lab=REPS}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l21 lab=VSS}
T {M1 at 1/20 with the same Vds and finger width, so IB1 sets 2 mA} 840 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MR1D1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l51 lab=REPS}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l52 lab=REPS}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l53 lab=REPS}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -100 0 0 {name=MR1D2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -130 0 1 {name=l55 lab=REPS}
C {devices/lab_pin.sym} 1230 -100 0 0 {name=l56 lab=REPS}
C {devices/lab_pin.sym} 1270 -70 0 1 {name=l57 lab=REPS}
C {devices/lab_pin.sym} 1270 -100 0 1 {name=l58 lab=VSS}
T {MR1's end dummies, shorted to REPS as M1's are to S, so that MR1's outer fingers have M1's neighbours} 1080 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 820 0 0 0 {name=RDEG W=0.8 L=131.44 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l22 lab=REPS}
C {devices/lab_pin.sym} 820 30 0 0 {name=l23 lab=VSSK}
T {21.5 ohm of metal1 at 0.125 ohm a square with the Kelvin wire to VSSK, 20 times the DC resistance of Ls, the ground return and M1's source wiring to S; a poly resistor's contact heads would add about 29 ohm that no model holds} 850 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -250 0 0 {name=CVB1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -280 0 0 {name=l26 lab=IB1}
C {devices/lab_pin.sym} 1100 -220 0 0 {name=l27 lab=VSS}
T {0.82 pF, with RB a pole near 8 MHz that keeps the replica's noise off the gate} 1130 -260 0 0 0.2 0.2 {}
T {cascode gate} 1400 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -250 0 0 {name=MC W=8 L=0.25 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -280 0 1 {name=l28 lab=IBC}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l29 lab=IBC}
C {devices/lab_pin.sym} 1420 -220 0 1 {name=l30 lab=CASR}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l31 lab=VSS}
T {M2 replica at M2's density and source level, so VCAS - Vgs2 = IBC x RCAS} 1440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1420 -100 0 0 {name=RCAS L=11.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l32 lab=CASR}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1400 -100 0 0 {name=l34 lab=VSS}
T {3 kohm with its heads, 0.3 V of Vds for M1 and its replica, twice their Vdsat} 1450 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -250 0 0 {name=CVCAS model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -280 0 0 {name=l37 lab=IBC}
C {devices/lab_pin.sym} 1700 -220 0 0 {name=l38 lab=VSS}
T {1.85 pF holds M2's gate at ground for the signal} 1730 -260 0 0 0.2 0.2 {}
T {power-down} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MPD1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l39 lab=GATE}
C {devices/lab_pin.sym} 180 200 0 0 {name=l40 lab=PD}
C {devices/lab_pin.sym} 220 230 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MPD2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l43 lab=IB1}
C {devices/lab_pin.sym} 480 200 0 0 {name=l44 lab=PD}
C {devices/lab_pin.sym} 520 230 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 520 200 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MPD3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l47 lab=IBC}
C {devices/lab_pin.sym} 780 200 0 0 {name=l48 lab=PD}
C {devices/lab_pin.sym} 820 230 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l50 lab=VSS}
T {MPD1 to MPD3 are minimum size, they only hold gates that the bias has already released} 850 190 0 0 0.2 0.2 {}
