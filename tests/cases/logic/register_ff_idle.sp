* trim register from its kit cells at ff, 1.98 V and 85 C: idle supply current, clocks stopped and sen_n high
* run once by hand after `make register`, from a folder whose .spiceinit sets num_threads=1 and ngbehavior=hsa
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../../../build/netlists/geltrimlna_trim.spice
.param vdd=1.98
.temp 85
.options method=gear

xdut vdd 0 rst_n sclk sen_n sdi sdo pd b3 b2 b1 b0 t2 t1 t0 geltrimlna_trim
vdd vdd 0 {vdd}

* host through 1 kohm with 100 ps edges: reset, one frame (1 0011 110), then idle
vrst host_rst 0 pwl(0 0 50n 0 50.1n {vdd})
rrst host_rst rst_n 1k
vclk host_clk 0 pulse(0 {vdd} 110n 100p 100p 9.9n 20n 8)
rclk host_clk sclk 1k
ven host_en 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 270n 0 270.1n {vdd})
ren host_en sen_n 1k
vdi host_di 0 pwl(0 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0 160n 0 160.1n {vdd} 240n {vdd} 240.1n 0)
rdi host_di sdi 1k

csdo sdo 0 20f
cpd pd 0 20f
cb3 b3 0 20f
cb2 b2 0 20f
cb1 b1 0 20f
cb0 b0 0 20f
ct2 t2 0 20f
ct1 t1 0 20f
ct0 t0 0 20f

.tran 10p 1.5u 0 0.1n

.control
set num_threads=1
run
meas tran idd_early avg i(vdd) from=500n to=1u
meas tran idd avg i(vdd) from=1u to=1.5u
meas tran pd_idle find v(pd) at=1.5u
meas tran b1_idle find v(b1) at=1.5u
meas tran t1_idle find v(t1) at=1.5u
let idd_ua = -1e6 * idd
let idd_early_ua = -1e6 * idd_early
echo "idle supply current at ff, 1.98 V, 85 C, 1.0 to 1.5 us: $&idd_ua uA (0.5 to 1.0 us: $&idd_early_ua uA)"
echo "outputs while idle: pd $&pd_idle V, b1 $&b1_idle V, t1 $&t1_idle V"
.endc
.end
