powerdown: supply current with PD high at the reset codes, all ones and all zeros, set by the trim register
.include ../spice/lna_core.spice
.include ../spice/geltrimlna.spice
.include ../build/netlists/geltrimlna_trim.spice
.include harness.spice

* quiet 50-ohm source at the port
vsource source 0 dc 0
rsource source rfin 50

* the routed register, as the kit's standard-cell transistors on the macro's
* supply, so its leakage is in I(VDD); 20 fF on sdo for the host's pin
xtrim vdd 0 rst_n sclk sen_n sdi sdo pd b3 b2 b1 b0 t2 t1 t0 geltrimlna_trim
csdo sdo 0 20f

* host pins through 1 kohm with 100 ps edges, SPI mode 0 at 50 MHz:
* reset to 440 ns, frame 1 1111 111 applied when sen_n rises at 680 ns, frame
* 1 0000 000 applied at 1560 ns. The shift register has no reset, and in the
* operating point its storage nodes sit between the rails (0.13 V at ss_cold,
* with 1.28 uA of supply current), so eight zeros are shifted in during reset
* first; that frame closes inside reset and is discarded. The reset window
* starts 20 ns after reset (pd 1, bias 8, tank 4); the other two end 640 ns
* after their codes change, with the clocks stopped and sen_n high, because the
* bank's pull-ups settle for hundreds of ns (a one-off run at tt read 0.114 uA
* from 60 to 100 ns after all zeros were applied and 0.004 uA from 800 to
* 840 ns after)
vrst rst_s 0 pwl(0 0 440n 0 440.1n {vdd})
rrst rst_s rst_n 1k
vsen sen_s 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 190n 0 190.1n {vdd} 510n {vdd} 510.1n 0 680n 0 680.1n {vdd} 1390n {vdd} 1390.1n 0 1560n 0 1560.1n {vdd})
rsen sen_s sen_n 1k
vclk_i clk_i 0 pulse(0 {vdd} 20n 100p 100p 9.9n 20n 8)
vclk_a clk_a clk_i pulse(0 {vdd} 520n 100p 100p 9.9n 20n 8)
vclk_b sclk_s clk_a pulse(0 {vdd} 1400n 100p 100p 9.9n 20n 8)
rsclk sclk_s sclk 1k
* sdi is low through the reset frame, high from before the first frame to the
* falling sclk after the second frame's first bit, then low
vsdi sdi_s 0 pwl(0 0 505n 0 505.1n {vdd} 1410n {vdd} 1410.1n 0)
rsdi sdi_s sdi 1k

* steps of up to 1 ns: the edges are breakpoints, and between them the register
* and the powered-down amplifier are quiet; a one-off run of the first version
* of this deck (without the reset frame) at tt with 0.1 ns steps read the same
* three windows within 0.3 %, in 8.0 min against 3.0 min
.tran 0.1n 2200n 0 1n
.meas tran idd_reset avg par('i(vdd) + i(vddf)') from=460n to=500n
.meas tran idd_ones avg par('i(vdd) + i(vddf)') from=1280n to=1320n
.meas tran idd_zeros avg par('i(vdd) + i(vddf)') from=2160n to=2200n
.meas tran idd_reset_ua param='-idd_reset*1e6'
.meas tran idd_ones_ua param='-idd_ones*1e6'
.meas tran idd_zeros_ua param='-idd_zeros*1e6'
.meas tran idd_ua param='max(max(-idd_reset, -idd_ones), -idd_zeros)*1e6'

* the codes that the register drives in each window, as one 8-bit word
* (pd, bias, tank), and the count of windows whose word is not the one
* written: 196 (reset), 255 and 128
.meas tran w_pd_r find v(pd) at=500n
.meas tran w_b3_r find v(b3) at=500n
.meas tran w_b2_r find v(b2) at=500n
.meas tran w_b1_r find v(b1) at=500n
.meas tran w_b0_r find v(b0) at=500n
.meas tran w_t2_r find v(t2) at=500n
.meas tran w_t1_r find v(t1) at=500n
.meas tran w_t0_r find v(t0) at=500n
.meas tran w_pd_o find v(pd) at=1320n
.meas tran w_b3_o find v(b3) at=1320n
.meas tran w_b2_o find v(b2) at=1320n
.meas tran w_b1_o find v(b1) at=1320n
.meas tran w_b0_o find v(b0) at=1320n
.meas tran w_t2_o find v(t2) at=1320n
.meas tran w_t1_o find v(t1) at=1320n
.meas tran w_t0_o find v(t0) at=1320n
.meas tran w_pd_z find v(pd) at=2200n
.meas tran w_b3_z find v(b3) at=2200n
.meas tran w_b2_z find v(b2) at=2200n
.meas tran w_b1_z find v(b1) at=2200n
.meas tran w_b0_z find v(b0) at=2200n
.meas tran w_t2_z find v(t2) at=2200n
.meas tran w_t1_z find v(t1) at=2200n
.meas tran w_t0_z find v(t0) at=2200n
.meas tran word_reset param='128*(w_pd_r>vdd/2) + 64*(w_b3_r>vdd/2) + 32*(w_b2_r>vdd/2) + 16*(w_b1_r>vdd/2) + 8*(w_b0_r>vdd/2) + 4*(w_t2_r>vdd/2) + 2*(w_t1_r>vdd/2) + (w_t0_r>vdd/2)'
.meas tran word_ones param='128*(w_pd_o>vdd/2) + 64*(w_b3_o>vdd/2) + 32*(w_b2_o>vdd/2) + 16*(w_b1_o>vdd/2) + 8*(w_b0_o>vdd/2) + 4*(w_t2_o>vdd/2) + 2*(w_t1_o>vdd/2) + (w_t0_o>vdd/2)'
.meas tran word_zeros param='128*(w_pd_z>vdd/2) + 64*(w_b3_z>vdd/2) + 32*(w_b2_z>vdd/2) + 16*(w_b1_z>vdd/2) + 8*(w_b0_z>vdd/2) + 4*(w_t2_z>vdd/2) + 2*(w_t1_z>vdd/2) + (w_t0_z>vdd/2)'
.meas tran code_errors param='(word_reset != 196) + (word_ones != 255) + (word_zeros != 128)'
.end
