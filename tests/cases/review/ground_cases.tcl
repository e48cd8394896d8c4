# tclsh tests/cases/review/ground_cases.tcl EXTRACTION
# from the project root; EXTRACTION is lna_core as drawn before the RF-grade
# redraw: git worktree add build/review/before aa57a37, then in that folder
# make netlists layout and signoff extract signoff/lna_core.toml lna_core, and
# give build/review/before/build/extracted/lna_core.spice
#
# The drawn core's ground and supply cases of the design review (R28 tank
# return, R29 supply without decoupling, R30 RDEG on the shared rail), run on a
# copy of the capacitance-only extraction whose VSS is split where the review
# found the wire. Each case reruns the bias, noise and tank scan decks of that
# commit at one corner, with its ideal supply. Decks and logs go to build/review.

if {$argc != 1} {
    puts stderr "usage: tclsh tests/cases/review/ground_cases.tcl EXTRACTION"
    exit 1
}
set extraction [lindex $argv 0]
set out [file normalize build/review]
file mkdir $out

# the decks and netlists of the core as it was drawn then
set before aa57a37
set root $out/files
foreach path {spice/geltrimlna.spice spice/inductors.spice benches/harness.spice benches/codes.spice
              benches/bias.sp benches/noise.sp tests/cases/review/tank_scan.sp} {
    file mkdir [file dirname $root/$path]
    set file [open $root/$path w]
    puts -nonewline $file [exec git show $before:$path]
    close $file
}
set pdk $env(PDK_ROOT)/sky130A/libs.tech/combined

# split the core's VSS
# bank: the switches' and inverters' sources and CFIX's plate (every device
# with a code pin on its gate, and the 22.2 um MIM on TANK)
# rail: RDEG's ground end and the follower's sink (MS, MSD on IBF)
proc split_line {line} {
    set fields [split [regsub -all {\s+} [string trim $line] " "] " "]
    set name [lindex $fields 0]
    if {[string match X* $name] && [string match *fet_01v8* $line]} {
        lassign $fields name d g s b
        if {$g in {T0 T1 T2}} {
            set group bank_vss
        } elseif {$g eq "ibf" && ($d eq "VSS" || $s eq "VSS")} {
            set group rail_vss
        } else {
            return $line
        }
        if {$d eq "VSS"} { set d $group }
        if {$s eq "VSS"} { set s $group }
        return [join [concat $name $d $g $s $b [lrange $fields 5 end]] " "]
    }
    if {[string match X* $name] && [string match *cap_mim_m3_1* $line]
            && [lindex $fields 1] eq "TANK" && [lindex $fields 2] eq "VSS"} {
        return [join [lreplace $fields 2 2 bank_vss] " "]
    }
    if {[string match R* $name] && [string match *res_generic_m1* $line]
            && [lindex $fields 2] eq "VSS"} {
        return [join [lreplace $fields 2 2 rail_vss] " "]
    }
    return $line
}

set in [open $extraction]
set text [read $in]
close $in
set lines {}
set moved 0
foreach line [split [string map {"\n+" " "} $text] "\n"] {
    set split [split_line $line]
    if {$split ne $line} {
        incr moved
    }
    if {[string match .ends* $line]} {
        lappend lines "rtank_return bank_vss tank_mid {r_tank}" "ltank_return tank_mid VSS {l_tank}"
        lappend lines "rrail rail_vss VSS {r_rail}"
    }
    lappend lines $split
}
if {$moved < 100} {
    error "only $moved devices moved onto the split ground; is $extraction the drawn core?"
}
set core $out/lna_core_split.spice
set file [open $core w]
puts $file [join $lines "\n"]
close $file
puts "split: $moved devices moved off VSS in $core"

# corner headers as the sign-off run writes them
set corners {
    tt {tt typical typical 27 1.8}
    ss_hot {ss high high 85 1.62}
}
proc header {corner} {
    global corners pdk
    lassign [dict get $corners $corner] process res cap temp vdd
    set text ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"
    set res_parameters [expr {$res eq "typical" ? "nom" : $res}]
    set cap_parameters [expr {$cap eq "typical" ? "nom" : $cap}]
    foreach part {parameters_fet_$process parameters_res_$res_parameters parameters_cap_$cap_parameters
                  models_global models_fet models_bjt models_diodes models_resistors models_capacitors} {
        append text ".include $pdk/continuous/[subst $part].spice\n"
    }
    append text ".include $pdk/corners/$process.spice\n.include $pdk/corners/$process/specialized_cells.spice\n"
    append text ".include $pdk/rescap/res_${res}__cap_${cap}.spice\n.include $pdk/rescap/res_${res}__cap_${cap}__lin.spice\n"
    append text ".temp $temp\n.param vdd=$vdd\n"
    return $text
}

