namespace eval test::logic {
    variable cases [file join $test::root tests cases logic]
}

# the committed frames must be what the generator writes now
set handle [open [file join $test::logic::cases frames.txt]]
set committed [read $handle]
close $handle
set fresh [exec tclsh [file join $test::logic::cases frames.tcl]]
test::equal logic_frames_current [string trimright $committed] [string trimright $fresh]

set lines [lsearch -all -inline -not -glob [split [string trim $committed] \n] #*]
test::equal logic_frames_count [llength $lines] 256
test::equal logic_frames_reset_word [lsearch -inline -glob $lines {8 4 1 *}] {8 4 1 11000100}
test::equal logic_frames_one_bias_bit [lsearch -inline -glob $lines {1 0 0 *}] {1 0 0 00001000}
