v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VDDF}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=VSS}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=TANK}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=RFOUT}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=IBF}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=PD}
T {gate coupling and bias} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=FG}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=TANK}
T {1 pF, ten times the follower's input capacitance; bottom plate on TANK, where the bank absorbs it, not on the gate} 30 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -330 0 0 {name=MPG W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -360 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 280 -330 0 0 {name=l4 lab=PD}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l5 lab=FGB}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l6 lab=VDD}
T {opens the gate bias in power-down, so the gate clamp draws nothing} 340 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 -200 0 0 {name=RFG L=23 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l7 lab=FGB}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l8 lab=FG}
C {devices/lab_pin.sym} 300 -200 0 0 {name=l9 lab=VSS}
T {gate held at VDD through 24 kohm, which carries no DC current} 350 -210 0 0 0.2 0.2 {}
T {follower} 900 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MF W=200 L=0.15 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l10 lab=VDDF}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l11 lab=FG}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l12 lab=OUT}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l13 lab=VSS}
T {gm near 50 mS at 2.5 mA against the 4 mS of the mixer load; drain on its own pin so its current can be read} 940 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MS W=100 L=0.5 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l14 lab=OUT}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l15 lab=IBF}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l17 lab=VSS}
T {2.5 mA, 25 times IBF, twice the peak current of 250 fF at the largest bench level} 940 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MSD W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l18 lab=IBF}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l19 lab=IBF}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l21 lab=VSS}
T {one finger of the sink} 640 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -50 0 0 {name=CVBS model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l22 lab=IBF}
C {devices/lab_pin.sym} 400 -20 0 0 {name=l23 lab=VSS}
T {0.82 pF keeps the sink gate quiet at the signal} 430 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -250 0 0 {name=COUT1 model=cap_mim_m3_1 W=21.88 L=21.88 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -280 0 0 {name=l24 lab=RFOUT}
C {devices/lab_pin.sym} 1300 -220 0 0 {name=l25 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -250 0 0 {name=COUT2 model=cap_mim_m3_1 W=21.88 L=21.88 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -280 0 0 {name=l34 lab=RFOUT}
C {devices/lab_pin.sym} 1400 -220 0 0 {name=l35 lab=OUT}
T {1.94 pF in two units, eight times the mixer load, and no DC into its 2 kohm} 1330 -180 0 0 0.2 0.2 {}
T {bottom plates on the follower's source, whose low impedance drives their substrate capacitance} 1330 -160 0 0 0.2 0.2 {}
T {power-down} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MPF W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l26 lab=FG}
C {devices/lab_pin.sym} 180 200 0 0 {name=l27 lab=PD}
C {devices/lab_pin.sym} 220 230 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MPS W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l30 lab=IBF}
C {devices/lab_pin.sym} 480 200 0 0 {name=l31 lab=PD}
C {devices/lab_pin.sym} 520 230 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 520 200 0 1 {name=l33 lab=VSS}
T {MPF and MPS are minimum size, they only hold gates that the bias has already released} 550 190 0 0 0.2 0.2 {}
