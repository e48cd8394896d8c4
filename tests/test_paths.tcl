source [file join $test::root layout paths.tcl]

set cases [file join $test::root tests cases paths]
paths::read_kit [file join $cases kit.tlef]

# one strip, the same strip on two stacked layers, then a via array
paths::reset
paths::path single 1.0 core
paths::wire single metal1 0 0 100 2
test::near paths_single_ohms [dict get [paths::figures single] ohms] 5.0 1e-12
test::near paths_single_henry [dict get [paths::figures single] henry] 98.95e-12 1e-3

paths::path stacked 1.0 {VSSK VSS}
paths::wire stacked {metal1 metal2} 0 0 100 2
paths::vias stacked via1 18
set figures [paths::figures stacked]
test::near paths_stacked_ohms [dict get $figures ohms] [expr {2.5 + 4.0 / 18}] 1e-12
test::near paths_stacked_load [dict get $figures load] [expr {1.0 / 18 / 0.25}] 1e-12

# the direction given across a strip
paths::path across 1.0 core
paths::wire across metal3 0 0 10 40 x
test::near paths_across_ohms [dict get [paths::figures across] ohms] [expr {0.05 * 10 / 40}] 1e-12

# a drain bus fed along its length
paths::path bus 1.0 core
paths::spread bus metal2 0 0 30 1
paths::vias bus viali 18
test::near paths_bus_ohms [dict get [paths::figures bus] ohms] [expr {0.1 * 30 / 3 + 8.0 / 18}] 1e-12

# a bus tapped in its middle, each side carrying 0.4 of the current
paths::path tapped 1.0 core
paths::spread tapped metal2 0 0 40 1 x 0.4
paths::spread tapped metal2 50 0 90 1 x 0.4
test::near paths_tapped_ohms [dict get [paths::figures tapped] ohms] [expr {2 * 0.1 * 40 * 0.16 / 3}] 1e-12
test::fails paths_tapped_part {paths::spread tapped metal2 0 0 40 1 x 0} {PATHS NUMBER}

# a path inside the core over 0.5 ohm, a via array over half its limit
paths::path loaded 10.0 {VDDF VDDF_CORE}
paths::vias loaded via1 18
set problems [paths::check]
test::equal paths_check_count [llength $problems] 3
test::equal paths_check_core [string match "single is 5.000 ohm inside the core" [lindex $problems 0]] 1
test::equal paths_check_bus [string match "bus is 1.444 ohm inside the core" [lindex $problems 1]] 1
test::equal paths_check_load [string match "loaded runs at 222 % *" [lindex $problems 2]] 1

# the netlist places the pinned paths and states the rest
set lines [split [paths::spice layout/lna_core.tcl] \n]
test::equal paths_spice_generated [lindex $lines 0] "* written by layout/lna_core.tcl from the geometry it draws; not edited by hand"
test::equal paths_spice_ports [lsearch -inline $lines .subckt*] ".subckt lna_core_paths VSSK VSS VDDF VDDF_CORE"
test::equal paths_spice_resistor [lsearch -inline $lines r_stacked*] "r_stacked VSSK stacked_mid 2.7222"
test::equal paths_spice_stated [lsearch -inline $lines "\\* single *"] "* single 5 ohm 9.895e-11 H, inside lna_core"

# a part known apart from a drawn strip, with no inductance, goes in as a resistor alone
paths::path gate 1.0 {LG G}
paths::fixed gate 2.25 "fingers"
test::equal paths_spice_fixed [lsearch -inline [split [paths::spice test] \n] r_gate*] "r_gate LG G 2.25"

# errors: undeclared or twice, no width, unknown layer, no cut
test::fails paths_no_cut {paths::vias single via2 0} {PATHS NOCUT}
test::fails paths_cut_garbled {paths::vias single via2 1.5} {PATHS NOCUT}
test::fails paths_cut_metal {paths::vias single metal1 4} {PATHS LAYER}
test::fails paths_undeclared {paths::wire nothing metal1 0 0 1 1} {PATHS UNDECLARED}
test::fails paths_twice {paths::path single 1.0 core} {PATHS TWICE}
test::fails paths_no_width {paths::wire single metal1 0 0 10 0 x} {PATHS WIDTH}
test::fails paths_layer {paths::wire single metal9 0 0 10 1} {PATHS LAYER}
paths::path empty 1.0 core
test::equal paths_empty [lsearch -inline [paths::check] empty*] "empty has no drawn part"

# a technology file missing, short of a value or garbled
test::fails paths_kit_missing {paths::read_kit [file join $cases nokit.tlef]} {PATHS NOFILE}
test::fails paths_kit_no_sheet {paths::read_kit [file join $cases no_sheet.tlef]} {PATHS KIT}
test::fails paths_kit_garbled {paths::read_kit [file join $cases garbled.tlef]} {PATHS NUMBER}

# the kit's own file gives the figures the drawing is sized with
set kit [paths::read_kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]]
test::equal paths_kit_values [list [dict get $kit met1 sheet] [dict get $kit via2 cut] [dict get $kit via limit] [dict get $kit met3 limit]] {0.125 3.41 0.29 6.8}
