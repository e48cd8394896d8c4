* input match of the extracted core at tt: S11 over the band and the impedance seen through Lg at 2.44 GHz, with the return's 0.4 nH and with 1 pH in its place
* run by ngspice -b match_extracted.sp from this folder, after `make layout` and `signoff extract signoff/lna_core.toml lna_core`
.lib supply_corners.lib tt
.param vdd={vsupply}
.option seed=1 method=gear
.include ../../../build/extracted/lna_core.spice
.include ../../../spice/geltrimlna.spice
.include ../../../benches/harness.spice
.include ../../../benches/codes.spice

vsource source 0 dc 0 ac 1
rsource source rfin 50

.control
set num_threads=1
set numdgt=6

* the impedance into Lg is read at PADIN, whose current is that through the pad's 1 ohm rpad
foreach inductance 0.4n 1p
    alter l.xdut.xreturn.lreturn $inductance
    ac lin 9 2.40g 2.48g
    let zport = v(rfin)/((v(source) - v(rfin))/50)
    let s11_db = db((zport - 50)/(zport + 50))
    let zlg = v(xdut.padin)/((v(rfin) - v(xdut.padin))/1)
    let s11_max_db = vecmax(s11_db)
    let r_through_lg = real(zlg[4])
    let x_through_lg = imag(zlg[4])
    echo return $inductance
    print frequency s11_db
    print s11_max_db r_through_lg x_through_lg
    destroy
end
.endc
.end
