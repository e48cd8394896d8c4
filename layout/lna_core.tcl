# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_core.tcl
# from the project root; writes build/layout/lna_core.gds

set layout_dir [file dirname [file normalize [info script]]]
foreach part {paths drawing lna_bias lna_stage lna_bank lna_follower lna_decap} {
    source [file join $layout_dir $part.tcl]
}

# leaf pins as drawn at each leaf's edge, in the leaf's own um
set lna_core_drawn {
    lna_bias {
        VDD {14.1 108.5 87.31 111.5} PD {0.3 110.5 1.3 111.5} IBF {90.2 110.5 91.2 111.5}
        IREF {0 27.5 1 28.5} B3 {0 25.5 1 26.5} B2 {0 23.5 1 24.5} B1 {0 21.5 1 22.5}
        B0 {0 19.5 1 20.5} IB1 {90.7 9.5 91.7 10.5} IBC {90.7 15.5 91.7 16.5} VSS {0 0 91.7 1.2}
    }
    lna_stage {
        PD {32.9 51.4 33.9 52.4} G {53.59 0 57.59 1} S {106.8 0 111.8 1} VSSK {103.8 0 105.8 1}
        IB1 {0 9.5 0.6 10.5} IBC {0 15.5 0.6 16.5} VSS {0 0 131.8 2}
    }
    lna_bank {
        VDD {144.7 37.6 147.7 39} TANK {149.7 37.6 153.7 39} T2 {141.6 37.6 142.6 39}
        T1 {138 37.6 139 39} T0 {134.4 37.6 135.4 39} VSS {0 0 158.5 2}
        VSSTOP {154.5 38 158.5 39}
    }
    lna_follower {
        VDD {7 66.5 10 68} PD {4 66.5 5 68} IBF {1 66.5 2 68} VDDF {56.4 67 59.4 68}
        RFOUT {87 26.9 88 27.9} VSS {0 0 88 2}
    }
}

proc lna_core_size {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    if {abs($x1) > 0.001 || abs($y1) > 0.001} {
        error "$cell does not start at 0, 0"
    }
    return [list [expr {$x2 / 1.0}] [expr {$y2 / 1.0}]]
}

