namespace eval fit {
    variable number {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$}
    variable boltzmann 1.380649e-23
    variable one_db_down [expr {1 - pow(10, -1 / 20.0)}]
}

proc fit::fail {cause message args} {
    return -code error -level 2 -errorcode [list FIT $cause {*}$args] $message
}

# finite decimal as ngspice prints it, never nan, inf or hexadecimal
proc fit::finite {word} {
    variable number
    if {![regexp $number $word]} {
        return 0
    }
    set value [expr {double($word)}]
    return [expr {$value == $value && abs($value) <= 1e300}]
}

proc fit::positive {word what} {
    if {![finite $word] || $word <= 0} {
        fail VALUE "$what '$word' is not a positive number" $what
    }
    return [expr {double($word)}]
}

# EMF amplitude of a source of rs ohm with this available power in dBm
proc fit::emf {dbm {rs 50}} {
    return [expr {sqrt(8 * $rs * 1e-3 * pow(10, $dbm / 10.0))}]
}

# measurement commands

# gain, port impedance, S11 and noise figure at one frequency. The source is
# vsrc (ac 1) behind a noiseless rsrc from src to rfin, and the output is rfout.
proc fit::small_signal {frequency {rs 50}} {
    variable boltzmann
    set f [format %.10g $frequency]
    return [list \
        "noise v(rfout) vsrc lin 1 $f $f" \
        "ac lin 1 $f $f" \
        "let gain_db = db(v(rfout)/v(rfin))" \
        "let zin = v(rfin)/((v(src) - v(rfin))/$rs)" \
        "let zin_re = real(zin)" \
        "let zin_im = imag(zin)" \
        "let s11_db = db((zin - $rs)/(zin + $rs))" \
        "let nf_db = 10*log10(1 + noise1.onoise_spectrum^2/(4*$boltzmann*290*$rs*abs(v(rfout))^2))" \
        "print gain_db" "print zin_re" "print zin_im" "print s11_db" "print nf_db"]
}

# one transient per level of the sin source vsrc. Fourier reads the last eight
# periods, as harmonic 8 of a fundamental at an eighth of the tone.
proc fit::sweep_commands {levels frequency periods step {rs 50}} {
    set lines [list "set nfreqs=9" "set fourgridsize=4096" "save v(rfin) v(rfout)"]
    set stop [format %.10g [expr {$periods / double($frequency)}]]
    foreach level $levels {
        lappend lines "alter @vsrc\[sin\] = \[ 0 [format %.10g [emf $level $rs]] [format %.10g $frequency] \]" \
            "tran $step $stop" "echo section tone $level" \
            "fourier [format %.10g [expr {$frequency / 8.0}]] v(rfin) v(rfout)" "destroy all"
    }
    return $lines
}

# two tones from vsrc and vtone, both multiples of the grid frequency, and
# fourier over the last period of the grid
proc fit::two_tone_commands {low high grid settle step} {
    set harmonics [expr {round(2 * $high / double($grid) - $low / double($grid)) + 1}]
    set stop [format %.10g [expr {[spice_seconds $settle] + 1 / double($grid)}]]
    set points [expr {round(2 / (double($grid) * [spice_seconds $step]))}]
    return [list "set nfreqs=$harmonics" "set fourgridsize=$points" "save v(rfin) v(rfout)" \
        "tran $step $stop" "echo section two_tone" "fourier [format %.10g $grid] v(rfin) v(rfout)" "destroy all"]
}

proc fit::spice_seconds {word} {
    if {![regexp -nocase {^([0-9.eE+-]+)(f|p|n|u|m)?s?$} $word -> digits suffix] || ![finite $digits]} {
        fail VALUE "time step '$word' is not a number" step
    }
    set scale [dict get {{} 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} [string tolower $suffix]]
    return [expr {$digits * $scale}]
}

# log parsing

