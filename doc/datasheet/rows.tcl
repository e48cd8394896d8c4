# usage: tclsh doc/datasheet/rows.tcl SPECFOLDER [CONFIG] > doc/datasheet/rows.rst
namespace eval rows {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable header {Row Limit Worst Unit Where Least Greatest Status}
    variable number {[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?}

    # sources by bench; any other bench simulates the transistors
    variable sources {
        model     model
        logic     {RTL in Icarus}
        flow      {routed netlist}
        inductors {Pi models}
    }

    # benches that run the trim register's kit cells from the kit's SPICE
    # beside the core, which signoff reports as on the schematic
    variable register_benches {powerdown wake}
}

proc rows::fail {cause message args} {
    return -code error -level 2 -errorcode [list ROWS $cause {*}$args] $message
}

proc rows::lines_of {path what} {
    if {![file isfile $path] || [catch {open $path} handle]} {
        fail NOFILE "no $what $path" $path
    }
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# words and figure of every [[spec]] row, following include; this reads only
# the one-line string keys that signoff's configurations use for them
proc rows::config {path {seen {}}} {
    variable root
    if {$path in $seen} {
        fail CONFIG "$path includes itself" $path
    }
    lappend seen $path
    set rows {}
    set entry {}
    set table {}
    set count 0
    foreach line [lines_of $path configuration] {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[?\s*([^]\s]+)\s*\]\]?$} $line -> table]} {
            if {$entry ne ""} {
                lappend rows $entry
            }
            set entry [expr {$table eq "spec" ? [dict create line $count] : ""}]
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} continue
        if {$table eq "" && $key eq "include"} {
            if {![regexp {^"([^"]*)"$} $value -> included]} {
                fail CONFIG "$path line $count: include is not one quoted path" $path
            }
            lappend rows {*}[config [file join $root $included] $seen]
        }
        if {$entry ne "" && $key in {name about figure}} {
            if {![regexp {^"([^"\\]*)"\s*(?:#.*)?$} $value -> text]} {
                fail CONFIG "$path line $count: $key is not a plain quoted string" $path $key
            }
            dict set entry $key $text
        }
    }
    if {$entry ne ""} {
        lappend rows $entry
    }

    foreach row $rows {
        if {![dict exists $row name] || ![dict exists $row figure]} {
            fail CONFIG "$path: the \[\[spec\]\] row near line [dict get $row line] has no name or figure" $path
        }
    }
    return $rows
}

# source of a row's figure: by its bench, or the netlist it ran on
proc rows::source_of {figure status} {
    variable sources
    variable register_benches
    set bench [lindex [split $figure .] 0]
    if {[dict exists $sources $bench]} {
        return [dict get $sources $bench]
    }
    if {[string match "*on the schematic*" $status]} {
        if {$bench in $register_benches} {
            return {extracted core, register from kit SPICE}
        }
        return schematic
    }
    return extracted
}

# cells of one table line, with signoff's \| read back as |
proc rows::cells {line} {
    if {![regexp {^\|(.*)\|$} [string trim $line] -> inner]} {
        return {}
    }
    set cells {}
    foreach cell [split [string map [list \\| \u0001] $inner] |] {
        lappend cells [string map [list \u0001 |] [string trim $cell]]
    }
    return $cells
}

# limit words as signoff writes them: no limit, at least A, at most B, or both
proc rows::limit {text where} {
    variable number
    if {$text eq "no limit"} {
        return {}
    }
    if {[regexp "^at least ($number), at most ($number)\$" $text -> low high]} {
        return [list $low $high]
    }
    if {[regexp "^at least ($number)\$" $text -> low]} {
        return [list $low {}]
    }
    if {[regexp "^at most ($number)\$" $text -> high]} {
        return [list {} $high]
    }
    fail GARBLED "$where: limit '$text' is not 'at least A', 'at most B' or 'no limit'" $where
}

