curves: gain, S11 and noise figure of geltrimlna at tt over 2.0 to 2.9 GHz, tank codes 2, 4 and 6, extracted core
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../../build/extracted/lna_core.spice
.include ../../spice/geltrimlna.spice
.include ../../benches/harness.spice
.include ../../benches/codes.spice
.temp 27
.options sparse

vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0

.control
set wr_singlescale
foreach tank 2 4 6
  let t2 = 1.8*(floor($tank/4) - 2*floor($tank/8))
  let t1 = 1.8*(floor($tank/2) - 2*floor($tank/4))
  let t0 = 1.8*($tank - 2*floor($tank/2))
  alter vt2 dc = $&t2
  alter vt1 dc = $&t1
  alter vt0 dc = $&t0
  ac lin 91 2.0g 2.9g
  let gain_db = db(v(rfout)/v(rfin))
  wrdata gain_$tank gain_db
  destroy
end
alter vt2 dc = 1.8
alter vt1 dc = 0
alter vt0 dc = 0
noise v(rfout) vsource lin 91 2.0g 2.9g
ac lin 91 2.0g 2.9g
let impedance = v(rfin)/((v(source) - v(rfin))/50)
let s11_db = db((impedance - 50)/(impedance + 50))
let nf_db = 10*log10(1 + noise1.onoise_spectrum^2/(4*1.380649e-23*290*50*abs(v(rfout))^2))
wrdata s11_nf.dat s11_db nf_db
.endc
.end
