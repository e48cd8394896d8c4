* stability of the extracted core past the sparam bench's 10 GHz: least K and largest |S22| from 0.1 to 30 GHz at mid codes, with 0.5, 1 and 2 nH of bond wire
* run by ngspice -b output_stability.sp from this folder, after `make layout` and `signoff extract signoff/lna_core.toml lna_core`; the corner is the .lib section below
.lib supply_corners.lib ff_cold
.param vdd={vsupply}
.option seed=1 method=gear
.include ../../../build/extracted/lna_core.spice
.include ../../../spice/geltrimlna.spice
.include ../../../benches/harness.spice
.include ../../../benches/codes.spice

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set numdgt=5
foreach wire 0.5n 1n 2n
    alterparam l_supply = $wire
    reset
    sp dec 100 0.1g 30g
    let delta = s_1_1*s_2_2 - s_1_2*s_2_1
    let rollett = (1 - abs(s_1_1)^2 - abs(s_2_2)^2 + abs(delta)^2)/(2*abs(s_1_2*s_2_1))
    let k_min = vecmin(rollett)
    let s22_max = vecmax(abs(s_2_2))
    let delta_max = vecmax(abs(delta))
    echo wire $wire
    print k_min s22_max delta_max
    destroy
end
.endc
.end
