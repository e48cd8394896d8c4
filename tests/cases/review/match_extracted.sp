* input match of the extracted core at tt: S11 over the band and the resistance seen through Lg, with and without the return's inductance
* run once by hand after `signoff extract signoff/lna_core.toml lna_core`, from this folder
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/extracted/lna_core.spice
.include ../../../spice/geltrimlna.spice
.param vdd=1.8 iref_scale=1
.temp 27
xdut vdd vddf 0 rfin rfout iref pd b3 b2 b1 b0 t2 t1 t0 geltrimlna
vdd vdd 0 1.8
vddf vddf 0 1.8
iref iref 0 100u
cmixer rfout 0 250f
rmixer rfout 0 2k
vpd pd 0 0
vb3 b3 0 1.8
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vt2 t2 0 1.8
vt1 t1 0 0
vt0 t0 0 0
vsource source 0 dc 0 ac 1
rsource source rfin 50

.control
set num_threads=1
ac lin 9 2.40g 2.48g
let zport = v(rfin)/((v(source) - v(rfin))/50)
let s11_db = db((zport - 50)/(zport + 50))
let zlg = v(xdut.padin)/(v(rfin) - v(xdut.padin))
let s11_max_db = vecmax(s11_db)
let r_through_lg = real(zlg[4])
let x_through_lg = imag(zlg[4])
print s11_max_db r_through_lg x_through_lg
destroy

* the return's 0.4 nH removed, its 0.2 ohm kept
alter l.xdut.xreturn.lreturn 1p
ac lin 9 2.40g 2.48g
let zlg = v(xdut.padin)/(v(rfin) - v(xdut.padin))
let r_without_return_l = real(zlg[4])
print r_without_return_l
.endc
.end
