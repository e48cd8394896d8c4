# known answer for the noise bench's own measurement: a noisy 50-ohm load
# behind the noiseless 50-ohm source reads F = 1 + T/290
set bench [open benches/noise.sp]
set text [read $bench]
close $bench
if {![regexp {(?s)\n(\.control\n.*?\n\.endc)\n} $text -> control]} {
    error "benches/noise.sp has no .control block"
}
set folder [file join [pwd] build tests noise]
file mkdir $folder
set init [open [file join $folder .spiceinit] w]
puts $init "set num_threads=1"
close $init

foreach {celsius kelvin} {85 358.15 -40 233.15} {
    set deck [file join $folder load_$celsius.sp]
    set handle [open $deck w]
    puts $handle "noise known answer at $celsius C"
    puts $handle ".temp $celsius"
    puts $handle "vsource source 0 dc 0 ac 1"
    puts $handle "rsource source rfin 50 noisy=0"
    puts $handle "rload rfin 0 50"
    puts $handle "vprobe rfin rfout 0"
    puts $handle ".options sparse"
    puts $handle $control
    puts $handle ".end"
    close $handle
    set log [exec sh -c "cd [list $folder] && ngspice -b [list $deck] 2>&1"]
    set expected [expr {10 * log10(1 + $kelvin / 290.0)}]
    if {[regexp -line {^nf_max_db\s*=\s*(\S+)} $log -> value]} {
        test::near noise_load_$celsius $value $expected 0.05 0
    } else {
        test::record noise_load_$celsius 0 "ngspice printed no nf_max_db, see $deck"
    }
}
