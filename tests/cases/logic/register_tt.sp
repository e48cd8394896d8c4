* trim register from its kit cells at tt: reset word, two frames at 50 MHz and sdo read back
* run once by hand after `make register`, from a folder whose .spiceinit sets num_threads=1 and ngbehavior=hsa
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/netlists/geltrimlna_trim.spice
.param vdd=1.8
.temp 27
.options method=gear

xdut vdd 0 rst_n sclk sen_n sdi sdo pd b3 b2 b1 b0 t2 t1 t0 geltrimlna_trim
vdd vdd 0 {vdd}

* host through 1 kohm with 100 ps edges; sclk runs only inside the frames (SPI mode 0)
vrst host_rst 0 pwl(0 0 50n 0 50.1n {vdd})
rrst host_rst rst_n 1k
vclk1 clk_a 0 pulse(0 {vdd} 110n 100p 100p 9.9n 20n 8)
vclk2 host_clk clk_a pulse(0 {vdd} 330n 100p 100p 9.9n 20n 8)
rclk host_clk sclk 1k
ven host_en 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 270n 0 270.1n {vdd} 320n {vdd} 320.1n 0 490n 0 490.1n {vdd})
ren host_en sen_n 1k

* frame 1 0011 110, then 0 0011 110; each bit is set at the falling sclk before its rising one
vdi host_di 0 pwl(0 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0 160n 0 160.1n {vdd} 240n {vdd} 240.1n 0
+ 380n 0 380.1n {vdd} 460n {vdd} 460.1n 0)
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

.tran 10p 560n 0 0.1n

.control
set num_threads=1
run

meas tran pd_reset find v(pd) at=90n
meas tran b3_reset find v(b3) at=90n
meas tran b2_reset find v(b2) at=90n
meas tran b1_reset find v(b1) at=90n
meas tran b0_reset find v(b0) at=90n
meas tran t2_reset find v(t2) at=90n
meas tran t1_reset find v(t1) at=90n
meas tran t0_reset find v(t0) at=90n
meas tran pd_first find v(pd) at=300n
meas tran b3_first find v(b3) at=300n
meas tran b2_first find v(b2) at=300n
meas tran b1_first find v(b1) at=300n
meas tran b0_first find v(b0) at=300n
meas tran t2_first find v(t2) at=300n
meas tran t1_first find v(t1) at=300n
meas tran t0_first find v(t0) at=300n
meas tran pd_second find v(pd) at=530n
meas tran b3_second find v(b3) at=530n
meas tran b2_second find v(b2) at=530n
meas tran b1_second find v(b1) at=530n
meas tran b0_second find v(b0) at=530n
meas tran t2_second find v(t2) at=530n
meas tran t1_second find v(t1) at=530n
meas tran t0_second find v(t0) at=530n
meas tran sdo_0 find v(sdo) at=330n
meas tran sdo_1 find v(sdo) at=350n
meas tran sdo_2 find v(sdo) at=370n
meas tran sdo_3 find v(sdo) at=390n
meas tran sdo_4 find v(sdo) at=410n
meas tran sdo_5 find v(sdo) at=430n
meas tran sdo_6 find v(sdo) at=450n
meas tran sdo_7 find v(sdo) at=470n
let half = 0.9
let pd_reset_code = pd_reset gt half
let bias_reset_code = 8 * (b3_reset gt half) + 4 * (b2_reset gt half) + 2 * (b1_reset gt half) + (b0_reset gt half)
let tank_reset_code = 4 * (t2_reset gt half) + 2 * (t1_reset gt half) + (t0_reset gt half)
echo "reset: pd $&pd_reset_code bias $&bias_reset_code tank $&tank_reset_code"
let pd_first_code = pd_first gt half
let bias_first_code = 8 * (b3_first gt half) + 4 * (b2_first gt half) + 2 * (b1_first gt half) + (b0_first gt half)
let tank_first_code = 4 * (t2_first gt half) + 2 * (t1_first gt half) + (t0_first gt half)
echo "first: pd $&pd_first_code bias $&bias_first_code tank $&tank_first_code"
let pd_second_code = pd_second gt half
let bias_second_code = 8 * (b3_second gt half) + 4 * (b2_second gt half) + 2 * (b1_second gt half) + (b0_second gt half)
let tank_second_code = 4 * (t2_second gt half) + 2 * (t1_second gt half) + (t0_second gt half)
echo "second: pd $&pd_second_code bias $&bias_second_code tank $&tank_second_code"
echo "sdo bits at rising sclk: $&sdo_0 $&sdo_1 $&sdo_2 $&sdo_3 $&sdo_4 $&sdo_5 $&sdo_6 $&sdo_7 V"
let sdo_bits = 128 * (sdo_0 gt half) + 64 * (sdo_1 gt half) + 32 * (sdo_2 gt half) + 16 * (sdo_3 gt half) + 8 * (sdo_4 gt half) + 4 * (sdo_5 gt half) + 2 * (sdo_6 gt half) + 1 * (sdo_7 gt half)
echo "sdo read back during the second frame: $&sdo_bits (10011110 is 158)"
let passed = (pd_reset_code eq 1) & (bias_reset_code eq 8) & (tank_reset_code eq 4)
let passed = passed & (pd_first_code eq 1) & (bias_first_code eq 3) & (tank_first_code eq 6)
let passed = passed & (pd_second_code eq 0) & (bias_second_code eq 3) & (tank_second_code eq 6)
let passed = passed & (sdo_bits eq 158)
if passed
    echo "register check: passed"
else
    echo "register check: FAILED"
end
.endc
.end
