# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_core.tcl
# from the project root; writes build/layout/lna_core.gds

set layout_dir [file dirname [file normalize [info script]]]
foreach part {drawing lna_bias lna_stage lna_bank lna_follower lna_decap} {
    source [file join $layout_dir $part.tcl]
}

proc lna_core_label {name layer x1 y1 x2 y2} {
    lna_paint $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch {VDD VDDF VSS VSSK G S TANK RFOUT IREF PD B3 B2 B1 B0 T2 T1 T0} $name] + 1}]
}

proc draw_lna_core {} {
    units microns
    cellname create lna_core
    load lna_core

    # one row, bottoms aligned, 3 um apart
    set base 4.0
    set gap 3.0
    set x 3.0
    foreach cell {lna_bias lna_stage lna_bank lna_follower} name {xbias xstage xbank xfollower} {
        load $cell
        select top cell
        lassign [box values] lx1 ly1 lx2 ly2
        if {abs($lx1) > 0.001 || abs($ly1) > 0.001} {
            error "$cell does not start at 0, 0"
        }
        load lna_core
        box values [format %.3fum $x] [format %.3fum $base] [format %.3fum $x] [format %.3fum $base]
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $base]
        identify $name
        select clear
        dict set origin $cell $x
        dict set size $cell [list $lx2 $ly2]
        set x [expr {$x + $lx2 + $gap}]
    }
    set width $x
    set tallest 0
    foreach cell [dict keys $size] {
        set tallest [expr {max($tallest, [lindex [dict get $size $cell] 1])}]
    }
    set ibf_y [expr {$base + $tallest + 2.5}]
    set pd_y [expr {$ibf_y + 2.5}]
    set vdd_y1 [expr {$pd_y + 2.5}]
    set height [expr {$vdd_y1 + 4.0}]

    # leaf pins as drawn at each leaf's edge, in the leaf's own um
    set drawn {
        lna_bias {
            VDD {14.1 108.5 87.31 111.5} PD {0.3 110.5 1.3 111.5} IBF {90.2 110.5 91.2 111.5}
            IREF {0 27.5 1 28.5} B3 {0 25.5 1 26.5} B2 {0 23.5 1 24.5} B1 {0 21.5 1 22.5}
            B0 {0 19.5 1 20.5} IB1 {90.7 9.5 91.7 10.5} IBC {90.7 15.5 91.7 16.5} VSS {0 0 91.7 1.2}
        }
        lna_stage {
            VDD {111.2 51.4 115.2 52.4} PD {32.9 51.4 33.9 52.4} G {53.59 0 57.59 1} S {106.8 0 111.8 1} VSSK {103.8 0 105.8 1}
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
    foreach cell [dict keys $drawn] {
        set ox [dict get $origin $cell]
        dict for {name pin} [dict get $drawn $cell] {
            lassign $pin px1 py1 px2 py2
            dict set pins $cell $name [list [expr {$ox + $px1}] [expr {$base + $py1}] [expr {$ox + $px2}] [expr {$base + $py2}]]
        }
    }

    # rails: VSS below the row, VDD above the channel
    lna_paint metal2 0 0 $width [expr {$base - 1.0}]
    lna_paint metal2 0 $vdd_y1 $width $height
    foreach cell [dict keys $pins] {
        lassign [dict get $pins $cell VSS] px1 py1 px2 py2
        lna_paint metal2 $px1 0 $px2 $base
        lassign [dict get $pins $cell VDD] px1 py1 px2 py2
        lna_paint metal3 $px1 $py1 $px2 $height
        for {set vx [expr {$px1 + 0.5}]} {$vx < $px2 - 0.4} {set vx [expr {$vx + 1.0}]} {
            lna_via2 $vx [expr {$vdd_y1 + 1.0}]
            lna_via2 $vx [expr {$vdd_y1 + 3.0}]
        }
    }

    # channel: IBF from the bias to the follower, PD to every leaf that takes it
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
    foreach cell {lna_bias lna_stage lna_follower} {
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

    # core ports
    set ox [dict get $origin lna_bank]
    set bank_top [expr {$base + [lindex [dict get $size lna_bank] 1]}]
    lna_paint metal3 [expr {$ox + 149.7}] [expr {$bank_top - 1.0}] [expr {$ox + 153.7}] $height
    lna_core_label TANK metal3 [expr {$ox + 149.7}] [expr {$height - 1.0}] [expr {$ox + 153.7}] $height
    foreach {cell name} {lna_bank T2 lna_bank T1 lna_bank T0 lna_follower VDDF} {
        lassign [dict get $pins $cell $name] px1 py1 px2 py2
        lna_paint metal3 $px1 $py1 $px2 $height
        lna_core_label $name metal3 $px1 [expr {$height - 1.0}] $px2 $height
    }
    lassign [dict get $pins lna_bias PD] px1 py1 px2 py2
    lna_paint metal3 $px1 $py1 $px2 $height
    lna_core_label PD metal3 $px1 [expr {$height - 1.0}] $px2 $height
    foreach name {IREF B3 B2 B1 B0} {
        lassign [dict get $pins lna_bias $name] px1 py1 px2 py2
        lna_paint metal3 0 $py1 $px2 $py2
        lna_core_label $name metal3 0 $py1 1.0 $py2
    }
    foreach name {G S VSSK} {
        lassign [dict get $pins lna_stage $name] px1 py1 px2 py2
        lna_paint metal3 $px1 0 $px2 $py2
        lna_core_label $name metal3 $px1 0 $px2 1.0
    }
    lassign [dict get $pins lna_follower RFOUT] px1 py1 px2 py2
    lna_paint metal3 $px1 $py1 $width $py2
    lna_core_label RFOUT metal3 [expr {$width - 1.0}] $py1 $width $py2
    box values 1um 0um 3um [format %.3fum [expr {$base - 1.0}]]
    label VSS c metal2
    port make 3
    box values 1um [format %.3fum [expr {$height - 1.0}]] 3um [format %.3fum $height]
    label VDD c metal2
    port make 1

    puts [format "lna_core %.1f um by %.1f um" $width $height]
}

draw_lna_bias
draw_lna_stage
draw_lna_bank
draw_lna_follower
draw_lna_decap
draw_lna_core
load lna_core
file mkdir build/layout
gds write build/layout/lna_core.gds
quit -noprompt
