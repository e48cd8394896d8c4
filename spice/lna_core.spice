* lna_core: the leaf cells; the drawn core's wiring comes from its extraction

.subckt lna_core VDD VDDF VSS VSSK G S TANK RFOUT IREF PD B3 B2 B1 B0 T2 T1 T0
xstage VSS G S TANK IB1 IBC PD VSSK lna_stage
xbank VDD VSS TANK T2 T1 T0 lna_bank
xfollower VDD VDDF VSS TANK RFOUT IBF PD lna_follower
xbias VDD VSS IREF PD B3 B2 B1 B0 IB1 IBC IBF lna_bias
xdecap0 VDD VSS lna_decap
xdecap1 VDD VSS lna_decap
xdecap2 VDDF VSS lna_decap
.ends lna_core
