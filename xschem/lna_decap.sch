v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
T {damped MOS decoupling} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_m1.sym} 0 -300 0 0 {name=RDAMP W=0.73 L=44.8 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=DAMP}
T {8.0 ohm of metal1 at tt, 11.4 at ss_hot and 5.2 at ff_cold; the width sets the supply resonance Q of the two tiles on 1 nH equal at ss_hot and ff_cold} 30 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=M1 W=690 L=4 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l4 lab=DAMP}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=M2 W=552 L=4 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l8 lab=DAMP}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l10 lab=VSS}
T {54 fingers 23 um by 4 um, 39.4 pF at 1.8 V; the channel and gate poly add about 1.5 ohm to RDAMP, which the model does not hold} 0 -80 0 0 0.2 0.2 {}
T {the kit's nfet_01v8 has igcmod = igbmod = 0, so gate leakage through the 5380 um2 of oxide is not simulated} 0 -60 0 0 0.2 0.2 {}
T {undamped MOS} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -500 0 0 {name=M3 W=207 L=2 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l22 lab=VSS}
T {9 fingers 23 um by 2 um at the right end of the upper row, 3.3 pF; L = 2 um keeps the channel near 2 ohm, the gate poly adds about 5 ohm, neither in the model} 260 -520 0 0 0.2 0.2 {}
T {undamped 10.6 pF against 39.4 pF damped a tile; less undamped MOS would hold VDD better in band, but the resonance Q would pass 2 at ss_hot or ff_cold} 260 -490 0 0 0.2 0.2 {}
T {undamped MIM} 800 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=CMIM1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=CMIM2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -330 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 900 -270 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=CMIM3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -300 0 0 {name=CMIM4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -330 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1100 -270 0 0 {name=l18 lab=VSS}
T {7.3 pF over the MOS rows, the largest side the kit draws; it holds VDD in band, where the damped branch is mostly RDAMP} 830 -240 0 0 0.2 0.2 {}
T {bottom plates on VSS, so their met3 is the tile's ground plane} 830 -220 0 0 0.2 0.2 {}
