proc stop {message} {
    puts stderr "netlist: $message"
    exit 1
}

if {[llength $argv] != 2} {
    stop "usage: tclsh flow/netlist.tcl FLOW_FOLDER OUTPUT"
}
lassign [lmap path $argv {file normalize $path}] folder output
if {![info exists env(PDK_ROOT)]} {
    stop "PDK_ROOT is not set"
}
set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set database [file join $folder results sky130hd geltrimlna_trim base 6_final.odb]
foreach path [list $library $database] {
    if {![file readable $path]} {
        stop "can't read $path"
    }
}
set work [file join $folder netlist]
file mkdir $work

# ports of the macro, in their order, from the names that Yosys gives them
set ports {
    VDD VDD VSS VSS rst_n RST_N sclk SCLK sen_n SEN_N sdi SDI sdo SDO pd PD
    bias.3 B3 bias.2 B2 bias.1 B1 bias.0 B0 tank.2 T2 tank.1 T1 tank.0 T0
}
set supplies {VPWR VDD VPB VDD VGND VSS VNB VSS}

proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        stop "[lindex $args 0] failed: $message (see $log)"
    }
}

proc read_lines {path} {
    if {[catch {open $path} handle]} {
        stop "can't read $path"
    }
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# routed netlist with every instance, physical cells too, and its supplies
set verilog [file join $work geltrimlna_trim_power.v]
set handle [open [file join $work write_verilog.tcl] w]
puts $handle "read_db {$database}\nwrite_verilog -include_pwr_gnd {$verilog}"
close $handle
run [file join $work openroad.log] openroad -no_init -exit [file join $work write_verilog.tcl]

# the kit's cells: port order, text and device count
set pins [dict create]
set texts [dict create]
set devices [dict create]
set name ""
foreach line [read_lines $library] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name list]} {
        dict set pins $name [regexp -all -inline {\S+} $list]
        dict set texts $name [list $line]
        dict set devices $name 0
        continue
    }
    if {$name eq ""} continue
    dict lappend texts $name $line
    if {[regexp {^[A-Za-z]} $line]} {
        dict incr devices $name
    }
    if {[regexp -nocase {^\.ends} $line]} {
        set name ""
    }
}

set used [dict create]
foreach line [read_lines $verilog] {
    if {[regexp {^\s*(sky130_fd_sc_hd__\w+)\s} $line -> cell]} {
        if {![dict exists $pins $cell]} {
            stop "$cell is not in $library"
        }
        dict incr used $cell
    }
}
if {[dict size $used] == 0} {
    stop "no kit cells in $verilog"
}

# Yosys writes each instance's nets in the order of these stubs, which is the
# kit's own order
set stubs [file join $work stubs.v]
set handle [open $stubs w]
foreach cell [lsort [dict keys $used]] {
    set list [join [dict get $pins $cell] ", "]
    puts $handle "(* blackbox *)\nmodule $cell ($list);\n    inout $list;\nendmodule"
}
close $handle
set written [file join $work geltrimlna_trim_yosys.spice]
run [file join $work yosys.log] yosys -q -p "read_verilog $stubs; read_verilog $verilog; write_spice -big_endian $written"

set top {}
set body {}
foreach line [read_lines $written] {
    if {[regexp {^\.SUBCKT\s+geltrimlna_trim\s+(.*)$} $line -> names]} {
        set top [regexp -all -inline {\S+} $names]
    } elseif {[regexp {^X} $line]} {
        lappend body [regexp -all -inline {\S+} $line]
    }
}
set expected [lsort [dict keys $ports]]
if {[lsort $top] ne $expected} {
    stop "Yosys gives the ports '$top', expected '$expected'"
}

# every net renamed to the macro's port names, and the supplies checked
set nets [dict create]
set lines {}
set left_out [dict create]
foreach words $body {
    set cell [lindex $words end]
    if {![dict exists $pins $cell]} {
        stop "Yosys wrote an instance of $cell, which is not a kit cell"
    }
    set order [dict get $pins $cell]
    set nodes [lrange $words 1 end-1]
    if {[llength $nodes] != [llength $order]} {
        stop "[lindex $words 0] ($cell) has [llength $nodes] nets for [llength $order] pins"
    }
    foreach pin $order node $nodes {
        if {[dict exists $supplies $pin] && $node ne [dict get $supplies $pin]} {
            stop "[lindex $words 0] ($cell) has $pin on $node"
        }
        if {![regexp {^[A-Za-z0-9_.]+$} $node]} {
            stop "net '$node' is not a plain SPICE name"
        }
        dict set nets [string tolower $node] $node
    }
    if {[dict get $devices $cell] == 0} {
        dict incr left_out $cell
        continue
    }
    lappend lines [join [list [lindex $words 0] {*}[lmap node $nodes {
        expr {[dict exists $ports $node] ? [dict get $ports $node] : $node}
    }] $cell]]
}
dict for {old new} $ports {
    if {[string tolower $old] ne [string tolower $new] && [dict exists $nets [string tolower $new]]} {
        stop "an inner net is already called $new"
    }
}

set handle [open $output.new w]
puts $handle "* geltrimlna_trim in sky130_fd_sc_hd cells, written by flow/netlist.tcl from the stock flow's 6_final.odb"
puts $handle "* through Yosys write_spice, with the kit's subcircuits of every cell that it uses"
if {[dict size $left_out]} {
    puts $handle "* cells without transistors, left out: [join [lmap {cell count} $left_out {format "%s (%d)" $cell $count}] {, }]"
}
puts $handle ""
foreach cell [lsort [dict keys $used]] {
    if {[dict get $devices $cell] == 0} continue
    puts $handle [join [dict get $texts $cell] \n]
    puts $handle ""
}
puts $handle ".subckt geltrimlna_trim [join [dict values $ports]]"
puts $handle [join $lines \n]
puts $handle ".ends geltrimlna_trim"
close $handle
file rename -force $output.new $output

set total 0
dict for {cell count} $used {
    incr total [expr {$count * [dict get $devices $cell]}]
}
puts "netlist: [llength $lines] instances of [dict size $used] kinds, $total devices, in $output"
