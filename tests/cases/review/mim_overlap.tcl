# tclsh tests/cases/review/mim_overlap.tcl from the project root, after `signoff extract signoff/lna_core.toml lna_core`
#
# Magic extracts a met3 to met4 overlap capacitance across every MIM under its
# top plate, although the kit's cap_mim_m3_1 model already holds the whole
# capacitance. This writes a copy of the extraction without it and reruns the
# tank scan at bias 8 on both copies at tt and ff_cold. Decks, logs and the
# copy go to build/review.

set root [pwd]
set extraction build/extracted/lna_core.spice
set out build/review
file mkdir $out
set magic_rc $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
set corners {tt ff_cold}

proc read_file {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc write_file {path text} {
    set file [open $path w]
    puts $file $text
    close $file
}

proc farads {word} {
    if {![regexp -nocase {^([0-9.eE+-]+)([afpnu]?)$} $word -> digits suffix]} {
        error "capacitance '$word' is not a number"
    }
    return [expr {$digits * [dict get {{} 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6} [string tolower $suffix]]}]
}

# MIMs by their pair of nets
set lines [split [string map {"\n+" " "} [read_file $extraction]] \n]
set mims {}
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    if {[lindex $fields 3] ne "sky130_fd_pr__cap_mim_m3_1"} continue
    set pair [lsort [lrange $fields 1 2]]
    regexp {\yw=(\S+)} $line -> width
    regexp {\yl=(\S+)} $line -> length
    if {$width != $length} {
        error "[lindex $fields 0] is not square"
    }
    dict lappend mims $pair $width
}
if {[dict size $mims] == 0} {
    error "no MIM in $extraction"
}

# overlap of one isolated MIM of each side, as Magic extracts it
set sides [lsort -unique -real [concat {*}[dict values $mims]]]
set folder $out/mim_isolated
file mkdir $folder
set script "crashbackups stop\ndrc off\n"

# the generator leaves its own cell in edit, so each cell is made before its parent is loaded
foreach side $sides {
    set name mim_[string map {. _} $side]
    append script "set cell \[magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side\]\n"
    append script "load $name -quiet\nbox 0 0 0 0\ngetcell \$cell\n"
    append script "select top cell\nexpand\nflatten ${name}_flat\nload ${name}_flat\n"
    append script "extract do local\nextract no resistance\next2spice lvs\next2spice hierarchy off\next2spice cthresh 0\n"
    append script "extract all\next2spice -o $name.spice\n"
}
append script "quit -noprompt\n"
write_file $folder/isolated.tcl $script
exec sh -c "cd $folder && magic -dnull -noconsole -rcfile $magic_rc isolated.tcl > isolated.log 2>&1"
set isolated {}
foreach side $sides {
    set path $folder/mim_[string map {. _} $side].spice
    set found 0
    foreach line [split [read_file $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match C* [lindex $fields 0]] && ![string match *VSUBS* $line]} {
            dict set isolated $side [farads [lindex $fields 3]]
            incr found
        }
    }
    if {$found != 1} {
        error "expected one plate-to-plate capacitor in $path, found $found"
    }
}

# The element across a MIM between two signal nets is taken whole. One with
# VSS on a plate also holds the wiring and the bottom plate's capacitance to
# the substrate, which is VSS here, so only the isolated MIMs' overlap is taken
# from it.
proc nominal {side} {
    return [expr {2e-15 * ($side + 0.15) ** 2}]
}

set kept {}
set removed 0
set total 0.0
puts [format "%-34s %4s %10s %10s %10s %7s" "nets" "mims" "found fF" "taken fF" "isolated" "% mim"]
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    set pair [lsort [lrange $fields 1 2]]
    if {![string match C* [lindex $fields 0]] || ![dict exists $mims $pair]} {
        lappend kept $line
        continue
    }
    set found [farads [lindex $fields 3]]
    set overlap 0.0
    set model 0.0
    foreach side [dict get $mims $pair] {
        set overlap [expr {$overlap + [dict get $isolated $side]}]
        set model [expr {$model + [nominal $side]}]
    }
    if {"VSS" in $pair} {
        set taken [expr {min($found, $overlap)}]
    } else {
        set taken $found
    }
    set left [expr {$found - $taken}]
    if {$left > 0} {
        lappend kept [join [lreplace $fields 3 3 [format %.6e $left]] " "]
    }
    incr removed
    set total [expr {$total + $taken}]
    puts [format "%-34s %4d %10.2f %10.2f %10.2f %7.2f" [join $pair " "] [llength [dict get $mims $pair]] \
        [expr {$found * 1e15}] [expr {$taken * 1e15}] [expr {$overlap * 1e15}] [expr {100 * $taken / $model}]]
}
if {$removed != [dict size $mims]} {
    error "[dict size $mims] MIM pairs but $removed elements across them"
}
set copy $out/lna_core_no_mim_overlap.spice
write_file $copy [join $kept \n]
puts [format "overlap: %d elements across %d MIMs, %.1f fF taken, in %s" $removed \
    [llength [concat {*}[dict values $mims]]] [expr {$total * 1e15}] $copy]

# tank scan at bias 8 on both copies
proc deck {corner core} {
    global root
    set text [read_file $root/tests/cases/review/tank_scan.sp]
    set title [lindex [split $text \n] 0]
    set body [join [lrange [split $text \n] 1 end] \n]
    set body [string map [list \
        ".include ../spice/lna_core.spice" ".include $root/$core" \
        ".include ../spice/geltrimlna.spice" ".include $root/spice/geltrimlna.spice" \
        ".include harness.spice" ".include $root/benches/harness.spice" \
        ".include codes.spice" ".include $root/benches/codes.spice" \
        "foreach bias 3 8" "foreach bias 8"] $body]
    set header ".lib $root/tests/cases/review/supply_corners.lib $corner\n.param vdd={vsupply}\n.option seed=1 method=gear"
    return "$title\n$header\n$body"
}

set runs {}
foreach corner $corners {
    foreach {case core} [list with $extraction without $copy] {
        set stem $out/mim_scan_${corner}_$case
        write_file $stem.sp [deck $corner $core]
        lappend runs $corner $case $stem
    }
}

# two ngspice runs at a time
set scan {}
for {set first 0} {$first < [llength $runs]} {incr first 6} {
    set batch [lrange $runs $first [expr {$first + 5}]]
    set processes {}
    foreach {corner case stem} $batch {
        lappend processes [exec ngspice -b $stem.sp > $stem.log 2>@1 &]
    }
    foreach process $processes {
        while {![catch {exec kill -0 $process}]} {
            after 1000
        }
    }
    foreach {corner case stem} $batch {
        set count 0
        foreach line [split [read_file $stem.log] \n] {
            if {[regexp {^scan 8 (\d+) (\S+) (\S+) (\S+)} $line -> tank low centre high]} {
                dict set scan $corner $case $tank [list $low $centre $high]
                incr count
            }
        }
        if {$count != 8} {
            error "$stem.log holds $count of the 8 tank codes"
        }
    }
}

# band gain (least of the three) at every code, best code marked
foreach corner $corners {
    foreach case {with without} {
        set best 0
        set band {}
        foreach tank {0 1 2 3 4 5 6 7} {
            lappend band [tcl::mathfunc::min {*}[dict get $scan $corner $case $tank]]
            if {[lindex $band end] > [lindex $band $best]} {
                set best $tank
            }
        }
        puts [format "%-7s %-7s overlap: band gain %s dB, best tank %d at %.3f dB" $corner $case \
            [join [lmap gain $band {format %.2f $gain}] " "] $best [lindex $band $best]]
    }
}
