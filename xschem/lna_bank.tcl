# generates lna_bank.sch: tclsh xschem/lna_bank.tcl > xschem/lna_bank.sch
set junctions {ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
set labels 0

proc label {x y net} {
    global labels
    puts "C {devices/lab_pin.sym} $x $y 0 0 {name=l[incr labels] lab=$net}"
}

proc fet {kind name x y w l nf drain gate source body} {
    global junctions
    puts "C {sky130_fd_pr/${kind}_01v8.sym} $x $y 0 0 {name=$name W=$w L=$l nf=$nf mult=1 $junctions model=${kind}_01v8 spiceprefix=X}"
    if {$kind eq "nfet"} {
        label [expr {$x + 20}] [expr {$y - 30}] $drain
        label [expr {$x + 20}] [expr {$y + 30}] $source
    } else {
        label [expr {$x + 20}] [expr {$y + 30}] $drain
        label [expr {$x + 20}] [expr {$y - 30}] $source
    }
    label [expr {$x - 20}] $y $gate
    label [expr {$x + 20}] $y $body
}

proc mim {name x y side top bottom} {
    puts "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name model=cap_mim_m3_1 W=$side L=$side MF=1 spiceprefix=X}"
    label $x [expr {$y - 30}] $top
    label $x [expr {$y + 30}] $bottom
}

proc resistor {name x y w l plus minus body} {
    puts "C {sky130_fd_pr/res_high_po.sym} $x $y 0 0 {name=$name W=$w L=$l model=res_high_po spiceprefix=X mult=1}"
    label $x [expr {$y - 30}] $plus
    label $x [expr {$y + 30}] $minus
    label [expr {$x - 20}] $y $body
}

proc note {text x y {size 0.2}} {
    puts "T {$text} $x $y 0 0 $size $size {}"
}

puts "v {xschem version=3.4.5 file_version=1.2}"
foreach section {G K V S E} {puts "$section {}"}
set y -400
foreach port {VDD VSS TANK T2 T1 T0} {
    puts "C {devices/iopin.sym} -400 $y 0 0 {name=p[incr labels] lab=$port}"
    incr y 30
}

# fixed share of the tank
mim CFIX 0 -300 28.9 TANK VSS
note "1.72 pF puts the tt optimum between codes 3 and 4" 30 -310

# tank damping
puts "C {sky130_fd_pr/res_generic_po.sym} 0 -150 0 0 {name=RQ W=2 L=16 model=res_generic_po spiceprefix=X mult=1}"
label 0 -180 TANK
label 0 -120 VDD
note "400 ohm sets the gain near 19 dB and the loaded Q near 6, so a step moves the slope less" 30 -160

# bit complements for the pull-ups
foreach bit {0 1 2} {
    set x [expr {300 + 300 * $bit}]
    fet pfet MIP$bit $x -330 1 0.15 1 T${bit}B T$bit VDD VDD
    fet nfet MIN$bit $x -230 0.5 0.15 1 T${bit}B T$bit VSS VSS
}
note "static inverters, they draw only leakage" 300 -420

# switched units, 2^k of each for bit k
set unit 0
note "unit: 204 fF in series with an 80 um switch (9.9 ohm at tt), Q near 32 when on" 0 -40
note "off, the switch drain is pulled to the inverted bit, so no code leaves a DC path" 0 -20
foreach bit {0 1 2} {
    for {set copy 0} {$copy < (1 << $bit)} {incr copy} {
        set x [expr {300 * $unit}]
        mim CU$unit $x 100 9.95 TANK N$unit
        fet nfet MS$unit [expr {$x + 80}] 250 80 0.15 20 N$unit T$bit VSS VSS
        resistor RP$unit [expr {$x + 200}] 250 0.35 23 N$unit T${bit}B VSS
        incr unit
    }
}