proc draw_lna_core {} {
    global lna_core_drawn
    units microns
    set ports {VDD VDDF VSS VSSK G S TANK RFOUT IREF PD B3 B2 B1 B0 T2 T1 T0}
    foreach cell {lna_bias lna_stage lna_bank lna_follower lna_decap} {
        dict set size $cell [lna_core_size $cell]
    }
    cellname create lna_core
    load lna_core

    # one row on the plane, 3 um apart; the bank moves right where the two
    # decoupling tiles above the stage and the bank need it, so that the
    # right tile ends left of the bank's code risers
    set base 6.0
    set gap 3.0
    lassign [dict get $size lna_decap] tile_w tile_h
    set tile_right 132.9
    set x 3.0
    foreach cell {lna_bias lna_stage lna_bank lna_follower} name {xbias xstage xbank xfollower} {
        if {$cell eq "lna_bank"} {
            set bias_right [expr {[dict get $origin lna_bias] + [lindex [dict get $size lna_bias] 0]}]
            set x [expr {max($x, $bias_right + 2.0 + 2 * $tile_w + 1.0 - $tile_right)}]
        }
        lna_instance $cell $name $x $base
        dict set origin $cell $x
        set x [expr {$x + [lindex [dict get $size $cell] 0] + $gap}]
    }

    # VDDF's own tile right of the follower, on the plane; without it the
    # follower's drain sits on the bond wire alone, and its output turns
    # potentially unstable from about 10 GHz (|S22| over 1 with 2 nH)
    set tile_f $x
    lna_instance lna_decap xdecap2 $tile_f $base
    set width [expr {$tile_f + $tile_w + $gap}]
    foreach cell [dict keys $lna_core_drawn] {
        set ox [dict get $origin $cell]
        dict for {name pin} [dict get $lna_core_drawn $cell] {
            lassign $pin px1 py1 px2 py2
            dict set pins $cell $name [list [expr {$ox + $px1}] [expr {$base + $py1}] [expr {$ox + $px2}] [expr {$base + $py2}]]
        }
    }

    # decoupling: two tiles above the stage and the bank, the right one beside
    # TANK, where the load inductor meets VDD; the stage's pins leave on two
    # tracks under them
    set stage_top [expr {$base + [lindex [dict get $size lna_stage] 1]}]
    set bank_top [expr {$base + [lindex [dict get $size lna_bank] 1]}]
    set tile_y [expr {max($stage_top, $bank_top) + 4.5}]
    set tile_b [expr {[dict get $origin lna_bank] + $tile_right - $tile_w}]
    set tile_a [expr {$tile_b - 1.0 - $tile_w}]
    lna_instance lna_decap xdecap0 $tile_a $tile_y
    lna_instance lna_decap xdecap1 $tile_b $tile_y
    set tile_top [expr {$tile_y + $tile_h}]

    set tallest [expr {$tile_top - $base}]
    foreach cell {lna_bias lna_stage lna_bank lna_follower} {
        set tallest [expr {max($tallest, [lindex [dict get $size $cell] 1])}]
    }
    set ibf_y [expr {$base + $tallest + 2.5}]
    set pd_y [expr {$ibf_y + 2.5}]
    set vdd_y1 [expr {$pd_y + 2.5}]
    set height [expr {$vdd_y1 + 4.0}]

    # VSS plane along the bottom edge: met2 to met4 stacked, met3 and met4
    # opened where G, S and VSSK leave on met3; no met1, which would widen
    # each leaf's met1 strip past 3 um and its spacing rule with it
    lna_wire "" metal2 0 0 $width $base
    set crossings {}
    foreach name {G VSSK S} {
        lassign [dict get $pins lna_stage $name] px1 py1 px2 py2
        lappend crossings [expr {$px1 - 1.0}] [expr {$px2 + 1.0}]
    }
    set edges [concat 0 $crossings $width]
    foreach {x1 x2} $edges {
        if {$x2 - $x1 < 2.0} continue
        lna_wire "" {metal3 metal4} $x1 0 $x2 $base
        lna_via_array via2 [expr {$x1 + 0.3}] 0.3 [expr {$x2 - 0.3}] [expr {$base - 0.3}]
        lna_via_array via3 [expr {$x1 + 0.3}] 0.3 [expr {$x2 - 0.3}] [expr {$base - 0.3}]
    }
    lna_port VSS $ports metal2 0 0 $width 1.0

    # returns straight down through the plane to the pin below
    set stack {metal2 metal3 metal4}
    lassign $::lna_bank_plate px1 px2
    set ox [dict get $origin lna_bank]
    paths::wire tank_return $stack [expr {$ox + $px1}] 0 [expr {$ox + $px2}] $base y
    lassign $::lna_follower_sink px1 px2
    set ox [dict get $origin lna_follower]
    paths::wire follower_sink $stack [expr {$ox + $px1}] 0 [expr {$ox + $px2}] $base y

    # G, S and VSSK through the plane to the bottom edge
    foreach {name path} {G "" S stage_source VSSK rdeg_ground} {
        lassign [dict get $pins lna_stage $name] px1 py1 px2 py2
        lna_wire $path metal3 $px1 0 $px2 $py2 y
        lna_port $name $ports metal3 $px1 0 $px2 1.0
    }

    # tiles' VSS: joined under the gap between them, then across the bank's
    # code risers (met3) to its VSS riser beside TANK
    lassign [dict get $pins lna_bank VSSTOP] vx1 vy1 vx2 vy2
    lna_wire "" {metal1 metal2} [expr {$tile_a + $tile_w - 0.5}] $tile_y [expr {$tile_b + 0.5}] [expr {$tile_y + 2.2}]
    lna_wire "" {metal1 metal2} [expr {$tile_b + $tile_w - 0.5}] [expr {$bank_top + 0.5}] $vx2 [expr {$tile_y + 2.2}]
    lna_wire "" {metal1 metal2} $vx1 [expr {$bank_top - 0.5}] $vx2 [expr {$tile_y + 2.2}]
    lna_via_array via1 [expr {$vx1 + 0.3}] [expr {$bank_top + 0.3}] [expr {$vx2 - 0.3}] [expr {$tile_y + 1.9}]

    # VSS up beside TANK to the top edge, over the channel and the VDD rail
    lna_wire "" metal3 $vx1 $vy1 $vx2 $height
    lna_via_array via2 [expr {$vx1 + 0.3}] [expr {$bank_top + 0.3}] [expr {$vx2 - 0.3}] [expr {$tile_y + 1.9}]
    lna_port VSS $ports metal3 $vx1 [expr {$height - 1.0}] $vx2 $height

    # VDD rail along the top edge; every leaf's VDD and each tile's top edge rise to it
    lna_wire "" metal2 0 $vdd_y1 $width $height
    lna_port VDD $ports metal2 0 [expr {$height - 1.0}] $width $height
    foreach cell {lna_bias lna_bank lna_follower} path {bias_vdd "" ""} {
        lassign [dict get $pins $cell VDD] px1 py1 px2 py2
        lna_wire $path metal3 $px1 $py1 $px2 $vdd_y1 y
        lna_paint metal3 $px1 $vdd_y1 $px2 $height
        set cuts [list [expr {$px1 + 0.2}] [expr {$vdd_y1 + 0.3}] [expr {$px2 - 0.2}] [expr {$height - 0.3}]]
        lna_via_array via2 {*}$cuts
        if {$path ne ""} {
            lna_path_cuts $path via2 [list $cuts]
        }
    }
    foreach tile [list $tile_a $tile_b] {
        for {set k 0} {$k < 4} {incr k} {
            set sx [expr {$tile + 4.0 + $k * 32.0}]
            lna_paint metal3 $sx [expr {$tile_top - 2.7}] [expr {$sx + 8.0}] $height
            lna_via_array via2 [expr {$sx + 0.3}] [expr {$vdd_y1 + 0.3}] [expr {$sx + 7.7}] [expr {$height - 0.3}]
        }
    }

    # the stage's PD and VDD leave under the tiles on two met2 tracks to the
    # gap beside the bias, and rise there on met3
    set column [expr {[dict get $origin lna_stage] - 2.7}]
    foreach {name track rise} [list PD [expr {$stage_top + 0.8}] $pd_y VDD [expr {$stage_top + 2.4}] $vdd_y1] {
        if {![dict exists $pins lna_stage $name]} continue
        lassign [dict get $pins lna_stage $name] px1 py1 px2 py2
        lna_paint metal3 $px1 $py1 $px2 [expr {$track + 0.35}]
        lna_via2 [expr {($px1 + $px2) / 2}] $track
        lna_paint metal2 $column [expr {$track - 0.35}] [expr {($px1 + $px2) / 2}] [expr {$track + 0.35}]
        lna_via2 [expr {$column + 0.35}] $track
        lna_paint metal3 $column [expr {$track - 0.35}] [expr {$column + 0.7}] [expr {$rise + 0.5}]
        lna_via2 [expr {$column + 0.35}] $rise
        set column [expr {$column + 1.4}]
    }

    # channel: IBF from the bias to the follower, PD from the bias to the follower
    set first [lindex [dict get $pins lna_bias IBF] 0]
    set last [lindex [dict get $pins lna_follower IBF] 2]
    lna_paint metal2 $first [expr {$ibf_y - 0.5}] $last [expr {$ibf_y + 0.5}]
    foreach cell {lna_bias lna_follower} {
        lassign [dict get $pins $cell IBF] px1 py1 px2 py2
        lna_paint metal3 $px1 $py1 $px2 [expr {$ibf_y + 0.5}]
        lna_via2 [expr {($px1 + $px2) / 2}] $ibf_y
    }
    set first [lindex [dict get $pins lna_bias PD] 0]
    set last [lindex [dict get $pins lna_follower PD] 2]
    lna_paint metal2 $first [expr {$pd_y - 0.5}] $last [expr {$pd_y + 0.5}]
    foreach cell {lna_bias lna_follower} {
        lassign [dict get $pins $cell PD] px1 py1 px2 py2
        lna_paint metal3 $px1 $py1 $px2 [expr {$pd_y + 0.5}]
        lna_via2 [expr {($px1 + $px2) / 2}] $pd_y
    }

    # the bias outputs run straight into the stage
    set right [expr {[dict get $origin lna_bias] + [lindex [dict get $size lna_bias] 0]}]
    set left [dict get $origin lna_stage]
    foreach name {IB1 IBC} {
        lassign [dict get $pins lna_bias $name] px1 py1 px2 py2
        lassign [dict get $pins lna_stage $name] qx1 qy1 qx2 qy2
        if {abs($py1 - $qy1) > 0.001 || abs($py2 - $qy2) > 0.001} {
            error "$name sits at different heights on lna_bias and lna_stage"
        }
        lna_paint metal3 $right $py1 $left $py2
    }

    # tank: stage to bank to follower, 4 um of met3 at 30 um in each leaf
    foreach {from to} {lna_stage lna_bank lna_bank lna_follower} {
        set x1 [expr {[dict get $origin $from] + [lindex [dict get $size $from] 0]}]
        set x2 [dict get $origin $to]
        lna_paint metal3 $x1 [expr {$base + 28}] $x2 [expr {$base + 32}]
    }

    # core ports at the top edge: codes, VDD beside TANK, then VSS
    lassign [dict get $pins lna_bank TANK] px1 py1 px2 py2
    lna_paint metal3 $px1 $py1 $px2 $height
    lna_port TANK $ports metal3 $px1 [expr {$height - 1.0}] $px2 $height
    foreach name {T2 T1 T0} {
        lassign [dict get $pins lna_bank $name] px1 py1 px2 py2
        lna_paint metal3 $px1 $py1 $px2 $height
        lna_port $name $ports metal3 $px1 [expr {$height - 1.0}] $px2 $height
    }
    lassign [dict get $pins lna_follower VDDF] px1 py1 px2 py2
    lna_wire follower_drain metal3 [expr {$px2 - 6.0}] $py1 $px2 $height y
    lna_port VDDF $ports metal3 $px1 [expr {$height - 1.0}] $px2 $height

    # the VDDF tile's top edge up past the follower and across to its riser
    set follower_top [expr {$base + [lindex [dict get $size lna_follower] 1]}]
    set strap_y [expr {$follower_top + 2.0}]
    lna_paint metal3 $tile_f [expr {$base + $tile_h - 2.7}] [expr {$tile_f + 8.0}] [expr {$strap_y + 4.0}]
    lna_paint metal3 [expr {$px2 - 6.0}] $strap_y [expr {$tile_f + 8.0}] [expr {$strap_y + 4.0}]
    lassign [dict get $pins lna_bias PD] px1 py1 px2 py2
    lna_paint metal3 $px1 $py1 $px2 $height
    lna_port PD $ports metal3 $px1 [expr {$height - 1.0}] $px2 $height
    foreach name {IREF B3 B2 B1 B0} {
        lassign [dict get $pins lna_bias $name] px1 py1 px2 py2
        lna_paint metal3 0 $py1 $px2 $py2
        lna_port $name $ports metal3 0 $py1 1.0 $py2
    }
    # RFOUT up to met5 on the follower's own met4 strap and over the VDDF tile
    lassign [dict get $pins lna_follower RFOUT] px1 py1 px2 py2
    set rfout_y [expr {($py1 + $py2) / 2.0}]
    lna_via_array via4 [expr {$px2 - 2.2}] [expr {$rfout_y - 0.6}] [expr {$px2 - 1.0}] [expr {$rfout_y + 0.6}]
    lna_paint metal5 [expr {$px2 - 2.5}] [expr {$rfout_y - 0.8}] $width [expr {$rfout_y + 0.8}]
    lna_port RFOUT $ports metal5 [expr {$width - 1.6}] [expr {$rfout_y - 0.8}] $width [expr {$rfout_y + 0.8}]

    puts [format "lna_core %.1f um by %.1f um" $width $height]
}

