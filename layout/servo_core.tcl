# ============================================================================
# servo_core.tcl   servo core drawn from the kit's device generators
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/servo_core.tcl
# (make layout) writes build/layout/servo_core.gds.

snap internal

# ---------------------------------------------------------------- drawing
# Coordinates are in um; Magic's internal grid is 5 nm.
proc u {um} {
    expr {round($um * 200)}
}

proc rect {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# A labelled port, whose pad is kept for the assembly below
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    set ::pads($::drawing/$name) [list $x1 $y1 $x2 $y2]
}

# A cut with both of its metals, 0.7 um square, centred at x y
proc stack {cut x y} {
    set metals [dict get {mcon {locali metal1} via1 {metal1 metal2}
        via2 {metal2 metal3} via3 {metal3 metal4}} $cut]
    foreach layer $metals {
        rect $layer [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    }
    rect $cut [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# A Manhattan wire of the given width through the listed points
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Cuts of the smallest size, with metal1 and metal2 0.05 um around a via1
proc mcon_at {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1_at {x y} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# A generated device with its own origin, the device's centre, at x y.
proc device {name kind x y args} {
    box 0 0 0 0
    magic::gencell sky130::$kind $name {*}$args
    set bbox [cellname list property [instance list celldef $name] FIXED_BBOX]
    set dx [expr {[u $x] + [lindex $bbox 0]}]
    set dy [expr {[u $y] + [lindex $bbox 1]}]
    select cell $name
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
}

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

# ---------------------------------------------------------------- tswitch

proc draw_tswitch {} {
    # S2 sits alone on the left, next to the integrator, with S3 and S1 to
    # its right. It is 3.5 um from S3 so that its VCM well clears the VDD
    # well by 1.27 um.
    set x2    2.9
    set x3    6.4
    set x1    9.0
    set yn    3.0
    set yp    6.6
    set left  1.5
    set right 11.0
    set top   [expr {$yp + 2.9}]

    # Devices
    # With the lower gate contact left off, the generator shifts the channel
    # down, so the source and drain rows sit below the device centres.
    device MS2  sky130_fd_pr__pfet_01v8 $x2 $yn w 0.5 l 0.15 nf 1 botc 0
    device MS3N sky130_fd_pr__nfet_01v8 $x3 $yn w 1   l 0.15 nf 1 botc 0
    device MS3P sky130_fd_pr__pfet_01v8 $x3 $yp w 2   l 0.15 nf 1 botc 0
    device MS1N sky130_fd_pr__nfet_01v8 $x1 $yn w 1   l 0.15 nf 1 botc 0
    device MS1P sky130_fd_pr__pfet_01v8 $x1 $yp w 2   l 0.15 nf 1 botc 0
    set row2 [expr {$yn - 0.18}]
    set rown [expr {$yn - 0.155}]
    set rowp [expr {$yp - 0.18}]

    # One VDD well under S3P and S1P
    rect nwell [expr {$x3 + 1.0}] [expr {$yp - 1.92}] [expr {$x1 - 1.0}] [expr {$yp + 1.92}]

    # Rails
    rect metal1 $left 1.5 $right [expr {$yn - 0.985}]
    foreach x [list $x3 $x1] {
        foreach dx {-0.5 0.5} {
            mcon_at [expr {$x + $dx}] [expr {$yn - 1.13}]
        }
    }
    rect metal1 $left [expr {$top - 0.5}] $right $top
    foreach x [list $x3 $x1] {
        foreach dx {-0.6 0.6} {
            rect li [expr {$x + $dx - 0.085}] [expr {$yp + 1.57}] [expr {$x + $dx + 0.085}] $top
            mcon_at [expr {$x + $dx}] [expr {$top - 0.25}]
        }
    }

    # SUMI
    # S2 source is the only diffusion on SUMI, and the wire leaves left at
    # once, below VCM and clear of the gate lines.
    rect metal1 $left [expr {$row2 - 0.25}] [expr {$x2 - 0.105}] [expr {$row2 + 0.25}]

    # S2 well tie to VCM
    # The n-tap ring around S2 is the SUMI guard ring. Its well sits at VCM,
    # so the S2 drain junction sees only the integrator offset.
    mcon_at [expr {$x2 - 0.5}] [expr {$yn + 0.905}]
    rect metal1 [expr {$x2 - 0.615}] [expr {$yn + 0.76}] [expr {$x2 - 0.385}] $rowp

    # VCM
    set xvcm [expr {$x3 - 1.3}]
    rect metal1 $left [expr {$rowp - 0.25}] [expr {$x3 - 0.105}] [expr {$rowp + 0.25}]
    rect metal1 [expr {$xvcm - 0.15}] [expr {$rown - 0.25}] [expr {$xvcm + 0.15}] [expr {$rowp + 0.25}]
    rect metal1 [expr {$xvcm - 0.15}] [expr {$rown - 0.25}] [expr {$x3 - 0.105}] [expr {$rown + 0.25}]

    # T
    set xt [expr {$x3 + 1.3}]
    rect metal1 [expr {$xt - 0.15}] [expr {$rown - 0.25}] [expr {$xt + 0.15}] [expr {$rowp + 0.25}]
    foreach y [list $rown $rowp] {
        rect metal1 [expr {$x3 + 0.105}] [expr {$y - 0.25}] [expr {$x1 - 0.105}] [expr {$y + 0.25}]
    }
    rect metal1 [expr {$x2 + 0.105}] [expr {$row2 - 0.25}] [expr {$x2 + 0.63}] [expr {$row2 + 0.25}]
    via1_at [expr {$x2 + 0.45}] $row2
    rect metal2 [expr {$x2 + 0.45}] [expr {$row2 - 0.15}] $xt [expr {$row2 + 0.15}]
    via1_at $xt $row2

    # A
    set xa [expr {$x1 + 1.3}]
    rect metal1 [expr {$xa - 0.15}] [expr {$rown - 0.25}] [expr {$xa + 0.15}] [expr {$rowp + 0.25}]
    foreach y [list $rown $rowp] {
        rect metal1 [expr {$x1 + 0.105}] [expr {$y - 0.25}] [expr {$xa + 0.15}] [expr {$y + 0.25}]
    }
    rect metal1 $xa [expr {$rown - 0.25}] $right [expr {$rown + 0.25}]
    via1_at [expr {$right - 0.25}] $rown

    # Gate lines
    # The NMOS lines step 0.8 um right to pass the PMOS gate above them.
    foreach x [list $x3 $x1] {
        via1_at $x [expr {$yn + 0.685}]
        rect metal2 $x [expr {$yn + 0.535}] [expr {$x + 0.95}] [expr {$yn + 0.835}]
        rect metal2 [expr {$x + 0.65}] [expr {$yn + 0.535}] [expr {$x + 0.95}] $top
        via1_at $x [expr {$yp + 1.205}]
        rect metal2 [expr {$x - 0.15}] [expr {$yp + 1.205}] [expr {$x + 0.15}] $top
    }

    # ONB to S2
    # The S2 gate is fed from the top and joined to the S1P line on metal1
    # under the VDD rail, so no gate line runs along SUMI.
    set yj [expr {$yp + 2.05}]
    via1_at $x2 [expr {$yn + 0.455}]
    rect metal2 [expr {$x2 - 0.15}] [expr {$yn + 0.455}] [expr {$x2 + 0.15}] $yj
    via1_at $x2 $yj
    via1_at $x1 $yj
    rect metal1 $x2 [expr {$yj - 0.15}] $x1 [expr {$yj + 0.15}]

    # Ports
    foreach y [list $row2 $rowp] {
        rect metal1 $left [expr {$y - 0.25}] [expr {$left + 0.5}] [expr {$y + 0.25}]
        rect via1 [expr {$left + 0.12}] [expr {$y - 0.13}] [expr {$left + 0.38}] [expr {$y + 0.13}]
    }
    set ybot [expr {$top - 0.5}]
    pin A    metal2 [expr {$right - 0.5}] [expr {$rown - 0.25}] $right [expr {$rown + 0.25}]
    pin SUMI metal2 $left [expr {$row2 - 0.25}] [expr {$left + 0.5}] [expr {$row2 + 0.25}]
    pin VCM  metal2 $left [expr {$rowp - 0.25}] [expr {$left + 0.5}] [expr {$rowp + 0.25}]
    pin ON   metal2 [expr {$x1 + 0.55}] $ybot [expr {$x1 + 1.05}] $top
    pin ONB  metal2 [expr {$x1 - 0.25}] $ybot [expr {$x1 + 0.25}] $top
    pin MID  metal2 [expr {$x3 + 0.55}] $ybot [expr {$x3 + 1.05}] $top
    pin MIDB metal2 [expr {$x3 - 0.25}] $ybot [expr {$x3 + 0.25}] $top
    pin VDD  metal1 $left $ybot $right $top
    pin VSS  metal1 $left 1.5 $right 2.0
}

# ---------------------------------------------------------------- dcr_res

proc draw_dcr_res {} {
    # 20 segments of 49.75 um in series make the 995 um, with one dummy
    # segment at each end so that every live segment has a poly neighbour.
    # Each segment adds one end contact (about 590 Ohm) in simulation.
    set segments 20
    set length   49.75
    set pitch    0.83
    set count    [expr {$segments + 2}]
    set cx       11.22
    set cy       [expr {1.5 + $length / 2 + 2.91}]
    set left     1.5
    set right    [expr {$cx + 9.72}]
    set bottom   1.5
    set tail     [expr {$length / 2 + 0.005}]
    set head     [expr {$length / 2 + 2.05}]

    # Resistor
    device XR1 sky130_fd_pr__res_high_po_0p35 $cx $cy w 0.35 l $length nx $count
    for {set i 0} {$i < $count} {incr i} {
        lappend xs [expr {$cx + ($i - ($count - 1) / 2.0) * $pitch}]
    }

    # VSS rail on the guard ring
    set ring [expr {$cy - $length / 2 - 2.645}]
    rect metal1 $left $bottom $right [expr {$ring + 0.145}]
    for {set x [expr {$cx - 9.0}]} {$x <= $cx + 9.0} {set x [expr {$x + 1.0}]} {
        mcon_at $x $ring
    }

    # Dummies shorted to VSS
    # Both ends go to the guard ring, so LVS drops them.
    foreach x [list [lindex $xs 0] [lindex $xs end]] {
        rect metal1 [expr {$x - 0.125}] $bottom [expr {$x + 0.125}] [expr {$cy - $tail}]
        mcon_at $x [expr {2 * $cy - $ring}]
        rect metal1 [expr {$x - 0.125}] [expr {$cy + $tail}] [expr {$x + 0.125}] [expr {2 * $cy - $ring + 0.145}]
    }

    # Series straps
    for {set k 1} {$k < $segments} {incr k} {
        set xa [expr {[lindex $xs $k] - 0.125}]
        set xb [expr {[lindex $xs [expr {$k + 1}]] + 0.125}]
        if {$k % 2} {
            rect metal1 $xa [expr {$cy + $head - 0.4}] $xb [expr {$cy + $head}]
        } else {
            rect metal1 $xa [expr {$cy - $head}] $xb [expr {$cy - $head + 0.4}]
        }
    }

    # Ends
    set yend [expr {$cy - ($head + $tail) / 2}]
    set xb   [lindex $xs 1]
    set xa   [lindex $xs $segments]
    via1_at $xb $yend
    via1_at $xa $yend
    rect metal2 $left [expr {$yend - 0.15}] $xb    [expr {$yend + 0.15}]
    rect metal2 $xa   [expr {$yend - 0.15}] $right [expr {$yend + 0.15}]

    # Ports
    pin A   metal2 [expr {$right - 0.5}] [expr {$yend - 0.25}] $right [expr {$yend + 0.25}]
    pin B   metal2 $left [expr {$yend - 0.25}] [expr {$left + 0.5}] [expr {$yend + 0.25}]
    pin VSS metal1 $left $bottom $right [expr {$ring + 0.145}]
}

# ---------------------------------------------------------------- pulse_gen

# Floorplan (um): nfet row and the long-L stack below a metal2 channel, pfet
# row and resistors above it, MIM rows over the channel and over the pfets.
set pulse_gen_width   146.0
set pulse_gen_height  82.0
set pulse_gen_chan_y  27.8
set pulse_gen_pitch   0.72
set pulse_gen_nrow    26.9
set pulse_gen_prow    53.1

# Channel tracks, bottom to top. Bottom plate nets run under the small MIMs,
# top plate nets just above them. Nets of the nfet row alone sit low and those
# of the pfet row alone sit high, so that fewer columns cross.
set pulse_gen_tracks {
    VSS trim0_plate trim1_plate IB ramp_source aoi2_stack nand1_stack ON ONB
    MID MIDB CLK SETTLE RANGE TRIM1 TRIM0 closed_b settle_b range_b RSTB RST
    closed_late timer ramp settle_late range_late range_b_late kick_b hold
    aoi1_pull_up nor1_stack charge_settle charge_rise charge_fall VSS_top
}

proc pulse_gen_track {net} {
    global pulse_gen_tracks pulse_gen_chan_y pulse_gen_pitch
    set index [lsearch -exact $pulse_gen_tracks $net]
    if {$index < 0} {error "pulse_gen: no track for $net"}
    expr {$pulse_gen_chan_y + $index * $pulse_gen_pitch}
}

# Track extents grow as terminals land on them; tracks are drawn last.
proc pulse_gen_reach {net x} {
    global pulse_gen_span
    if {![info exists pulse_gen_span($net)]} {
        set pulse_gen_span($net) [list $x $x]
    }
    lassign $pulse_gen_span($net) x1 x2
    set pulse_gen_span($net) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
}

# Metal1 column, kept in a list for the overlap check at the end
proc pulse_gen_column {net x y1 y2} {
    global pulse_gen_columns
    set lo [expr {min($y1, $y2)}]
    set hi [expr {max($y1, $y2)}]
    rect metal1 [expr {$x - 0.13}] $lo [expr {$x + 0.13}] $hi
    lappend pulse_gen_columns [list $net $x $lo $hi]
}

proc pulse_gen_via1 {x y} {
    rect m2contact [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Metal1 column from y to the net's track, via1 on the track
proc pulse_gen_drop {net x y} {
    set ty [pulse_gen_track $net]
    set end [expr {$ty > $y ? $ty + 0.23 : $ty - 0.23}]
    pulse_gen_column $net $x $y $end
    pulse_gen_via1 $x $ty
    pulse_gen_reach $net $x
}

proc pulse_gen_rail {kind} {
    global pulse_gen_height
    if {$kind eq "nfet"} {return 3.0}
    expr {$pulse_gen_height - 3.0}
}

# One transistor of a row. Source and drain jog out to columns over the guard
# ring, clear of the gate pad; the gate leaves from the pad on the channel side.
proc pulse_gen_fet {name kind w l xc edge left gate right} {
    if {$kind eq "nfet"} {
        set dir 1
        set rail VSS
        set ring 0.87
        set pad 0.275
    } else {
        set dir -1
        set rail VDD
        set ring 0.915
        set pad 0.32
    }
    set yc [expr {$edge - $dir * ($w / 2.0 + $ring)}]
    device $name sky130_fd_pr__${kind}_01v8 $xc $yc w $w l $l nf 1
    set rail_y [pulse_gen_rail $kind]
    set tied 0

    foreach side {-1 1} net [list $left $right] {
        set inner [expr {$xc + $side * ($l / 2.0 + 0.03)}]
        set outer [expr {$xc + $side * ($l / 2.0 + 0.845)}]
        set x [expr {$xc + $side * ($l / 2.0 + 0.715)}]
        rect metal1 [expr {min($inner, $outer)}] [expr {$yc - 0.13}] \
            [expr {max($inner, $outer)}] [expr {$yc + 0.13}]
        if {$net eq $rail} {
            pulse_gen_column $net $x [expr {$yc + $dir * 0.2}] $rail_y
            mcon_at $x $yc
            set tied 1
        } else {
            pulse_gen_drop $net $x $yc
        }
    }

    pulse_gen_drop $gate $xc [expr {$yc + $dir * ($w / 2.0 + $pad)}]

    # The unused gate pad of a 0.35 um gate is under the metal1 minimum area.
    if {$l < 0.5} {
        set y1 [expr {$yc - $dir * ($w / 2.0 + $pad - 0.115)}]
        set y2 [expr {$yc - $dir * ($w / 2.0 + $pad + 0.215)}]
        rect metal1 [expr {$xc - 0.155}] [expr {min($y1, $y2)}] [expr {$xc + 0.155}] [expr {max($y1, $y2)}]
    }

    # body tie at the ring corner for devices with neither end on the rail
    if {!$tied} {
        set x [expr {$xc - $l / 2.0 - 0.715}]
        set y [expr {$yc - $dir * ($w / 2.0 + $ring - 0.085)}]
        mcon_at $x $y
        pulse_gen_column $rail $x [expr {$y + $dir * 0.2}] $rail_y
    }
}

# Snake resistor with both ends at the bottom, contacts added on the ends
proc pulse_gen_res {name x y left right} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name \
        l 25.23 nx 12 snake 1 guard 0
    select cell $name
    move e [u $x]
    move n [u $y]
    select clear
    foreach dx {0.175 9.305} net [list $left $right] {
        set xe [expr {$x + $dx}]
        rect metal1 [expr {$xe - 0.205}] [expr {$y + 0.15}] [expr {$xe + 0.205}] [expr {$y + 2.0}]
        rect mcon [expr {$xe - 0.085}] [expr {$y + 0.3}] [expr {$xe + 0.085}] [expr {$y + 1.9}]
        pulse_gen_drop $net $xe [expr {$y + 1.0}]
    }
}

# MIM unit placed by the lower-left corner of its metal3 bottom plate.
# Returns the plate's centre.
proc pulse_gen_mim {name w x y} {
    set xc [expr {$x + $w / 2.0 + 0.93}]
    set yc [expr {$y + $w / 2.0 + 0.2}]
    device $name sky130_fd_pr__cap_mim_m3_1 $xc $yc w $w l $w
    list $xc $yc
}

# Top plate tab in metal4 out to a metal3 island on the net's track, with
# via3 and via2 side by side. The island must clear every bottom plate by
# 1.2 um, so it sits above or below the MIM rather than in the gap.
proc pulse_gen_top_drop {net x y_plate} {
    set ty [pulse_gen_track $net]
    rect metal3 [expr {$x - 0.85}] [expr {$ty - 0.25}] [expr {$x + 0.25}] [expr {$ty + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
    rect m3contact [expr {$x - 0.76}] [expr {$ty - 0.16}] [expr {$x - 0.44}] [expr {$ty + 0.16}]
    rect metal4 [expr {$x - 0.25}] [expr {min($ty - 0.25, $y_plate)}] \
        [expr {$x + 0.25}] [expr {max($ty + 0.25, $y_plate)}]
    pulse_gen_reach $net [expr {$x - 0.6}]
}

# Via2 from the bottom plate onto a track, in the margin right of the capm
proc pulse_gen_bottom_drop {net w xc} {
    set ty [pulse_gen_track $net]
    set x [expr {$xc + $w / 2.0 - 0.14}]
    rect m3contact [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
    pulse_gen_reach $net $x
}

proc pulse_gen_port_top {net x} {
    global pulse_gen_height
    set top [expr {$pulse_gen_height - 1.5}]
    pulse_gen_drop $net $x [expr {$top - 3.75}]
    pulse_gen_via1 $x [expr {$top - 4.0}]
    rect metal2 [expr {$x - 0.13}] [expr {$top - 4.23}] [expr {$x + 0.13}] $top
    pin $net metal2 [expr {$x - 0.3}] [expr {$top - 0.6}] [expr {$x + 0.3}] $top
}

proc pulse_gen_port_bottom {net x} {
    pulse_gen_drop $net $x 4.05
    pulse_gen_via1 $x 4.3
    rect metal2 [expr {$x - 0.13}] 1.5 [expr {$x + 0.13}] 4.53
    pin $net metal2 [expr {$x - 0.3}] 1.5 [expr {$x + 0.3}] 2.1
}

# Device pitch in whole 3 um steps; the pfet row is offset by half a step so
# its columns fall between those of the nfet row.
proc pulse_gen_step {last l} {
    expr {3.0 * ceil(($last / 2.0 + $l / 2.0 + 2.1) / 3.0)}
}

proc draw_pulse_gen {} {
    global pulse_gen_width pulse_gen_height pulse_gen_nrow pulse_gen_prow
    global pulse_gen_span pulse_gen_columns pulse_gen_tracks
    array unset pulse_gen_span
    set pulse_gen_columns {}
    set right [expr {$pulse_gen_width - 1.5}]
    set top [expr {$pulse_gen_height - 1.5}]

    # ============================================================ rails
    pin VSS metal1 1.5 1.5 $right 3.0
    pin VDD metal1 1.5 [expr {$top - 1.5}] $right $top
    # both VSS tracks strapped to the rail at the left end
    pulse_gen_column VSS 2.8 3.0 [expr {[pulse_gen_track VSS_top] + 0.23}]
    pulse_gen_via1 2.8 [pulse_gen_track VSS]
    pulse_gen_via1 2.8 [pulse_gen_track VSS_top]
    pulse_gen_reach VSS 2.8
    pulse_gen_reach VSS_top 2.8

    # ============================================================ reset stack
    # MR7..MR14 in series and MR15 beside them, piled with shared guard rings.
    # The pile snakes: each pair joins on alternate ends.
    set xc 13.5
    set half 8.0
    set chain {
        MR7  hold   stack1
        MR8  stack2 stack1
        MR9  stack2 stack3
        MR10 stack4 stack3
        MR11 stack4 stack5
        MR12 stack6 stack5
        MR13 stack6 stack7
        MR14 VSS    stack7
        MR15 VSS    timer
    }
    set k 0
    set ys {}
    foreach {name left rgt} $chain {
        set yc [expr {$pulse_gen_nrow - 1.37 - $k * 2.57}]
        lappend ys $yc
        device $name sky130_fd_pr__nfet_01v8 $xc $yc w 1 l 16 nf 1
        rect metal1 [expr {$xc - $half - 0.845}] [expr {$yc - 0.13}] [expr {$xc - $half - 0.03}] [expr {$yc + 0.13}]
        set reach [expr {$name eq "MR15" ? 1.345 : 0.845}]
        rect metal1 [expr {$xc + $half + 0.03}] [expr {$yc - 0.13}] [expr {$xc + $half + $reach}] [expr {$yc + 0.13}]
        incr k
    }
    set xl [expr {$xc - $half - 0.715}]
    set xr [expr {$xc + $half + 0.715}]
    for {set k 0} {$k < 7} {incr k} {
        set x [expr {$k % 2 == 0 ? $xr : $xl}]
        pulse_gen_column stack$k $x [lindex $ys $k] [lindex $ys [expr {$k + 1}]]
    }
    pulse_gen_drop hold $xl [lindex $ys 0]
    pulse_gen_column VSS $xl [expr {[lindex $ys 7] + 0.2}] 3.0
    mcon_at $xl [lindex $ys 7]
    mcon_at $xl [lindex $ys 8]
    pulse_gen_drop timer [expr {$xr + 0.5}] [lindex $ys 8]
    # gate spine over every gate pad
    pulse_gen_drop IB $xc [expr {[lindex $ys 8] - 0.775}]

    # ============================================================ nfet row
    set x 25.0
    set last 0.0
    set nfets {
        MB1  2    4   VSS          IB          IB
        MT3  2    4   ramp_source  IB          VSS
        MT2  0.42 0.5 ramp         CLK         ramp_source
        MT5  0.42 0.5 trim0_plate  TRIM0       VSS
        MT7  0.42 0.5 trim1_plate  TRIM1       VSS
        MN1  0.84 0.5 closed_b     CLK         aoi2_stack
        MN2  0.84 0.5 aoi2_stack   ramp        VSS
        MN3  0.42 0.5 closed_b     SETTLE      VSS
        MN4  0.42 0.5 ON           closed_b    VSS
        MN5  0.42 0.5 ON           closed_late VSS
        MN6  0.42 0.5 ONB          ON          VSS
        ports -    -   -            -           -
        MN7  0.84 0.5 MIDB         closed_b    nand1_stack
        MN8  0.84 0.5 nand1_stack  closed_late VSS
        MN9  0.42 0.5 MID          MIDB        VSS
        MN10 0.42 0.5 settle_b     SETTLE      VSS
        MN11 0.42 0.5 range_b      RANGE       VSS
        MN12 0.42 1   RSTB         hold        VSS
        MN13 0.42 0.5 RST          RSTB        VSS
        MK2  0.42 1   kick_b       timer       VSS
    }
    foreach {name w l left gate rgt} $nfets {
        if {$name eq "ports"} {
            # T-switch drives leave together through the bottom edge
            set px [expr {$x + 1.65}]
            foreach net {ON ONB MID MIDB} {
                pulse_gen_port_bottom $net $px
                set px [expr {$px + 0.8}]
            }
            set x [expr {$x + 3.0}]
            set last 0.5
            continue
        }
        set x [expr {$x + [pulse_gen_step $last $l]}]
        pulse_gen_fet $name nfet $w $l $x $pulse_gen_nrow $left $gate $rgt
        set last $l
    }

    # ============================================================ input ports
    set x 5.6
    foreach net {CLK SETTLE RANGE TRIM1 TRIM0 IB} {
        pulse_gen_port_top $net $x
        set x [expr {$x + 0.8}]
    }

    # ============================================================ pfet row
    set x 14.5
    set well_x -1.0
    set last 0.0
    set pfets {
        MT1  0.42 2    ramp          CLK          VDD
        MT4  0.42 0.5  trim0_plate   TRIM0        ramp
        MT6  0.42 0.5  trim1_plate   TRIM1        ramp
        MP1  1.68 0.5  VDD           CLK          aoi1_pull_up
        MP2  1.68 0.5  aoi1_pull_up  ramp         VDD
        MP3  1.68 0.5  closed_b      SETTLE       aoi1_pull_up
        MP4  1.26 0.5  VDD           closed_b     nor1_stack
        MP5  1.26 0.5  nor1_stack    closed_late  ON
        MP6  0.84 0.5  ONB           ON           VDD
        MP7  0.84 0.5  MIDB          closed_b     VDD
        MP8  0.84 0.5  VDD           closed_late  MIDB
        MP9  0.84 0.5  MID           MIDB         VDD
        MP10 0.84 0.5  settle_b      SETTLE       VDD
        MP11 0.84 0.5  range_b       RANGE        VDD
        MR1  5    0.35 VDD           settle_late  charge_settle
        MR2  5    0.35 charge_settle settle_b     timer
        MR3  5    0.35 VDD           range_late   charge_rise
        MR4  5    0.35 charge_rise   range_b      timer
        MR5  5    0.35 VDD           range_b_late charge_fall
        MR6  5    0.35 charge_fall   RANGE        timer
        MP12 0.84 1    RSTB          hold         VDD
        MP13 0.84 0.5  RST           RSTB         VDD
        MK1  0.84 1    kick_b        timer        VDD
        MK3  4    0.35 VDD           kick_b       hold
    }
    foreach {name w l left gate rgt} $pfets {
        set x [expr {$x + [pulse_gen_step $last $l]}]
        pulse_gen_fet $name pfet $w $l $x $pulse_gen_prow $left $gate $rgt
        # close the gap between neighbouring wells, under the 1.27 um spacing
        set edge [expr {$x - $l / 2.0 - 0.98}]
        set well_top [expr {$pulse_gen_prow + $w + 2.01}]
        if {$well_x > 0} {
            rect nwell [expr {$well_x - 0.01}] [expr {$pulse_gen_prow - 0.18}] \
                [expr {$edge + 0.01}] [expr {min($well_top, $last_top)}]
        }
        set well_x [expr {$x + $l / 2.0 + 0.98}]
        set last_top $well_top
        set last $l
    }

    # ============================================================ resistors
    # 300 um each as a 12-segment snake; Magic extracts 300 um at l 25.23.
    set x 98.5
    foreach {name left rgt} {
        RG1 closed_b  closed_late
        RD1 SETTLE    settle_late
        RD2 RANGE     range_late
        RD3 range_b   range_b_late
    } {
        pulse_gen_res $name $x [expr {$pulse_gen_prow + 0.2}] $left $rgt
        set x [expr {$x + 11.5}]
    }

    # ============================================================ small MIMs
    # Over the channel's low tracks, top plate islands above each MIM.
    # CT2..CT4 are equal units in one row, same orientation, beside CT1.
    set x 3.0
    set y 27.5
    foreach {name w top bottom} {
        CT1 13.84 ramp         VSS
        CT2 7.45  ramp         trim0_plate
        CT3 7.45  ramp         trim1_plate
        CT4 7.45  ramp         trim1_plate
        CG1 10    closed_late  VSS
        CD1 14    settle_late  VSS
        CD2 14    range_late   VSS
        CD3 14    range_b_late VSS
        CR1 12    timer        VSS
    } {
        lassign [pulse_gen_mim $name $w $x $y] cx cy
        pulse_gen_top_drop $top [expr {$cx - 0.73}] [expr {$cy + $w / 2.0 - 1.0}]
        pulse_gen_bottom_drop $bottom $w $cx
        set x [expr {$x + $w + 1.86 + 1.3}]
    }

    # ============================================================ CR2
    # Four 25 um units over the pfet row; plates merged across the gaps.
    set x 12.0
    set y [expr {$pulse_gen_prow + 0.9}]
    for {set k 0} {$k < 4} {incr k} {
        lassign [pulse_gen_mim CR2_$k 25 $x $y] cx cy
        if {$k > 0} {
            rect metal3 [expr {$x - 1.0}] $y $x [expr {$y + 25.4}]
        }
        pulse_gen_top_drop hold [expr {$cx - 6.0}] [expr {$cy - 5.0}]
        # bottom plate down to the upper VSS track
        set vy [pulse_gen_track VSS_top]
        set vx [expr {$cx + 8.0}]
        rect metal3 [expr {$vx - 0.3}] [expr {$vy - 0.25}] [expr {$vx + 0.3}] [expr {$y + 0.5}]
        rect m3contact [expr {$vx - 0.16}] [expr {$vy - 0.16}] [expr {$vx + 0.16}] [expr {$vy + 0.16}]
        pulse_gen_reach VSS_top $vx
        set x [expr {$x + 25.0 + 1.86 + 1.0}]
    }

    # ============================================================ tracks
    set left_port {RST RSTB}
    foreach net $pulse_gen_tracks {
        if {![info exists pulse_gen_span($net)]} continue
        lassign $pulse_gen_span($net) x1 x2
        set y [pulse_gen_track $net]
        if {$net in $left_port} {
            set x1 1.5
            pin $net metal2 1.5 [expr {$y - 0.25}] 2.1 [expr {$y + 0.25}]
        } else {
            set x1 [expr {$x1 - 0.3}]
        }
        rect metal2 $x1 [expr {$y - 0.16}] [expr {$x2 + 0.3}] [expr {$y + 0.16}]
    }

    # ============================================================ check
    # Columns of different nets must not touch; report any that do.
    set n [llength $pulse_gen_columns]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $pulse_gen_columns $i] net1 x1 lo1 hi1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $pulse_gen_columns $j] net2 x2 lo2 hi2
            if {$net1 eq $net2} continue
            if {abs($x1 - $x2) < 0.4 && $lo1 < $hi2 + 0.14 && $lo2 < $hi1 + 0.14} {
                puts "pulse_gen: columns $net1 and $net2 meet at x $x1 $x2"
            }
        }
    }
}

# ================================================================ assembly

proc block {cell} {
    load $cell -silent
    set ::drawing $cell
    draw_$cell
    select top cell
    set ::bbox($cell) [box values]
}

# The block's own origin at x y of servo_core
proc place {cell x y} {
    lassign $::bbox($cell) x1 y1
    box [expr {[u $x] + $x1}] [expr {[u $y] + $y1}] [expr {[u $x] + $x1}] [expr {[u $y] + $y1}]
    getcell $cell
    set ::origin($cell) [list $x $y]
}

# Centre of a block's port pad in servo_core
proc pad {cell name} {
    lassign $::pads($cell/$name) x1 y1 x2 y2
    lassign $::origin($cell) x y
    list [expr {$x + ($x1 + $x2) / 2.0}] [expr {$y + ($y1 + $y2) / 2.0}]
}

# A block's port pad, moved into servo_core
proc outline {cell name} {
    lassign $::pads($cell/$name) x1 y1 x2 y2
    lassign $::origin($cell) x y
    list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

block ota_integ
block tswitch
block dcr_res
block pulse_gen

load servo_core -silent
set ::drawing servo_core

# ---------------------------------------------------------------- floorplan
# The T-switch sits between the integrator and the resistor, level with
# the integrator's inputs, so sumi is 6 um of metal2 with VCM beside it.
place ota_integ  0.0    0.0
place tswitch    110.0  34.83
place dcr_res    125.5  0.0
place pulse_gen  0.0    60.0

# ---------------------------------------------------------------- sumi and VCM
wire metal2 0.5 {*}[pad ota_integ INN] {*}[pad tswitch SUMI]
lassign [pad ota_integ INP] x y
wire metal2 0.5 $x $y 108.0 $y 108.0 41.25 {*}[pad tswitch VCM]

# ---------------------------------------------------------------- resistor end
lassign [pad tswitch A] x y
lassign [pad dcr_res B] xb yb
wire metal2 0.5 $x $y 124.0 $y 124.0 $yb $xb $yb

# ---------------------------------------------------------------- switch drive
# Down from the pulse generator on metal2, across on metal3 above the
# T-switch, and down again onto its gate pads, clear of sumi and the
# resistor's end.
set level 58.5
foreach net {ON ONB MID MIDB} {
    lassign [pad pulse_gen $net] xp yp
    lassign [pad tswitch $net] xt yt
    wire metal2 0.3 $xp $yp $xp $level
    stack via2 $xp $level
    wire metal3 0.4 $xp $level $xt $level
    stack via2 $xt $level
    wire metal2 0.3 $xt $level $xt $yt
    set level [expr {$level - 1.2}]
}

# ---------------------------------------------------------------- supplies
# VSS joins the lower rails and comes up the right side to the pulse
# generator; VDD goes up the left side.
wire metal1 0.41 105.0 1.705 128.0 1.705
wire metal1 1.0 112.5 36.6 112.5 1.7
wire metal1 1.0 146.0 1.705 148.8 1.705 148.8 62.25 144.0 62.25
wire metal1 1.0 105.0 49.85 109.0 49.85 109.0 44.08 112.0 44.08
wire metal1 1.0 2.0 49.85 -1.0 49.85 -1.0 139.75 2.0 139.75

# ---------------------------------------------------------------- integrator bias
lassign [pad ota_integ IB] x y
wire metal2 0.5 $x $y $x 55.5 0.5 55.5

# ---------------------------------------------------------------- ports
pin VFILT  metal2 {*}[outline dcr_res A]
pin SUMI   metal2 106.5 37.4 107.5 37.9
pin VINT   metal2 {*}[outline ota_integ OUT]
pin VCM    metal2 106.0 38.4 107.0 38.9
pin CLK    metal2 {*}[outline pulse_gen CLK]
pin SETTLE metal2 {*}[outline pulse_gen SETTLE]
pin RANGE  metal2 {*}[outline pulse_gen RANGE]
pin TRIM1  metal2 {*}[outline pulse_gen TRIM1]
pin TRIM0  metal2 {*}[outline pulse_gen TRIM0]
pin IINT   metal2 0.25 55.25 1.0 55.75
pin IPG    metal2 {*}[outline pulse_gen IB]
pin RST    metal2 {*}[outline pulse_gen RST]
pin RSTB   metal2 {*}[outline pulse_gen RSTB]
pin VDD    metal1 {*}[outline ota_integ VDD]
pin VSS    metal1 {*}[outline ota_integ VSS]

# ---------------------------------------------------------------- output
select top cell
lassign [lmap value [box values] {expr {$value / 200.0}}] x1 y1 x2 y2
puts [format "servo_core outline %.2f x %.2f um, %.0f um2" \
    [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
file mkdir build/layout
gds write build/layout/servo_core.gds
quit -noprompt
