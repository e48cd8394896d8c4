* geltrimlna with its supply, reference and mixer load
.param iref_scale=1
xdut vdd vddf 0 rfin rfout iref pd b3 b2 b1 b0 t2 t1 t0 geltrimlna
* each supply through its bond wire from an ideal source, where its current is read
.param l_supply=1n
vdd vdd_board 0 {vdd}
xvdd_wire vdd_board vdd supply l_wire={l_supply}
* the follower's drain, at VDD through its own source so its current can be read
vddf vddf_board 0 {vdd}
xvddf_wire vddf_board vddf supply l_wire={l_supply}
iref iref 0 {100u*iref_scale}
rirefpar iref 0 1meg
cmixer rfout 0 250f
rmixer rfout 0 2k
