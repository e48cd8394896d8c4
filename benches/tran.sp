tran: transient gain of geltrimlna for a 2.44 GHz tone of -40 dBm available, mid codes
.include ../spice/geltrimlna.spice
.include harness.spice
.include codes.spice
.param frequency=2.44g
* EMF amplitude of -40 dBm available from 50 ohm
.param emf={sqrt(8*50*1e-7)}
.param period={1/frequency}
.param window_start={40*period} window_stop={48*period}

vsource source 0 dc 0 sin(0 {emf} {frequency})
rsource source rfin 50

* starts from the operating point, so only the input network and the tank settle
.tran 2p {window_stop}
.meas tran in_pp pp v(rfin) from=window_start to=window_stop
.meas tran out_pp pp v(rfout) from=window_start to=window_stop
.meas tran gain_db param='20*log10(out_pp/in_pp)'
.meas tran out_mv param='out_pp/2*1000'
.end
