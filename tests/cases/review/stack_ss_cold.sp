* single mirror output into a stacked M2 replica on an M1 replica, ss at -40 C and 1.62 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../../build/netlists/lna_bias.spice
.temp -40
.param vdd=1.62
vdd vdd 0 {vdd}
iref iref 0 100u
rpar iref 0 1meg
vpd pd 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
xb vdd 0 iref pd b3 b2 b1 b0 ib1 ibc ibf lna_bias
* stack: M2 replica diode on M1 replica diode
xr2 ib1 ib1 mid 0 sky130_fd_pr__nfet_01v8 L=0.25 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xr1 mid mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
vibc ibc 0 1.1
vibf ibf 0 0.8
.control
op
let i8 = @m.xr1.msky130_fd_pr__nfet_01v8[id]
print v(ib1) v(mid) i8
alter vb3 dc=1.62
alter vb2 dc=1.62
alter vb1 dc=1.62
alter vb0 dc=1.62
op
let i15 = @m.xr1.msky130_fd_pr__nfet_01v8[id]
print v(ib1) v(mid) i15
.endc
.end
