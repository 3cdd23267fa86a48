# run from the project root by make gds
file mkdir build/layout
cd build/layout

# a cell saved by an earlier run names generated devices that were never written
file delete -force int1.mag
load int1
units microns
snap internal

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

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

proc pin {name layer x1 y1 x2 y2 index} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# place a kit transistor by its diffusion: nmos with the top edge at edge, pmos with the bottom edge there
proc mos {name model w l x edge} {
    if {$model eq "nfet"} {
        set llx [expr {$x - $l / 2 - 0.29}]
        set lly [expr {$edge - $w - 0.13}]
        box $llx $lly $llx $lly
        magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt $name w $w l $l nf 1 guard 0 topc 1 botc 0
    } else {
        set llx [expr {$x - $l / 2 - 0.47}]
        set lly [expr {$edge - 0.5}]
        box $llx $lly $llx $lly
        magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt $name w $w l $l nf 1 guard 0 topc 0 botc 1
    }
    select clear
}

# floorplan
set axis 58.5
set vss_top 1.0
set n_edge 6.7
set p_edge 11.05
set track(otan) 7.7
set track(sump) 8.5
set track(sumn) 9.3
set track(otap) 10.1
set nbus(otap) [expr {$n_edge - 0.35}]
set nbus(otan) [expr {$n_edge - 1.0}]
set pbus(otap) [expr {$p_edge + 1.0}]
set pbus(otan) [expr {$p_edge + 1.8}]
set vdd_rail 34.6
set strap(otap) [expr {$axis - 30}]
set strap(otan) [expr {$axis + 30}]
set right [expr {$axis + 31.5}]

# rows from the left, with the sizes of cells/int1.spice, which LVS holds them to.
# Each load pair and INV1/2 have their centroid on the axis, so a gradient
# along the row moves both halves alike.
set nmos_row {
    {dummy 5.0 1.0 vss} {INV4N 4.89 1.0 otan otan} {INV3N 5.0 1.0 otan otap}
    {INV1NA 1.36 1.0 otap sump} {INV2NA 1.36 1.0 otan sumn} {INV2NB 1.36 1.0 otan sumn} {INV1NB 1.36 1.0 otap sump}
    {INV6N 5.0 1.0 otap otan} {INV5N 4.89 1.0 otap otap} {dummy 5.0 1.0 vss}
}
set pmos_row {
    {dummy 22.96 2.25} {INV4PA 22.48 2.25 otan otan} {INV5PA 22.48 2.25 otap otap}
    {INV3PA 22.96 2.25 otan otap} {INV6PA 22.96 2.25 otap otan}
    {INV1PA 13.13 2.5 otap sump} {INV2PA 13.13 2.5 otan sumn}
    {INV2PB 13.13 2.5 otan sumn} {INV1PB 13.13 2.5 otap sump}
    {INV6PB 22.96 2.25 otap otan} {INV3PB 22.96 2.25 otan otap}
    {INV5PB 22.48 2.25 otap otap} {INV4PB 22.48 2.25 otan otan} {dummy 22.96 2.25}
}

# one row: sources run to the rail, drains drop onto their bus, gates rise or fall
# to their track; dummies tie gate, source and drain to the rail
proc draw_row {devices model pitch edge rail buses} {
    global axis track taps drains
    set toward [expr {$model eq "nfet" ? 1 : -1}]
    set count [llength $devices]
    set i 0
    foreach device $devices {
        lassign $device name w l drain gate
        set x [expr {$axis + ($i - ($count - 1) / 2.0) * $pitch}]
        set inner [expr {$x < $axis ? 1 : -1}]
        set source_x [expr {$x - $inner * ($l / 2 + 0.145)}]
        set drain_x [expr {$x + $inner * ($l / 2 + 0.145)}]
        set far [expr {$edge - $toward * ($w - 0.1)}]
        mos [expr {$name eq "dummy" ? "xd[string index $model 0]$i" : "x$name"}] $model $w $l $x $edge
        vwire m1 $source_x $rail $far 0.23
        if {$name eq "dummy"} {
            vwire m1 $drain_x $rail $far 0.23
            set outer [expr {$x - $inner * 0.1}]
            set gate_pad [expr {$model eq "nfet" ? 0.39 : -0.435}]
            rect m1 [expr {min($source_x, $outer) - 0.115}] [expr {$edge + min($gate_pad, -$toward * 0.3)}] \
                [expr {max($source_x, $outer) + 0.115}] [expr {$edge + max($gate_pad, -$toward * 0.3)}]
        } else {
            via1 $drain_x [dict get $buses $drain]
            vwire m1 $x [expr {$edge + $toward * 0.2}] $track($gate)
            via1 $x $track($gate)
            lappend taps($gate) $x
            lappend drains($model,$drain) $drain_x
        }
        incr i
    }
}

