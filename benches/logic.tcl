set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl reports.tcl]

proc stop {message} {
    puts stderr "logic: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    stop "SIGNOFF_DIR is not set"
}
set folder [file normalize $env(SIGNOFF_DIR)]
file mkdir $folder
set rtl [file join $root rtl geltrimlna_trim.sv]
# another copy of the register, for trials
if {[info exists env(GELTRIMLNA_TRIM_RTL)]} {
    set rtl [file normalize $env(GELTRIMLNA_TRIM_RTL)]
}
set frames [file join $root tests cases logic frames.txt]
foreach path [list $rtl $frames] {
    if {![file readable $path]} {
        stop "can't read $path"
    }
}

set runs [list \
    logic logic_tb.sv failures [list +frames=$frames +seed=1] \
    reset reset_tb.sv reset_unknowns {}]

set figures {}
foreach {name bench figure plusargs} $runs {
    set image [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    if {[catch {
        exec iverilog -g2012 -Wall -Wno-timescale -o $image [file join $root benches $bench] $rtl >& [file join $folder $name.compile.log]
    } message]} {
        stop "iverilog failed on $bench: $message (see $folder/$name.compile.log)"
    }
    set failed [catch {exec vvp -n $image {*}$plusargs >& $log} message]
    set handle [open $log]
    set lines [split [read $handle] \n]
    close $handle
    if {$failed} {
        stop "vvp failed on $bench: $message\n[join [lrange $lines end-5 end] \n]"
    }
    if {[catch {reports::count $lines $figure} value]} {
        stop "$bench: $value"
    }
    lappend figures $figure $value
}

foreach {figure value} $figures {
    puts "$figure = $value"
}
