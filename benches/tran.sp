tran: transient gain of geltrimlna for a 2.44 GHz tone, mid codes
.include ../spice/lna_core.spice
.include ../spice/geltrimlna.spice
.include harness.spice
.include codes.spice

* EMF of -40 dBm available from 50 ohm
vsource source 0 dc 0 sin(0 6.3246m 2.44g)
rsource source rfin 50

.control
* starts from the operating point, so only the input network and the tank
* settle; the window is periods 40 to 48 of 2.44 GHz
save v(rfin) v(rfout) i(vddf)
tran 2p 19.67n
meas tran in_pp pp v(rfin) from=16.39n to=19.67n
meas tran out_pp pp v(rfout) from=16.39n to=19.67n
let follower = -i(vddf)
meas tran follower_min min follower from=16.39n to=19.67n
let gain_db = 20*log10(out_pp/in_pp)
let out_mv = out_pp/2*1000
let follower_min_ma = follower_min*1000
print gain_db out_mv follower_min_ma
let gain_40 = gain_db

* 10 dB more (-30 dBm), where the follower must still conduct every cycle
alter @vsource[sin] = [ 0 20m 2.44g ]
tran 2p 19.67n
meas tran in_pp pp v(rfin) from=16.39n to=19.67n
meas tran out_pp pp v(rfout) from=16.39n to=19.67n
let follower = -i(vddf)
meas tran follower_min min follower from=16.39n to=19.67n
let gain_30_db = 20*log10(out_pp/in_pp)
let follower_min_30_ma = follower_min*1000
let compression_db = tran1.gain_40 - gain_30_db
print gain_30_db follower_min_30_ma compression_db
.endc
.end
