* tank scan: gain at 2.40, 2.44 and 2.48 GHz at every tank code, bias codes 3 and 8
* a one-off: run once as benches/scan.sp in a copy of the project whose signoff/geltrimlna.toml
* gained a [[bench]] scan with this deck, by signoff sim signoff/geltrimlna.toml scan
* --corner CORNER --samples 0; each line reads scan BIAS TANK and the three gains in dB
.include ../spice/lna_core.spice
.include ../spice/geltrimlna.spice
.include harness.spice
.include codes.spice
.csparam supply={vdd}

vsource source 0 dc 0 ac 1
rsource source rfin 50

.control
set num_threads=1
op
foreach bias 3 8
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
        ac lin 3 2.40g 2.48g
        let gain = db(v(rfout)/v(rfin))
        let low = gain[0]
        let centre = gain[1]
        let high = gain[2]
        echo scan $bias $tank $&low $&centre $&high
        destroy
    end
end
.endc
.end
