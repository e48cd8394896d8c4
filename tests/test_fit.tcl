source [file join $test::root tcl tester.tcl]
source [file join $test::root tcl fit.tcl]

namespace eval test::fit {
    variable cases [file join $test::root tests cases fit]
}

# fundamentals of vout = a1 vin + a3 vin^3 at each input amplitude
proc test::fit::cubic_pairs {a1 a3 amplitudes} {
    set pairs {}
    foreach vin $amplitudes {
        lappend pairs [list $vin [expr {$a1 * $vin + 0.75 * $a3 * $vin ** 3}]]
    }
    return $pairs
}

proc test::fit::log {name} {
    variable cases
    set handle [open [file join $cases $name]]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

proc test::fit::sweep {name levels} {
    return [fit::sweep [fit::sections [log $name]] $levels 2.44e9]
}

# known cubic, tight enough for a factor of 2 or a sign slip
set amplitudes {0.002 0.008 0.014 0.018 0.022}
set pairs [test::fit::cubic_pairs 8.0 -500.0 $amplitudes]
set result [fit::cubic $pairs]
test::near fit_cubic_a1 [dict get $result a1] 8.0 1e-9
test::near fit_cubic_a3 [dict get $result a3] -500.0 1e-9
test::near fit_cubic_residual [dict get $result residual_pct] 0 1e-6 0
test::near fit_cubic_p1db [dict get $result p1db_v] [expr {sqrt((1 - pow(10, -0.05)) * 8.0 / 375.0)}] 1e-9
test::near fit_cubic_margin [dict get $result margin_db] \
    [expr {10 * log10((1 - pow(10, -0.05)) * 8.0 / 375.0 / 0.022 ** 2)}] 1e-9

# the levels in any order give the same fit and the same top level
foreach {label order} [list reversed [lreverse $pairs] shuffled [list {*}[lrange $pairs 3 4] {*}[lrange $pairs 0 2]]] {
    set result [fit::cubic $order]
    test::near fit_cubic_${label}_a1 [dict get $result a1] 8.0 1e-9
    test::near fit_cubic_${label}_a3 [dict get $result a3] -500.0 1e-9
    test::near fit_cubic_${label}_top [dict get $result top_v] 0.022 1e-12
}

# unequal spacing, with the top level first and last
set uneven [test::fit::cubic_pairs 5.0 -120.0 {0.001 0.03 0.004 0.02}]
set first [fit::cubic [lsort -real -decreasing -index 0 $uneven]]
set last [fit::cubic [lsort -real -index 0 $uneven]]
test::near fit_uneven_a3_top_first [dict get $first a3] -120.0 1e-9
test::near fit_uneven_a3_top_last [dict get $last a3] -120.0 1e-9
test::near fit_uneven_top_first [dict get $first top_v] 0.03 1e-12
test::near fit_uneven_top_last [dict get $last top_v] 0.03 1e-12

# a sign slip makes an expansive cubic, which must stop the fit
set slipped [test::fit::cubic_pairs 8.0 500.0 $amplitudes]
test::fails fit_expansive {fit::cubic $slipped} {FIT EXPANSIVE *}
test::fails fit_negative_gain {fit::cubic [test::fit::cubic_pairs -8.0 500.0 $amplitudes]} {FIT VALUE *}

# the top level must stay 6 dB under the compression point of the fit
set near [test::fit::cubic_pairs 8.0 -500.0 {0.002 0.01 0.02 0.03}]
test::fails fit_top_too_high {fit::cubic $near} {FIT COMPRESSION *}
test::equal fit_top_lower_margin [dict exists [fit::cubic $near -margin_db 2] a3] 1

# a sweep that is no cubic
set bent [list {0.002 0.0160} {0.008 0.0650} {0.014 0.1100} {0.018 0.1420} {0.022 0.1700}]
test::fails fit_not_cubic {fit::cubic $bent} {FIT RESIDUAL *}

# missing and garbled sweeps
test::fails fit_empty {fit::cubic {}} {FIT COUNT *}
test::fails fit_two_levels {fit::cubic [lrange $pairs 0 1]} {FIT COUNT *}
test::fails fit_same_level {fit::cubic [list {*}[lrange $pairs 0 2] [lindex $pairs 2]]} {FIT LEVELS *}
test::fails fit_word {fit::cubic [list {*}[lrange $pairs 0 3] {0.022 high}]} {FIT VALUE *}
test::fails fit_nan {fit::cubic [list {*}[lrange $pairs 0 3] {nan 0.17}]} {FIT VALUE *}
test::fails fit_hex {fit::cubic [list {*}[lrange $pairs 0 3] {0x10 0.17}]} {FIT VALUE *}
test::fails fit_zero {fit::cubic [list {*}[lrange $pairs 0 3] {0.022 0}]} {FIT VALUE *}
test::fails fit_one_value {fit::cubic [list {*}[lrange $pairs 0 3] {0.022}]} {FIT VALUE *}

# closed-form IIP3 at a matched port: 2 a1 / (3 |a3| 50 ohm 1 mW)
test::near fit_closed_iip3 [fit::closed_iip3 8.0 -500.0] [expr {10 * log10(16.0 / 75.0)}] 1e-9 0
test::near fit_closed_iip3_value [fit::closed_iip3 8.0 -500.0] -6.709 0.001 0
test::fails fit_closed_expansive {fit::closed_iip3 8.0 500.0} {FIT EXPANSIVE *}

# two-tone intercept: the weaker fundamental and the stronger product, in both orders
test::near fit_intercept [fit::intercept -40 {0.1 0.1} {1e-4 1e-4}] -10.0 1e-9 0
test::near fit_intercept_weaker_first [fit::intercept -40 {0.05 0.1} {1e-4 2e-4}] \
    [expr {-40 + 10 * log10(0.05 / 2e-4)}] 1e-9 0
test::near fit_intercept_weaker_last [fit::intercept -40 {0.1 0.05} {2e-4 1e-4}] \
    [expr {-40 + 10 * log10(0.05 / 2e-4)}] 1e-9 0
test::fails fit_intercept_one_product {fit::intercept -40 {0.1 0.1} {1e-4}} {FIT COUNT *}
test::fails fit_intercept_garbled {fit::intercept -40 {0.1 0.1} {1e-4 -nan}} {FIT VALUE *}
test::fails fit_intercept_above {fit::intercept -40 {0.1 0.1} {1e-4 0.2}} {FIT INTERCEPT *}

# source EMF: -40 dBm available from 50 ohm is 6.3246 mV
test::near fit_emf [fit::emf -40] 6.324555e-3 1e-6

# time steps and the two-tone table, which must reach the upper product
test::near fit_seconds_ps [fit::spice_seconds 5p] 5e-12 1e-12
test::near fit_seconds_ns [fit::spice_seconds 10n] 1e-8 1e-12
test::fails fit_seconds_word {fit::spice_seconds fast} {FIT VALUE *}
test::equal fit_two_tone_harmonics [lindex [fit::two_tone_commands 2.43e9 2.45e9 10e6 10n 2p] 0] "set nfreqs=248"

# fourier tables in the log
set levels {-40 -30}
set result [test::fit::sweep good.log $levels]
test::near fit_log_port_40 [lindex $result 0 0] 2.8e-3 1e-12
test::near fit_log_output_40 [lindex $result 0 1] 2.24e-2 1e-12
test::near fit_log_port_30 [lindex $result 1 0] 8.85e-3 1e-12
test::near fit_log_output_30 [lindex $result 1 1] 7.0e-2 1e-12
set result [test::fit::sweep good.log [lreverse $levels]]
test::near fit_log_reversed_port [lindex $result 0 0] 8.85e-3 1e-12
test::near fit_log_reversed_output [lindex $result 1 1] 2.24e-2 1e-12

foreach {name pattern} {
    empty.log {FIT NOSECTION *}
    missing_level.log {FIT NOSECTION *}
    twice.log {FIT TWICE *}
    no_output.log {FIT NOTABLE *}
    garbled_row.log {FIT GARBLED *}
    short_table.log {FIT GARBLED *}
    no_count.log {FIT GARBLED *}
    outside.log {FIT GARBLED *}
    off_frequency.log {FIT NOHARMONIC *}
    zero_output.log {FIT VALUE *}
    stuck.log {FIT STUCK *}
} {
    test::fails fit_log_[file rootname $name] {test::fit::sweep $name $levels} $pattern
}
test::fails fit_log_absent {test::fit::sweep absent.log $levels} *

# model parameters from the transistor figures and the fit
set figures {gain_db 18.2 zin_re 39.84 zin_im -2.859 s11_db -18.6 nf_db 2.37}
set cubic {a1 8.15 a3 -527.0}
set result [fit::parameters $figures $cubic 2.44e9]
foreach {name expected} {a1 8.15 a3 -527.0 rin 39.84 xin -2.859 f0 2.44e9 nf 2.37 rs 50} {
    test::near fit_parameters_$name [dict get $result $name] $expected 1e-12
}
test::near fit_parameters_inductive [dict get [fit::parameters [dict replace $figures zin_im 2.0] $cubic 2.44e9] xin] 2.0 1e-12
test::fails fit_parameters_no_nf {fit::parameters [dict remove $figures nf_db] $cubic 2.44e9} {FIT MISSING *}
test::fails fit_parameters_no_a3 {fit::parameters $figures [dict remove $cubic a3] 2.44e9} {FIT MISSING *}
test::fails fit_parameters_garbled_rin {fit::parameters [dict replace $figures zin_re 3x] $cubic 2.44e9} {FIT VALUE *}
test::fails fit_parameters_negative_rin {fit::parameters [dict replace $figures zin_re -39.84] $cubic 2.44e9} {FIT VALUE *}
test::fails fit_parameters_garbled_xin {fit::parameters [dict replace $figures zin_im inf] $cubic 2.44e9} {FIT VALUE *}
test::fails fit_parameters_negative_nf {fit::parameters [dict replace $figures nf_db -0.1] $cubic 2.44e9} {FIT VALUE *}
test::fails fit_parameters_expansive {fit::parameters $figures [dict replace $cubic a3 527.0] 2.44e9} {FIT EXPANSIVE *}

# the bench's measurement on a known circuit: a cubic source behind a 75-ohm
# port that is noisy at 27 C
set folder [file join $test::root build tests fit]
file mkdir $folder
set handle [open [file join $folder .spiceinit] w]
puts $handle "set num_threads=1\nset ngbehavior=hsa"
close $handle
set levels {-40 -30 -26 -24 -22}
set deck [list "fit known cubic" ".temp 27" \
    "vsrc src 0 dc 0 ac 1 sin(0 [fit::emf -40] 2.44e9)" "rsrc src rfin 50 noisy=0" \
    "rload rfin 0 75" "bcubic rfout 0 v = 6*v(rfin) - 200*v(rfin)^3" "rout rfout 0 2k" \
    ".options sparse method=trap reltol=1e-4" .control "set numdgt=10" \
    {*}[fit::small_signal 2.44e9] {*}[fit::sweep_commands $levels 2.44e9 24 5p] .endc .end]
set path [file join $folder cubic.sp]
set handle [open $path w]
puts $handle [join $deck \n]
close $handle
set status [catch {exec sh -c "cd [list $folder] && ngspice -b cubic.sp > cubic.log 2>&1"}]
set lines {}
if {[file readable [file join $folder cubic.log]]} {
    set handle [open [file join $folder cubic.log]]
    set lines [split [read $handle] \n]
    close $handle
}
set found [tester::faults $lines 27]
if {$status || [llength $found] || [llength $lines] == 0} {
    test::record fit_known_circuit 0 "ngspice failed on $path: [lindex $found 0]"
} else {
    test::near fit_known_gain [tester::value $lines gain_db] [expr {20 * log10(6.0)}] 1e-6 0
    test::near fit_known_zin_re [tester::value $lines zin_re] 75.0 1e-6
    test::near fit_known_zin_im [tester::value $lines zin_im] 0.0 1e-6 0
    test::near fit_known_s11 [tester::value $lines s11_db] [expr {20 * log10(25.0 / 125.0)}] 1e-6 0
    test::near fit_known_nf [tester::value $lines nf_db] [expr {10 * log10(1 + 50.0 / 75.0 * 300.15 / 290.0)}] 0.01 0
    set pairs [fit::sweep [fit::sections $lines] $levels 2.44e9]
    test::near fit_known_port [lindex $pairs 0 0] [expr {0.6 * [fit::emf -40]}] 1e-3
    set result [fit::cubic $pairs]
    test::near fit_known_a1 [dict get $result a1] 6.0 1e-4
    test::near fit_known_a3 [dict get $result a3] -200.0 2e-3
}
