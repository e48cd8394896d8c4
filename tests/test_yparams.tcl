source [file join $test::root tcl yparams.tcl]

namespace eval test::yparams {
    variable cases [file join $test::root tests cases yparams]
    variable omega [expr {2.0 * acos(-1.0) * 2.44e9}]
}

# runs a two-port deck in its own folder and returns the wrdata file
proc test::yparams::simulate {label netlist sweep} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set directory [file join $base yparams-[pid]]
    file mkdir $directory
    set data [file join $directory $label.txt]
    set deck [file join $directory $label.sp]

    set handle [open [file join $directory .spiceinit] w]
    puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $handle
    set handle [open $deck w]
    puts $handle "* yparams test, $label"
    puts $handle $netlist
    puts $handle "vport1 p1 0 dc 0 ac 1 portnum 1 z0 50"
    puts $handle "vport2 p2 0 dc 0 ac 1 portnum 2 z0 50"
    puts $handle ".control\nsp $sweep\nset wr_singlescale\nset wr_vecnames\noption numdgt=15"
    puts $handle "wrdata $data y_1_1 y_1_2 y_2_1 y_2_2\n.endc\n.end"
    close $handle

    set here [pwd]
    cd $directory
    set status [catch {exec ngspice -b $deck >& [file join $directory $label.log]} message]
    cd $here
    if {$status} {
        error "ngspice failed on $label: $message"
    }
    return $data
}

# known series RL, written by ngspice: 1 nH and 2 ohm
set result [yparams::inductor [file join $test::yparams::cases series_rl.txt] 2.44e9]
test::near yparams_rl_l [dict get $result L] 1e-9 1e-9
test::near yparams_rl_r [dict get $result R] 2.0 1e-9
test::near yparams_rl_q [dict get $result Q] [expr {$test::yparams::omega * 1e-9 / 2.0}] 1e-9

# tight enough that a factor of 2 or a sign slip fails
set data [test::yparams::simulate series {
lseries p1 mid 4.7n
rseries mid p2 3.3
} "lin 1 2.44e9 2.44e9"]
set result [yparams::inductor $data 2.44e9]
test::near yparams_tight_l [dict get $result L] 4.7e-9 1e-6
test::near yparams_tight_r [dict get $result R] 3.3 1e-6
test::near yparams_tight_q [dict get $result Q] [expr {$test::yparams::omega * 4.7e-9 / 3.3}] 1e-6

# Pi, 50 fF at each end of 17 nH at Qs 20; Q(y11) follows the closed form,
# near 16.0, while L and R still read the series branch
set resistance [expr {$test::yparams::omega * 17e-9 / 20.0}]
set data [test::yparams::simulate pi "
cshunt1 p1 0 50f
lseries p1 mid 17n
rseries mid p2 $resistance
cshunt2 p2 0 50f
" "lin 3 2.40e9 2.48e9"]
set result [yparams::inductor $data 2.44e9]
set product [expr {$test::yparams::omega ** 2 * 17e-9 * 50e-15}]
set expected [expr {20.0 * (1.0 - $product * (1.0 + 1.0 / 400.0))}]
test::near yparams_pi_q [dict get $result Q] $expected 1e-6
test::near yparams_pi_q_value [dict get $result Q] 16.0 0.01
test::near yparams_pi_l [dict get $result L] 17e-9 1e-6
test::near yparams_pi_r [dict get $result R] $resistance 1e-6
file delete -force [file dirname $data]

# files that must stop the routine
set cases $test::yparams::cases
test::fails yparams_missing_file {yparams::inductor [file join $cases absent.txt] 2.44e9} {YPARAMS NOFILE}
test::fails yparams_garbled {yparams::inductor [file join $cases garbled.txt] 2.44e9} {YPARAMS FORMAT}
test::fails yparams_short_line {yparams::inductor [file join $cases short_line.txt] 2.44e9} {YPARAMS FORMAT}
test::fails yparams_no_header {yparams::inductor [file join $cases no_header.txt] 2.44e9} {YPARAMS FORMAT}
test::fails yparams_empty {yparams::inductor [file join $cases empty.txt] 2.44e9} {YPARAMS FORMAT}
test::fails yparams_header_only {yparams::inductor [file join $cases header_only.txt] 2.44e9} {YPARAMS FORMAT}
test::fails yparams_word {yparams::inductor [file join $cases word.txt] 2.44e9} {YPARAMS VALUE}
test::fails yparams_nan {yparams::inductor [file join $cases nan.txt] 2.44e9} {YPARAMS VALUE}
test::fails yparams_inf {yparams::inductor [file join $cases inf.txt] 2.44e9} {YPARAMS VALUE}
test::fails yparams_overflow {yparams::inductor [file join $cases overflow.txt] 2.44e9} {YPARAMS VALUE}
test::fails yparams_frequency {yparams::inductor [file join $cases series_rl.txt] 2.40e9} {YPARAMS FREQUENCY}
