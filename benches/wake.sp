wake: trim register written at 50 MHz, PD released, supply settling and gain once settled
.include ../spice/lna_core.spice
.include ../spice/geltrimlna.spice
.include ../spice/datasheet.spice
.include ../build/netlists/geltrimlna_trim.spice
.include harness.spice

* the routed register, as the kit's standard-cell transistors on the macro's supply
xtrim vdd 0 rst_n sclk sen_n sdi sdo pd b3 b2 b1 b0 t2 t1 t0 geltrimlna_trim
csdo sdo 0 20f

* host pins through 1 kohm with 100 ps edges: reset to 40 ns, then frame
* 1 0011 110 (bias 3, tank 6, still powered down) from 60 ns and frame
* 0 0011 110 from 260 ns, which releases PD when sen_n rises at 430 ns;
* sdi changes at falling sclk and sclk rises 10 ns later
vrst rst_s 0 pwl(0 0 40n 0 40.1n {vdd})
rrst rst_s rst_n 1k
vsen sen_s 0 pwl(0 {vdd} 59.9n {vdd} 60n 0 230n 0 230.1n {vdd} 259.9n {vdd} 260n 0 430n 0 430.1n {vdd})
rsen sen_s sen_n 1k
vsclk sclk_s 0 pwl(0 0
+ 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0 90.1n {vdd} 100n {vdd} 100.1n 0
+ 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0 130n 0 130.1n {vdd} 140n {vdd} 140.1n 0
+ 150n 0 150.1n {vdd} 160n {vdd} 160.1n 0 170n 0 170.1n {vdd} 180n {vdd} 180.1n 0
+ 190n 0 190.1n {vdd} 200n {vdd} 200.1n 0 210n 0 210.1n {vdd} 220n {vdd} 220.1n 0
+ 270n 0 270.1n {vdd} 280n {vdd} 280.1n 0 290n 0 290.1n {vdd} 300n {vdd} 300.1n 0
+ 310n 0 310.1n {vdd} 320n {vdd} 320.1n 0 330n 0 330.1n {vdd} 340n {vdd} 340.1n 0
+ 350n 0 350.1n {vdd} 360n {vdd} 360.1n 0 370n 0 370.1n {vdd} 380n {vdd} 380.1n 0
+ 390n 0 390.1n {vdd} 400n {vdd} 400.1n 0 410n 0 410.1n {vdd} 420n {vdd} 420.1n 0)
rsclk sclk_s sclk 1k
vsdi sdi_s 0 pwl(0 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0 120n 0 120.1n {vdd}
+ 200n {vdd} 200.1n 0 320n 0 320.1n {vdd} 400n {vdd} 400.1n 0)
rsdi sdi_s sdi 1k

* quiet 50-ohm source until the tone of -40 dBm (EMF 6.3246 mV peak) starts at
* 1.43 us, 1 us after PD is released, on a breakpoint; from there the source
* bounds the step to a 150th of its period, 2.73 ps (at a 100th, 4.1 ps, gear
* lowered the gain by 0.07 dB)
ntone source 0 tone_source level=6.3246m freq=2.44g start=1.43u points=150
.model tone_source tone
rsource source rfin 50

.csparam supply_datasheet={supply_bias3}

* KLU for the register's 1,480 devices beside the core: 8.5 min at tt
* against 14 min with the default solver, with the same figures
.option klu

.control
save i(vdd) i(vddf) v(vdd) v(sdo) v(pd) v(rfin) v(rfout)

* the largest step is 100 ps until the tone (R25), which then bounds it itself
tran 10p 1.439836u 0 100p
let supply = -(i(vdd) + i(vddf))

* frame B's eight rising sclk edges read back frame A, 1 0011 110
let expected = vector(8)
let expected[0] = 1
let expected[1] = 0
let expected[2] = 0
let expected[3] = 1
let expected[4] = 1
let expected[5] = 1
let expected[6] = 1
let expected[7] = 0
meas tran vdd_level find v(vdd) at=100n
let readback_errors = 0
let bit = 0
while bit < 8
  let at = 270n + 20n*bit
  meas tran sdo_at find v(sdo) at=$&at
  let bit_read = sdo_at gt vdd_level/2
  if bit_read ne expected[bit]
    let readback_errors = readback_errors + 1
  end
  let bit = bit + 1
end

* PD as the core sees it, before and after sen_n ends frame B
meas tran pd_before find v(pd) at=420n
meas tran pd_after find v(pd) at=500n

* settled supply over the last 100 ns before the tone; the settling time is
* the last moment before the tone at which the supply is more than 1 % off it
meas tran settled avg supply from=1.33u to=1.43u
let off = (abs(supply - settled) gt 0.01*abs(settled)) * (time lt 1.43u) * (time gt 430.1n)
let settle_ns = (vecmax(time*off) - 430.1n)*1e9
let supply_ma = settled*1000
let supply_error_pct = 100*(settled - supply_datasheet)/supply_datasheet

* fundamentals over periods 16 to 24 of the tone; a one-off run read the same
* gain within 0.001 dB over periods 24 to 32, 32 to 40 and 40 to 48
let phase = 2*pi*2.44g*(time - 1.43u)
let in_c = v(rfin)*cos(phase)
let in_s = v(rfin)*sin(phase)
let out_c = v(rfout)*cos(phase)
let out_s = v(rfout)*sin(phase)
meas tran in_c_int integ in_c from=1.436557u to=1.439836u
meas tran in_s_int integ in_s from=1.436557u to=1.439836u
meas tran out_c_int integ out_c from=1.436557u to=1.439836u
meas tran out_s_int integ out_s from=1.436557u to=1.439836u
let gain_db = 20*log10(sqrt(out_c_int^2 + out_s_int^2)/sqrt(in_c_int^2 + in_s_int^2))
print readback_errors pd_before pd_after settle_ns supply_ma supply_error_pct gain_db
.endc
.end
