source [file join [file dirname [info script]] lib.tcl]
test::load_misses [file join $test::root tests misses]
cd $test::root
foreach file [lsort [glob -nocomplain [file join $test::root tests test_*.tcl]]] {
    puts "-- [file tail $file]"
    if {[catch {source $file} message]} {
        test::record [file rootname [file tail $file]] 0 "crashed: $message"
    }
}
exit [test::summary]
