v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=q}
C {iopin.sym} -400 20 0 0 {name=p2 lab=qb}
C {iopin.sym} -400 40 0 0 {name=p3 lab=vrefp}
C {iopin.sym} -400 60 0 0 {name=p4 lab=vrefn}
C {iopin.sym} -400 80 0 0 {name=p5 lab=d1p}
C {iopin.sym} -400 100 0 0 {name=p6 lab=d1n}
C {iopin.sym} -400 120 0 0 {name=p7 lab=d2p}
C {iopin.sym} -400 140 0 0 {name=p8 lab=d2n}
C {iopin.sym} -400 160 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 180 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MBQ1N L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=qi}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=q}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {about 3 fF on q} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MBQ1P L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.241667 nrs=0.241667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l5 lab=qi}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=q}
C {lab_pin.sym} 540 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vdd}
T {about 3 fF on q} 580 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MBQ2N L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=gp}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=qi}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
T {drives two leg gates, about 50 fF} 1100 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MBQ2P L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 30 0 0 {name=l13 lab=gp}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=qi}
C {lab_pin.sym} 1580 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vdd}
T {rise matched to the nmos fall} 1620 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MBQB1N L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l17 lab=qbi}
C {lab_pin.sym} 2060 0 0 0 {name=l18 lab=qb}
C {lab_pin.sym} 2100 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 2100 0 0 0 {name=l20 lab=vss}
T {mirror of MBQ1N} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MBQB1P L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.241667 nrs=0.241667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 30 0 0 {name=l21 lab=qbi}
C {lab_pin.sym} 2580 0 0 0 {name=l22 lab=qb}
C {lab_pin.sym} 2620 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=l24 lab=vdd}
T {mirror of MBQ1P} 2660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MBQB2N L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=gn}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=qbi}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
T {mirror of MBQ2N} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MBQB2P L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l29 lab=gn}
C {lab_pin.sym} 500 200 0 0 {name=l30 lab=qbi}
C {lab_pin.sym} 540 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 540 200 0 0 {name=l32 lab=vdd}
T {mirror of MBQ2P} 580 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MD1PP L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l33 lab=d1p}
C {lab_pin.sym} 1020 200 0 0 {name=l34 lab=gp}
C {lab_pin.sym} 1060 170 0 0 {name=l35 lab=vrefp}
C {lab_pin.sym} 1060 200 0 0 {name=l36 lab=vrefp}
T {under 550 ohm at ss_cold, 0.14 % of Rd1} 1100 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 200 0 0 {name=MD1PN L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l37 lab=d1p}
C {lab_pin.sym} 1540 200 0 0 {name=l38 lab=gp}
C {lab_pin.sym} 1580 230 0 0 {name=l39 lab=vrefn}
C {lab_pin.sym} 1580 200 0 0 {name=l40 lab=vss}
T {under 550 ohm at ss_hot with 0.45 V body bias} 1620 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 200 0 0 {name=MD1NP L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 230 0 0 {name=l41 lab=d1n}
C {lab_pin.sym} 2060 200 0 0 {name=l42 lab=gn}
C {lab_pin.sym} 2100 170 0 0 {name=l43 lab=vrefp}
C {lab_pin.sym} 2100 200 0 0 {name=l44 lab=vrefp}
T {matched to MD1PP} 2140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MD1NN L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l45 lab=d1n}
C {lab_pin.sym} 2580 200 0 0 {name=l46 lab=gn}
C {lab_pin.sym} 2620 230 0 0 {name=l47 lab=vrefn}
C {lab_pin.sym} 2620 200 0 0 {name=l48 lab=vss}
T {matched to MD1PN} 2660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MD2PP L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l49 lab=d2p}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=gn}
C {lab_pin.sym} 20 370 0 0 {name=l51 lab=vrefp}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vrefp}
T {as d1, against the poly capacitance of Rd2} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MD2PN L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l53 lab=d2p}
C {lab_pin.sym} 500 400 0 0 {name=l54 lab=gn}
C {lab_pin.sym} 540 430 0 0 {name=l55 lab=vrefn}
C {lab_pin.sym} 540 400 0 0 {name=l56 lab=vss}
T {as d1, against the poly capacitance of Rd2} 580 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=MD2NP L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=l57 lab=d2n}
C {lab_pin.sym} 1020 400 0 0 {name=l58 lab=gp}
C {lab_pin.sym} 1060 370 0 0 {name=l59 lab=vrefp}
C {lab_pin.sym} 1060 400 0 0 {name=l60 lab=vrefp}
T {matched to MD2PP} 1100 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 400 0 0 {name=MD2NN L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l61 lab=d2n}
C {lab_pin.sym} 1540 400 0 0 {name=l62 lab=gp}
C {lab_pin.sym} 1580 430 0 0 {name=l63 lab=vrefn}
C {lab_pin.sym} 1580 400 0 0 {name=l64 lab=vss}
T {matched to MD2PN} 1620 340 0 0 0.2 0.2 {}
C {capa.sym} 2080 400 0 0 {name=CW_qi value=1f m=1}
C {lab_pin.sym} 2080 370 0 0 {name=l65 lab=qi}
C {lab_pin.sym} 2080 430 0 0 {name=l66 lab=vss}
T {estimated wire} 2140 340 0 0 0.2 0.2 {}
C {capa.sym} 2600 400 0 0 {name=CW_qbi value=1f m=1}
C {lab_pin.sym} 2600 370 0 0 {name=l67 lab=qbi}
C {lab_pin.sym} 2600 430 0 0 {name=l68 lab=vss}
T {estimated wire} 2660 340 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=CW_gp value=3f m=1}
C {lab_pin.sym} 0 570 0 0 {name=l69 lab=gp}
C {lab_pin.sym} 0 630 0 0 {name=l70 lab=vss}
T {estimated wire} 60 540 0 0 0.2 0.2 {}
C {capa.sym} 520 600 0 0 {name=CW_gn value=3f m=1}
C {lab_pin.sym} 520 570 0 0 {name=l71 lab=gn}
C {lab_pin.sym} 520 630 0 0 {name=l72 lab=vss}
T {estimated wire} 580 540 0 0 0.2 0.2 {}
C {capa.sym} 1040 600 0 0 {name=CW_d1p value=3f m=1}
C {lab_pin.sym} 1040 570 0 0 {name=l73 lab=d1p}
C {lab_pin.sym} 1040 630 0 0 {name=l74 lab=vss}
T {estimated wire} 1100 540 0 0 0.2 0.2 {}
C {capa.sym} 1560 600 0 0 {name=CW_d1n value=3f m=1}
C {lab_pin.sym} 1560 570 0 0 {name=l75 lab=d1n}
C {lab_pin.sym} 1560 630 0 0 {name=l76 lab=vss}
T {estimated wire} 1620 540 0 0 0.2 0.2 {}
C {capa.sym} 2080 600 0 0 {name=CW_d2p value=3f m=1}
C {lab_pin.sym} 2080 570 0 0 {name=l77 lab=d2p}
C {lab_pin.sym} 2080 630 0 0 {name=l78 lab=vss}
T {estimated wire} 2140 540 0 0 0.2 0.2 {}
C {capa.sym} 2600 600 0 0 {name=CW_d2n value=3f m=1}
C {lab_pin.sym} 2600 570 0 0 {name=l79 lab=d2n}
C {lab_pin.sym} 2600 630 0 0 {name=l80 lab=vss}
T {estimated wire} 2660 540 0 0 0.2 0.2 {}
