# run from the project root by make gds
source layout/draw.tcl
file mkdir build/layout
cd build/layout

# a cell saved by an earlier run names generated devices that were never written
file delete -force dac.mag
load dac
units microns
snap internal

# narrow m1 pads, so that a via fits on a drain or gate wire beside its neighbour
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# place a kit transistor by its diffusion: x is the gate's centre, edge the diffusion
# edge on the gate contact's side, toward +1 with that contact above the diffusion
proc mos {name model w l x edge toward} {
    set bottom [expr {$toward > 0 ? $edge - $w : $edge}]
    place_mos $name sky130_fd_pr__${model}_01v8 $w $l $x $bottom [expr {$toward > 0}]
}

# reference tree: a branch from each leg's source, pairs joined at a first split and
# the pairs at a second one in the centre. Every leg's path has the same length and width.
proc tree {sources tip split join root} {
    lassign $sources a b c d
    set left [expr {($a + $b) / 2.0}]
    set right [expr {($c + $d) / 2.0}]
    set centre [expr {($left + $right) / 2.0}]
    foreach x $sources {
        vwire m2 $x $tip $split
    }
    hwire m2 $split $a $b 0.4
    hwire m2 $split $c $d 0.4
    vwire m2 $left $split $join
    vwire m2 $right $split $join
    hwire m2 $join $left $right 0.4
    vwire m2 $centre $join $root
    return $centre
}

# floorplan: buffers on the left, the legs in one row to their right. Gate joins,
# drain wires and the gp and gn buses run in the channel between nmos and pmos.
set l 0.15
set leg_wp 16
set leg_wn 5.4
set vss_rail 0.6
set n_top 7.0
set p_bot 10.0
set out_level 7.9
set bus_level(gn) 8.6
set bus_level(gp) 9.2
set link_level 8.6
set vdd_rail 17.7
set tap_rail 27.0
set pin_bottom 1.7
set pitch 2.0
set centre 16.2
set right 22.5
set top 28.4

# pmos over nmos with the gates joined across the channel. The drains step right
# to clear the gate pads, and one wire joins them.
proc column {name x wp wn} {
    global l n_top p_bot
    mos x${name}P pfet $wp $l $x $p_bot -1
    mos x${name}N nfet $wn $l $x $n_top 1
    rect m1 [expr {$x - 0.145}] [expr {$n_top + 0.16}] [expr {$x + 0.145}] [expr {$p_bot - 0.205}]
    rect m1 [expr {$x + 0.105}] [expr {$n_top - 0.3}] [expr {$x + 0.56}] $n_top
    rect m1 [expr {$x + 0.105}] $p_bot [expr {$x + 0.56}] [expr {$p_bot + 0.3}]
    rect m1 [expr {$x + 0.3}] [expr {$n_top - 0.3}] [expr {$x + 0.56}] [expr {$p_bot + 0.3}]
}
proc drain_x {x} { return [expr {$x + 0.43}] }
proc source_x {x} { return [expr {$x - 0.22}] }

# tap strip under an m1 rail
proc tap_rail {kind x1 x2 y} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    rect $diffusion $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $contact [expr {$x1 + 0.15}] [expr {$y - 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.15}]
    rect li $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.1}] [expr {$x2 - 0.2}] [expr {$y + 0.1}]
    rect m1 [expr {$x1 - 0.3}] [expr {$y - 0.4}] [expr {$x2 + 0.3}] [expr {$y + 0.4}]
}

# buffers: q to qi to gp, qb to qbi to gn
set buffers {
    {MBQ1 1.5 1.2 0.5} {MBQ2 3.5 6.7 2.7} {MBQB1 5.5 1.2 0.5} {MBQB2 7.5 6.7 2.7}
}
foreach buffer $buffers {
    lassign $buffer name x wp wn
    column $name $x $wp $wn
    vwire m1 [source_x $x] [expr {$p_bot + $wp}] [expr {$vdd_rail - 0.4}] 0.23
    vwire m1 [source_x $x] [expr {$vss_rail + 0.4}] [expr {$n_top - $wn}] 0.23
    set gate_x($name) $x
}

# qi and qbi
foreach {first second} {MBQ1 MBQ2 MBQB1 MBQB2} {
    rect m1 [expr {$gate_x($first) + 0.3}] [expr {$link_level - 0.15}] $gate_x($second) [expr {$link_level + 0.15}]
}

# inputs on m3 from the first stages' gates
foreach {net name} {q MBQ1 qb MBQB1} {
    set x $gate_x($name)
    via1 $x $out_level
    via2 $x $out_level
    vwire m3 $x $pin_bottom $out_level 0.3
    set terminal($net) $x
}

# gate buses across the whole leg row
set dummy_left [expr {$centre - 2.5 * $pitch}]
set dummy_right [expr {$centre + 2.5 * $pitch}]
foreach {net name} {gp MBQ2 gn MBQB2} {
    set x [drain_x $gate_x($name)]
    via1 $x $bus_level($net)
    hwire m2 $bus_level($net) $x $dummy_right
}