# nmos at 2.2 um pitch, pmos at 4.2 um: the two rows' gate stubs clear each other
draw_row $nmos_row nfet 2.2 $n_edge $vss_top [array get nbus]
draw_row $pmos_row pfet 4.2 $p_edge $vdd_rail [array get pbus]

# drain buses over the rows, joined to the gate tracks by m3 straps at the row ends
foreach net {otap otan} {
    hwire m2 $nbus($net) [tcl::mathfunc::min {*}$drains(nfet,$net) $strap($net)] [tcl::mathfunc::max {*}$drains(nfet,$net) $strap($net)]
    hwire m2 $pbus($net) [tcl::mathfunc::min {*}$drains(pfet,$net) $strap($net)] [tcl::mathfunc::max {*}$drains(pfet,$net) $strap($net)]
    hwire m2 $track($net) [tcl::mathfunc::min {*}$taps($net) $strap($net)] [tcl::mathfunc::max {*}$taps($net) $strap($net)]
    vwire m3 $strap($net) [expr {$nbus($net) - 0.25}] [expr {$pbus($net) + 0.25}] 0.5
    foreach y [list $nbus($net) $track($net) $pbus($net)] { via2 $strap($net) $y }
}

# supply rails: substrate taps under vss, well taps under vdd
rect psd 0.3 0.1 $right 0.9
rect psc 0.45 0.25 [expr {$right - 0.15}] 0.75
rect li 0.3 0.1 $right 0.9
rect mcon 0.5 0.3 [expr {$right - 0.2}] 0.7
rect m1 0 0 [expr {$right + 0.3}] $vss_top
set well_left [expr {$axis - 29.8}]
set well_right [expr {$axis + 29.8}]
rect nwell $well_left [expr {$p_edge - 0.6}] $well_right [expr {$vdd_rail + 1.6}]
rect nsd [expr {$well_left + 0.4}] [expr {$vdd_rail + 0.1}] [expr {$well_right - 0.4}] [expr {$vdd_rail + 0.9}]
rect nsc [expr {$well_left + 0.55}] [expr {$vdd_rail + 0.25}] [expr {$well_right - 0.55}] [expr {$vdd_rail + 0.75}]
rect li [expr {$well_left + 0.4}] [expr {$vdd_rail + 0.1}] [expr {$well_right - 0.4}] [expr {$vdd_rail + 0.9}]
rect mcon [expr {$well_left + 0.6}] [expr {$vdd_rail + 0.3}] [expr {$well_right - 0.6}] [expr {$vdd_rail + 0.7}]
rect m1 [expr {$well_left + 0.3}] $vdd_rail [expr {$well_right - 0.3}] [expr {$vdd_rail + 1.0}]

# well taps down the row, so no pmos diffusion is more than 15 um from one
foreach offset {-29.3 -12.6 0 12.6 29.3} {
    set x [expr {$axis + $offset}]
    rect nsd [expr {$x - 0.21}] $p_edge [expr {$x + 0.21}] [expr {$vdd_rail + 0.9}]
    rect nsc [expr {$x - 0.085}] [expr {$p_edge + 0.15}] [expr {$x + 0.085}] $vdd_rail
    rect li [expr {$x - 0.1}] [expr {$p_edge + 0.1}] [expr {$x + 0.1}] [expr {$vdd_rail + 0.5}]
}

# resistor bank: 16 segments between two dummies, 1.3 um pitch, every chain's
# centroid at slot 7.5; the four chains run inp, inn, dacp, dacn from the left
set bank_bottom 7.3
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