# named current paths at bias code 15 and the trim's highest reference
# (iref_scale 1.15), 41/34 and 1.15 times the mid-code currents; the tank
# return carries no dc, so it is sized for the tank's rf current at the tran
# bench's largest swing (0.1 V at 2.4 GHz on CFIX's 0.99 pF and a unit's 153 fF)
paths::read_kit $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
set top_code [expr {41.0 / 34 * 1.15}]
# M1's gate carries rf alone, about 1 mA at the input's 1 dB compression
paths::path m1_gate 1.0 {LG G}
paths::path rdeg_ground [expr {0.1 * $top_code}] {VSSK VSS}
paths::path stage_source [expr {2.0 * $top_code}] {S S_CORE}
paths::path stage_tank [expr {2.0 * $top_code}] core
paths::path stage_vss [expr {0.2 * $top_code}] core
paths::path tank_return 1.5 core
paths::path bank_unit_return 0.23 core
paths::path bias_vdd [expr {0.45 * $top_code}] core
paths::path follower_drain [expr {2.5 * $top_code}] {VDDF VDDF_CORE}
paths::path follower_output [expr {2.5 * $top_code}] core
paths::path follower_sink [expr {2.6 * $top_code}] core

# lna_decap first: the follower's generator calls change what a later call
# draws for the same parameters
draw_lna_decap
draw_lna_bias
draw_lna_stage
draw_lna_bank
draw_lna_follower
draw_lna_core
load lna_core
file mkdir build/layout
gds write build/layout/lna_core.gds

# the path table, and the paths with a node of their own for geltrimlna
foreach line [paths::table] {
    puts $line
}
set problems [paths::check]
if {[llength $problems]} {
    puts "path check failed: [join $problems {; }]"
    file delete build/layout/lna_core.gds
    quit -noprompt
}
set handle [open build/layout/lna_core_paths.spice w]
puts $handle [paths::spice layout/lna_core.tcl]
close $handle
quit -noprompt
