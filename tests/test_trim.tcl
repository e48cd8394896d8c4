source [file join $test::root tcl trim.tcl]

# table-driven tester
namespace eval fake {
    variable currents {}
    variable amplitudes {}
    variable windows {}
    variable bias 8
    variable tank 4
    variable written {}
    variable amplitude_biases {}
    variable broken {}
}

proc fake::load {current_table amplitude_table args} {
    variable currents $current_table
    variable amplitudes $amplitude_table
    variable windows [dict merge {current {0 0.05} amplitude {1e-6 1}} $args]
    variable bias 8
    variable tank 4
    variable written {}
    variable amplitude_biases {}
    variable broken {}
}

proc fake::tester {command args} {
    variable currents
    variable amplitudes
    variable windows
    variable bias
    variable tank
    variable written
    variable amplitude_biases
    variable broken
    if {$command eq $broken} {
        error "ngspice stopped" {} {TESTER DIED}
    }
    switch -- $command {
        window {
            return [dict get $windows [lindex $args 0]]
        }
        set {
            lassign $args kind code
            set $kind $code
        }
        current {
            return [dict get $currents $bias]
        }
        amplitudes {
            lappend amplitude_biases $bias
            if {[dict exists $amplitudes $bias,$tank]} {
                return [dict get $amplitudes $bias,$tank]
            }
            return [dict get $amplitudes $tank]
        }
        write {
            set written [lindex $args 0]
        }
        default {
            error "unknown subcommand $command"
        }
    }
    return
}

# current table from a start and a step per code
proc fake::ramp {start step} {
    set table {}
    for {set code 0} {$code < 16} {incr code} {
        dict set table $code [expr {$start + $step * $code}]
    }
    return $table
}

# tank table centred on one code, spread growing with the distance
proc fake::tuned {centre} {
    set table {}
    for {set code 0} {$code < 8} {incr code} {
        set tilt [expr {0.002 * ($code - $centre)}]
        dict set table $code [list [expr {0.030 + $tilt}] 0.031 [expr {0.030 - $tilt}]]
    }
    return $table
}

proc fake::reversed {table} {
    set result {}
    dict for {code readings} $table {
        dict set result $code [lreverse $readings]
    }
    return $result
}

proc fake::with {table code value} {
    dict set table $code $value
    return $table
}

# target from the datasheet constants
set cases [file join $test::root tests cases trim]
test::equal trim_target_datasheet_positive [expr {[trim::target] > 0}] 1
test::near trim_target_plain [trim::target [file join $cases target_plain.spice]] 5.20e-3 1e-12
test::near trim_target_upper_case [trim::target [file join $cases target_upper.spice]] 4.4e-3 1e-12
test::fails trim_target_missing {trim::target [file join $cases target_missing.spice]} {TRIM NOTARGET *}
test::fails trim_target_garbled {trim::target [file join $cases target_garbled.spice]} {TRIM BADTARGET *}
test::fails trim_target_braced {trim::target [file join $cases target_braced.spice]} {TRIM BADTARGET *}
test::fails trim_target_empty {trim::target [file join $cases target_empty.spice]} {TRIM BADTARGET *}
test::fails trim_target_hex {trim::target [file join $cases target_hex.spice]} {TRIM BADTARGET *}
test::fails trim_target_infinite {trim::target [file join $cases target_infinite.spice]} {TRIM BADTARGET *}
test::fails trim_target_negative {trim::target [file join $cases target_negative.spice]} {TRIM BADTARGET *}
test::fails trim_target_twice {trim::target [file join $cases target_twice.spice]} {TRIM TWOTARGETS *}
test::fails trim_target_no_file {trim::target [file join $cases nokit.spice]} {TRIM NOFILE *}
test::fails trim_run_bad_target {fake::load [fake::ramp 4.0e-3 0.11e-3] [fake::tuned 4]; trim::run fake::tester 0x10} {TRIM BADTARGET *}