# bottom: chain starts, chain ends on the summing tracks, and the seg2-seg3 links
foreach {slot net} {0 inp 2 inn 4 dacp 6 dacn} {
    set x [slot_x $slot]
    via1 $x [expr {$pad_low + 0.25}]
    via2 $x [expr {$pad_low + 0.25}]
    vwire m3 $x 0 [expr {$pad_low + 0.25}] 0.5
    set terminal($net) $x
}
foreach {slot net} {1 sump 5 sump 3 sumn 7 sumn} {
    via1 [slot_x $slot] $track($net)
    lappend taps($net) [slot_x $slot]
}
foreach {a b} {14 15 12 13 10 11 8 9} {
    rect m1 [expr {[slot_x $a] - 0.125}] $pad_low [expr {[slot_x $b] + 0.125}] [expr {$pad_low + 0.4}]
}

# top: long links on their own m2 tracks
set k 0
foreach {a b} {0 15 14 1 2 13 12 3 4 11 10 5 6 9 8 7} {
    set y [expr {$pad_high + 0.8 + $k * 0.7}]
    foreach slot [list $a $b] {
        vwire m1 [slot_x $slot] [expr {$pad_high - 0.4}] $y
        via1 [slot_x $slot] $y
    }
    hwire m2 $y [slot_x $a] [slot_x $b]
    incr k
}
set top [expr {$pad_high + 0.8 + $k * 0.7}]

# bank dummies and side taps to vss
foreach {slot tap_x} {-1 0.35 16 25.85} {
    set x [slot_x $slot]
    rect m1 [expr {min($x, $tap_x) - 0.125}] $pad_low [expr {max($x, $tap_x) + 0.125}] [expr {$pad_low + 0.4}]
    rect m1 [expr {min($x, $tap_x) - 0.125}] [expr {$pad_high - 0.4}] [expr {max($x, $tap_x) + 0.125}] $pad_high
    rect psd [expr {$tap_x - 0.25}] 0.1 [expr {$tap_x + 0.25}] $top
    rect psc [expr {$tap_x - 0.1}] 0.25 [expr {$tap_x + 0.1}] [expr {$top - 0.15}]
    rect li [expr {$tap_x - 0.25}] 0.1 [expr {$tap_x + 0.25}] $top
    rect mcon [expr {$tap_x - 0.085}] 1.2 [expr {$tap_x + 0.085}] [expr {$top - 0.2}]
    rect m1 [expr {$tap_x - 0.25}] 0 [expr {$tap_x + 0.25}] $top
}

# summing tracks from the bank to the OTA, and up to the capacitors
foreach net {sump sumn} {
    hwire m2 $track($net) [tcl::mathfunc::min {*}$taps($net)] [tcl::mathfunc::max {*}$taps($net)]
}

# C1: two columns of four 16.5 um units, one plate each, side by side over the OTA;
# the n column is mirrored, so the two are mirror images about the axis
set unit_pitch 18.9
set cap_bottom 38.0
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
    set column($net) $column_x

    # top plate down to the summing track
    set join [expr {$cap_bottom - 1.5}]
    vwire m4 $column_x $join [expr {$cap_bottom + 1.0}] 1.0
    via3 $column_x $join
    vwire m3 $column_x $track($net) $join 0.5
    via2 $column_x $track($net)
    hwire m2 $track($net) [tcl::mathfunc::min {*}$taps($net)] $column_x
    pin $plate m3 [expr {$column_x - 9.0}] [expr {$column_top - 1.0}] [expr {$column_x + 9.0}] $column_top [expr {$net eq "sump" ? 5 : 6}]
}

# ports, in the schematic's order
set pin 1
foreach net {inp inn dacp dacn} {
    pin $net m3 [expr {$terminal($net) - 0.25}] 0 [expr {$terminal($net) + 0.25}] 0.5 $pin
    incr pin
}
pin otap m3 [expr {$strap(otap) - 0.25}] $nbus(otap) [expr {$strap(otap) + 0.25}] $pbus(otap) 7
pin otan m3 [expr {$strap(otan) - 0.25}] $nbus(otan) [expr {$strap(otan) + 0.25}] $pbus(otan) 8
pin vdd m1 [expr {$well_left + 0.3}] $vdd_rail [expr {$well_right - 0.3}] [expr {$vdd_rail + 1.0}] 9
pin vss m1 0 0 [expr {$right + 0.3}] $vss_top 10

select top cell
gds write int1.gds
quit -noprompt
