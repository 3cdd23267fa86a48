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

# floorplan: resistor bank on the left, OTA rows to its right, C1 over the load rows
set axis 52.6
set half_width 25.9
set right [expr {$axis + $half_width}]
set vss_rail 0.5
set n1_edge 13.6
set track(sump) 14.6
set track(sumn) 15.4
set p1_edge 16.25
set vdd_rail 30.55
set p2_edge 74.4
set n2_edge 75.8
set load_rail 97.0
set n3_edge 118.08
set strap(otap) [expr {$axis - 21.5}]
set strap(otan) [expr {$axis + 21.5}]
set riser [expr {$axis + 24.5}]

# rows with the sizes of cells/int1.spice, which LVS holds them to: {name width drain gate}.
# INV1/2 are common-centroid in both rows. Each load pair has its centroid on the
# axis, so a gradient along the rows moves both halves alike.
set n1_row {
    {dummy 12} {INV1NA 12 otap sump} {INV2NA 12 otan sumn} {INV2NB 12 otan sumn} {INV1NB 12 otap sump} {dummy 12}
}
set p1_row {
    {dummy 13.2} {INV1PA 13.2 otap sump} {INV2PA 13.2 otan sumn} {INV2PB 13.2 otan sumn} {INV1PB 13.2 otap sump}
    {INV1PC 13.2 otap sump} {INV2PC 13.2 otan sumn} {INV2PD 13.2 otan sumn} {INV1PD 13.2 otap sump} {dummy 13.2}
}
set p2_row {
    {dummy 42.36} {INV4PA 42.36 otan otan} {INV3PA 42.57 otan otap} {INV6PA 42.57 otap otan} {INV5PA 42.36 otap otap}
    {INV5PB 42.36 otap otap} {INV6PB 42.57 otap otan} {INV3PB 42.57 otan otap} {INV4PB 42.36 otan otan} {dummy 42.36}
}
set n2_row {
    {dummy 20.08} {INV3NA 20.08 otan otap} {INV6NA 20.08 otap otan}
    {INV6NB 20.08 otap otan} {INV3NB 20.08 otan otap} {dummy 20.08}
}
set n3_row {
    {dummy 19.98} {INV4NA 19.98 otan otan} {INV5NA 19.98 otap otap}
    {INV5NB 19.98 otap otap} {INV4NB 19.98 otan otan} {dummy 19.98}
}

