supply: supply current and power at mid codes, from a settled transient
.include ../spice/lna_core.spice
.include ../spice/geltrimlna.spice
.include ../spice/datasheet.spice
.include harness.spice

* quiet 50-ohm source at the port
vsource source 0 dc 0
rsource source rfin 50
.include codes.spice
.param window_start=40n window_stop=80n

.tran 0.1n 80n
.meas tran idd avg par('i(vdd) + i(vddf)') from=window_start to=window_stop
.meas tran supply_ma param='-idd*1000'
.meas tran power_mw param='-idd*vdd*1000'
.meas tran target_error_pct param='100*(-idd - trim_target)/trim_target'
.end
