v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=TANK}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=T2}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=T1}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=T0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CFIX model=cap_mim_m3_1 W=28.9 L=28.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l7 lab=TANK}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l8 lab=VSS}
T {1.72 pF puts the tt optimum between codes 3 and 4} 30 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 -150 0 0 {name=RQ W=2 L=16 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l9 lab=TANK}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l10 lab=VDD}
T {400 ohm sets the gain near 19 dB and the loaded Q near 6, so a step moves the slope less} 30 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -330 0 0 {name=MIP0 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l11 lab=T0B}
C {devices/lab_pin.sym} 320 -360 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 280 -330 0 0 {name=l13 lab=T0}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l14 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -230 0 0 {name=MIN0 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -260 0 0 {name=l15 lab=T0B}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 280 -230 0 0 {name=l17 lab=T0}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -330 0 0 {name=MIP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l19 lab=T1B}
C {devices/lab_pin.sym} 620 -360 0 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 580 -330 0 0 {name=l21 lab=T1}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -230 0 0 {name=MIN1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -260 0 0 {name=l23 lab=T1B}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 580 -230 0 0 {name=l25 lab=T1}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -330 0 0 {name=MIP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l27 lab=T2B}
C {devices/lab_pin.sym} 920 -360 0 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 880 -330 0 0 {name=l29 lab=T2}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -230 0 0 {name=MIN2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -260 0 0 {name=l31 lab=T2B}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 880 -230 0 0 {name=l33 lab=T2}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l34 lab=VSS}
T {static inverters, they draw only leakage} 300 -420 0 0 0.2 0.2 {}
T {unit: 204 fF in series with an 80 um switch (9.9 ohm at tt), Q near 32 when on} 0 -40 0 0 0.2 0.2 {}
T {off, the switch drain is pulled to the inverted bit, so no code leaves a DC path} 0 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=CU0 model=cap_mim_m3_1 W=9.95 L=9.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 0 {name=l35 lab=TANK}
C {devices/lab_pin.sym} 0 130 0 0 {name=l36 lab=N0}
C {sky130_fd_pr/nfet_01v8.sym} 80 250 0 0 {name=MS0 W=80 L=0.15 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 220 0 0 {name=l37 lab=N0}
C {devices/lab_pin.sym} 100 280 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 60 250 0 0 {name=l39 lab=T0}
C {devices/lab_pin.sym} 100 250 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 250 0 0 {name=RP0 W=0.35 L=23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 220 0 0 {name=l41 lab=N0}
C {devices/lab_pin.sym} 200 280 0 0 {name=l42 lab=T0B}
C {devices/lab_pin.sym} 180 250 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 100 0 0 {name=CU1 model=cap_mim_m3_1 W=9.95 L=9.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 70 0 0 {name=l44 lab=TANK}
C {devices/lab_pin.sym} 300 130 0 0 {name=l45 lab=N1}
C {sky130_fd_pr/nfet_01v8.sym} 380 250 0 0 {name=MS1 W=80 L=0.15 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 220 0 0 {name=l46 lab=N1}
C {devices/lab_pin.sym} 400 280 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 360 250 0 0 {name=l48 lab=T1}
C {devices/lab_pin.sym} 400 250 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 250 0 0 {name=RP1 W=0.35 L=23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 220 0 0 {name=l50 lab=N1}
C {devices/lab_pin.sym} 500 280 0 0 {name=l51 lab=T1B}
C {devices/lab_pin.sym} 480 250 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=CU2 model=cap_mim_m3_1 W=9.95 L=9.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 70 0 0 {name=l53 lab=TANK}
C {devices/lab_pin.sym} 600 130 0 0 {name=l54 lab=N2}
C {sky130_fd_pr/nfet_01v8.sym} 680 250 0 0 {name=MS2 W=80 L=0.15 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 220 0 0 {name=l55 lab=N2}
C {devices/lab_pin.sym} 700 280 0 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 660 250 0 0 {name=l57 lab=T1}
C {devices/lab_pin.sym} 700 250 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 250 0 0 {name=RP2 W=0.35 L=23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 220 0 0 {name=l59 lab=N2}
C {devices/lab_pin.sym} 800 280 0 0 {name=l60 lab=T1B}
C {devices/lab_pin.sym} 780 250 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 0 0 {name=CU3 model=cap_mim_m3_1 W=9.95 L=9.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 70 0 0 {name=l62 lab=TANK}
C {devices/lab_pin.sym} 900 130 0 0 {name=l63 lab=N3}
C {sky130_fd_pr/nfet_01v8.sym} 980 250 0 0 {name=MS3 W=80 L=0.15 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 220 0 0 {name=l64 lab=N3}
C {devices/lab_pin.sym} 1000 280 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 960 250 0 0 {name=l66 lab=T2}
C {devices/lab_pin.sym} 1000 250 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 250 0 0 {name=RP3 W=0.35 L=23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 220 0 0 {name=l68 lab=N3}
C {devices/lab_pin.sym} 1100 280 0 0 {name=l69 lab=T2B}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=CU4 model=cap_mim_m3_1 W=9.95 L=9.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l71 lab=TANK}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l72 lab=N4}
C {sky130_fd_pr/nfet_01v8.sym} 1280 250 0 0 {name=MS4 W=80 L=0.15 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 220 0 0 {name=l73 lab=N4}
C {devices/lab_pin.sym} 1300 280 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1260 250 0 0 {name=l75 lab=T2}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 250 0 0 {name=RP4 W=0.35 L=23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 220 0 0 {name=l77 lab=N4}
C {devices/lab_pin.sym} 1400 280 0 0 {name=l78 lab=T2B}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 100 0 0 {name=CU5 model=cap_mim_m3_1 W=9.95 L=9.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 70 0 0 {name=l80 lab=TANK}
C {devices/lab_pin.sym} 1500 130 0 0 {name=l81 lab=N5}
C {sky130_fd_pr/nfet_01v8.sym} 1580 250 0 0 {name=MS5 W=80 L=0.15 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 220 0 0 {name=l82 lab=N5}
C {devices/lab_pin.sym} 1600 280 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1560 250 0 0 {name=l84 lab=T2}
C {devices/lab_pin.sym} 1600 250 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1700 250 0 0 {name=RP5 W=0.35 L=23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 220 0 0 {name=l86 lab=N5}
C {devices/lab_pin.sym} 1700 280 0 0 {name=l87 lab=T2B}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 100 0 0 {name=CU6 model=cap_mim_m3_1 W=9.95 L=9.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 70 0 0 {name=l89 lab=TANK}
C {devices/lab_pin.sym} 1800 130 0 0 {name=l90 lab=N6}
C {sky130_fd_pr/nfet_01v8.sym} 1880 250 0 0 {name=MS6 W=80 L=0.15 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 220 0 0 {name=l91 lab=N6}
C {devices/lab_pin.sym} 1900 280 0 0 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 1860 250 0 0 {name=l93 lab=T2}
C {devices/lab_pin.sym} 1900 250 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 250 0 0 {name=RP6 W=0.35 L=23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 220 0 0 {name=l95 lab=N6}
C {devices/lab_pin.sym} 2000 280 0 0 {name=l96 lab=T2B}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l97 lab=VSS}