# sections of an ngspice log, each opened by an echoed "section NAME" and
# holding its fourier tables: a dict NAME -> vector -> harmonic -> {frequency magnitude}
proc fit::sections {lines} {
    set result [dict create]
    set section {}
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        if {[regexp {^section\s+(\S.*?)\s*$} $line -> name]} {
            if {[dict exists $result $name]} {
                fail TWICE "section $name appears twice" $name
            }
            dict set result $name {}
            set section $name
            continue
        }
        if {![regexp {^Fourier analysis for (\S+):\s*$} $line -> vector]} continue
        if {$section eq ""} {
            fail GARBLED "fourier table for $vector outside any section" $vector
        }
        if {[dict exists $result $section $vector]} {
            fail TWICE "two fourier tables for $vector in section $section" $section $vector
        }
        set where "$vector in section $section"
        if {![regexp {No\. Harmonics:\s*([0-9]+),} [lindex $lines [incr index]] -> harmonics]} {
            fail GARBLED "fourier table for $where has no harmonic count" $section $vector
        }
        # a blank line, the heading and its rule come before the rows
        incr index 3
        set table [dict create]
        for {set row 0} {$row < $harmonics} {incr row} {
            set fields [regexp -all -inline {\S+} [lindex $lines [incr index]]]
            if {[llength $fields] != 6 || [lindex $fields 0] ne $row} {
                fail GARBLED "row $row of the fourier table for $where reads '[lindex $lines $index]'" $section $vector
            }
            lassign $fields harmonic frequency magnitude
            foreach word [list $frequency $magnitude] {
                if {![finite $word]} {
                    fail GARBLED "row $row of the fourier table for $where holds '$word'" $section $vector
                }
            }
            dict set table $row [list [expr {double($frequency)}] [expr {double($magnitude)}]]
        }
        dict set result $section $vector $table
    }
    return $result
}

# magnitude of one vector at one frequency in a section
proc fit::magnitude {sections name vector frequency} {
    if {![dict exists $sections $name]} {
        fail NOSECTION "no section $name in the log" $name
    }
    if {![dict exists $sections $name $vector]} {
        fail NOTABLE "section $name has no fourier table for $vector" $name $vector
    }
    dict for {harmonic row} [dict get $sections $name $vector] {
        lassign $row at value
        if {abs($at - $frequency) <= 1e-9 * $frequency} {
            return $value
        }
    }
    fail NOHARMONIC "the fourier table for $vector in section $name does not reach [format %g $frequency] Hz" $name $vector
}

# port and output amplitudes of a tone sweep, in the order of the levels
proc fit::sweep {sections levels frequency {rs 50}} {
    set pairs {}
    set ratios {}
    foreach level $levels {
        set port [positive [magnitude $sections "tone $level" v(rfin) $frequency] "port amplitude at $level dBm"]
        set output [positive [magnitude $sections "tone $level" v(rfout) $frequency] "output amplitude at $level dBm"]
        lappend pairs [list $port $output]
        lappend ratios [expr {$port / [emf $level $rs]}]
    }

    # the port follows the source at every level, or an alter did not take
    set reference [lindex [lsort -real $ratios] end]
    foreach level $levels ratio $ratios {
        if {$ratio < 0.9 * $reference} {
            fail STUCK [format "the port amplitude at %s dBm is %.3g of the EMF, against %.3g at the best level" \
                $level $ratio $reference] $level
        }
    }
    return $pairs
}

# the cubic

# a1 and a3 of vout = a1 vin + a3 vin^3 from pairs {vin vout} of fundamental
# amplitudes, by least squares of the gain vout/vin = a1 + 3/4 a3 vin^2
proc fit::cubic {pairs args} {
    variable one_db_down
    set options [dict merge {-margin_db 6 -residual_pct 5} $args]
    if {[llength $pairs] < 3} {
        fail COUNT "a sweep needs at least 3 levels, it has [llength $pairs]" [llength $pairs]
    }
    set squares {}
    set gains {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            fail VALUE "sweep entry '$pair' is not an input and an output amplitude" $pair
        }
        lassign $pair vin vout
        set vin [positive $vin "input amplitude"]
        set vout [positive $vout "output amplitude"]
        lappend squares [expr {$vin * $vin}]
        lappend gains [expr {$vout / $vin}]
    }
    set sorted [lsort -real $squares]
    foreach lower [lrange $sorted 0 end-1] upper [lrange $sorted 1 end] {
        if {$upper - $lower <= 1e-9 * $upper} {
            fail LEVELS "two levels of the sweep have the same input amplitude [format %.6g [expr {sqrt($upper)}]] V" \
                [expr {sqrt($upper)}]
        }
    }

    set count [llength $squares]
    set mean_x [expr {[tcl::mathop::+ {*}$squares] / $count}]
    set mean_g [expr {[tcl::mathop::+ {*}$gains] / $count}]
    set sxx 0.0
    set sxg 0.0
    foreach x $squares g $gains {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxg [expr {$sxg + ($x - $mean_x) * ($g - $mean_g)}]
    }
    set slope [expr {$sxg / $sxx}]
    set a1 [expr {$mean_g - $slope * $mean_x}]
    set a3 [expr {4 * $slope / 3}]
    if {$a1 <= 0} {
        fail GAIN [format "the fitted small-signal gain a1 = %.4g is not positive" $a1] $a1
    }
    if {$a3 >= 0} {
        fail EXPANSIVE [format "the fitted cubic is not compressive (a3 = %.4g /V2 against a1 = %.4g)" $a3 $a1] $a3
    }

    # residual as a share of the gain change that the fit gives over the sweep
    set change [expr {-$slope * ([lindex $sorted end] - [lindex $sorted 0])}]
    set worst 0.0
    foreach x $squares g $gains {
        set worst [expr {max($worst, abs($g - $a1 - $slope * $x))}]
    }
    set residual [expr {100 * $worst / $change}]
    if {$residual > [dict get $options -residual_pct]} {
        fail RESIDUAL [format "the cubic misses the sweep by %.3g %% of its gain change" $residual] $residual
    }

    # input amplitude at which the cubic has lost 1 dB, against the top level
    set p1db_square [expr {$one_db_down * $a1 / -$slope}]
    set margin [expr {10 * log10($p1db_square / [lindex $sorted end])}]
    if {$margin < [dict get $options -margin_db]} {
        fail COMPRESSION [format "the top level is only %.2f dB under the 1 dB compression point of the fit" $margin] $margin
    }
    return [dict create a1 $a1 a3 $a3 residual_pct $residual margin_db $margin \
        p1db_v [expr {sqrt($p1db_square)}] top_v [expr {sqrt([lindex $sorted end])}]]
}

