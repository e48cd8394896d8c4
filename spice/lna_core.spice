* lna_core: the four leaf cells with estimated wire loads

.subckt lna_core VDD VSS G S TANK RFOUT IREF PD B3 B2 B1 B0 T2 T1 T0
xstage VDD VSS G S TANK IB1 IBC PD lna_stage
xbank VDD VSS TANK T2 T1 T0 lna_bank
xfollower VDD VSS TANK RFOUT IBF PD lna_follower
xbias VDD VSS IREF PD B3 B2 B1 B0 IB1 IBC IBF lna_bias

* wire loads until the core is extracted
* tank: 150 um of met4 between the cascode, the bank and the follower
cwire_tank TANK VSS 30f
cwire_gate G VSS 15f
cwire_source S VSS 15f
cwire_out RFOUT VSS 10f
cwire_ib1 IB1 VSS 8f
cwire_ibc IBC VSS 8f
cwire_ibf IBF VSS 8f
.ends lna_core