# frame layout
test::equal trim_frame_mid [trim::frame 8 4] 01000100
test::equal trim_frame_zero [trim::frame 0 0] 00000000
test::equal trim_frame_full [trim::frame 15 7] 01111111
test::equal trim_frame_pd [trim::frame 5 2 1] 10101010

# known answers
fake::load [fake::ramp 4.0e-3 0.11e-3] [fake::tuned 5]
set result [trim::run fake::tester 4.90e-3]
test::equal trim_known_bias [dict get $result bias] 8
test::equal trim_known_tank [dict get $result tank] 5
test::equal trim_known_frame [dict get $result frame] 01000101
test::equal trim_known_written $fake::written 01000101
test::near trim_known_current [dict get $result current] 4.88e-3 1e-12
test::equal trim_known_amplitudes_at_bias [lsort -unique $fake::amplitude_biases] 8
test::near trim_known_spread [dict get $result spread_db] [expr {20 * log10(0.031 / 0.030)}] 1e-9

fake::load [fake::ramp 4.0e-3 0.11e-3] [fake::tuned 0]
set result [trim::run fake::tester 4.02e-3]
test::equal trim_known_low_bias [dict get $result bias] 0
test::equal trim_known_low_tank [dict get $result tank] 0
test::equal trim_known_low_written $fake::written 00000000

fake::load [fake::ramp 4.0e-3 0.11e-3] [fake::tuned 7]
set result [trim::run fake::tester 5.70e-3]
test::equal trim_known_high_bias [dict get $result bias] 15
test::equal trim_known_high_tank [dict get $result tank] 7
test::equal trim_known_high_written $fake::written 01111111

# falling current with code
fake::load [fake::ramp 6.0e-3 -0.15e-3] [fake::tuned 2]
set result [trim::run fake::tester 4.90e-3]
test::equal trim_known_falling_bias [dict get $result bias] 7
test::equal trim_known_falling_tank [dict get $result tank] 2

# the amplitudes must be read at the chosen bias code
set by_bias [fake::tuned 1]
for {set tank 0} {$tank < 8} {incr tank} {
    dict set by_bias 6,$tank {0.02 0.03 0.04}
}
dict set by_bias 6,6 {0.0300 0.0301 0.0300}
fake::load [fake::ramp 4.0e-3 0.15e-3] $by_bias
set result [trim::run fake::tester 4.90e-3]
test::equal trim_tank_at_chosen_bias [list [dict get $result bias] [dict get $result tank]] {6 6}

# worst reading in every position, in both orders
set positions {
    0 {0.030 0.030 0.020}
    1 {0.020 0.030 0.030}
    2 {0.030 0.020 0.030}
    3 {0.029 0.030 0.0295}
    4 {0.030 0.045 0.030}
    5 {0.045 0.030 0.030}
    6 {0.030 0.030 0.045}
    7 {0.025 0.030 0.035}
}
fake::load [fake::ramp 4.0e-3 0.11e-3] $positions
test::equal trim_worst_forward [dict get [trim::run fake::tester 4.90e-3] tank] 3
fake::load [fake::ramp 4.0e-3 0.11e-3] [fake::reversed $positions]
test::equal trim_worst_reversed [dict get [trim::run fake::tester 4.90e-3] tank] 3

set middle [fake::with $positions 3 {0.020 0.030 0.030}]
set middle [fake::with $middle 2 {0.0300 0.0302 0.0301}]
fake::load [fake::ramp 4.0e-3 0.11e-3] $middle
test::equal trim_worst_middle_forward [dict get [trim::run fake::tester 4.90e-3] tank] 2
fake::load [fake::ramp 4.0e-3 0.11e-3] [fake::reversed $middle]
test::equal trim_worst_middle_reversed [dict get [trim::run fake::tester 4.90e-3] tank] 2