# the bench harness, with a series supply connection where the case has one
proc harness {l_supply r_supply} {
    global root
    set in [open $root/benches/harness.spice]
    set text [read $in]
    close $in
    if {$l_supply > 0} {
        set text [string map [list \
            "vdd vdd 0 {vdd}" "vdd vdd_source 0 {vdd}\nlvdd vdd_source vdd_wire $l_supply\nrvdd vdd_wire vdd $r_supply" \
            "vddf vddf 0 {vdd}" "vddf vddf_source 0 {vdd}\nlvddf vddf_source vddf_wire $l_supply\nrvddf vddf_wire vddf $r_supply"] $text]
    }
    return $text
}

# a bench deck with its includes resolved, the split core and the case harness
proc deck {bench corner params l_supply r_supply} {
    global root core
    set in [open $bench]
    set text [read $in]
    close $in
    set title [lindex [split $text "\n"] 0]
    set body [join [lrange [split $text "\n"] 1 end] "\n"]
    set body [string map [list \
        ".include ../spice/lna_core.spice" ".include $core" \
        ".include ../../../build/extracted/lna_core.spice" ".include $core" \
        ".include ../spice/geltrimlna.spice" ".include $root/spice/geltrimlna.spice" \
        ".include harness.spice" [harness $l_supply $r_supply] \
        ".include codes.spice" ".include $root/benches/codes.spice" \
        ".control" ".control\nset num_threads=1"] $body]
    return "$title\n[header $corner]$params\n$body"
}

set cases {
    baseline {0.001 1e-15 0.001 0 0}
    r28_resistance {6.85 1e-15 0.001 0 0}
    r28_return {6.85 0.3e-9 0.001 0 0}
    r29_supply {0.001 1e-15 0.001 1e-9 0.3}
    r30_rail {0.001 1e-15 3.79 0 0}
}
set runs {
    bias tt benches/bias.sp
    scan tt tests/cases/review/tank_scan.sp
    noise ss_hot benches/noise.sp
    scan ss_hot tests/cases/review/tank_scan.sp
}
dict for {case values} $cases {
    lassign $values r_tank l_tank r_rail l_supply r_supply
    set params ".param r_tank=$r_tank l_tank=$l_tank r_rail=$r_rail"
    foreach {name corner bench} $runs {
        set stem $out/${case}_${name}_$corner
        set file [open $stem.sp w]
        puts $file [deck $root/$bench $corner $params $l_supply $r_supply]
        close $file
        if {[catch {exec ngspice -b $stem.sp > $stem.log 2>@1} message]} {
            error "ngspice failed on $stem.sp: $message"
        }
        set log [open $stem.log]
        set text [read $log]
        close $log
        set found 0
        foreach line [split $text "\n"] {
            if {[regexp {^(m1_mid_ma|step_max_pct|ratio_error_pct|nf_max_db) = (\S+)} $line -> key value]} {
                puts "$case $corner $key $value"
                incr found
            }
            if {[regexp {^scan (\d+) (\d+) (\S+) (\S+) (\S+)} $line -> bias tank low centre high]} {
                dict set scan $bias $tank [expr {min($low, $centre, $high)}]
                incr found
            }
        }
        if {!$found} {
            error "no figure in $stem.log"
        }
        if {$name eq "scan"} {
            foreach bias {3 8} {
                set best -1
                dict for {tank gain} [dict get $scan $bias] {
                    if {$best < 0 || $gain > [dict get $scan $bias $best]} {
                        set best $tank
                    }
                }
                puts [format "%s %s bias %d: band gain at tank 4 %.2f dB, best tank %d at %.2f dB" \
                    $case $corner $bias [dict get $scan $bias 4] $best [dict get $scan $bias $best]]
            }
            unset scan
        }
    }
}
