# ----------------------------------------------------------------- pulse_gen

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

proc pulse_gen_mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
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
            pulse_gen_mcon $x $yc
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
        pulse_gen_mcon $x $y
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
    pulse_gen_mcon $xl [lindex $ys 7]
    pulse_gen_mcon $xl [lindex $ys 8]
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