# legs, each drawn and wired alike
set legs {d1p d1n d2p d2n}
set index 0
foreach leg $legs {
    set x [expr {$centre + ($index - 1.5) * $pitch}]
    column $leg $x $leg_wp $leg_wn
    via1 [source_x $x] [expr {$p_bot + $leg_wp - 0.2}]
    via1 [source_x $x] [expr {$n_top - $leg_wn + 0.2}]
    lappend sources [source_x $x]
    via1 [drain_x $x] $out_level
    via2 [drain_x $x] $out_level
    vwire m3 [drain_x $x] $pin_bottom $out_level 0.3
    set terminal($leg) [drain_x $x]
    set gate_x($leg) $x
    incr index
}

# gates of the d1 legs
via1 $gate_x(d1p) $bus_level(gp)
via1 $gate_x(d1n) $bus_level(gn)

# gates of the d2 legs
via1 $gate_x(d2p) $bus_level(gn)
via1 $gate_x(d2n) $bus_level(gp)

# row-end dummies on the vrefp tap rail and the vss rail
foreach x [list $dummy_left $dummy_right] side {left right} {
    mos xdummy${side}P pfet $leg_wp $l $x $p_bot -1
    mos xdummy${side}N nfet $leg_wn $l $x $n_top 1
    foreach strip [list [source_x $x] [expr {$x + 0.22}]] {
        vwire m1 $strip [expr {$p_bot + $leg_wp}] [expr {$tap_rail - 0.4}] 0.23
        vwire m1 $strip [expr {$vss_rail + 0.4}] [expr {$n_top - $leg_wn}] 0.23
    }
    rect m1 [expr {$x - 0.335}] [expr {$p_bot - 0.435}] [expr {$x + 0.335}] [expr {$p_bot + 0.3}]
    rect m1 [expr {$x - 0.335}] [expr {$n_top - 0.3}] [expr {$x + 0.335}] [expr {$n_top + 0.39}]
}

# reference trees
set tree_x [tree $sources [expr {$p_bot + $leg_wp - 0.2}] $tap_rail 27.8 $top]
tree $sources [expr {$n_top - $leg_wn + 0.2}] 1.4 0.6 0

# legs' well on vrefp, tapped at the root of its tree, and the buffers' well on vdd.
# The legs' pmos reach further than the 15 um that latch-up allows from the top tap,
# so the well is tapped down both sides too, outside the dummies to keep the legs alike.
set leg_well_left [expr {$dummy_left - 1.265}]
set leg_well_right [expr {$dummy_right + 1.265}]
rect nwell $leg_well_left [expr {$p_bot - 0.5}] $leg_well_right [expr {$tap_rail + 0.8}]
tap_rail n [expr {$leg_well_left + 0.4}] [expr {$leg_well_right - 0.4}] $tap_rail
foreach edge [list [expr {$leg_well_left + 0.2}] [expr {$leg_well_right - 0.6}]] {
    rect nsd $edge $p_bot [expr {$edge + 0.4}] $tap_rail
    # the contact stops short of the rail's, whose cuts it would crowd
    rect nsc [expr {$edge + 0.1}] [expr {$p_bot + 0.1}] [expr {$edge + 0.3}] [expr {$tap_rail - 0.5}]
    rect li $edge $p_bot [expr {$edge + 0.4}] $tap_rail
}
via1 $tree_x $tap_rail
vwire m2 $tree_x $tap_rail 27.8

rect nwell 0.6 [expr {$p_bot - 0.5}] 8.6 [expr {$vdd_rail + 0.8}]
tap_rail n 1.0 8.2 $vdd_rail

# substrate taps
tap_rail p 0.3 [expr {$right - 0.3}] $vss_rail

# ports, in the schematic's order
set index 1
foreach net {q qb} {
    pin $net m3 [expr {$terminal($net) - 0.15}] $pin_bottom [expr {$terminal($net) + 0.15}] [expr {$pin_bottom + 0.5}] $index
    incr index
}
pin vrefp m2 [expr {$tree_x - 0.2}] [expr {$top - 0.5}] [expr {$tree_x + 0.2}] $top 3
pin vrefn m2 [expr {$tree_x - 0.2}] 0 [expr {$tree_x + 0.2}] 0.5 4
set index 5
foreach leg $legs {
    pin $leg m3 [expr {$terminal($leg) - 0.15}] $pin_bottom [expr {$terminal($leg) + 0.15}] [expr {$pin_bottom + 0.5}] $index
    incr index
}
pin vdd m1 0.7 [expr {$vdd_rail - 0.4}] 8.5 [expr {$vdd_rail + 0.4}] 9
pin vss m1 0 [expr {$vss_rail - 0.4}] $right [expr {$vss_rail + 0.4}] 10

select top cell
gds write dac.gds
quit -noprompt
