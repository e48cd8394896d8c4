powerdown: supply current with PD high at the reset codes, all ones and all zeros
.include ../spice/lna_core.spice
.include ../spice/geltrimlna.spice
.include harness.spice

* quiet 50-ohm source at the port
vsource source 0 dc 0
rsource source rfin 50

* reset codes (bias 8, tank 4) until 100 ns, all ones until 200 ns, all zeros to 300 ns
* each source has 100 ps edges and 1 kohm, as from the trim register
vpd pd_s 0 {vdd}
rpd pd_s pd 1k
vb3 b3_s 0 pwl(0 {vdd} 100n {vdd} 200n {vdd} 200.1n 0)
rb3 b3_s b3 1k
vb2 b2_s 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0)
rb2 b2_s b2 1k
vb1 b1_s 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0)
rb1 b1_s b1 1k
vb0 b0_s 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0)
rb0 b0_s b0 1k
vt2 t2_s 0 pwl(0 {vdd} 100n {vdd} 200n {vdd} 200.1n 0)
rt2 t2_s t2 1k
vt1 t1_s 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0)
rt1 t1_s t1 1k
vt0 t0_s 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0)
rt0 t0_s t0 1k

.tran 0.1n 300n
.meas tran idd_reset avg par('i(vdd) + i(vddf)') from=60n to=100n
.meas tran idd_ones avg par('i(vdd) + i(vddf)') from=160n to=200n
.meas tran idd_zeros avg par('i(vdd) + i(vddf)') from=260n to=300n
.meas tran idd_reset_ua param='-idd_reset*1e6'
.meas tran idd_ones_ua param='-idd_ones*1e6'
.meas tran idd_zeros_ua param='-idd_zeros*1e6'
.meas tran idd_ua param='max(max(-idd_reset, -idd_ones), -idd_zeros)*1e6'
.end
