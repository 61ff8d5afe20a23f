# ---------------------------------------------------------------- dcr_res

# via1 with 0.05 um of metal1 and metal2 around it
proc dcr_res_via {x y} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc dcr_res_mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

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
        dcr_res_mcon $x $ring
    }

    # Dummies shorted to VSS
    # Both ends go to the guard ring, so LVS drops them.
    foreach x [list [lindex $xs 0] [lindex $xs end]] {
        rect metal1 [expr {$x - 0.125}] $bottom [expr {$x + 0.125}] [expr {$cy - $tail}]
        dcr_res_mcon $x [expr {2 * $cy - $ring}]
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
    dcr_res_via $xb $yend
    dcr_res_via $xa $yend
    rect metal2 $left [expr {$yend - 0.15}] $xb    [expr {$yend + 0.15}]
    rect metal2 $xa   [expr {$yend - 0.15}] $right [expr {$yend + 0.15}]

    # Ports
    pin A   metal2 [expr {$right - 0.5}] [expr {$yend - 0.25}] $right [expr {$yend + 0.25}]
    pin B   metal2 $left [expr {$yend - 0.25}] [expr {$left + 0.5}] [expr {$yend + 0.25}]
    pin VSS metal1 $left $bottom $right [expr {$ring + 0.145}]
}
