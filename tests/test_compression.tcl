source [file join $test::root doc plots compression.tcl]

set cases [file join $test::root tests cases compression]

# available power to EMF: -40 dBm is 6.3246 mV from 50 ohm
test::near compression_emf_40 [compression::emf -40] 6.32456e-3 1e-5
test::near compression_emf_10 [compression::emf -10] 0.2 1e-9

# known tones through the deck's own measurement: an offset, a phase and a
# third harmonic on the output must not count
set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set folder [file join $base compression-[pid]]
file mkdir $folder
set handle [open [file join $folder .spiceinit] w]
puts $handle "set num_threads=1"
close $handle
set omega [expr {2.0 * acos(-1.0) * $compression::frequency}]
set start [expr {40 / $compression::frequency}]
set stop [expr {48 / $compression::frequency}]
set handle [open [file join $folder known.sp] w]
puts $handle [join [list \
    "* compression measurement, known tones" \
    "bin rfin 0 v=0.02*sin($omega*time + 0.5)" \
    "bout rfout 0 v=0.3 + 0.1*cos($omega*time + 1.0) + 0.05*sin(3*$omega*time)" \
    ".control" \
    "tran 2p [expr {$stop + 10e-12}]" \
    {*}[compression::measurement $start $stop] \
    ".endc" \
    ".end"] \n]
close $handle
set here [pwd]
cd $folder
set status [catch {exec ngspice -b known.sp > known.log 2>@1} message]
cd $here
test::equal compression_known_ran $status 0
if {!$status} {
    set values [compression::point [file join $folder known.log]]
    test::near compression_known_in [dict get $values in_amp] 0.02 1e-3
    test::near compression_known_out [dict get $values out_amp] 0.1 1e-3
    test::near compression_known_gain [dict get $values gain_db] [expr {20 * log10(5.0)}] 0.01 0
}
file delete -force $folder

# a real log, and broken ones
set values [compression::point [file join $cases good.log]]
test::near compression_log_gain [dict get $values gain_db] 18.22587 1e-9
test::near compression_log_in [dict get $values in_amp] 2.811457e-3 1e-9
test::fails compression_log_missing {compression::point [file join $cases nokit.log]} {COMPRESSION NOLOG *}
test::fails compression_log_garbled {compression::point [file join $cases garbled.log]} {FIGURES GARBLED * gain_db}
test::fails compression_log_no_line {compression::point [file join $cases noline.log]} {FIGURES MISSING * out_amp}
test::fails compression_log_zero {compression::point [file join $cases zero.log]} {COMPRESSION NOSIGNAL *}
test::fails compression_log_error {compression::point [file join $cases error.log]} {COMPRESSION NGSPICE *}

# 1 dB point by interpolation, in either order of the points
set curve {{-40 18.0} {-20 17.8} {-15 17.5} {-10 16.5} {-5 15.0}}
test::near compression_p1db_known [lindex [compression::p1db $curve] 0] -12.5 1e-9 0
test::near compression_p1db_reference [lindex [compression::p1db $curve] 1] 18.0 1e-9 0
test::near compression_p1db_reversed [lindex [compression::p1db [lreverse $curve]] 0] -12.5 1e-9 0
test::near compression_p1db_on_point [lindex [compression::p1db {{-40 18.0} {-20 17.5} {-10 17.0} {0 15.0}}] 0] -10 1e-9 0

# expansion first, then compression; the reference stays the lowest power
set curve {{-40 18.0} {-30 18.3} {-20 17.5} {-10 16.0}}
test::near compression_p1db_expansion [lindex [compression::p1db $curve] 0] [expr {-20 + 10 / 3.0}] 1e-9 0
test::near compression_p1db_expansion_reversed [lindex [compression::p1db [lreverse $curve]] 0] [expr {-20 + 10 / 3.0}] 1e-9 0

test::fails compression_p1db_not_reached {compression::p1db {{-40 18.0} {-30 17.9} {-20 17.2}}} {COMPRESSION NOTREACHED *}
test::fails compression_p1db_short {compression::p1db {{-40 18.0}}} {COMPRESSION SHORT *}
test::fails compression_p1db_twice {compression::p1db {{-40 18.0} {-20 17.5} {-20 16.0}}} {COMPRESSION TWICE *}