# ties go to the lower code
set flat {}
for {set tank 0} {$tank < 8} {incr tank} {
    dict set flat $tank {0.030 0.031 0.032}
}
fake::load [fake::ramp 4.0e-3 0.11e-3] $flat
test::equal trim_tie_all_tanks [dict get [trim::run fake::tester 4.90e-3] tank] 0

set pair [fake::tuned 0]
dict set pair 3 {0.0300 0.0301 0.0300}
dict set pair 6 {0.0301 0.0300 0.0300}
dict set pair 0 {0.020 0.030 0.040}
fake::load [fake::ramp 4.0e-3 0.11e-3] $pair
test::equal trim_tie_tank_pair [dict get [trim::run fake::tester 4.90e-3] tank] 3

set scaled [fake::tuned 0]
dict set scaled 0 {0.020 0.030 0.040}
dict set scaled 5 {0.010 0.011 0.010}
dict set scaled 2 {0.020 0.022 0.020}
fake::load [fake::ramp 4.0e-3 0.11e-3] $scaled
test::equal trim_tie_tank_scaled [dict get [trim::run fake::tester 4.90e-3] tank] 2

fake::load [fake::ramp 4.0e-3 0.2e-3] [fake::tuned 4]
test::equal trim_tie_bias [dict get [trim::run fake::tester 4.90e-3] bias] 4

# target out of reach
fake::load [fake::ramp 3.0e-3 0.06e-3] [fake::tuned 4]
test::fails trim_unreached_high {trim::run fake::tester 4.90e-3} {TRIM UNREACHED *}
fake::load [fake::ramp 6.0e-3 0.06e-3] [fake::tuned 4]
test::fails trim_unreached_low {trim::run fake::tester 4.90e-3} {TRIM UNREACHED *}
fake::load [fake::ramp 4.0e-3 0.0] [fake::tuned 4]
test::fails trim_unreached_just {trim::run fake::tester [expr {4.0e-3 / 0.94}]} {TRIM UNREACHED *}
fake::load [fake::ramp 4.0e-3 0.0] [fake::tuned 4]
test::equal trim_reached_just [dict get [trim::run fake::tester [expr {4.0e-3 / 0.96}]] bias] 0
fake::load [fake::ramp 3.0e-3 0.06e-3] [fake::tuned 4]
catch {trim::run fake::tester 4.90e-3}
test::equal trim_unreached_writes_nothing $fake::written {}

# missing and garbled readings, at a bias code and at a tank code
foreach {label reading pattern} {
    inf Inf {TRIM GARBLED *}
    overflow 1e999 {TRIM INFINITE *}
    nan NaN {TRIM GARBLED *}
    hex 0x10 {TRIM GARBLED *}
    empty {} {TRIM MISSING *}
    blank { } {TRIM MISSING *}
    word none {TRIM GARBLED *}
    unit 4.9m {TRIM GARBLED *}
    negative_inf -Inf {TRIM GARBLED *}
} {
    fake::load [fake::with [fake::ramp 4.0e-3 0.11e-3] 5 $reading] [fake::tuned 4]
    test::fails trim_bias_reading_$label {trim::run fake::tester 4.90e-3} $pattern
    fake::load [fake::ramp 4.0e-3 0.11e-3] [fake::with [fake::tuned 4] 3 [list 0.030 $reading 0.030]]
    test::fails trim_tank_reading_$label {trim::run fake::tester 4.90e-3} $pattern
    test::equal trim_tank_reading_${label}_writes_nothing $fake::written {}
}

fake::load [fake::ramp 4.0e-3 0.11e-3] [fake::with [fake::tuned 4] 3 {}]
test::fails trim_tank_reading_none {trim::run fake::tester 4.90e-3} {TRIM MISSING *}
fake::load [fake::ramp 4.0e-3 0.11e-3] [fake::with [fake::tuned 4] 3 {0.030 0.030}]
test::fails trim_tank_reading_two {trim::run fake::tester 4.90e-3} {TRIM COUNT *}
fake::load [fake::ramp 4.0e-3 0.11e-3] [fake::with [fake::tuned 4] 3 "0.030 \{0.030"]
test::fails trim_tank_reading_not_list {trim::run fake::tester 4.90e-3} {TRIM COUNT *}

