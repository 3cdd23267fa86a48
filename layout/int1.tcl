# run from the project root by make gds
source layout/draw.tcl
file mkdir build/layout
cd build/layout

# a cell saved by an earlier run names generated devices that were never written
file delete -force int1.mag
load int1
units microns
snap internal

proc via1 {x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# one horizontal wire on layer from x1 to x2, width 0.3
proc hwire {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# place a kit transistor by its diffusion: x is the gate's centre, edge the diffusion
# edge on the gate contact's side, toward +1 with that contact above the diffusion
proc mos {name model w l x edge toward} {
    set bottom [expr {$toward > 0 ? $edge - $w : $edge}]
    set device [expr {$model eq "nfet" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8_lvt"}]
    place_mos $name $device $w $l $x $bottom [expr {$toward > 0}]
}

# substrate or well tap over the rectangle, contacted to li and m1 along its length
proc tap {kind x1 y1 x2 y2} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect li $x1 $y1 $x2 $y2
    rect mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect m1 $x1 $y1 $x2 $y2
}

# floorplan: the resistor bank and the INV1/2 rows side by side at the bottom, the load
# pmos over both, the load nmos at the top; C1 covers it all, its p columns on the left
# the load pmos row is the widest, its end dummies' wells on both edges
set axis 54.02
set left 0.0
set right [expr {2 * $axis}]
set ota_axis [expr {$right - 24.9}]
set vss_rail 0.5
set n1_edge 15.63
set track(sump) [expr {$n1_edge + 1.0}]
set track(sumn) [expr {$n1_edge + 1.8}]
set p1_edge [expr {$n1_edge + 2.65}]
set vdd_rail [expr {$p1_edge + 12.87 + 1.1}]
set p2_edge [expr {$vdd_rail + 1.1 + 27.86}]
set n2_edge [expr {$p2_edge + 2.75}]
set load_rail [expr {$n2_edge + 15.5 + 1.12}]
set n3_edge [expr {$load_rail + 1.1 + 15.42}]
set strap(otap) [expr {$axis - 0.6}]
set strap(otan) [expr {$axis + 0.6}]
set riser(sump) [expr {$axis - 1.45}]
set riser(sumn) [expr {$axis + 1.45}]
set row_left [expr {$axis - 51.9}]
set row_right [expr {$axis + 51.9}]
set well_left [expr {$axis - 54.02}]
set well_right [expr {$axis + 54.02}]
set ota_left [expr {$ota_axis - 24.9}]

# Every diffusion must lie within 15 um of a tap (LU.2, LU.3). The rails reach the
# INV1/2 rows, but the load rows are taller, so a strip runs along their gate side too.
set strip(p2) [expr {$p2_edge + 1.0}]
set strip(n2) [expr {$p2_edge + 1.9}]
set strip(n3) [expr {$n3_edge + 0.95}]

# rows with the sizes of cells/int1.spice, which LVS holds them to: {name width drain gate}.
# INV1/2 are common-centroid in both rows. Each load pair has its centroid on the
# axis, and the mirror image of every load finger is its partner in the other half.
set n1_row {
    {dummy 14.43} {INV1NA 14.43 otap sump} {INV2NA 14.43 otan sumn} {INV2NB 14.43 otan sumn} {INV1NB 14.43 otap sump} {dummy 14.43}
}
set p1_row {
    {dummy 12.87} {INV1PA 12.87 otap sump} {INV2PA 12.87 otan sumn} {INV2PB 12.87 otan sumn} {INV1PB 12.87 otap sump}
    {INV1PC 12.87 otap sump} {INV2PC 12.87 otan sumn} {INV2PD 12.87 otan sumn} {INV1PD 12.87 otap sump} {dummy 12.87}
}
set p2_row {
    {dummy 27.72} {INV4PA 27.72 otan otan} {INV3PA 27.86 otan otap} {INV6PA 27.86 otap otan} {INV5PA 27.72 otap otap}
    {INV5PB 27.72 otap otap} {INV6PB 27.86 otap otan} {INV3PB 27.86 otan otap} {INV4PB 27.72 otan otan}
    {INV5PC 27.72 otap otap} {INV6PC 27.86 otap otan} {INV3PC 27.86 otan otap} {INV4PC 27.72 otan otan}
    {INV4PD 27.72 otan otan} {INV3PD 27.86 otan otap} {INV6PD 27.86 otap otan} {INV5PD 27.72 otap otap} {dummy 27.72}
}
set n2_row {
    {dummy 15.5} {INV3NA 15.5 otan otap} {INV6NA 15.5 otap otan} {INV6NB 15.5 otap otan} {INV3NB 15.5 otan otap}
    {INV6NC 15.5 otap otan} {INV3NC 15.5 otan otap} {INV3ND 15.5 otan otap} {INV6ND 15.5 otap otan} {dummy 15.5}
}
set n3_row {
    {dummy 15.42} {INV4NA 15.42 otan otan} {INV5NA 15.42 otap otap} {INV5NB 15.42 otap otap} {INV4NB 15.42 otan otan}
    {INV5NC 15.42 otap otap} {INV4NC 15.42 otan otan} {INV4ND 15.42 otan otan} {INV5ND 15.42 otap otap} {dummy 15.42}
}

# one row about centre: sources run to the rail, drains drop onto the otap and otan buses
# inside the row, gates reach their track (the buses themselves in the load rows);
# dummies tie gate, source and drain to the rail, and to the row's tap strip if it has one
proc draw_row {row devices model l pitch centre edge toward rail tracks {reach ""}} {
    global bus ends
    set strip [expr {$edge + $toward * ($model eq "nfet" ? 0.275 : 0.32)}]
    set bus($row,otap) [expr {$edge - $toward * 0.35}]
    set bus($row,otan) [expr {$edge - $toward * 1.0}]
    set own [expr {$tracks eq ""}]
    if {$own} {
        set tracks [list otap $bus($row,otap) otan $bus($row,otan)]
    }
    set count [llength $devices]
    set i 0
    foreach device $devices {
        lassign $device name w drain gate
        set x [expr {$centre + ($i - ($count - 1) / 2.0) * $pitch}]
        set inner [expr {$x < $centre ? 1 : -1}]
        set source_x [expr {$x - $inner * ($l / 2 + 0.145)}]
        set drain_x [expr {$x + $inner * ($l / 2 + 0.145)}]
        set far [expr {$edge - $toward * $w}]
        mos [expr {$name eq "dummy" ? "xd$row$i" : "x$name"}] $model $w $l $x $edge $toward
        vwire m1 $source_x $rail $far 0.23
        if {$name eq "dummy"} {
            vwire m1 $drain_x $rail $far 0.23
            set outer_strip [expr {$edge + $toward * ($model eq "nfet" ? 0.39 : 0.435)}]
            rect m1 [expr {min($source_x, $x) - 0.115}] [expr {min($edge - $toward * 0.3, $outer_strip)}] \
                [expr {max($source_x, $x) + 0.115}] [expr {max($edge - $toward * 0.3, $outer_strip)}]
            if {$reach ne ""} {
                vwire m1 $source_x $edge $reach 0.23
            }
        } else {
            via1 $drain_x $bus($row,$drain)
            set track [dict get $tracks $gate]
            vwire m1 $x $strip $track 0.3
            via1 $x $track
            if {$own} {
                lappend ends($row,$gate) $x
            } else {
                lappend ends($gate) $x
            }
            lappend ends($row,$drain) $drain_x
        }
        incr i
    }
}

# The INV1/2 gate stubs of the two rows clear each other at 8.3 and 4.9 um pitch.
set tracks [list sump $track(sump) sumn $track(sumn)]
draw_row n1 $n1_row nfet 7.4 8.3 $ota_axis $n1_edge 1 $vss_rail $tracks
draw_row p1 $p1_row pfet 4.0 4.9 $ota_axis $p1_edge -1 $vdd_rail $tracks
draw_row p2 $p2_row pfet 5.1 6.0 $axis $p2_edge 1 $vdd_rail "" $strip(p2)
draw_row n2 $n2_row nfet 9.5 10.4 $axis $n2_edge -1 $load_rail "" $strip(n2)
draw_row n3 $n3_row nfet 9.5 10.4 $axis $n3_edge 1 $load_rail "" $strip(n3)

# buses to the m3 straps on the axis, between the two halves of C1
foreach net {otap otan} {
    set levels {}
    foreach row {n1 p1 p2 n2 n3} {
        set xs [concat $ends($row,$net) $strap($net)]
        hwire m2 $bus($row,$net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        via2 $strap($net) $bus($row,$net)
        lappend levels $bus($row,$net)
    }
    vwire m3 $strap($net) [expr {[tcl::mathfunc::min {*}$levels] - 0.25}] [expr {[tcl::mathfunc::max {*}$levels] + 0.25}] 0.5
}

# The n1 row reaches 14.43 um from the bottom rail, so that rail's tap contacts sit at
# its upper edge to keep the whole row within 15 um of them.
rect psd [expr {$left + 0.3}] 0.1 [expr {$right - 0.3}] 0.93
rect psc [expr {$left + 0.45}] 0.64 [expr {$right - 0.45}] 0.81
rect li [expr {$left + 0.3}] 0.1 [expr {$right - 0.3}] 0.93
rect mcon [expr {$left + 0.5}] 0.25 [expr {$right - 0.5}] 0.55
rect m1 $left 0 $right 1.0

# vdd and load rails
tap n [expr {$well_left + 0.3}] [expr {$vdd_rail - 0.4}] [expr {$right - 0.3}] [expr {$vdd_rail + 0.4}]
rect m1 [expr {$well_left + 0.3}] [expr {$vdd_rail - 0.5}] [expr {$right - 0.3}] [expr {$vdd_rail + 0.5}]
tap p $row_left [expr {$load_rail - 0.4}] $row_right [expr {$load_rail + 0.4}]
rect m1 $row_left [expr {$load_rail - 0.5}] $row_right [expr {$load_rail + 0.5}]

# wells: the INV1/2 pmos under the vdd rail, the load pmos over it up to their tap strip
rect nwell $ota_left [expr {$p1_edge - 0.6}] $right [expr {$vdd_rail + 0.6}]
rect nwell $well_left [expr {$vdd_rail - 0.6}] $well_right [expr {$strip(p2) + 0.45}]

# tap strips along the load rows
tap n [expr {$well_left + 0.3}] [expr {$strip(p2) - 0.25}] [expr {$well_right - 0.3}] [expr {$strip(p2) + 0.25}]
foreach row {n2 n3} {
    tap p $row_left [expr {$strip($row) - 0.25}] $row_right [expr {$strip($row) + 0.25}]
}

# the load rail joins the bottom one on m2 at its right end
vwire m2 [expr {$row_right - 0.5}] $vss_rail $load_rail 0.4
via1 [expr {$row_right - 0.5}] $vss_rail
via1 [expr {$row_right - 0.5}] $load_rail

# resistor bank: 16 segments along x between two dummies, 1.3 um apart, each chain
# {port, its four slots, summing node} with its centroid at slot 7.5. A chain enters
# and leaves at the right end and links at the left, right and left ends in turn.
# The sump chains end below the summing tracks and the sumn chains above them, so
# neither column crosses the other's track.
set chains {
    inp {0 10 11 9} sump
    inn {1 7 8 14} sumn
    dacp {2 12 13 3} sump
    dacn {4 5 6 15} sumn
}
set bank_left 5.3
set bank_bottom 1.9
set bank_right [expr {$bank_left + 34.02}]
set far_pad [expr {$bank_left + 0.5}]
set near_pad [expr {$bank_right - 0.5}]
proc slot_y {slot} {
    global bank_bottom
    return [expr {$bank_bottom + ($slot + 1) * 1.3 + 0.175}]
}
for {set slot -1} {$slot <= 16} {incr slot} {
    set y [expr {[slot_y $slot] - 0.175}]
    box $bank_left $y $bank_left $y
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xr$slot w 0.35 l 29.86 guard 0
    select cell xr$slot
    clockwise 90
    select clear
}

# right end: starts down to the ports, ends to the summing tracks, middle links on m1
set k 0
foreach net {sump sumn inp inn dacp dacn} {
    set column($net) [expr {$bank_right + 0.7 + $k * 0.8}]
    incr k
}
set k 0
foreach {net slots node} $chains {
    lassign $slots first second third last
    foreach {slot to} [list $first $net $last $node] {
        hwire m1 [slot_y $slot] $near_pad $column($to)
        via1 $column($to) [slot_y $slot]
        lappend reach($to) [slot_y $slot]
    }
    vwire m1 $near_pad [expr {[slot_y $second] - 0.125}] [expr {[slot_y $third] + 0.125}] 0.3

    # left end: each link on its own m2 track
    foreach {a b} [list $first $second $third $last] {
        set x [expr {$bank_left - 0.6 - $k * 0.5}]
        foreach slot [list $a $b] {
            hwire m1 [slot_y $slot] $far_pad $x
            via1 $x [slot_y $slot]
        }
        vwire m2 $x [slot_y $a] [slot_y $b] 0.3
        incr k
    }
}
foreach net {inp inn dacp dacn} {
    vwire m2 $column($net) 0.25 [slot_y [lindex $reach($net) 0]] 0.3
    via2 $column($net) 0.25
}
foreach net {sump sumn} {
    set levels [concat $reach($net) $track($net)]
    vwire m2 $column($net) [expr {[tcl::mathfunc::min {*}$levels] - 0.15}] [expr {[tcl::mathfunc::max {*}$levels] + 0.15}] 0.3
}

# bank dummies to vss: the lower one to the rail, the upper one to a tap strip over
# the bank that a strip at its left end joins to the rail
set bank_top [expr {[slot_y 16] + 1.15}]
tap p [expr {$left + 0.05}] [expr {$bank_top - 0.25}] $bank_right [expr {$bank_top + 0.25}]
tap p [expr {$left + 0.05}] 0.9 [expr {$left + 0.55}] [expr {$bank_top - 0.25}]
foreach x [list $far_pad $near_pad] {
    vwire m1 $x $vss_rail [slot_y -1] 0.3
    vwire m1 $x [slot_y 16] $bank_top 0.3
}

# C1: eight 21.3 um units a side in two columns of four, the p columns left of the axis
# and the n columns their mirror image; bottom plates (outp, outn) merge on m3, top
# plates join on m4 through the gaps between units
set unit_width 23.16
set unit_height 21.7
set unit_pitch [expr {$unit_height + 1.4}]
set cap_bottom 1.7
set cap_top [expr {$cap_bottom + 3 * $unit_pitch + $unit_height}]
set inner_column [expr {$axis - 3.0 - $unit_width}]
set columns(sump) [list [expr {$inner_column - 1.0 - $unit_width}] $inner_column]
set columns(sumn) [list [expr {$axis + 3.0 + $unit_width + 1.0}] [expr {$axis + 3.0}]]
foreach net {sump sumn} {
    set unit 0
    foreach llx $columns($net) {
        for {set row 0} {$row < 4} {incr row} {
            set lly [expr {$cap_bottom + $row * $unit_pitch}]
            box $llx $lly $llx $lly
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc$net$unit w 21.3 l 21.3
            if {$net eq "sump"} {
                select cell xc$net$unit
                sideways
            }
            select clear
            incr unit
        }
    }
}

# each unit's top plate spans 0.395 to 21.305 um from its own edge, mirrored on the p side
foreach net {sump sumn} plate {outp outn} index {5 6} {
    lassign $columns($net) outer_x inner_x
    lassign [expr {$net eq "sump" ? {1.855 22.765} : {0.395 21.305}}] lo hi
    set first [tcl::mathfunc::min $outer_x $inner_x]
    set second [tcl::mathfunc::max $outer_x $inner_x]
    rect m3 $first $cap_bottom [expr {$second + $unit_width}] $cap_top
    foreach llx $columns($net) {
        rect m4 [expr {$llx + $lo}] [expr {$cap_bottom + 0.395}] [expr {$llx + $hi}] [expr {$cap_top - 0.395}]
    }
    for {set gap 0} {$gap < 3} {incr gap} {
        set y [expr {$cap_bottom + $gap * $unit_pitch + $unit_height + 0.7}]
        rect m4 [expr {$first + $hi - 0.1}] [expr {$y - 0.3}] [expr {$second + $lo + 0.1}] [expr {$y + 0.3}]
    }

    # top plate to the summing track in the gap on the axis
    set y $track($net)
    if {$net eq "sump"} {
        rect m4 [expr {$inner_x + $hi - 0.1}] [expr {$y - 0.3}] [expr {$riser($net) + 0.3}] [expr {$y + 0.3}]
    } else {
        rect m4 [expr {$riser($net) - 0.3}] [expr {$y - 0.3}] [expr {$inner_x + $lo + 0.1}] [expr {$y + 0.3}]
    }
    via3 $riser($net) $y
    via2 $riser($net) $y
    lappend ends($net) $riser($net)
    pin $plate m3 [expr {$first + $unit_width}] [expr {$cap_top - 1.0}] $second $cap_top $index
}

# summing tracks, labelled for the benches' probes. They are mirror images about the
# axis, though the bank and the INV1/2 gates are not, so that each runs as far under
# outp as under outn.
set track_right [tcl::mathfunc::max {*}$ends(sump) {*}$ends(sumn)]
foreach net {sump sumn} {
    hwire m2 $track($net) [expr {2 * $axis - $track_right}] $track_right
    set x [expr {$ota_axis - 0.5}]
    box $x [expr {$track($net) - 0.1}] [expr {$x + 0.2}] [expr {$track($net) + 0.1}]
    label $net c m2
}

# ports, in the schematic's order
set pin 1
foreach net {inp inn dacp dacn} {
    pin $net m3 [expr {$column($net) - 0.25}] 0 [expr {$column($net) + 0.25}] 0.5 $pin
    incr pin
}
foreach net {otap otan} index {7 8} {
    pin $net m3 [expr {$strap($net) - 0.25}] [expr {$bus(n1,$net) - 0.25}] [expr {$strap($net) + 0.25}] [expr {$bus(n3,$net) + 0.25}] $index
}
pin vdd m1 [expr {$well_left + 0.3}] [expr {$vdd_rail - 0.5}] [expr {$right - 0.3}] [expr {$vdd_rail + 0.5}] 9
pin vss m1 $left 0 $right 1.0 10

select top cell
gds write int1.gds
quit -noprompt
