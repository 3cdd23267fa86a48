v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 20 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 40 0 0 {name=p3 lab=clk}
C {iopin.sym} -400 60 0 0 {name=p4 lab=q}
C {iopin.sym} -400 80 0 0 {name=p5 lab=qb}
C {iopin.sym} -400 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCK1N L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {small load on the clk port} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MCK1P L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 540 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vdd}
T {small load on the clk port} 580 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MCK2N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=clki}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
T {drives tail, reset and latch gates, about 15 fF} 1100 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MCK2P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 30 0 0 {name=l13 lab=clki}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 1580 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vdd}
T {drives tail, reset and latch gates, about 15 fF} 1620 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MTAIL L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 2060 0 0 0 {name=l18 lab=clki}
C {lab_pin.sym} 2100 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 2100 0 0 0 {name=l20 lab=vss}
T {weak enough for a longer integration phase} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 0 0 0 {name=MINP L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l21 lab=fn}
C {lab_pin.sym} 2580 0 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 2620 30 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 2620 0 0 0 {name=l24 lab=vss}
T {lvt for overdrive at 0.8 V; 1 um2 for 5.5 mV sigma and moderate kickback} 2660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MINN L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=fp}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
T {matched to MINP} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MLATN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 500 200 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 540 230 0 0 {name=l31 lab=fn}
C {lab_pin.sym} 540 200 0 0 {name=l32 lab=vss}
T {minimum length for a short regeneration time} 580 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MLATN2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 1020 200 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 1060 230 0 0 {name=l35 lab=fp}
C {lab_pin.sym} 1060 200 0 0 {name=l36 lab=vss}
T {matched to MLATN1} 1100 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=MLATP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 230 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 1540 200 0 0 {name=l38 lab=outp}
C {lab_pin.sym} 1580 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l40 lab=vdd}
T {minimum length for a short regeneration time} 1620 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 200 0 0 {name=MLATP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 230 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 2060 200 0 0 {name=l42 lab=outn}
C {lab_pin.sym} 2100 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2100 200 0 0 {name=l44 lab=vdd}
T {matched to MLATP1} 2140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 200 0 0 {name=MRSTO1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 230 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 2580 200 0 0 {name=l46 lab=clki}
C {lab_pin.sym} 2620 170 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2620 200 0 0 {name=l48 lab=vdd}
T {precharges about 10 fF in under 1 ns} 2660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MRSTO2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l49 lab=outp}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=clki}
C {lab_pin.sym} 20 370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vdd}
T {matched to MRSTO1} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MRSTI1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l53 lab=fn}
C {lab_pin.sym} 500 400 0 0 {name=l54 lab=clki}
C {lab_pin.sym} 540 370 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 540 400 0 0 {name=l56 lab=vdd}
T {clears the last decision from the inner node} 580 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=MRSTI2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=l57 lab=fp}
C {lab_pin.sym} 1020 400 0 0 {name=l58 lab=clki}
C {lab_pin.sym} 1060 370 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1060 400 0 0 {name=l60 lab=vdd}
T {matched to MRSTI1} 1100 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 400 0 0 {name=MBN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l61 lab=on_b}
C {lab_pin.sym} 1540 400 0 0 {name=l62 lab=outn}
C {lab_pin.sym} 1580 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=l64 lab=vss}
T {strong nmos for a low trip point} 1620 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 400 0 0 {name=MBN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 430 0 0 {name=l65 lab=on_b}
C {lab_pin.sym} 2060 400 0 0 {name=l66 lab=outn}
C {lab_pin.sym} 2100 370 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 2100 400 0 0 {name=l68 lab=vdd}
T {minimum pmos for a low trip point} 2140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=MBP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 370 0 0 {name=l69 lab=op_b}
C {lab_pin.sym} 2580 400 0 0 {name=l70 lab=outp}
C {lab_pin.sym} 2620 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2620 400 0 0 {name=l72 lab=vss}
T {matched to MBN1} 2660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MBP2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l73 lab=op_b}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=outp}
C {lab_pin.sym} 20 570 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vdd}
T {matched to MBN2} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MBN3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l77 lab=s_n}
C {lab_pin.sym} 500 600 0 0 {name=l78 lab=on_b}
C {lab_pin.sym} 540 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 540 600 0 0 {name=l80 lab=vss}
T {drives one nand input} 580 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=MBN4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l81 lab=s_n}
C {lab_pin.sym} 1020 600 0 0 {name=l82 lab=on_b}
C {lab_pin.sym} 1060 570 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1060 600 0 0 {name=l84 lab=vdd}
T {drives one nand input} 1100 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=MBP3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 570 0 0 {name=l85 lab=r_n}
C {lab_pin.sym} 1540 600 0 0 {name=l86 lab=op_b}
C {lab_pin.sym} 1580 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1580 600 0 0 {name=l88 lab=vss}
T {matched to MBN3} 1620 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 600 0 0 {name=MBP4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 630 0 0 {name=l89 lab=r_n}
C {lab_pin.sym} 2060 600 0 0 {name=l90 lab=op_b}
C {lab_pin.sym} 2100 570 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2100 600 0 0 {name=l92 lab=vdd}
T {matched to MBN4} 2140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 600 0 0 {name=MSRP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 630 0 0 {name=l93 lab=sr_q}
C {lab_pin.sym} 2580 600 0 0 {name=l94 lab=s_n}
C {lab_pin.sym} 2620 570 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2620 600 0 0 {name=l96 lab=vdd}
T {set pull-up} 2660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MSRP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l97 lab=sr_q}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=sr_qb}
C {lab_pin.sym} 20 770 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=vdd}
T {cross-coupled pull-up} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=MSRN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l101 lab=sr_q}
C {lab_pin.sym} 500 800 0 0 {name=l102 lab=s_n}
C {lab_pin.sym} 540 830 0 0 {name=l103 lab=srx1}
C {lab_pin.sym} 540 800 0 0 {name=l104 lab=vss}
T {set input on the top device} 580 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MSRN2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l105 lab=srx1}
C {lab_pin.sym} 1020 800 0 0 {name=l106 lab=sr_qb}
C {lab_pin.sym} 1060 830 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1060 800 0 0 {name=l108 lab=vss}
T {cross-coupled pull-down} 1100 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 800 0 0 {name=MSRP3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 830 0 0 {name=l109 lab=sr_qb}
C {lab_pin.sym} 1540 800 0 0 {name=l110 lab=r_n}
C {lab_pin.sym} 1580 770 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l112 lab=vdd}
T {mirror of MSRP1} 1620 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 800 0 0 {name=MSRP4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 830 0 0 {name=l113 lab=sr_qb}
C {lab_pin.sym} 2060 800 0 0 {name=l114 lab=sr_q}
C {lab_pin.sym} 2100 770 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2100 800 0 0 {name=l116 lab=vdd}
T {mirror of MSRP2} 2140 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 800 0 0 {name=MSRN3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 770 0 0 {name=l117 lab=sr_qb}
C {lab_pin.sym} 2580 800 0 0 {name=l118 lab=r_n}
C {lab_pin.sym} 2620 830 0 0 {name=l119 lab=srx2}
C {lab_pin.sym} 2620 800 0 0 {name=l120 lab=vss}
T {mirror of MSRN1} 2660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MSRN4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l121 lab=srx2}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=sr_q}
C {lab_pin.sym} 20 1030 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l124 lab=vss}
T {mirror of MSRN2} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=MRlq1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1030 0 0 {name=l125 lab=lq_px}
C {lab_pin.sym} 500 1000 0 0 {name=l126 lab=sr_q}
C {lab_pin.sym} 540 970 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 540 1000 0 0 {name=l128 lab=vdd}
T {input clocked inverter} 580 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1000 0 0 {name=MRlq2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1030 0 0 {name=l129 lab=lq_m}
C {lab_pin.sym} 1020 1000 0 0 {name=l130 lab=clki}
C {lab_pin.sym} 1060 970 0 0 {name=l131 lab=lq_px}
C {lab_pin.sym} 1060 1000 0 0 {name=l132 lab=vdd}
T {input enable, off while clk is high} 1100 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1000 0 0 {name=MRlq3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 970 0 0 {name=l133 lab=lq_m}
C {lab_pin.sym} 1540 1000 0 0 {name=l134 lab=clkb}
C {lab_pin.sym} 1580 1030 0 0 {name=l135 lab=lq_nx}
C {lab_pin.sym} 1580 1000 0 0 {name=l136 lab=vss}
T {input enable, off while clk is high} 1620 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1000 0 0 {name=MRlq4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 970 0 0 {name=l137 lab=lq_nx}
C {lab_pin.sym} 2060 1000 0 0 {name=l138 lab=sr_q}
C {lab_pin.sym} 2100 1030 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 2100 1000 0 0 {name=l140 lab=vss}
T {input clocked inverter} 2140 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1000 0 0 {name=MRlq5 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1030 0 0 {name=l141 lab=lq_k}
C {lab_pin.sym} 2580 1000 0 0 {name=l142 lab=lq_m}
C {lab_pin.sym} 2620 970 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 2620 1000 0 0 {name=l144 lab=vdd}
T {keeper inverter} 2660 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MRlq6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l145 lab=lq_k}
C {lab_pin.sym} -20 1200 0 0 {name=l146 lab=lq_m}
C {lab_pin.sym} 20 1230 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l148 lab=vss}
T {keeper inverter} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=MRlq7 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1230 0 0 {name=l149 lab=lq_fpx}
C {lab_pin.sym} 500 1200 0 0 {name=l150 lab=lq_k}
C {lab_pin.sym} 540 1170 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 540 1200 0 0 {name=l152 lab=vdd}
T {feedback clocked inverter} 580 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=MRlq8 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1230 0 0 {name=l153 lab=lq_m}
C {lab_pin.sym} 1020 1200 0 0 {name=l154 lab=clkb}
C {lab_pin.sym} 1060 1170 0 0 {name=l155 lab=lq_fpx}
C {lab_pin.sym} 1060 1200 0 0 {name=l156 lab=vdd}
T {feedback enable, on while clk is high} 1100 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1200 0 0 {name=MRlq9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 0 {name=l157 lab=lq_m}
C {lab_pin.sym} 1540 1200 0 0 {name=l158 lab=clki}
C {lab_pin.sym} 1580 1230 0 0 {name=l159 lab=lq_fnx}
C {lab_pin.sym} 1580 1200 0 0 {name=l160 lab=vss}
T {feedback enable, on while clk is high} 1620 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1200 0 0 {name=MRlq10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l161 lab=lq_fnx}
C {lab_pin.sym} 2060 1200 0 0 {name=l162 lab=lq_k}
C {lab_pin.sym} 2100 1230 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 2100 1200 0 0 {name=l164 lab=vss}
T {feedback clocked inverter} 2140 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1200 0 0 {name=MRlq11 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1230 0 0 {name=l165 lab=q}
C {lab_pin.sym} 2580 1200 0 0 {name=l166 lab=lq_m}
C {lab_pin.sym} 2620 1170 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 2620 1200 0 0 {name=l168 lab=vdd}
T {drives the dac buffers, about 10 fF} 2660 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MRlq12 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l169 lab=q}
C {lab_pin.sym} -20 1400 0 0 {name=l170 lab=lq_m}
C {lab_pin.sym} 20 1430 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l172 lab=vss}
T {drives the dac buffers, about 10 fF} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1400 0 0 {name=MRlqb1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1430 0 0 {name=l173 lab=lqb_px}
C {lab_pin.sym} 500 1400 0 0 {name=l174 lab=sr_qb}
C {lab_pin.sym} 540 1370 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 540 1400 0 0 {name=l176 lab=vdd}
T {input clocked inverter} 580 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1400 0 0 {name=MRlqb2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1430 0 0 {name=l177 lab=lqb_m}
C {lab_pin.sym} 1020 1400 0 0 {name=l178 lab=clki}
C {lab_pin.sym} 1060 1370 0 0 {name=l179 lab=lqb_px}
C {lab_pin.sym} 1060 1400 0 0 {name=l180 lab=vdd}
T {input enable, off while clk is high} 1100 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1400 0 0 {name=MRlqb3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 0 {name=l181 lab=lqb_m}
C {lab_pin.sym} 1540 1400 0 0 {name=l182 lab=clkb}
C {lab_pin.sym} 1580 1430 0 0 {name=l183 lab=lqb_nx}
C {lab_pin.sym} 1580 1400 0 0 {name=l184 lab=vss}
T {input enable, off while clk is high} 1620 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1400 0 0 {name=MRlqb4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 0 {name=l185 lab=lqb_nx}
C {lab_pin.sym} 2060 1400 0 0 {name=l186 lab=sr_qb}
C {lab_pin.sym} 2100 1430 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 2100 1400 0 0 {name=l188 lab=vss}
T {input clocked inverter} 2140 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1400 0 0 {name=MRlqb5 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1430 0 0 {name=l189 lab=lqb_k}
C {lab_pin.sym} 2580 1400 0 0 {name=l190 lab=lqb_m}
C {lab_pin.sym} 2620 1370 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 2620 1400 0 0 {name=l192 lab=vdd}
T {keeper inverter} 2660 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MRlqb6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l193 lab=lqb_k}
C {lab_pin.sym} -20 1600 0 0 {name=l194 lab=lqb_m}
C {lab_pin.sym} 20 1630 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l196 lab=vss}
T {keeper inverter} 60 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1600 0 0 {name=MRlqb7 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1630 0 0 {name=l197 lab=lqb_fpx}
C {lab_pin.sym} 500 1600 0 0 {name=l198 lab=lqb_k}
C {lab_pin.sym} 540 1570 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 540 1600 0 0 {name=l200 lab=vdd}
T {feedback clocked inverter} 580 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1600 0 0 {name=MRlqb8 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1630 0 0 {name=l201 lab=lqb_m}
C {lab_pin.sym} 1020 1600 0 0 {name=l202 lab=clkb}
C {lab_pin.sym} 1060 1570 0 0 {name=l203 lab=lqb_fpx}
C {lab_pin.sym} 1060 1600 0 0 {name=l204 lab=vdd}
T {feedback enable, on while clk is high} 1100 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1600 0 0 {name=MRlqb9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1570 0 0 {name=l205 lab=lqb_m}
C {lab_pin.sym} 1540 1600 0 0 {name=l206 lab=clki}
C {lab_pin.sym} 1580 1630 0 0 {name=l207 lab=lqb_fnx}
C {lab_pin.sym} 1580 1600 0 0 {name=l208 lab=vss}
T {feedback enable, on while clk is high} 1620 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1600 0 0 {name=MRlqb10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 0 {name=l209 lab=lqb_fnx}
C {lab_pin.sym} 2060 1600 0 0 {name=l210 lab=lqb_k}
C {lab_pin.sym} 2100 1630 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 2100 1600 0 0 {name=l212 lab=vss}
T {feedback clocked inverter} 2140 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1600 0 0 {name=MRlqb11 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1630 0 0 {name=l213 lab=qb}
C {lab_pin.sym} 2580 1600 0 0 {name=l214 lab=lqb_m}
C {lab_pin.sym} 2620 1570 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 2620 1600 0 0 {name=l216 lab=vdd}
T {drives the dac buffers, about 10 fF} 2660 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MRlqb12 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l217 lab=qb}
C {lab_pin.sym} -20 1800 0 0 {name=l218 lab=lqb_m}
C {lab_pin.sym} 20 1830 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l220 lab=vss}
T {drives the dac buffers, about 10 fF} 60 1740 0 0 0.2 0.2 {}
C {capa.sym} 520 1800 0 0 {name=CW_fn value=1f m=1}
C {lab_pin.sym} 520 1770 0 0 {name=l221 lab=fn}
C {lab_pin.sym} 520 1830 0 0 {name=l222 lab=vss}
T {estimated wire} 580 1740 0 0 0.2 0.2 {}
C {capa.sym} 1040 1800 0 0 {name=CW_fp value=1f m=1}
C {lab_pin.sym} 1040 1770 0 0 {name=l223 lab=fp}
C {lab_pin.sym} 1040 1830 0 0 {name=l224 lab=vss}
T {estimated wire} 1100 1740 0 0 0.2 0.2 {}
C {capa.sym} 1560 1800 0 0 {name=CW_outn value=2f m=1}
C {lab_pin.sym} 1560 1770 0 0 {name=l225 lab=outn}
C {lab_pin.sym} 1560 1830 0 0 {name=l226 lab=vss}
T {estimated wire} 1620 1740 0 0 0.2 0.2 {}
C {capa.sym} 2080 1800 0 0 {name=CW_outp value=2f m=1}
C {lab_pin.sym} 2080 1770 0 0 {name=l227 lab=outp}
C {lab_pin.sym} 2080 1830 0 0 {name=l228 lab=vss}
T {estimated wire} 2140 1740 0 0 0.2 0.2 {}
C {capa.sym} 2600 1800 0 0 {name=CW_on_b value=1f m=1}
C {lab_pin.sym} 2600 1770 0 0 {name=l229 lab=on_b}
C {lab_pin.sym} 2600 1830 0 0 {name=l230 lab=vss}
T {estimated wire} 2660 1740 0 0 0.2 0.2 {}
C {capa.sym} 0 2000 0 0 {name=CW_op_b value=1f m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l231 lab=op_b}
C {lab_pin.sym} 0 2030 0 0 {name=l232 lab=vss}
T {estimated wire} 60 1940 0 0 0.2 0.2 {}
C {capa.sym} 520 2000 0 0 {name=CW_s_n value=1f m=1}
C {lab_pin.sym} 520 1970 0 0 {name=l233 lab=s_n}
C {lab_pin.sym} 520 2030 0 0 {name=l234 lab=vss}
T {estimated wire} 580 1940 0 0 0.2 0.2 {}
C {capa.sym} 1040 2000 0 0 {name=CW_r_n value=1f m=1}
C {lab_pin.sym} 1040 1970 0 0 {name=l235 lab=r_n}
C {lab_pin.sym} 1040 2030 0 0 {name=l236 lab=vss}
T {estimated wire} 1100 1940 0 0 0.2 0.2 {}
C {capa.sym} 1560 2000 0 0 {name=CW_sr_q value=2f m=1}
C {lab_pin.sym} 1560 1970 0 0 {name=l237 lab=sr_q}
C {lab_pin.sym} 1560 2030 0 0 {name=l238 lab=vss}
T {estimated wire} 1620 1940 0 0 0.2 0.2 {}
C {capa.sym} 2080 2000 0 0 {name=CW_sr_qb value=2f m=1}
C {lab_pin.sym} 2080 1970 0 0 {name=l239 lab=sr_qb}
C {lab_pin.sym} 2080 2030 0 0 {name=l240 lab=vss}
T {estimated wire} 2140 1940 0 0 0.2 0.2 {}
C {capa.sym} 2600 2000 0 0 {name=CW_clki value=5f m=1}
C {lab_pin.sym} 2600 1970 0 0 {name=l241 lab=clki}
C {lab_pin.sym} 2600 2030 0 0 {name=l242 lab=vss}
T {estimated wire} 2660 1940 0 0 0.2 0.2 {}
C {capa.sym} 0 2200 0 0 {name=CW_clkb value=3f m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l243 lab=clkb}
C {lab_pin.sym} 0 2230 0 0 {name=l244 lab=vss}
T {estimated wire} 60 2140 0 0 0.2 0.2 {}
C {capa.sym} 520 2200 0 0 {name=CW_q value=3f m=1}
C {lab_pin.sym} 520 2170 0 0 {name=l245 lab=q}
C {lab_pin.sym} 520 2230 0 0 {name=l246 lab=vss}
T {estimated wire} 580 2140 0 0 0.2 0.2 {}
C {capa.sym} 1040 2200 0 0 {name=CW_qb value=3f m=1}
C {lab_pin.sym} 1040 2170 0 0 {name=l247 lab=qb}
C {lab_pin.sym} 1040 2230 0 0 {name=l248 lab=vss}
T {estimated wire} 1100 2140 0 0 0.2 0.2 {}