# readings outside the stated window
fake::load [fake::with [fake::ramp 4.0e-3 0.11e-3] 9 0.2] [fake::tuned 4]
test::fails trim_bias_reading_above_window {trim::run fake::tester 4.90e-3} {TRIM RANGE current *}
fake::load [fake::with [fake::ramp 4.0e-3 0.11e-3] 9 -1e-3] [fake::tuned 4]
test::fails trim_bias_reading_below_window {trim::run fake::tester 4.90e-3} {TRIM RANGE current *}
fake::load [fake::ramp 4.0e-3 0.11e-3] [fake::with [fake::tuned 4] 6 {0.030 1.5 0.030}]
test::fails trim_tank_reading_above_window {trim::run fake::tester 4.90e-3} {TRIM RANGE amplitude *}
fake::load [fake::ramp 4.0e-3 0.11e-3] [fake::with [fake::tuned 4] 6 {0.030 0 0.030}] amplitude {0 1}
test::fails trim_tank_reading_zero {trim::run fake::tester 4.90e-3} {TRIM RANGE amplitude *}

# bad windows and a failing tester
fake::load [fake::ramp 4.0e-3 0.11e-3] [fake::tuned 4] current {0.05 0}
test::fails trim_window_empty {trim::run fake::tester 4.90e-3} {TRIM WINDOW current}
fake::load [fake::ramp 4.0e-3 0.11e-3] [fake::tuned 4] amplitude {0 Inf}
test::fails trim_window_inf {trim::run fake::tester 4.90e-3} {TRIM WINDOW amplitude}
fake::load [fake::ramp 4.0e-3 0.11e-3] [fake::tuned 4] current {0}
test::fails trim_window_short {trim::run fake::tester 4.90e-3} {TRIM WINDOW current}
fake::load [fake::ramp 4.0e-3 0.11e-3] [fake::tuned 4]
set fake::broken amplitudes
test::fails trim_tester_error {trim::run fake::tester 4.90e-3} {TRIM TESTER {TESTER DIED}}

# simulated tester helpers, without ngspice
source [file join $test::root tcl tester.tcl]
test::equal trim_tester_alters_mid [tester::alters 1.8 8 4] \
    {{alter vpd dc=0} {alter vb3 dc=1.8} {alter vb2 dc=0} {alter vb1 dc=0} {alter vb0 dc=0} {alter vt2 dc=1.8} {alter vt1 dc=0} {alter vt0 dc=0}}
test::equal trim_tester_alters_pd [lindex [tester::alters 1.62 0 7 1] 0] {alter vpd dc=1.62}
test::equal trim_tester_value [tester::value {{ngspice 3 -> print idd} {idd = 4.9012e-03}} idd] 4.9012e-03
test::equal trim_tester_value_absent [tester::value {{amplitude[1] = 3e-02}} amplitude\[0\]] {}
test::equal trim_tester_faults_clean [tester::faults {{Doing analysis at TEMP = 27.000000 and TNOM = 27.000000}} 27] {}
test::equal trim_tester_faults_temperature [llength [tester::faults {{Doing analysis at TEMP = 85.000000 and TNOM = 27.000000}} 27]] 1
test::equal trim_tester_faults_error [llength [tester::faults {{Error: unknown subckt: xdut nokit}} 27]] 1
test::equal trim_tester_faults_aborted [llength [tester::faults {{ac simulation(s) aborted}} 27]] 1
test::fails trim_tester_deck_no_file {tester::deck nokit.spice nokit.spice nokit.spice 1} {TESTER NOFILE *}
test::fails trim_tester_no_header {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    catch {tester::start -folder /tmp} message options
    array set env $saved
    return -options $options $message
} {TESTER USAGE *}
