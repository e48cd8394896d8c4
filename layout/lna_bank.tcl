# paint a rectangle given relative to a device origin
proc lna_bank_paint_at {layer origin_x origin_y x1 y1 x2 y2} {
    lna_paint $layer [expr {$origin_x + $x1}] [expr {$origin_y + $y1}] \
        [expr {$origin_x + $x2}] [expr {$origin_y + $y2}]
}

# via1 relative to a device origin; every via1 here keeps its metals flush
# with the cut along x and 0.03 um past it along y, which the directional
# enclosure rule wants even where a strip is narrower
proc lna_bank_via1_at {origin_x origin_y x1 y1 x2 y2} {
    lna_via_array via1 [expr {$origin_x + $x1}] [expr {$origin_y + $y1}] \
        [expr {$origin_x + $x2}] [expr {$origin_y + $y2}] {0 0.03}
}

proc draw_lna_bank {} {
    set switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w 4 l 0.15 nf 20 viagb 100]
    # a unit's origin moves with half its side, so its placement below keeps
    # the capacitor's lower edge 5.355 um above the switch's origin, where the
    # drain strap reaches its bottom plate, whatever the side
    set unitside 8.6
    set unitcap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $unitside l $unitside]
    set fixside 23.7
    set fixcap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $fixside l $fixside]
    set pullup [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        l 23]
    set damping [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
        l 5.78]
    set nmos [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w 0.5 l 0.15 nf 1 topc 1 botc 0]
    set pmos [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w 1 l 0.15 nf 1 topc 0 botc 1]

    cellname create lna_bank
    load lna_bank

    set width 158.5
    set height 39.0
    set pitch 14.4
    set first 38.4
    set switch_y 5.4
    set bits {0 1 1 2 2 2 2}
    set bus_y [dict create T0B 33.4 T1B 34.15 T2B 34.9 T0 35.65 T1 36.4 T2 37.15]

    # vss plane along the bottom edge, where the core's plane overlaps it
    lna_plane 0 0 $width 2.0 metal3

    # fixed capacitor
    # every mim is turned so that its bottom-plate strip on met4 faces down,
    # away from the tank bus that crosses the top plates
    # placed by its centre, which stays where the tank bus and the left riser reach it
    set shift [expr {(28.9 - $fixside) / 2.0}]
    set fix_x [expr {17.2 - $shift}]
    set fix_y [expr {19.5 - $shift}]
    lna_instance $fixcap CFIX $fix_x $fix_y 90

    # bottom plate down to the plane on met3, and met1 and met2 under the
    # whole capacitor; the plate's lower edge is 0.93 um past the side below
    # the origin and via2 stays under it, clear of the plate's met4 strip
    set plate_x1 [expr {$fix_x - $fixside / 2.0 - 0.2}]
    set plate_x2 [expr {$fix_x + $fixside / 2.0 + 5.2}]
    set ::lna_bank_plate [list $plate_x1 $plate_x2]
    set plate_y [expr {$fix_y - $fixside / 2.0 - 0.93}]
    lna_paint metal3 $plate_x1 0 $plate_x2 [expr {$plate_y + 0.3}]
    lna_paint via2 [expr {$plate_x1 + 0.2}] 2.0 [expr {$plate_x2 - 0.2}] [expr {$plate_y - 0.1}]
    lna_plane 1.0 2.0 32.2 [expr {$fix_y + $fixside / 2.0}]

    # switched units
    # offsets are taken from the generated switch: 21 diffusion strips on a
    # 0.48 um pitch from -4.8 um, sources on the even ones, gate pad rows
    # 2.16 to 2.39 um off centre and the guard ring's met1 at -2.9 um
    for {set unit 0} {$unit < 7} {incr unit} {
        set x [expr {$first + $pitch * $unit}]
        set y $switch_y
        set bit [lindex $bits $unit]
        lna_instance $switch MS$unit $x $y
        lna_instance $unitcap CU$unit $x [expr {$y + 4.625 + $unitside / 2.0}] 90
        lna_instance $pullup RP$unit [expr {$x + 7.4}] [expr {$y + 13.1}]

        # source and guard straight down to the plane
        lna_bank_paint_at metal2 $x $y -4.95 -3.4 4.95 -0.15
        lna_bank_paint_at metal1 $x $y -5.345 -3.4 5.345 -2.625
        lna_bank_via1_at $x $y -5.2 -2.915 5.2 -2.655
        for {set strip 0} {$strip <= 20} {incr strip 2} {
            set offset [expr {-4.8 + 0.48 * $strip}]
            lna_bank_via1_at $x $y [expr {$offset - 0.13}] -1.85 [expr {$offset + 0.13}] -0.25
        }

        # drain to the bottom plate
        lna_bank_paint_at metal2 $x $y -4.95 0.15 4.95 3.6
        for {set strip 1} {$strip <= 19} {incr strip 2} {
            set offset [expr {-4.8 + 0.48 * $strip}]
            lna_bank_via1_at $x $y [expr {$offset - 0.13}] 0.25 [expr {$offset + 0.13}] 1.85
        }
        lna_bank_paint_at metal3 $x $y -5.175 2.1 5.175 3.8
        lna_bank_paint_at via2 $x $y -4.8 2.3 4.8 3.4

        # pull-up to the drain
        lna_bank_paint_at metal2 $x $y 4.9 0.15 7.65 1.2
        lna_bank_via1_at $x $y 7.27 0.3 7.53 1.1

        # pull-up guard ring tied to the switch guard ring
        lna_bank_paint_at locali $x $y 5.3 -1.0 6.7 -0.6

        # gate
        set gate_bus [dict get $bus_y T$bit]
        lna_bank_paint_at metal1 $x $y -4.705 -2.39 6.3 -2.16
        lna_bank_paint_at metal1 $x $y -4.225 2.16 6.3 2.39
        lna_paint metal1 [expr {$x + 5.9}] [expr {$y - 2.39}] \
            [expr {$x + 6.3}] [expr {$gate_bus + 0.2}]
        lna_via_array via1 [expr {$x + 5.97}] [expr {$gate_bus - 0.13}] \
            [expr {$x + 6.23}] [expr {$gate_bus + 0.13}] {0 0.03}

        # pull-up to the inverted bit
        set pullup_bus [dict get $bus_y T${bit}B]
        lna_paint metal1 [expr {$x + 7.25}] [expr {$y + 26.5}] \
            [expr {$x + 7.55}] [expr {$pullup_bus + 0.2}]
        lna_via_array via1 [expr {$x + 7.27}] [expr {$pullup_bus - 0.13}] \
            [expr {$x + 7.53}] [expr {$pullup_bus + 0.13}] {0 0.03}
    }

    # control buses
    dict for {net y} $bus_y {
        lna_paint metal2 44.1 [expr {$y - 0.2}] 144.4 [expr {$y + 0.2}]
    }

    # inverter supplies
    lna_paint metal1 134.0 0.0 134.5 23.0
    lna_paint metal1 134.0 22.6 144.6 23.0
    lna_paint metal2 136.0 31.3 145.5 31.7

    # bit inverters, nfet at the origin and pfet 4.5 um above it
    for {set bit 0} {$bit < 3} {incr bit} {
        set x [expr {136.5 + 3.6 * $bit}]
        set y 25.0
        set input [expr {$x - 1.6}]
        lna_instance $nmos MIN$bit $x $y
        lna_instance $pmos MIP$bit $x [expr {$y + 4.5}]

        # guard rings tied to the sources in li
        lna_bank_paint_at locali $x $y -0.8 -0.3 -0.2 -0.05
        lna_bank_paint_at locali $x $y -0.8 4.6 -0.2 4.85

        # sources
        lna_bank_paint_at metal1 $x $y -0.335 -2.4 -0.105 -0.4
        lna_bank_paint_at metal1 $x $y -0.335 5.1 -0.105 6.7
        lna_bank_via1_at $x $y -0.35 6.37 -0.09 6.63

        # gate
        set gate_bus [dict get $bus_y T$bit]
        lna_bank_paint_at metal1 $x $y -0.145 0.255 0.145 3.975
        lna_bank_paint_at metal1 $x $y -1.75 1.8 0.145 2.2
        lna_paint metal1 [expr {$input - 0.15}] [expr {$y + 1.8}] \
            [expr {$input + 0.15}] 38.0
        lna_via_array via1 [expr {$input - 0.13}] [expr {$gate_bus - 0.13}] \
            [expr {$input + 0.13}] [expr {$gate_bus + 0.13}] {0 0.03}

        # output
        set output_bus [dict get $bus_y T${bit}B]
        lna_bank_via1_at $x $y 0.09 -0.285 0.35 -0.025
        lna_bank_paint_at metal2 $x $y 0.07 -0.32 0.37 4.9
        lna_bank_via1_at $x $y 0.09 4.55 0.35 4.81
        lna_paint metal1 [expr {$x + 0.09}] [expr {$y + 5.1}] \
            [expr {$x + 0.35}] [expr {$output_bus + 0.2}]
        lna_via_array via1 [expr {$x + 0.09}] [expr {$output_bus - 0.13}] \
            [expr {$x + 0.35}] [expr {$output_bus + 0.13}] {0 0.03}

        # port
        lna_paint metal2 [expr {$input - 0.3}] 37.5 [expr {$input + 0.3}] 38.6
        lna_via_array via1 [expr {$input - 0.13}] 37.6 [expr {$input + 0.13}] 37.86 {0 0.03}
        lna_paint via2 [expr {$input - 0.14}] 38.2 [expr {$input + 0.14}] 38.48
        lna_port T$bit [expr {6 - $bit}] metal3 [expr {$input - 0.5}] 37.6 \
            [expr {$input + 0.5}] $height
    }

    # damping resistor, tank end stacked up to the tank bus
    lna_instance $damping RQ 149.0 19.0
    lna_paint locali 144.4 24.15 145.6 24.45
    lna_paint metal2 146.155 14.09 151.845 16.135
    lna_paint metal3 146.155 14.09 151.845 16.135
    lna_via_array via1 146.3 14.2 148.0 16.0 {0 0.03}
    lna_paint via2 148.4 14.2 150.0 16.0
    lna_paint via3 150.4 14.2 151.7 16.0

    # vdd
    lna_paint metal2 144.7 21.865 147.7 38.6
    lna_via_array via1 146.3 22.0 147.5 23.7 {0 0.03}
    lna_paint via2 144.9 37.9 147.5 38.4
    lna_port VDD 1 metal3 144.7 37.6 147.7 $height

    # tank bus, riser and ports
    # met4 stays 0.45 um inside the cell edges, so only the met3 port
    # shapes meet a neighbour; the bus and the left riser reach over CFIX's
    # top plate to its centre, whatever its size
    # the side ports stay at 28 to 32 um, the core's tank height
    lna_paint metal4 $fix_x 12.0 153.55 19.5
    lna_paint metal4 149.6 12.0 153.55 38.6
    lna_paint metal4 0.45 $fix_y 3.5 32.0
    lna_paint via3 0.6 28.2 1.0 31.8
    lna_port TANK 3 metal3 0.0 28.0 1.2 32.0
    lna_paint via3 152.95 28.2 153.4 31.8
    lna_port TANK 3 metal3 152.8 28.0 $width 32.0
    lna_paint via3 149.9 37.8 153.35 38.4
    lna_port TANK 3 metal3 149.7 37.6 153.7 $height

    # vss up the right edge beside the tank, met3 broken where the tank port
    # crosses it
    lna_plane 154.5 2.0 $width $height
    lna_paint metal3 154.5 0 $width 27.5
    lna_paint via2 154.6 2.0 [expr {$width - 0.1}] 27.4
    lna_paint metal3 154.5 32.5 $width $height
    lna_paint via2 154.6 32.6 [expr {$width - 0.1}] [expr {$height - 0.1}]
    lna_port VSS 2 metal3 154.5 [expr {$height - 1.0}] $width $height
    lna_port VSS 2 metal2 0 0 $width 2.0

    # return paths in the core's table: CFIX's plate down to the bottom edge,
    # and one unit's switch sources
    paths::wire tank_return metal3 $plate_x1 0 $plate_x2 $plate_y y
    set x $first
    set y $switch_y
    set boxes {}
    for {set strip 0} {$strip <= 20} {incr strip 2} {
        set offset [expr {$x - 4.8 + 0.48 * $strip}]
        lappend boxes [list [expr {$offset - 0.1}] [expr {$y - 2.0}] [expr {$offset + 0.1}] [expr {$y + 2.0}]]
    }
    lna_path_cuts bank_unit_return mcon $boxes
    lna_path_cuts bank_unit_return via1 [list [list [expr {$x - 4.95}] [expr {$y - 2.0}] [expr {$x + 4.95}] $y]]
    paths::wire bank_unit_return metal2 [expr {$x - 4.95}] 0 [expr {$x + 4.95}] [expr {$y - 2.0}] y
    puts [format "lna_bank %.1f um by %.1f um" $width $height]
}
