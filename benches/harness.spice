* geltrimlna with its supply, reference and mixer load
.param iref_scale=1
xdut vdd vddf 0 rfin rfout iref pd b3 b2 b1 b0 t2 t1 t0 geltrimlna
vdd vdd 0 {vdd}
* the follower's drain, at VDD through its own source so its current can be read
vddf vddf 0 {vdd}
iref iref 0 {100u*iref_scale}
rirefpar iref 0 1meg
cmixer rfout 0 250f
rmixer rfout 0 2k
