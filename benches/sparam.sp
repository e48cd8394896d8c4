sparam: two-port S-parameters of geltrimlna, 50-ohm ports, mixer load in place
.include ../spice/lna_core.spice
.include ../spice/geltrimlna.spice
.include harness.spice
.include codes.spice
.csparam supply={vdd}

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
* the ports are 50 ohm at DC too, so this is the current that .sp biases
op
let supply_ma = -(i(vdd) + i(vddf))*1000
print supply_ma

* input match over the band, mid codes
sp lin 9 2.40g 2.48g
let s11_max_db = vecmax(db(s_1_1))
let s21_band_db = vecmin(db(s_2_1))
print s11_max_db s21_band_db

* stability at every tank code, bias codes 0, 8 and 15
* each printed k_min and delta_max is judged, so the worst of the 24 counts
foreach bias 0 8 15
  foreach tank 0 1 2 3 4 5 6 7
    let b3 = supply*(floor($bias/8) - 2*floor($bias/16))
    let b2 = supply*(floor($bias/4) - 2*floor($bias/8))
    let b1 = supply*(floor($bias/2) - 2*floor($bias/4))
    let b0 = supply*($bias - 2*floor($bias/2))
    let t2 = supply*(floor($tank/4) - 2*floor($tank/8))
    let t1 = supply*(floor($tank/2) - 2*floor($tank/4))
    let t0 = supply*($tank - 2*floor($tank/2))
    alter vb3 dc = $&b3
    alter vb2 dc = $&b2
    alter vb1 dc = $&b1
    alter vb0 dc = $&b0
    alter vt2 dc = $&t2
    alter vt1 dc = $&t1
    alter vt0 dc = $&t0
    sp dec 40 0.1g 10g
    let delta = s_1_1*s_2_2 - s_1_2*s_2_1
    let rollett = (1 - abs(s_1_1)^2 - abs(s_2_2)^2 + abs(delta)^2)/(2*abs(s_1_2*s_2_1))
    let k_min = vecmin(rollett)
    let delta_max = vecmax(abs(delta))
    echo bias $bias tank $tank
    print k_min delta_max
    destroy
  end
end
.endc
.end