# one row: sources run to the rail, drains drop onto the otap and otan buses inside the
# row, gates reach their track (the buses themselves in the load rows); dummies tie
# gate, source and drain to the rail. gap widens the middle for a tap strip.
proc draw_row {row devices model l pitch gap edge toward rail tracks} {
    global axis bus ends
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
        set offset [expr {$i - ($count - 1) / 2.0}]
        set x [expr {$axis + $offset * $pitch + ($offset < 0 ? -$gap : $gap) / 2.0}]
        set inner [expr {$x < $axis ? 1 : -1}]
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

# nmos at 6.9 um pitch, pmos at 4.9 um: the INV1/2 gate stubs of the two rows clear each other
draw_row n1 $n1_row nfet 6.0 6.9 0 $n1_edge 1 $vss_rail [list sump $track(sump) sumn $track(sumn)]
draw_row p1 $p1_row pfet 4.0 4.9 0 $p1_edge -1 $vdd_rail [list sump $track(sump) sumn $track(sumn)]
draw_row p2 $p2_row pfet 4.0 4.9 0.9 $p2_edge 1 $vdd_rail ""
draw_row n2 $n2_row nfet 6.0 6.9 0.9 $n2_edge -1 $load_rail ""
draw_row n3 $n3_row nfet 6.0 6.9 0.9 $n3_edge 1 $load_rail ""

# buses to the m3 straps beside C1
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

# bottom vss rail and substrate taps
rect psd 0.3 0.1 $right 0.9
rect psc 0.45 0.25 [expr {$right - 0.15}] 0.75
rect li 0.3 0.1 $right 0.9
rect mcon 0.5 0.3 [expr {$right - 0.2}] 0.7
rect m1 0 0 [expr {$right + 0.3}] 1.0

# well and vdd rail between the pmos rows
set well_left [expr {$axis - $half_width}]
set well_right [expr {$axis + $half_width}]
set well_bottom [expr {$p1_edge - 0.6}]
set well_top [expr {$p2_edge + 0.5}]
rect nwell $well_left $well_bottom $well_right $well_top
set rail_bottom [expr {$vdd_rail - 0.5}]
rect nsd [expr {$well_left + 0.4}] [expr {$rail_bottom + 0.1}] [expr {$well_right - 0.4}] [expr {$rail_bottom + 0.9}]
rect nsc [expr {$well_left + 0.55}] [expr {$rail_bottom + 0.25}] [expr {$well_right - 0.55}] [expr {$rail_bottom + 0.75}]
rect li [expr {$well_left + 0.4}] [expr {$rail_bottom + 0.1}] [expr {$well_right - 0.4}] [expr {$rail_bottom + 0.9}]
rect mcon [expr {$well_left + 0.6}] [expr {$rail_bottom + 0.3}] [expr {$well_right - 0.6}] [expr {$rail_bottom + 0.7}]
rect m1 [expr {$well_left + 0.3}] $rail_bottom [expr {$well_right - 0.3}] [expr {$rail_bottom + 1.0}]

# The load pmos reach 43 um from the rail, so n-tap strips run through their row to
# hold every point within 15 um of a tap (LU.3).
foreach offset {-25.4 0 25.4} {
    set x [expr {$axis + $offset}]
    rect nsd [expr {$x - 0.21}] [expr {$rail_bottom + 0.1}] [expr {$x + 0.21}] $p2_edge
    rect nsc [expr {$x - 0.085}] [expr {$rail_bottom + 1.05}] [expr {$x + 0.085}] [expr {$p2_edge - 0.15}]
    rect li [expr {$x - 0.1}] [expr {$rail_bottom + 0.1}] [expr {$x + 0.1}] [expr {$p2_edge - 0.1}]
}

# vss rail between the load nmos rows, with p-tap strips through both (LU.2)
set rail_bottom [expr {$load_rail - 0.5}]
rect psd [expr {$axis - 21.81}] [expr {$rail_bottom + 0.1}] [expr {$axis + 21.81}] [expr {$rail_bottom + 0.9}]
rect psc [expr {$axis - 21.66}] [expr {$rail_bottom + 0.25}] [expr {$axis + 21.66}] [expr {$rail_bottom + 0.75}]
rect li [expr {$axis - 21.81}] [expr {$rail_bottom + 0.1}] [expr {$axis + 21.81}] [expr {$rail_bottom + 0.9}]
rect mcon [expr {$axis - 21.6}] [expr {$rail_bottom + 0.3}] [expr {$axis + 21.6}] [expr {$rail_bottom + 0.7}]
rect m1 [expr {$axis - 21.9}] $rail_bottom [expr {$riser + 0.3}] [expr {$rail_bottom + 1.0}]
foreach offset {-21.6 0 21.6} {
    set x [expr {$axis + $offset}]
    rect psd [expr {$x - 0.21}] $n2_edge [expr {$x + 0.21}] $n3_edge
    rect psc [expr {$x - 0.085}] [expr {$n2_edge + 0.15}] [expr {$x + 0.085}] [expr {$rail_bottom - 0.05}]
    rect psc [expr {$x - 0.085}] [expr {$rail_bottom + 1.05}] [expr {$x + 0.085}] [expr {$n3_edge - 0.15}]
    rect li [expr {$x - 0.1}] [expr {$n2_edge + 0.1}] [expr {$x + 0.1}] [expr {$n3_edge - 0.1}]
}

# that rail joins the bottom one on m2, right of the buses
vwire m2 $riser $vss_rail $load_rail 0.4
via1 $riser $vss_rail
via1 $riser $load_rail

# resistor bank: 16 segments between two dummies, 1.3 um pitch, every chain's
# centroid at slot 7.5; the four chains run inp, inn, dacp, dacn from the left
set bank_bottom [expr {$track(sump) - 1.2}]
set bank_top [expr {$bank_bottom + 103.7}]
proc slot_x {slot} { return [expr {2.2 + ($slot + 1) * 1.3}] }
for {set slot -1} {$slot <= 16} {incr slot} {
    set llx [expr {[slot_x $slot] - 0.175}]
    box $llx $bank_bottom $llx $bank_bottom
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xr$slot w 0.35 l 99.54 guard 0
    select clear
}
set pad_low [expr {$bank_bottom + 0.03}]
set pad_high [expr {$bank_top - 0.03}]

# bottom: chain starts down to the ports, chain ends on the summing tracks, and the seg2-seg3 links
foreach {slot net} {0 inp 2 inn 4 dacp 6 dacn} {
    set x [slot_x $slot]
    via1 $x [expr {$pad_low + 0.25}]
    via2 $x [expr {$pad_low + 0.25}]
    vwire m3 $x 0 [expr {$pad_low + 0.25}] 0.5
    set terminal($net) $x
}
foreach {slot net} {1 sump 5 sump 3 sumn 7 sumn} {
    via1 [slot_x $slot] $track($net)
    lappend ends($net) [slot_x $slot]
}
foreach {a b} {14 15 12 13 10 11 8 9} {
    rect m1 [expr {[slot_x $a] - 0.125}] $pad_low [expr {[slot_x $b] + 0.125}] [expr {$pad_low + 0.4}]
}

# top: long links on their own m2 tracks
set k 0
foreach {a b} {0 15 14 1 2 13 12 3 4 11 10 5 6 9 8 7} {
    set y [expr {$pad_high + 0.6 + $k * 0.5}]
    foreach slot [list $a $b] {
        vwire m1 [slot_x $slot] [expr {$pad_high - 0.4}] $y
        via1 [slot_x $slot] $y
    }
    hwire m2 $y [slot_x $a] [slot_x $b]
    incr k
}

# bank dummies and side taps to vss
foreach {slot tap_x} {-1 0.35 16 25.85} {
    set x [slot_x $slot]
    rect m1 [expr {min($x, $tap_x) - 0.125}] $pad_low [expr {max($x, $tap_x) + 0.125}] [expr {$pad_low + 0.4}]
    rect m1 [expr {min($x, $tap_x) - 0.125}] [expr {$pad_high - 0.4}] [expr {max($x, $tap_x) + 0.125}] $pad_high
    rect psd [expr {$tap_x - 0.25}] 0.1 [expr {$tap_x + 0.25}] $pad_high
    rect psc [expr {$tap_x - 0.1}] 0.25 [expr {$tap_x + 0.1}] [expr {$pad_high - 0.15}]
    rect li [expr {$tap_x - 0.25}] 0.1 [expr {$tap_x + 0.25}] $pad_high
    rect mcon [expr {$tap_x - 0.085}] 1.2 [expr {$tap_x + 0.085}] [expr {$pad_high - 0.2}]
    rect m1 [expr {$tap_x - 0.25}] 0 [expr {$tap_x + 0.25}] $pad_high
}

# C1: two columns of four 16.5 um units, one plate each, side by side over the load rows;
# the n column is mirrored, so the two are mirror images about the axis
set unit_pitch 18.9
set cap_bottom [expr {$n3_edge + 0.44 - 3 * $unit_pitch - 16.9}]
foreach {net plate column_x} [list sump outp [expr {$axis - 10.2}] sumn outn [expr {$axis + 10.2}]] {
    for {set unit 0} {$unit < 4} {incr unit} {
        set llx [expr {$column_x - 9.18}]
        set lly [expr {$cap_bottom + $unit * $unit_pitch}]
        box $llx $lly $llx $lly
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc$net$unit w 16.5 l 16.5
        if {$net eq "sumn"} {
            select cell xc$net$unit
            sideways
        }
        select clear
    }
    set column_top [expr {$cap_bottom + 3 * $unit_pitch + 16.9}]
    set plate_left [expr {$net eq "sump" ? -8.285 : -6.825}]
    set plate_right [expr {$net eq "sump" ? 6.825 : 8.285}]
    rect m3 [expr {$column_x - 9.18}] $cap_bottom [expr {$column_x + 9.18}] $column_top
    rect m4 [expr {$column_x + $plate_left}] [expr {$cap_bottom + 0.395}] [expr {$column_x + $plate_right}] [expr {$column_top - 0.395}]

    # top plate down on m4 over the pmos rows to the summing track
    set join [expr {$track(sumn) + 1.2}]
    vwire m4 $column_x $join [expr {$cap_bottom + 1.0}] 1.0
    via3 $column_x $join
    vwire m3 $column_x $track($net) $join 0.5
    via2 $column_x $track($net)
    lappend ends($net) $column_x
    pin $plate m3 [expr {$column_x - 9.0}] [expr {$column_top - 1.0}] [expr {$column_x + 9.0}] $column_top [expr {$net eq "sump" ? 5 : 6}]
}

# summing tracks from the bank to the INV1/2 gates and C1
foreach net {sump sumn} {
    hwire m2 $track($net) [tcl::mathfunc::min {*}$ends($net)] [tcl::mathfunc::max {*}$ends($net)]
}

# ports, in the schematic's order
set pin 1
foreach net {inp inn dacp dacn} {
    pin $net m3 [expr {$terminal($net) - 0.25}] 0 [expr {$terminal($net) + 0.25}] 0.5 $pin
    incr pin
}
foreach net {otap otan} index {7 8} {
    pin $net m3 [expr {$strap($net) - 0.25}] [expr {$bus(n1,$net) - 0.25}] [expr {$strap($net) + 0.25}] [expr {$bus(n3,$net) + 0.25}] $index
}
pin vdd m1 [expr {$well_left + 0.3}] [expr {$vdd_rail - 0.5}] [expr {$well_right - 0.3}] [expr {$vdd_rail + 0.5}] 9
pin vss m1 0 0 [expr {$right + 0.3}] 1.0 10

select top cell
gds write int1.gds
quit -noprompt