# IIP3 of the cubic at a matched port, in dBm
proc fit::closed_iip3 {a1 a3 {rs 50}} {
    set a1 [positive $a1 a1]
    if {![finite $a3] || $a3 >= 0} {
        fail EXPANSIVE "a3 '$a3' is not negative" $a3
    }
    return [expr {10 * log10(2 * $a1 / (3 * -$a3 * $rs * 1e-3))}]
}

# output magnitudes of a two-tone section: the two fundamentals, then the two
# third-order products below and above them
proc fit::tones {sections section node low high} {
    set fundamentals {}
    set products {}
    foreach frequency [list $low $high] {
        lappend fundamentals [magnitude $sections $section $node $frequency]
    }
    foreach frequency [list [expr {2 * $low - $high}] [expr {2 * $high - $low}]] {
        lappend products [magnitude $sections $section $node $frequency]
    }
    return [list $fundamentals $products]
}

# IIP3 in dBm from a two-tone run at an available power per tone; the weaker
# fundamental and the stronger third-order product are taken
proc fit::intercept {dbm fundamentals products} {
    if {![finite $dbm]} {
        fail VALUE "tone power '$dbm' is not a number" $dbm
    }
    foreach list [list $fundamentals $products] what {fundamentals products} {
        if {[llength $list] != 2} {
            fail COUNT "expected two $what, got '$list'" $what
        }
    }
    set weakest Inf
    foreach value $fundamentals {
        set weakest [expr {min($weakest, [positive $value fundamental])}]
    }
    set strongest 0.0
    foreach value $products {
        set strongest [expr {max($strongest, [positive $value "third-order product"])}]
    }
    if {$strongest >= $weakest} {
        fail INTERCEPT "a third-order product is not under its fundamental" $strongest $weakest
    }
    return [expr {$dbm + 10 * log10($weakest / $strongest)}]
}

# model parameters

# instance parameters of the model from the transistors' small-signal figures
# and the fitted cubic
proc fit::parameters {figures cubic frequency {rs 50}} {
    foreach name {zin_re zin_im nf_db} {
        if {![dict exists $figures $name]} {
            fail MISSING "no $name among the transistor figures" $name
        }
    }
    foreach name {a1 a3} {
        if {![dict exists $cubic $name]} {
            fail MISSING "no $name in the fit" $name
        }
    }
    set rin [positive [dict get $figures zin_re] "input resistance"]
    set xin [dict get $figures zin_im]
    if {![finite $xin]} {
        fail VALUE "input reactance '$xin' is not a number" xin
    }
    set nf [dict get $figures nf_db]
    if {![finite $nf] || $nf < 0} {
        fail VALUE "noise figure '$nf' is not a number of at least 0 dB" nf
    }
    set a1 [positive [dict get $cubic a1] a1]
    set a3 [dict get $cubic a3]
    if {![finite $a3] || $a3 >= 0} {
        fail EXPANSIVE "a3 '$a3' is not negative" $a3
    }
    return [dict create a1 $a1 a3 [expr {double($a3)}] rin $rin xin [expr {double($xin)}] \
        f0 [positive $frequency frequency] nf [expr {double($nf)}] rs [positive $rs "source resistance"]]
}
