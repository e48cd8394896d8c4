# generates lna_bank.sch: tclsh xschem/lna_bank.tcl > xschem/lna_bank.sch
source [file join [file dirname [info script]] drawing.tcl]

header {VDD VSS TANK T2 T1 T0} -400 30

# fixed share of the tank
mim CFIX 0 -300 23.7 TANK VSS
note "1.14 pF puts the tt optimum at code 4 with the decoupling in series with Ld" 30 -310

# tank damping
resistor res_high_po_5p73 RQ 0 -150 "" 5.78 TANK VDD VSS
note "400 ohm sets the gain near 19 dB and the loaded Q near 6, so a step moves the slope less" 30 -160
note "high-resistance poly, whose model holds its contact heads (about 58 ohm of the 400)" 30 -140

# bit complements for the pull-ups
foreach bit {0 1 2} {
    set x [expr {300 + 300 * $bit}]
    fet pfet MIP$bit $x -330 1 0.15 1 T${bit}B T$bit VDD VDD
    fet nfet MIN$bit $x -230 0.5 0.15 1 T${bit}B T$bit VSS VSS
}
note "static inverters, they draw only leakage" 300 -420

# switched units, 2^k of each for bit k
set unit 0
note "unit: 153 fF in series with an 80 um switch (9.9 ohm at tt), Q near 43 when on" 0 -40
note "off, the switch drain is pulled to the inverted bit, so no code leaves a DC path" 0 -20
foreach bit {0 1 2} {
    for {set copy 0} {$copy < (1 << $bit)} {incr copy} {
        set x [expr {300 * $unit}]
        mim CU$unit $x 100 8.6 TANK N$unit
        fet nfet MS$unit [expr {$x + 80}] 250 80 0.15 20 N$unit T$bit VSS VSS
        resistor res_high_po_0p35 RP$unit [expr {$x + 200}] 250 "" 23 N$unit T${bit}B VSS
        incr unit
    }
}
