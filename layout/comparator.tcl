# run from the project root by make gds
source layout/draw.tcl
file mkdir build/layout
cd build/layout

# a cell saved by an earlier run names generated devices that were never written
file delete -force comparator.mag
load comparator
units microns
snap internal

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.23}} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# an m3 riser between two m2 levels, with its vias
proc riser {x y1 y2} {
    via2 $x $y1
    via2 $x $y2
    vwire m3 $x $y1 $y2 0.3
}

proc probe {name layer x y} {
    box [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
}

# a kit transistor with its gate centred at x, its diffusion's lower edge at bottom and
# its gate contact on the side named by gate; the strips (left, right), the pad's centre
# and the diffusion's edges are kept for the wiring below
proc mos {name model w l x bottom gate} {
    global dev
    set top [expr {$gate eq "top"}]
    switch $model {
        nfet { set device sky130_fd_pr__nfet_01v8 }
        nlvt { set device sky130_fd_pr__nfet_01v8_lvt }
        pfet { set device sky130_fd_pr__pfet_01v8 }
    }
    if {$model eq "pfet"} {
        set pad [expr {$top ? $bottom + $w + 0.32 : $bottom - 0.32}]
    } else {
        set pad [expr {$top ? $bottom + $w + 0.275 : $bottom - 0.275}]
    }
    place_mos x$name $device $w $l $x $bottom $top
    set strip [expr {$l / 2 + 0.145}]
    set dev($name,left) [expr {$x - $strip}]
    set dev($name,right) [expr {$x + $strip}]
    set dev($name,x) $x
    set dev($name,model) $model
    set dev($name,pad) $pad
    set dev($name,bottom) $bottom
    set dev($name,top) [expr {$bottom + $w}]
    set dev($name,stub) [expr {$l > 0.3 ? 0.46 : 0.32}]
}

# a strip drawn on from the diffusion edge to y
proc extend {name side y} {
    global dev
    set edge [expr {$y < $dev($name,bottom) ? $dev($name,bottom) : $dev($name,top)}]
    vwire m1 $dev($name,$side) $edge $y
}

# A gate pad drawn on to y, with a via onto the m2 track there. The stub is as wide as
# the pad or the via, whichever is wider, so that no notch is left between them.
proc gate_to {name y} {
    global dev
    vwire m1 $dev($name,x) $dev($name,pad) $y $dev($name,stub)
    via1 $dev($name,x) $y
}

# dummy: gate, source and drain on one m1 shape, and its strips on to the rail if given
proc dummy {name rail} {
    global dev
    if {$dev($name,pad) > $dev($name,top)} {
        rect m1 [expr {$dev($name,left) - 0.115}] [expr {$dev($name,top) - 0.3}] \
            [expr {$dev($name,right) + 0.115}] [expr {$dev($name,pad) + 0.115}]
    } else {
        rect m1 [expr {$dev($name,left) - 0.115}] [expr {$dev($name,pad) - 0.115}] \
            [expr {$dev($name,right) + 0.115}] [expr {$dev($name,bottom) + 0.3}]
    }
    if {$rail ne ""} {
        extend $name left $rail
        extend $name right $rail
    }
}

# series node: a bar beyond the diffusion, on the rail side
proc bar {first first_side second second_side} {
    global dev
    set x1 $dev($first,$first_side)
    set x2 $dev($second,$second_side)
    if {$dev($first,model) eq "pfet"} {
        set edge $dev($first,top)
        rect m1 [expr {$x1 - 0.115}] [expr {$edge - 0.1}] [expr {$x2 + 0.115}] [expr {$edge + 0.35}]
    } else {
        set edge $dev($first,bottom)
        rect m1 [expr {$x1 - 0.115}] [expr {$edge - 0.35}] [expr {$x2 + 0.115}] [expr {$edge + 0.1}]
    }
}

# rails and rows
set vss_top 1.0
set vdd_bottom 13.6
set vdd_top 14.6
set well_bottom 10.0
set well_top 15.0
set n_bottom 1.6
set p_top 13.0
set n_band 1.81
set p_band 12.79

# A difference of 10 aF between fn and fp moves the comparator's offset by about
# 0.2 mV, and the bench decides at 1 mV, so the strongarm and its first two buffers form
# one island that is a mirror image about the axis. Only the swap of the C1 tracks and
# the latch's cross-coupling break the symmetry, and both are drawn so that the
# extracted fn and fp, and outn and outp, differ by less than 15 aF. The clock enters the
# island only through symmetric risers, and the latches' clock tracks stay more than
# 8 um (Magic's coupling halo) from outp's buffers.
set axis 9.2
proc left {offset} { global axis; return [expr {$axis - $offset}] }
proc right {offset} { global axis; return [expr {$axis + $offset}] }
set a_bottom 3.5
set b_bottom 6.9
foreach {net y} {clki_feed 1.35 shield 1.85 inn 2.35 inp 2.85 tail 5.0 c1_low 5.7 c1_high 6.4
                 b_band 7.11 exit 8.7 clki_low 9.3 cross_outn 9.9 hop 9.9 cross_outp 10.5 clki_high 11.1
                 s_n_over 13.85 r_n_over 14.35} {
    set track($net) $y
}
set clock_riser 5.95

# row A: the input pair in ABBA order, lvt dummies at the ends. MTAIL is drawn as two
# parallel halves of 0.5 um either side of the axis, which LVS merges, so that the tail
# and its clock are symmetric too.
foreach {name model w offset gate} {
    DAL nlvt 1 -5.0 top  MINPA nlvt 1 -3.4 bottom  MINNA nlvt 1 -1.8 bottom  MTAILA nfet 0.5 -0.55 bottom
    MTAILB nfet 0.5 0.55 bottom  MINNB nlvt 1 1.8 bottom  MINPB nlvt 1 3.4 bottom  DAR nlvt 1 5.0 top
} {
    set l [expr {$model eq "nlvt" ? 0.5 : 0.15}]
    mos $name $model $w $l [expr {$axis + $offset}] [expr {$a_bottom + 1 - $w}] $gate
}

# row B: latch nmos and dummies. Row C: reset and latch pmos, tops on one line
foreach {name offset} {DBL -2.68 MLATN1 -1.48 MLATN2 1.48 DBR 2.68} {
    mos $name nfet 1 0.15 [expr {$axis + $offset}] $b_bottom top
}
foreach {name w offset} {DCL 0.5 -5.08 MRSTI1 0.5 -3.88 MRSTO1 0.5 -2.68 MLATP1 1 -1.48
                         MLATP2 1 1.48 MRSTO2 0.5 2.68 MRSTI2 0.5 3.88 DCR 0.5 5.08} {
    mos $name pfet $w 0.15 [expr {$axis + $offset}] [expr {$p_top - $w}] bottom
}

# CA: the tail clock at the bottom, a vss shield, then the inputs
foreach name {MTAILA MTAILB} {
    gate_to $name $track(clki_feed)
}
hwire m2 $track(clki_feed) [left $clock_riser] [right $clock_riser]
foreach {name net} {MINPA inp MINNA inn MINNB inn MINPB inp} {
    gate_to $name $track($net)
}
hwire m2 $track(inp) [left 3.4] [right 3.4]
hwire m2 $track(inn) [left 2.0] [right 2.0]
foreach name {DAL DAR} {
    dummy $name $vss_top
}
hwire m2 $track(shield) $dev(DAL,right) $dev(DAR,left)
via1 $dev(DAL,right) $track(shield)
via1 $dev(DAR,left) $track(shield)

# tail halves: sources down to vss on m3, drains up to the tail track in C1
foreach {name source drain} {MTAILA left right MTAILB right left} {
    set x $dev($name,$source)
    stack $x [expr {$dev($name,bottom) + 0.25}]
    vwire m3 $x 0.5 [expr {$dev($name,bottom) + 0.25}] 0.3
    stack $x 0.5
    extend $name $drain $track(tail)
    via1 $dev($name,$drain) $track(tail)
}

# input pair: A and B drains face each other and the sources face the tail halves
# and the dummies, so fn and fp see the same neighbours in the row
foreach {name side} {MINPA left MINNA right MINNB left MINPB right} {
    extend $name $side $track(tail)
    via1 $dev($name,$side) $track(tail)
}
hwire m2 $track(tail) $dev(MINPA,left) $dev(MINPB,right)

# fn and fp in C1: each takes the low track on its own half and the high one on the
# other, swapping at the axis (fn on m1, fp on m3), so their tracks are equally long
set reach 3.9
foreach {name side y} {MINPA right c1_low MINNA left c1_high MINNB right c1_low MINPB left c1_high
                       MLATN1 left c1_low MLATN2 right c1_low} {
    extend $name $side $track($y)
    via1 $dev($name,$side) $track($y)
}
set swap 0.3
hwire m2 $track(c1_low) [left $reach] [left $swap]
hwire m2 $track(c1_high) [right $swap] [right $reach]
hwire m2 $track(c1_high) [left $reach] [left $swap]
hwire m2 $track(c1_low) [right $swap] [right $reach]
via1 [left $swap] $track(c1_low)
vwire m1 [left $swap] $track(c1_low) $track(c1_high)
hwire m1 $track(c1_high) [left $swap] [right $swap] 0.23
via1 [right $swap] $track(c1_high)
via2 [left $swap] $track(c1_high)
vwire m3 [left $swap] $track(c1_high) $track(c1_low) 0.3
hwire m3 $track(c1_low) [left $swap] [right $swap] 0.4
via2 [right $swap] $track(c1_low)

# row B dummies: one m1 shape each, to vss on m3
foreach {name side} {DBL left DBR right} {
    dummy $name ""
    set x $dev($name,$side)
    stack $x $track(b_band)
    vwire m3 $x 0.5 $track(b_band) 0.3
    stack $x 0.5
}

# latch: drains on m3 from row B to row C, gates joined across C2
foreach {nmos pmos side} {MLATN1 MLATP1 right MLATN2 MLATP2 left} {
    set x $dev($nmos,$side)
    stack $x $track(b_band)
    stack $x $p_band
    vwire m3 $x $track(b_band) $p_band 0.3
    vwire m1 $dev($nmos,x) $dev($nmos,pad) $dev($pmos,pad) 0.32
}

# cross-coupling: each output's m3 crosses C2 to the other side's gates
via2 $dev(MLATN1,right) $track(cross_outn)
via1 $dev(MLATN2,x) $track(cross_outn)
hwire m2 $track(cross_outn) $dev(MLATN1,right) $dev(MLATN2,x)
via2 $dev(MLATN2,left) $track(cross_outp)
via1 $dev(MLATN1,x) $track(cross_outp)
hwire m2 $track(cross_outp) $dev(MLATN1,x) $dev(MLATN2,left)

# row C: sources on vdd, reset drains on the band, fn and fp down to C1 on m3
foreach {name side} {MLATP1 left MLATP2 right MRSTO1 left MRSTO2 right MRSTI1 left MRSTI2 right} {
    extend $name $side $vdd_bottom
}
foreach {name side} {MRSTO1 right MRSTO2 left} {
    via1 $dev($name,$side) $p_band
}
hwire m2 $p_band $dev(MRSTO1,right) $dev(MLATP1,right)
hwire m2 $p_band $dev(MLATP2,left) $dev(MRSTO2,left)
foreach {name side y} {MRSTI1 right c1_low MRSTI2 left c1_low} {
    set x $dev($name,$side)
    stack $x $p_band
    vwire m3 $x $p_band $track($y) 0.3
    via2 $x $track($y)
}
foreach name {DCL DCR} {
    dummy $name $vdd_bottom
}

# clki on two tracks, one either side of the cross-coupling pair, so that outn's and
# outp's tracks each have one clock neighbour. The reset gates take the upper one, and
# risers at the sides join both to the feed.
foreach name {MRSTI1 MRSTO1 MRSTO2 MRSTI2} {
    gate_to $name $track(clki_high)
}
foreach net {clki_low clki_high} {
    hwire m2 $track($net) [left $clock_riser] [right $clock_riser]
}
foreach x [list [left $clock_riser] [right $clock_riser]] {
    riser $x $track(clki_feed) $track(clki_low)
    riser $x $track(clki_low) $track(clki_high)
}

# first and second output buffers, outn's on the left and outp's on the right
foreach {name model w offset} {
    MBN1 nfet 1 -7.0  MBN3 nfet 0.5 -8.2  MBP1 nfet 1 7.0  MBP3 nfet 0.5 8.2
} {
    mos $name $model $w 0.15 [expr {$axis + $offset}] $b_bottom top
}
foreach {name w offset} {MBN2 0.42 -7.0  MBN4 1 -8.2  MBP2 0.42 7.0  MBP4 1 8.2} {
    mos $name pfet $w 0.15 [expr {$axis + $offset}] [expr {$p_top - $w}] bottom
}
foreach {nmos pmos outer inner} {MBN1 MBN2 left right MBN3 MBN4 left right MBP1 MBP2 right left MBP3 MBP4 right left} {
    extend $nmos $outer $vss_top
    extend $pmos $outer $vdd_bottom
    vwire m1 $dev($nmos,x) $dev($nmos,pad) $dev($pmos,pad) 0.32
    set x $dev($nmos,$inner)
    stack $x $track(b_band)
    stack $x $p_band
    vwire m3 $x $track(b_band) $p_band 0.3
    set out($nmos) $x
}
foreach {latch side buffer} {MLATN1 right MBN1 MLATN2 left MBP1} {
    via2 $dev($latch,$side) $track(exit)
    hwire m2 $track(exit) $dev($latch,$side) $dev($buffer,x)
    via1 $dev($buffer,x) $track(exit)
}
foreach {first second} {MBN1 MBN3 MBP1 MBP3} {
    via2 $out($first) $track(hop)
    hwire m2 $track(hop) $out($first) $dev($second,x)
    via1 $dev($second,x) $track(hop)
}

# s_n and r_n leave over the vdd rail
foreach {nmos net} {MBN3 s_n_over MBP3 r_n_over} {
    vwire m3 $out($nmos) $p_band $track($net) 0.3
    via2 $out($nmos) $track($net)
}

# logic: the sr latch, both retiming latches and the clock buffer, one column per gate
# input, nmos on the vss side and pmos on the vdd side. Each entry is {column pmos
# width nmos width}, and the pmos and nmos of a column share a gate unless the column
# is split.
set pitch 1.2
proc column {index} {
    global axis pitch
    return [expr {$axis + 9.6 + $index * $pitch}]
}
set columns {
    0 DP0 1 DN0 1
    1 MSRP2 1 MSRN2 1
    2 MSRP1 1 MSRN1 1
    3 MSRP4 1 MSRN4 1
    4 MSRP3 1 MSRN3 1
    5 MRlq1 1 MRlq4 0.5
    6 MRlq2 1 MRlq3 0.5
    7 MRlq8 0.5 MRlq9 0.42
    8 MRlq7 0.5 MRlq10 0.42
    9 MRlq5 0.5 MRlq6 0.42
    10 MRlq11 2 MRlq12 1
    11 MRlqb1 1 MRlqb4 0.5
    12 MRlqb2 1 MRlqb3 0.5
    13 MRlqb8 0.5 MRlqb9 0.42
    14 MRlqb7 0.5 MRlqb10 0.42
    15 MRlqb5 0.5 MRlqb6 0.42
    16 MRlqb11 2 MRlqb12 1
    17 MCK1P 1 MCK1N 0.5
    18 MCK2P 2 MCK2N 1
    19 DP19 1 DN19 1
}
set split {6 7 12 13}
foreach {index pmos pw nmos nw} $columns {
    set x [column $index]
    mos $pmos pfet $pw 0.15 $x [expr {$p_top - $pw}] bottom
    mos $nmos nfet $nw 0.15 $x $n_bottom top
    set pair($index) [list $pmos $nmos]
    if {$index in {0 19}} {
        dummy $pmos $vdd_bottom
        dummy $nmos $vss_top
    } elseif {$index ni $split} {
        vwire m1 $x $dev($nmos,pad) $dev($pmos,pad) 0.32
    }
}
set right_edge [expr {[column 19] + 0.8}]

# sources on the rails. The feedback stacks are mirrored, so their sources sit on the right.
foreach {index side rails} {1 left both 2 left p 3 left both 4 left p 5 left both 8 right both 9 left both 10 left both
                            11 left both 14 right both 15 left both 16 left both 17 left both 18 left both} {
    lassign $pair($index) pmos nmos
    extend $pmos $side $vdd_bottom
    if {$rails eq "both"} {
        extend $nmos $side $vss_top
    }
}
foreach {first first_side second second_side} {
    MSRN2 right MSRN1 left  MSRN4 right MSRN3 left
    MRlq1 right MRlq2 left  MRlq4 right MRlq3 left  MRlq8 right MRlq7 left  MRlq9 right MRlq10 left
    MRlqb1 right MRlqb2 left  MRlqb4 right MRlqb3 left  MRlqb8 right MRlqb7 left  MRlqb9 right MRlqb10 left
} {
    bar $first $first_side $second $second_side
}

# gate outputs: drains stacked up to one m3 riser from the nmos band to the pmos band
foreach index {2 4 6 9 10 12 15 16 17 18} {
    lassign $pair($index) pmos nmos
    set x $dev($nmos,right)
    stack $x $n_band
    stack $x $p_band
    vwire m3 $x $n_band $p_band 0.3
    set out($index) $x
}

# nand pmos pairs, and the two stacks of each latch's mid node, join on the bands
foreach {from to} {MSRP2 MSRP1 MSRP4 MSRP3} {
    via1 $dev($from,right) $p_band
    hwire m2 $p_band $dev($from,right) $dev($to,right)
}
foreach index {6 12} {
    lassign $pair([expr {$index + 1}]) pmos nmos
    foreach {name band} [list $pmos $p_band $nmos $n_band] {
        via1 $dev($name,left) $band
        hwire m2 $band $out($index) $dev($name,left)
    }
}

# channel tracks. The latches' enables put a pmos on one clock over an nmos on the
# other, so each clock has a high track for pmos gates and a low one for nmos gates.
foreach {net y} {clkb_low 3.4 clki_low 4.1 s_n 4.8 sr_q 5.5 r_n 6.2 clk 6.2 sr_qb 6.9
                 lq_m 7.6 lqb_m 7.6 lq_k 8.3 lqb_k 8.3 clkb_high 9.0 clki_high 9.7} {
    set track($net) $y
}
set s_n_drop [expr {[column 2] - 0.6}]
set r_n_drop [expr {[column 4] - 0.6}]
foreach {net x1 x2} [list \
    clkb_low [column 6] [column 18] \
    clki_low [column 7] $out(18) \
    s_n $s_n_drop [column 2] \
    sr_q $out(2) [column 5] \
    r_n $r_n_drop [column 4] \
    clk [column 17] [expr {$right_edge - 0.1}] \
    sr_qb [column 1] [column 11] \
    lq_m $out(6) [column 10] \
    lqb_m $out(12) [column 16] \
    lq_k [column 8] $out(9) \
    lqb_k [column 14] $out(15) \
    clkb_high [column 7] $out(17) \
    clki_high [column 6] $out(18)] {
    hwire m2 $track($net) $x1 $x2
}
foreach {index net} {2 sr_q 4 sr_qb 6 lq_m 9 lq_k 12 lqb_m 15 lqb_k
                     17 clkb_low 17 clkb_high 18 clki_low 18 clki_high} {
    via2 $out($index) $track($net)
}
foreach {index net} {1 sr_qb 2 s_n 3 sr_q 4 r_n 5 sr_q 8 lq_k 9 lq_m 10 lq_m
                     11 sr_qb 14 lqb_k 15 lqb_m 16 lqb_m 17 clk 18 clkb_low} {
    via1 [column $index] $track($net)
}
foreach {name net} {MRlq2 clki_high MRlq3 clkb_low MRlq8 clkb_high MRlq9 clki_low
                    MRlqb2 clki_high MRlqb3 clkb_low MRlqb8 clkb_high MRlqb9 clki_low} {
    gate_to $name $track($net)
}

# s_n and r_n come down from over the rail, and clki runs back to the island under the
# nmos row, its via filled up to the band's stack
foreach {net over buffer x} [list s_n s_n_over MBN3 $s_n_drop r_n r_n_over MBP3 $r_n_drop] {
    hwire m2 $track($over) $out($buffer) $x
    riser $x $track($net) $track($over)
}
via2 $out(18) $track(clki_feed)
rect m2 [expr {$out(18) - 0.2}] $track(clki_feed) [expr {$out(18) + 0.2}] $n_band
rect m3 [expr {$out(18) - 0.2}] $track(clki_feed) [expr {$out(18) + 0.2}] $n_band
hwire m2 $track(clki_feed) [right $clock_riser] $out(18)

# vss rail and substrate taps along the bottom
rect psd 0.3 0.1 [expr {$right_edge - 0.3}] 0.9
rect psc 0.45 0.25 [expr {$right_edge - 0.45}] 0.75
rect li 0.3 0.1 [expr {$right_edge - 0.3}] 0.9
rect mcon 0.5 0.3 [expr {$right_edge - 0.5}] 0.7
rect m1 0 0 $right_edge $vss_top

# well, vdd rail and its taps along the top
rect nwell 0 $well_bottom $right_edge $well_top
rect nsd 0.4 [expr {$vdd_bottom + 0.1}] [expr {$right_edge - 0.4}] [expr {$vdd_top - 0.1}]
rect nsc 0.55 [expr {$vdd_bottom + 0.25}] [expr {$right_edge - 0.55}] [expr {$vdd_top - 0.25}]
rect li 0.4 [expr {$vdd_bottom + 0.1}] [expr {$right_edge - 0.4}] [expr {$vdd_top - 0.1}]
rect mcon 0.6 [expr {$vdd_bottom + 0.3}] [expr {$right_edge - 0.6}] [expr {$vdd_top - 0.3}]
rect m1 0 $vdd_bottom $right_edge $vdd_top

# ports at the edges, in the schematic's order
foreach {net x y} [list inp [left 2.0] $track(inp) inn [right 2.0] $track(inn)] {
    via2 $x $y
    vwire m3 $x 0 $y 0.3
    set terminal($net) $x
}
foreach {net index} {q 10 qb 16} {
    vwire m3 $out($index) $p_band $vdd_top 0.3
    set terminal($net) $out($index)
}
set index 1
foreach net {inp inn} {
    pin $net m3 [expr {$terminal($net) - 0.15}] 0 [expr {$terminal($net) + 0.15}] 0.5 $index
    incr index
}
pin clk m2 [expr {$right_edge - 0.5}] [expr {$track(clk) - 0.1}] $right_edge [expr {$track(clk) + 0.1}] $index
incr index
foreach net {q qb} {
    pin $net m3 [expr {$terminal($net) - 0.15}] [expr {$vdd_top - 0.5}] [expr {$terminal($net) + 0.15}] $vdd_top $index
    incr index
}
pin vdd m1 0 $vdd_bottom $right_edge $vdd_top 6
pin vss m1 0 0 $right_edge $vss_top 7

# nets that the benches probe
probe fn m2 [left 3.5] $track(c1_low)
probe fp m2 [right 3.5] $track(c1_low)
probe outn m2 [left 4.5] $track(exit)
probe outp m2 [right 4.5] $track(exit)
probe sr_q m2 [expr {[column 3] + 0.6}] $track(sr_q)
probe sr_qb m2 [expr {[column 7] + 0.6}] $track(sr_qb)
probe lq_m m2 [expr {[column 8] + 0.6}] $track(lq_m)
probe lq_k m2 [expr {[column 8] + 0.6}] $track(lq_k)
probe lqb_m m2 [expr {[column 14] + 0.6}] $track(lqb_m)
probe lqb_k m2 [expr {[column 14] + 0.6}] $track(lqb_k)

select top cell
gds write comparator.gds
quit -noprompt
