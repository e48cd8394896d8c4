source [file join $test::root tcl tester.tcl]
source [file join $test::root tcl model.tcl]

namespace eval test::model {
    variable folder [file join $test::root build tests model]
}

# the model's deck with these parameters, or "" after recording why it failed
proc test::model::run {label parameters temp} {
    variable folder
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ngbehavior=hsa"
    close $handle
    if {[catch {model::deck $parameters $temp} deck]} {
        test::record model_${label}_deck 0 $deck
        return
    }
    set handle [open [file join $folder $label.sp] w]
    puts $handle [join $deck \n]
    close $handle
    set status [catch {exec sh -c "cd [list $folder] && ngspice -b $label.sp > $label.log 2>&1"}]
    set handle [open [file join $folder $label.log]]
    set lines [split [read $handle] \n]
    close $handle
    set found [tester::faults $lines $temp]
    if {$status || [llength $found]} {
        test::record model_${label}_run 0 "ngspice failed on $label.sp: [lindex $found 0]"
        return
    }
    return $lines
}

proc test::model::mismatch_db {rin xin rs} {
    set magnitude [expr {2 * hypot($rin, $xin) / hypot($rin + $rs, $xin)}]
    return [expr {20 * log10($magnitude)}]
}

# inductive input, at 85 C so that a noise figure tied to the temperature shows
set parameters {a1 5.0 a3 -100.0 rin 30.0 xin 10.0 f0 2.44e9 nf 3.0 rs 50.0}
set lines [test::model::run inductive $parameters 85]
if {[llength $lines]} {
    test::near model_gain [tester::value $lines gain_db] [expr {20 * log10(5.0)}] 1e-6 0
    test::near model_zin_re [tester::value $lines zin_re] 30.0 1e-6
    test::near model_zin_im [tester::value $lines zin_im] 10.0 1e-6
    test::near model_s11 [tester::value $lines s11_db] [expr {20 * log10(hypot(-20, 10) / hypot(80, 10))}] 1e-6 0
    test::near model_nf [tester::value $lines nf_db] 3.0 1e-4 0

    # the two-tone IIP3 is the matched closed form less the port's mismatch
    set expected [expr {[fit::closed_iip3 5.0 -100.0] - [test::model::mismatch_db 30.0 10.0 50.0]}]
    test::near model_iip3 [model::iip3 [fit::sections $lines]] $expected 0.02 0
}

# capacitive input with a strong cubic: each fundamental of two equal tones of
# amplitude A is a1 A + 9/4 a3 A^3, so the sign of a3 shows
set parameters {a1 4.0 a3 -8000.0 rin 50.0 xin -10.0 f0 2.44e9 nf 1.5 rs 50.0}
set lines [test::model::run capacitive $parameters 27]
if {[llength $lines]} {
    test::near model_capacitive_zin_re [tester::value $lines zin_re] 50.0 1e-6
    test::near model_capacitive_zin_im [tester::value $lines zin_im] -10.0 1e-6
    test::near model_capacitive_nf [tester::value $lines nf_db] 1.5 1e-4 0
    set sections [fit::sections $lines]
    set port [fit::magnitude $sections two_tone v(rfin) 2.43e9]
    set output [fit::magnitude $sections two_tone v(rfout) 2.43e9]
    test::near model_compression [expr {$output / (4.0 * $port)}] [expr {1 + 2.25 * -8000.0 / 4.0 * $port ** 2}] 1e-3
}

# a missing compiled model, parameter or load
set kept $model::osdi
set model::osdi [file join $test::model::folder absent.osdi]
test::fails model_no_library {model::deck $parameters 27} {MODEL NOMODEL *}
set model::osdi $kept
test::fails model_no_parameter {model::deck [dict remove $parameters nf] 27} {MODEL PARAMETER nf}
test::fails model_garbled_parameter {model::deck [dict replace $parameters a3 -8k] 27} {MODEL PARAMETER a3}
test::equal model_load [model::load] {{cmixer rfout 0 250f} {rmixer rfout 0 2k}}
test::fails model_no_two_tone {model::iip3 [dict create]} {FIT NOSECTION *}
