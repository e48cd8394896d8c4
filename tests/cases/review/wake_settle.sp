* settle: supply current after PD falls, bias 3 and tank 6, codes and PD from sources (no register)
* a one-off: run once as benches/settle.sp in a copy of the project whose signoff/geltrimlna.toml
* gained a [[bench]] settle with this deck, by signoff sim signoff/geltrimlna.toml settle
* --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 5 --samples 0 (about 30 s a corner); e<t> is the
* error in % from the value at 4 us (3.9 us after PD falls), t ns after PD falls, and ds_pct the error from the datasheet value
.include ../spice/lna_core.spice
.include ../spice/geltrimlna.spice
.include ../spice/datasheet.spice
.include harness.spice
vsource source 0 dc 0
rsource source rfin 50
.param bias=3 tank=6
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
vpd pd_s 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
rpd pd_s pd 1k
vb3 b3_s 0 {vdd*bit(bias, 3)}
rb3 b3_s b3 1k
vb2 b2_s 0 {vdd*bit(bias, 2)}
rb2 b2_s b2 1k
vb1 b1_s 0 {vdd*bit(bias, 1)}
rb1 b1_s b1 1k
vb0 b0_s 0 {vdd*bit(bias, 0)}
rb0 b0_s b0 1k
vt2 t2_s 0 {vdd*bit(tank, 2)}
rt2 t2_s t2 1k
vt1 t1_s 0 {vdd*bit(tank, 1)}
rt1 t1_s t1 1k
vt0 t0_s 0 {vdd*bit(tank, 0)}
rt0 t0_s t0 1k
.csparam ds={supply_bias3}
.control
save i(vdd) i(vddf)
tran 0.1n 4.1u 0 1n
let supply = -(i(vdd) + i(vddf))
meas tran s300 find supply at=400n
meas tran s500 find supply at=600n
meas tran s700 find supply at=800n
meas tran s1000 find supply at=1100n
meas tran s1500 find supply at=1600n
meas tran s2000 find supply at=2100n
meas tran s3000 find supply at=3100n
meas tran s4000 find supply at=4000n
let e300 = 100*(s300-s4000)/s4000
let e500 = 100*(s500-s4000)/s4000
let e700 = 100*(s700-s4000)/s4000
let e1000 = 100*(s1000-s4000)/s4000
let e1500 = 100*(s1500-s4000)/s4000
let e2000 = 100*(s2000-s4000)/s4000
let e3000 = 100*(s3000-s4000)/s4000
let final_ma = s4000*1000
let ds_pct = 100*(s4000-ds)/ds
print e300 e500 e700 e1000 e1500 e2000 e3000 final_ma ds_pct
.endc
.end
