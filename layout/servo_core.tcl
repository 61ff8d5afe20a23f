# ============================================================================
# servo_core.tcl   servo core drawn from the kit's device generators
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/servo_core.tcl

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

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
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
