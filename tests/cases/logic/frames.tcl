source [file join [file dirname [file normalize [info script]]] .. .. .. tcl trim.tcl]

puts "# written by tests/cases/logic/frames.tcl from trim::frame, every code pair with pd low and high"
puts "# bias tank pd frame"
foreach pd {0 1} {
    for {set bias 0} {$bias < 16} {incr bias} {
        for {set tank 0} {$tank < 8} {incr tank} {
            puts "$bias $tank $pd [trim::frame $bias $tank $pd]"
        }
    }
}
