# ---------------------------------------------------------------- tswitch

# via1 with 0.05 um of metal1 and metal2 around it
proc tswitch_via {x y} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# mcon on a guard ring strip
proc tswitch_mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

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
            tswitch_mcon [expr {$x + $dx}] [expr {$yn - 1.13}]
        }
    }
    rect metal1 $left [expr {$top - 0.5}] $right $top
    foreach x [list $x3 $x1] {
        foreach dx {-0.6 0.6} {
            rect li [expr {$x + $dx - 0.085}] [expr {$yp + 1.57}] [expr {$x + $dx + 0.085}] $top
            tswitch_mcon [expr {$x + $dx}] [expr {$top - 0.25}]
        }
    }

    # SUMI
    # S2 source is the only diffusion on SUMI, and the wire leaves left at
    # once, below VCM and clear of the gate lines.
    rect metal1 $left [expr {$row2 - 0.25}] [expr {$x2 - 0.105}] [expr {$row2 + 0.25}]

    # S2 well tie to VCM
    # The n-tap ring around S2 is the SUMI guard ring. Its well sits at VCM,
    # so the S2 drain junction sees only the integrator offset.
    tswitch_mcon [expr {$x2 - 0.5}] [expr {$yn + 0.905}]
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
    tswitch_via [expr {$x2 + 0.45}] $row2
    rect metal2 [expr {$x2 + 0.45}] [expr {$row2 - 0.15}] $xt [expr {$row2 + 0.15}]
    tswitch_via $xt $row2

    # A
    set xa [expr {$x1 + 1.3}]
    rect metal1 [expr {$xa - 0.15}] [expr {$rown - 0.25}] [expr {$xa + 0.15}] [expr {$rowp + 0.25}]
    foreach y [list $rown $rowp] {
        rect metal1 [expr {$x1 + 0.105}] [expr {$y - 0.25}] [expr {$xa + 0.15}] [expr {$y + 0.25}]
    }
    rect metal1 $xa [expr {$rown - 0.25}] $right [expr {$rown + 0.25}]
    tswitch_via [expr {$right - 0.25}] $rown

    # Gate lines
    # The NMOS lines step 0.8 um right to pass the PMOS gate above them.
    foreach x [list $x3 $x1] {
        tswitch_via $x [expr {$yn + 0.685}]
        rect metal2 $x [expr {$yn + 0.535}] [expr {$x + 0.95}] [expr {$yn + 0.835}]
        rect metal2 [expr {$x + 0.65}] [expr {$yn + 0.535}] [expr {$x + 0.95}] $top
        tswitch_via $x [expr {$yp + 1.205}]
        rect metal2 [expr {$x - 0.15}] [expr {$yp + 1.205}] [expr {$x + 0.15}] $top
    }

    # ONB to S2
    # The S2 gate is fed from the top and joined to the S1P line on metal1
    # under the VDD rail, so no gate line runs along SUMI.
    set yj [expr {$yp + 2.05}]
    tswitch_via $x2 [expr {$yn + 0.455}]
    rect metal2 [expr {$x2 - 0.15}] [expr {$yn + 0.455}] [expr {$x2 + 0.15}] $yj
    tswitch_via $x2 $yj
    tswitch_via $x1 $yj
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
