* geltrimlna: lna_core with its pad, Pi models and ground return; lna_core itself
* comes from its extraction or from spice/lna_core.spice
.include inductors.spice
.include ../build/layout/lna_core_paths.spice

* The input is matched with the 0.4 nH return in place. On the extracted core
* at tt, 39 ohm are seen through Lg at 2.44 GHz, about 22 ohm of it from the
* 0.8 nH of degeneration, half of that the return's; without the return's
* inductance the real part falls to 28 ohm. Lg is 11.8 nH, sized with CBLK and
* the extracted gate capacitance.
.subckt geltrimlna VDD VDDF VSS RFIN RFOUT IREF PD B3 B2 B1 B0 T2 T1 T0
xpad RFIN PADIN VSS rf_pad
xlg PADIN LG VSS ind_gate
xcore VDD VDDF_CORE VSS VSSK G S_CORE TANK RFOUT IREF PD B3 B2 B1 B0 T2 T1 T0 lna_core

* the drawn paths that have a node of their own, as make layout writes them
* from the geometry it draws: M1's poly gate resistance (the kit's nfet_01v8
* has rgatemod = 0), RDEG's Kelvin wire to where the ground return lands,
* M1's source to the S pin, the follower's drain from the VDDF pin
xpaths LG G VSSK VSS S S_CORE VDDF VDDF_CORE lna_core_paths
xls S RETURN VSS ind_source
xreturn RETURN VSS gnd_return
xld VDD TANK VSS ind_load
.ends geltrimlna
