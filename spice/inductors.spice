* A "* stated" line right below a .subckt line gives that model's values as
* key-value pairs in SI units (f Hz, l H, r ohm, q, c F). The inductors bench
* checks l, r and q against y21 and y11 at f, so keep it in step with the params.

* Each Pi model sets Q at f as -Im(y11)/Re(y11) with port 2 shorted. With shunt
* c at port 1 and Qs = wL/R that Q is Qs (1 - w^2 L C (1 + 1/Qs^2)), and rseries
* is the root of that quadratic in R. L and R are the series branch, -1/y21.
* These definitions follow Peters, Design of High Quality Factor Spiral
* Inductors in RF MCM-D, sections 2.2.1 and 4.2.

.subckt ind_gate p1 p2 vss
* stated f 2.44e9 l 11.8e-9 r 8.0398 q 20 c 40e-15
.param f_q=2.44g l_series=11.8n c_shunt=40f q_y11=20
.param omega={6.283185307179586*f_q}
.param w_l={omega*l_series} x_lc={omega*omega*l_series*c_shunt}
.param r_series={2*w_l*(1-x_lc)/(q_y11+sqrt(q_y11*q_y11+4*x_lc*(1-x_lc)))}
cshunt1 p1 vss {c_shunt}
lseries p1 mid {l_series}
rseries mid p2 {r_series}
cshunt2 p2 vss {c_shunt}
.ends ind_gate

.subckt ind_source p1 p2 vss
* stated f 2.44e9 l 0.4e-9 r 0.61266 q 10 c 10e-15
.param f_q=2.44g l_series=0.4n c_shunt=10f q_y11=10
.param omega={6.283185307179586*f_q}
.param w_l={omega*l_series} x_lc={omega*omega*l_series*c_shunt}
.param r_series={2*w_l*(1-x_lc)/(q_y11+sqrt(q_y11*q_y11+4*x_lc*(1-x_lc)))}
cshunt1 p1 vss {c_shunt}
lseries p1 mid {l_series}
rseries mid p2 {r_series}
cshunt2 p2 vss {c_shunt}
.ends ind_source

.subckt ind_load p1 p2 vss
* stated f 2.44e9 l 2.0e-9 r 3.0225 q 10 c 30e-15
.param f_q=2.44g l_series=2.0n c_shunt=30f q_y11=10
.param omega={6.283185307179586*f_q}
.param w_l={omega*l_series} x_lc={omega*omega*l_series*c_shunt}
.param r_series={2*w_l*(1-x_lc)/(q_y11+sqrt(q_y11*q_y11+4*x_lc*(1-x_lc)))}
cshunt1 p1 vss {c_shunt}
lseries p1 mid {l_series}
rseries mid p2 {r_series}
cshunt2 p2 vss {c_shunt}
.ends ind_load

* ground return of the source inductor
.subckt gnd_return p1 p2
* stated f 2.44e9 l 0.4e-9 r 0.2 q 30.662
lreturn p1 mid 0.4n
rreturn mid p2 0.2
.ends gnd_return

* 200 fF pad capacitance, then 1 ohm into the core
.subckt rf_pad pad inner vss
* stated r 1 c 200e-15
cpad pad vss 200f
rpad pad inner 1
.ends rf_pad

* supply connection of VDD and of VDDF, a bond wire from the board's supply;
* l_wire is a parameter so that the crossings can run 0.5 and 2 nH
.subckt supply p1 p2 l_wire=1n
* stated f 2.44e9 l 1e-9 r 0.3 q 51.103
lwire p1 mid {l_wire}
rwire mid p2 0.3
.ends supply
