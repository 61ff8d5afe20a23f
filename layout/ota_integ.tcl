# ---------------------------------------------------------------- ota_integ

# Square cut at x y with its two metals grown 0.06 um around it
proc ota_integ_via {cut x y} {
    switch $cut {
        via1 {set size 0.26; set layers {metal1 metal2}}
        via2 {set size 0.28; set layers {metal2 metal3}}
        via3 {set size 0.32; set layers {metal3 metal4}}
    }
    set half [expr {$size / 2.0}]
    set grown [expr {$half + 0.06}]
    foreach layer $layers {
        rect $layer [expr {$x - $grown}] [expr {$y - $grown}] \
            [expr {$x + $grown}] [expr {$y + $grown}]
    }
    rect $cut [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Vertical metal1 strip of a device terminal, centred on x
proc ota_integ_strip {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc draw_ota_integ {} {

    # ------------------------------------------------------------ floorplan
    # Outline 0 0 107.0 52.1 um, with every shape 1.5 um inside it
    set left       1.5
    set right      105.5
    set top        50.6
    set row_end    102.5   ;# right ring edge of both transistor rows

    set nmos_ring  31.0    ;# nmos ring bottom, shared by the whole row
    set pmos_ring  40.0    ;# pmos ring bottom
    set pmos_y     [expr {$pmos_ring + 4.655}]
    set mim_y      16.0
    set mim_pitch  25.66
    set mim_x0     16.23

    set nmos_long  {w 4 l 8 nf 1 topc 1 botc 0 viagb 80}
    set nmos_mir   {w 2 l 8 nf 1 topc 1 botc 0 viagb 80}
    set nmos_pair  {w 5 l 2 nf 2 topc 1 botc 0 viagb 80}
    set pmos_mir   {w 8 l 4 nf 2 topc 0 botc 1 viagt 80}

    # ------------------------------------------------------------ rails
    pin VSS metal1 $left 1.5 $right 3.5
    rect metal2 4.0 1.5 105.4 3.5
    for {set x 4.5} {$x < 105.0} {set x [expr {$x + 1.0}]} {
        ota_integ_via via1 $x 2.5
        ota_integ_via via2 $x 2.5
    }
    pin VDD metal1 $left 49.1 $right $top

    # nmos row rail, strapped to the bottom rail under the MIMs
    rect metal1 20.8 30.6 102.7 31.3
    foreach x {21.0 60.0 100.5} {
        rect metal1 $x 1.5 [expr {$x + 2.0}] 31.3
    }

    # ------------------------------------------------------------ load capacitor
    # Four units in one row. Bottom plates join on metal3 over the VSS
    # rail, top plates on a metal4 strap above the row.
    rect metal3 4.0 1.5 105.44 4.6
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$mim_x0 + $k * $mim_pitch}]
        device cl$k sky130_fd_pr__cap_mim_m3_1 $x $mim_y w 22.6 l 22.6
        rect metal4 [expr {$x - 6.0}] 26.9 [expr {$x + 4.0}] 29.3
    }
    set strap_end [expr {$mim_x0 + 3 * $mim_pitch + 4.0}]
    rect metal4 1.9 27.8 $strap_end 29.3

    # Top plate down to OUT at the left edge. The metal3 landing is kept
    # 1.2 um from the bottom plates and 1.34 um from capm (capm.2b, capm.11).
    rect metal3 $left 27.6 2.8 29.5
    ota_integ_via via3 2.15 29.0
    ota_integ_via via2 2.15 28.1
    rect metal2 $left 27.84 2.3 33.25
    pin OUT metal2 $left 32.45 2.3 33.25
    rect metal2 $left 32.6 58.8 33.1

    # ------------------------------------------------------------ nmos row
    # Left to right: XM10 XM9 XM10 | XM8 XM7 | dummy A B B A dummy.
    # Rings abut, so neighbours share one guard ring at VSS.
    set edge [expr {$row_end - 6 * 5.72 - 2 * 9.43 - 3 * 9.43}]
    set x10a [expr {$edge + 4.715}]
    set x9   [expr {$x10a + 9.43}]
    set x10b [expr {$x9 + 9.43}]
    set x8   [expr {$x10b + 9.43}]
    set x7   [expr {$x8 + 9.43}]
    set pair_x0 [expr {$x7 + 4.715 + 2.86}]
    set long_y  [expr {$nmos_ring + 2.63}]
    set mir_y   [expr {$nmos_ring + 1.63}]
    set pair_y  [expr {$nmos_ring + 3.13}]

    # Bias mirror, XM9 centred between the two XM10 units
    device xm10a sky130_fd_pr__nfet_01v8 $x10a $long_y {*}$nmos_long
    device xm9   sky130_fd_pr__nfet_01v8 $x9   $long_y {*}$nmos_long
    device xm10b sky130_fd_pr__nfet_01v8 $x10b $long_y {*}$nmos_long
    set gate_y [expr {$long_y + 2.005}]
    rect metal1 [expr {$x10a - 3.98}] $gate_y [expr {$x10b + 3.98}] [expr {$gate_y + 0.23}]
    foreach x [list $x10a $x9 $x10b] {
        ota_integ_strip [expr {$x - 4.145}] $nmos_ring 31.6
    }
    ota_integ_strip [expr {$x9 + 4.145}] 35.4 [expr {$gate_y + 0.23}]

    # IB up to the top edge, left of the pmos well
    ota_integ_via via1 35.2 [expr {$gate_y + 0.115}]
    rect metal2 34.9 [expr {$gate_y - 0.075}] 35.5 $top
    pin IB metal2 34.9 50.0 35.5 $top

    # Output mirror XM7/XM8, same orientation (source left)
    # The shorter rings drop their contacts where they meet a taller
    # ring, whose contacts would sit off grid beside them (licon.2).
    device xm8 sky130_fd_pr__nfet_01v8 $x8 $mir_y {*}$nmos_mir glc 0
    device xm7 sky130_fd_pr__nfet_01v8 $x7 $mir_y {*}$nmos_mir grc 0
    set gate_y [expr {$mir_y + 1.005}]
    rect metal1 [expr {$x8 - 3.98}] $gate_y [expr {$x7 + 4.26}] [expr {$gate_y + 0.23}]
    foreach x [list $x8 $x7] {
        ota_integ_strip [expr {$x - 4.145}] $nmos_ring 31.6
    }
    ota_integ_strip [expr {$x7 + 4.145}] 33.4 [expr {$gate_y + 0.23}]
    ota_integ_via via1 [expr {$x8 + 4.145}] 32.85

    # Input pair in common centroid (A B B A) to cancel linear gradients,
    # with XM1 (A) and XM2 (B) each split into two nf=2 halves. The end
    # dummies keep both halves of each device in the same surroundings.
    set names {dummy_left xm1a xm2a xm2b xm1b dummy_right}
    set pair_a {}
    set pair_b {}
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {$pair_x0 + $k * 5.72}]
        device [lindex $names $k] sky130_fd_pr__nfet_01v8 $x $pair_y {*}$nmos_pair
        set gate_y [expr {$pair_y + 2.505}]
        if {$k == 0 || $k == 5} {
            # Every dummy terminal on VSS, so LVS drops it
            rect metal1 [expr {$x - 2.405}] 30.9 [expr {$x + 2.405}] [expr {$gate_y + 0.23}]
            continue
        }
        rect metal1 [expr {$x - 2.125}] $gate_y [expr {$x + 2.125}] [expr {$gate_y + 0.23}]
        ota_integ_via via1 [expr {$x - 2.29}] 31.95
        ota_integ_via via1 [expr {$x + 2.29}] 31.95
        if {$k == 1 || $k == 4} {lappend pair_a $x} else {lappend pair_b $x}
    }

    # Tail from both XM10 drains to the pair sources
    rect metal2 [expr {$x10a + 3.9}] 31.7 [expr {[lindex $pair_a 1] + 2.5}] 32.2
    ota_integ_via via1 [expr {$x10a + 4.145}] 31.95
    ota_integ_via via1 [expr {$x10b + 4.145}] 31.95

    # Drains leave at the left end of the pair, so neither crosses INN.
    set right_rise 70.5
    set left_rise  72.5
    foreach x $pair_b {ota_integ_via via1 $x 33.25}
    rect metal2 [expr {$right_rise - 0.25}] 33.0 [expr {[lindex $pair_b 1] + 0.2}] 33.5
    rect metal2 [expr {$right_rise - 0.25}] 33.0 [expr {$right_rise + 0.25}] 40.7
    foreach x $pair_a {ota_integ_via via1 $x 34.45}
    rect metal2 [expr {$left_rise - 0.25}] 34.2 [expr {[lindex $pair_a 1] + 0.2}] 34.7
    rect metal2 [expr {$left_rise - 0.25}] 34.2 [expr {$left_rise + 0.25}] 40.7

    # INN touches only poly, no diffusion, to keep junction leakage off
    # sumi. It runs straight to the right edge below INP.
    foreach x $pair_a {
        rect metal1 [expr {$x - 0.18}] 36.7 [expr {$x + 0.18}] 37.84
        ota_integ_via via1 $x 37.65
    }
    rect metal2 [expr {[lindex $pair_a 0] - 0.19}] 37.35 $right 37.95
    pin INN metal2 104.9 37.35 $right 37.95
    foreach x $pair_b {
        rect metal1 [expr {$x - 0.18}] 36.7 [expr {$x + 0.18}] 38.84
        ota_integ_via via1 $x 38.65
    }
    rect metal2 [expr {[lindex $pair_b 0] - 0.19}] 38.35 $right 38.95
    pin INP metal2 104.9 38.35 $right 38.95

    # ------------------------------------------------------------ pmos row
    # Left to right: dummy XM6 XM4 | XM3 XM5 dummy. Both mirrors have
    # their devices side by side in one orientation, drain in the middle.
    set names {pdummy_left xm6 xm4 xm3 xm5 pdummy_right}
    set pmos_x0 [expr {$row_end - 6 * 9.72 + 4.86}]
    set gate_y  [expr {$pmos_y - 4.255}]
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {$pmos_x0 + $k * 9.72}]
        set pmos_x($k) $x
        device [lindex $names $k] sky130_fd_pr__pfet_01v8 $x $pmos_y {*}$pmos_mir
        if {$k == 0 || $k == 5} {
            # Every dummy terminal on VDD
            rect metal1 [expr {$x - 4.405}] $gate_y [expr {$x + 4.405}] 49.3
            continue
        }
        ota_integ_strip [expr {$x - 4.29}] 48.7 49.3
        ota_integ_strip [expr {$x + 4.29}] 48.7 49.3
    }

    # Gate bars of right (XM6, XM4) and left (XM3, XM5)
    rect metal1 [expr {$pmos_x(1) - 4.125}] $gate_y [expr {$pmos_x(2) + 4.125}] [expr {$gate_y + 0.23}]
    rect metal1 [expr {$pmos_x(3) - 4.125}] $gate_y [expr {$pmos_x(4) + 4.125}] [expr {$gate_y + 0.23}]
    ota_integ_strip $pmos_x(2) 40.5 40.9
    ota_integ_strip $pmos_x(3) 40.5 40.9
    ota_integ_via via1 $right_rise 40.45
    ota_integ_via via1 74.7 40.45
    rect metal2 [expr {$left_rise - 0.25}] 40.2 74.9 40.7

    # OUT from XM6 down to XM8 and the output track
    ota_integ_via via1 $pmos_x(1) 44.0
    rect metal2 58.3 32.6 58.8 44.2

    # sink from XM5 to the XM7 diode
    ota_integ_via via1 $pmos_x(4) 45.5
    rect metal2 65.8 45.25 [expr {$pmos_x(4) + 0.19}] 45.75
    rect metal2 65.8 33.56 66.3 45.75
    ota_integ_via via1 66.05 33.75
}
