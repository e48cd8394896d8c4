# tclsh tests/cases/review/two_tone.tcl [CORNER ...] from the project root, after `signoff extract signoff/lna_core.toml lna_core`
#
# Two-tone IIP3 of the extracted core in the bench harness, bias 8 and tank 4,
# at the sections of supply_corners.lib given (tt and ss_hot by default). Each
# tone level is its own transient, so two can run side by side. Decks and logs
# go to build/review.

set root [pwd]
source $root/tcl/fit.tcl
source $root/tcl/tester.tcl
set out build/review
file mkdir $out
set corners [expr {$argc > 0 ? $argv : {tt ss_hot}}]

set low 2.42e9
set high 2.46e9
set levels {-40 -30}
set rs 50

# both tones and both products lie on the 20 MHz grid, so fourier reads one
# grid period (two periods of the 40 MHz spacing) after the settling time.
# The products at -40 dBm moved by 0.6 dB from 20 to 60 ns of settling and by
# 0.3 dB from 60 to 120 ns, with the floor between the tones 30 dB under them.
set grid 20e6
set settle 120n
set step 5p

proc deck {corner level} {
    global root low high rs grid settle step
    set emf [format %.10g [fit::emf $level $rs]]
    set lines [list "* two tones of $level dBm each at [expr {$low / 1e9}] and [expr {$high / 1e9}] GHz, $corner" \
        ".lib $root/tests/cases/review/supply_corners.lib $corner" \
        ".param vdd={vsupply}" \
        ".include $root/build/extracted/lna_core.spice" \
        ".include $root/spice/geltrimlna.spice" \
        ".include $root/benches/harness.spice" \
        ".include $root/benches/codes.spice" \
        "vsrc src tone dc 0 sin(0 $emf $low)" \
        "vtone tone 0 dc 0 sin(0 $emf $high)" \
        "rsrc src rfin $rs noisy=0"]

    # trapezoidal steps, since gear damps the tones (as in benches/model.tcl)
    lappend lines ".options klu method=trap reltol=1e-4 seed=1" ".control" "set num_threads=1" "set numdgt=10"
    lappend lines {*}[fit::two_tone_commands $low $high $grid $settle $step]
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# one log per level, at most two ngspice runs at a time
proc run {corner} {
    global out levels
    set pending {}
    foreach level $levels {
        set stem $out/two_tone_${corner}_[string map {- m} $level]
        set file [open $stem.sp w]
        puts $file [deck $corner $level]
        close $file
        lappend pending [exec ngspice -b $stem.sp > $stem.log 2>@1 &] $stem
    }
    set logs {}
    foreach {process stem} $pending {
        while {![catch {exec kill -0 $process}]} {
            after 2000
        }
        set file [open $stem.log]
        set lines [split [read $file] \n]
        close $file
        set found [tester::faults $lines [temperature $corner]]
        if {[llength $found]} {
            error "$stem.log: [lindex $found 0]"
        }
        lappend logs $lines
    }
    return $logs
}

proc temperature {corner} {
    return [dict get {tt 27 ss_hot 85 ff_cold -40} $corner]
}

proc dbv {volts} {
    return [expr {20 * log10($volts)}]
}

foreach corner $corners {
    set figures {}
    foreach level $levels lines [run $corner] {
        set sections [fit::sections $lines]
        lassign [fit::tones $sections two_tone v(rfout) $low $high] fundamentals products
        dict set figures $level [list $fundamentals $products [fit::intercept $level $fundamentals $products]]
        puts [format "%s %d dBm: fundamentals %.2f %.2f dBV, products (2.38, 2.50 GHz) %.2f %.2f dBV, iip3 %.2f dBm" \
            $corner $level {*}[lmap value [concat $fundamentals $products] {dbv $value}] \
            [lindex [dict get $figures $level] 2]]
    }

    # slopes per dB of input between the two levels
    lassign $levels first second
    set span [expr {double($second - $first)}]
    set slopes {}
    foreach index {0 1} {
        foreach kind {0 1} {
            lappend slopes [expr {([dbv [lindex [dict get $figures $second] $kind $index]] \
                - [dbv [lindex [dict get $figures $first] $kind $index]]) / $span}]
        }
    }
    puts [format "%s slopes: fundamentals %.3f %.3f, products %.3f %.3f" $corner \
        [lindex $slopes 0] [lindex $slopes 2] [lindex $slopes 1] [lindex $slopes 3]]
    puts [format "%s iip3 from %d dBm: %.2f dBm" $corner $first [lindex [dict get $figures $first] 2]]
}
