# drawing procs shared by the block scripts, which source it from the project root

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# A kit transistor placed by its diffusion: gate centred at x, diffusion's lower edge
# at bottom, gate contact above it when top is 1. The kit's PCell has its origin
# outside the diffusion, further out for a pmos, whose cell holds its well.
proc place_mos {name device w l x bottom top} {
    if {[string match *pfet* $device]} {
        set llx [expr {$x - $l / 2 - 0.47}]
        set lly [expr {$bottom - ($top ? 0.31 : 0.5)}]
    } else {
        set llx [expr {$x - $l / 2 - 0.29}]
        set lly [expr {$bottom - ($top ? 0.13 : 0.44)}]
    }
    box $llx $lly $llx $lly
    magic::gencell sky130::$device $name w $w l $l nf 1 guard 0 topc $top botc [expr {!$top}]
    select clear
}