# distance from the limit, positive when met
proc rows::margin {value bars} {
    lassign $bars low high
    set margins {}
    if {$low ne ""} {
        lappend margins [expr {$value - $low}]
    }
    if {$high ne ""} {
        lappend margins [expr {$high - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

proc rows::read_table {path configuration} {
    variable header
    variable number
    set known [dict create]
    foreach row $configuration {
        set words [expr {[dict exists $row about] ? [dict get $row about] : [dict get $row name]}]
        if {[dict exists $known $words]} {
            fail CONFIG "two rows read '$words'" $words
        }
        dict set known $words [dict get $row figure]
    }

    set stage header
    set count 0
    set result {}
    foreach line [lines_of $path table] {
        incr count
        set where "$path line $count"
        if {[string trim $line] eq ""} continue
        set cells [cells $line]
        if {[llength $cells] != [llength $header]} {
            fail GARBLED "$where: [llength $cells] columns, expected [llength $header]" $where
        }
        if {$stage eq "header"} {
            if {$cells ne $header} {
                fail GARBLED "$where: header '$cells', expected '$header'" $where
            }
            set stage rule
            continue
        }
        if {$stage eq "rule"} {
            if {[lsearch -not -regexp $cells {^-{3,}$}] >= 0} {
                fail GARBLED "$where: not the header's rule" $where
            }
            set stage rows
            continue
        }

        lassign $cells words limit worst unit place least greatest status
        if {![dict exists $known $words]} {
            fail UNKNOWN "$where: no \[\[spec\]\] row reads '$words'" $where
        }
        if {![regexp {^(not measured|measured|met|missed)( on the schematic)?( \(stretch\))?$} $status -> verdict]} {
            fail GARBLED "$where: status '$status' is not one of signoff's" $where
        }
        set bars [limit $limit $where]
        set entry [dict create words $words figure [dict get $known $words] unit $unit where $place \
            status $status limit $limit value {} margin {} \
            source [source_of [dict get $known $words] $status]]

        if {$verdict eq "not measured"} {
            if {"$worst$place$least$greatest" ne ""} {
                fail GARBLED "$where: a row not measured has figures" $where
            }
            lappend result $entry
            continue
        }
        foreach cell [list $worst $least $greatest] {
            if {![regexp "^$number\$" $cell] || abs(double($cell)) > 1e300} {
                fail GARBLED "$where: '$cell' is not a number" $where
            }
        }
        if {$place eq ""} {
            fail GARBLED "$where: a measured row names no corner" $where
        }
        dict set entry value $worst
        if {$bars ne ""} {
            set margin [margin $worst $bars]
            if {$verdict eq "measured" || ($verdict eq "met" && $margin < 0) || ($verdict eq "missed" && $margin > 0)} {
                fail GARBLED "$where: '$status' disagrees with $worst against '$limit'" $where
            }
            dict set entry margin $margin
        } elseif {$verdict ne "measured"} {
            fail GARBLED "$where: '$status' without a limit" $where
        }
        lappend result $entry
    }
    if {[llength $result] == 0} {
        fail GARBLED "$path: no rows under the header" $path
    }
    return $result
}

# one space before a unit that is given
proc rows::with_unit {text unit} {
    return [string trim "$text $unit"]
}

proc rows::escape {text} {
    regsub -all {([\\*`|])} $text {\\\1} text
    regsub -all {_(?=\W|$)} $text {\\_} text
    return $text
}

proc rows::table {entries folder configuration} {
    set lines [list \
        ".. generated by tclsh doc/datasheet/rows.tcl $folder from the sign-off run's table in $folder, with the figures of $configuration" \
        "" \
        ".. list-table:: Every row of the specification at its worst corner" \
        "   :header-rows: 1" \
        "   :widths: 34 12 14 14 10 10 10" \
        "" \
        "   * - Row" \
        "     - Worst" \
        "     - Corner" \
        "     - Limit" \
        "     - Margin" \
        "     - Status" \
        "     - Source"]
    foreach entry $entries {
        dict with entry {
            if {$value eq ""} {
                set shown "not measured"
            } else {
                set shown [with_unit $value $unit]
            }
            if {$margin eq ""} {
                set distance ""
            } else {
                set distance [with_unit [format %.4g $margin] $unit]
            }
            set bound [join [lmap part [split $limit ,] {with_unit [string trim $part] $unit}] ", "]
            if {$limit eq "no limit"} {
                set bound $limit
            }
            set cells [lmap cell [list $words $shown $where $bound $distance $status $source] {escape $cell}]
            lappend lines "   * - [lindex $cells 0]"
            foreach cell [lrange $cells 1 end] {
                lappend lines [string trimright "     - $cell"]
            }
        }
    }
    return [join $lines \n]
}

proc rows::main {arguments} {
    variable root
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: tclsh doc/datasheet/rows.tcl SPECFOLDER \[CONFIG\]"
        exit 2
    }
    lassign $arguments folder configuration
    if {$configuration eq ""} {
        set configuration signoff/geltrimlna.toml
    }
    if {[catch {
        set path [expr {[file pathtype $configuration] eq "relative" ? [file join $root $configuration] : $configuration}]
        table [read_table [file join $folder table.md] [config $path]] $folder $configuration
    } text options]} {
        puts stderr "rows.tcl: [dict get $options -errorcode]: $text"
        exit 1
    }
    puts $text
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    rows::main $::argv
}
