v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 20 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 40 0 0 {name=p3 lab=dacp}
C {iopin.sym} -400 60 0 0 {name=p4 lab=dacn}
C {iopin.sym} -400 80 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 100 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 120 0 0 {name=p7 lab=otap}
C {iopin.sym} -400 140 0 0 {name=p8 lab=otan}
C {iopin.sym} -400 160 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 180 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RINP1 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=rinp_1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {120 k in 4 pieces of 29.86 um} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=RINP2 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -30 0 0 {name=l4 lab=rinp_1}
C {lab_pin.sym} 520 30 0 0 {name=l5 lab=rinp_2}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=vss}
T {120 k in 4 pieces of 29.86 um} 580 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=RINP3 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l7 lab=rinp_2}
C {lab_pin.sym} 1040 30 0 0 {name=l8 lab=rinp_3}
C {lab_pin.sym} 1020 0 0 0 {name=l9 lab=vss}
T {120 k in 4 pieces of 29.86 um} 1100 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 0 0 0 {name=RINP4 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l10 lab=rinp_3}
C {lab_pin.sym} 1560 30 0 0 {name=l11 lab=sump}
C {lab_pin.sym} 1540 0 0 0 {name=l12 lab=vss}
T {120 k in 4 pieces of 29.86 um} 1620 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 0 0 0 {name=RINN1 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 -30 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 2080 30 0 0 {name=l14 lab=rinn_1}
C {lab_pin.sym} 2060 0 0 0 {name=l15 lab=vss}
T {120 k in 4 pieces of 29.86 um} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 0 0 0 {name=RINN2 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l16 lab=rinn_1}
C {lab_pin.sym} 2600 30 0 0 {name=l17 lab=rinn_2}
C {lab_pin.sym} 2580 0 0 0 {name=l18 lab=vss}
T {120 k in 4 pieces of 29.86 um} 2660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RINN3 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l19 lab=rinn_2}
C {lab_pin.sym} 0 230 0 0 {name=l20 lab=rinn_3}
C {lab_pin.sym} -20 200 0 0 {name=l21 lab=vss}
T {120 k in 4 pieces of 29.86 um} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 200 0 0 {name=RINN4 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 170 0 0 {name=l22 lab=rinn_3}
C {lab_pin.sym} 520 230 0 0 {name=l23 lab=sumn}
C {lab_pin.sym} 500 200 0 0 {name=l24 lab=vss}
T {120 k in 4 pieces of 29.86 um} 580 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 200 0 0 {name=RDACP1 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 170 0 0 {name=l25 lab=dacp}
C {lab_pin.sym} 1040 230 0 0 {name=l26 lab=rdacp_1}
C {lab_pin.sym} 1020 200 0 0 {name=l27 lab=vss}
T {120 k in 4 pieces of 29.86 um} 1100 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 200 0 0 {name=RDACP2 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 170 0 0 {name=l28 lab=rdacp_1}
C {lab_pin.sym} 1560 230 0 0 {name=l29 lab=rdacp_2}
C {lab_pin.sym} 1540 200 0 0 {name=l30 lab=vss}
T {120 k in 4 pieces of 29.86 um} 1620 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 200 0 0 {name=RDACP3 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 170 0 0 {name=l31 lab=rdacp_2}
C {lab_pin.sym} 2080 230 0 0 {name=l32 lab=rdacp_3}
C {lab_pin.sym} 2060 200 0 0 {name=l33 lab=vss}
T {120 k in 4 pieces of 29.86 um} 2140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 200 0 0 {name=RDACP4 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 170 0 0 {name=l34 lab=rdacp_3}
C {lab_pin.sym} 2600 230 0 0 {name=l35 lab=sump}
C {lab_pin.sym} 2580 200 0 0 {name=l36 lab=vss}
T {120 k in 4 pieces of 29.86 um} 2660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RDACN1 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l37 lab=dacn}
C {lab_pin.sym} 0 430 0 0 {name=l38 lab=rdacn_1}
C {lab_pin.sym} -20 400 0 0 {name=l39 lab=vss}
T {120 k in 4 pieces of 29.86 um} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 400 0 0 {name=RDACN2 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 370 0 0 {name=l40 lab=rdacn_1}
C {lab_pin.sym} 520 430 0 0 {name=l41 lab=rdacn_2}
C {lab_pin.sym} 500 400 0 0 {name=l42 lab=vss}
T {120 k in 4 pieces of 29.86 um} 580 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 400 0 0 {name=RDACN3 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 370 0 0 {name=l43 lab=rdacn_2}
C {lab_pin.sym} 1040 430 0 0 {name=l44 lab=rdacn_3}
C {lab_pin.sym} 1020 400 0 0 {name=l45 lab=vss}
T {120 k in 4 pieces of 29.86 um} 1100 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 400 0 0 {name=RDACN4 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 370 0 0 {name=l46 lab=rdacn_3}
C {lab_pin.sym} 1560 430 0 0 {name=l47 lab=sumn}
C {lab_pin.sym} 1540 400 0 0 {name=l48 lab=vss}
T {120 k in 4 pieces of 29.86 um} 1620 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 400 0 0 {name=CINTP1 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2080 370 0 0 {name=l49 lab=sump}
C {lab_pin.sym} 2080 430 0 0 {name=l50 lab=outp}
T {7.333 pF in 8 units; bottom plate on the driven output} 2140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 400 0 0 {name=CINTN1 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2600 370 0 0 {name=l51 lab=sumn}
C {lab_pin.sym} 2600 430 0 0 {name=l52 lab=outn}
T {7.333 pF in 8 units; bottom plate on the driven output} 2660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CINTP2 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l53 lab=sump}
C {lab_pin.sym} 0 630 0 0 {name=l54 lab=outp}
T {7.333 pF in 8 units; bottom plate on the driven output} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 600 0 0 {name=CINTN2 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l55 lab=sumn}
C {lab_pin.sym} 520 630 0 0 {name=l56 lab=outn}
T {7.333 pF in 8 units; bottom plate on the driven output} 580 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 600 0 0 {name=CINTP3 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1040 570 0 0 {name=l57 lab=sump}
C {lab_pin.sym} 1040 630 0 0 {name=l58 lab=outp}
T {7.333 pF in 8 units; bottom plate on the driven output} 1100 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 600 0 0 {name=CINTN3 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1560 570 0 0 {name=l59 lab=sumn}
C {lab_pin.sym} 1560 630 0 0 {name=l60 lab=outn}
T {7.333 pF in 8 units; bottom plate on the driven output} 1620 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 600 0 0 {name=CINTP4 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2080 570 0 0 {name=l61 lab=sump}
C {lab_pin.sym} 2080 630 0 0 {name=l62 lab=outp}
T {7.333 pF in 8 units; bottom plate on the driven output} 2140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 600 0 0 {name=CINTN4 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2600 570 0 0 {name=l63 lab=sumn}
C {lab_pin.sym} 2600 630 0 0 {name=l64 lab=outn}
T {7.333 pF in 8 units; bottom plate on the driven output} 2660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CINTP5 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l65 lab=sump}
C {lab_pin.sym} 0 830 0 0 {name=l66 lab=outp}
T {7.333 pF in 8 units; bottom plate on the driven output} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 800 0 0 {name=CINTN5 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l67 lab=sumn}
C {lab_pin.sym} 520 830 0 0 {name=l68 lab=outn}
T {7.333 pF in 8 units; bottom plate on the driven output} 580 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 800 0 0 {name=CINTP6 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1040 770 0 0 {name=l69 lab=sump}
C {lab_pin.sym} 1040 830 0 0 {name=l70 lab=outp}
T {7.333 pF in 8 units; bottom plate on the driven output} 1100 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 800 0 0 {name=CINTN6 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1560 770 0 0 {name=l71 lab=sumn}
C {lab_pin.sym} 1560 830 0 0 {name=l72 lab=outn}
T {7.333 pF in 8 units; bottom plate on the driven output} 1620 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 800 0 0 {name=CINTP7 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2080 770 0 0 {name=l73 lab=sump}
C {lab_pin.sym} 2080 830 0 0 {name=l74 lab=outp}
T {7.333 pF in 8 units; bottom plate on the driven output} 2140 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 800 0 0 {name=CINTN7 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2600 770 0 0 {name=l75 lab=sumn}
C {lab_pin.sym} 2600 830 0 0 {name=l76 lab=outn}
T {7.333 pF in 8 units; bottom plate on the driven output} 2660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CINTP8 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l77 lab=sump}
C {lab_pin.sym} 0 1030 0 0 {name=l78 lab=outp}
T {7.333 pF in 8 units; bottom plate on the driven output} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1000 0 0 {name=CINTN8 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l79 lab=sumn}
C {lab_pin.sym} 520 1030 0 0 {name=l80 lab=outn}
T {7.333 pF in 8 units; bottom plate on the driven output} 580 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1000 0 0 {name=MINV1NA L=7.4 W=14.43 nf=1 mult=1 ad=4.1847 as=4.1847 pd=29.44 ps=29.44 nrd=0.020097 nrs=0.020097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l81 lab=otap}
C {lab_pin.sym} 1020 1000 0 0 {name=l82 lab=sump}
C {lab_pin.sym} 1060 1030 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1060 1000 0 0 {name=l84 lab=vss}
T {gm sets the int1 loop; fingers common-centroid; finger 1 of 2} 1100 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1000 0 0 {name=MINV1NB L=7.4 W=14.43 nf=1 mult=1 ad=4.1847 as=4.1847 pd=29.44 ps=29.44 nrd=0.020097 nrs=0.020097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 970 0 0 {name=l85 lab=otap}
C {lab_pin.sym} 1540 1000 0 0 {name=l86 lab=sump}
C {lab_pin.sym} 1580 1030 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1580 1000 0 0 {name=l88 lab=vss}
T {gm sets the int1 loop; fingers common-centroid; finger 2 of 2} 1620 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 1000 0 0 {name=MINV1PA L=4 W=12.87 nf=1 mult=1 ad=3.7323 as=3.7323 pd=26.32 ps=26.32 nrd=0.022533 nrs=0.022533 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 1030 0 0 {name=l89 lab=otap}
C {lab_pin.sym} 2060 1000 0 0 {name=l90 lab=sump}
C {lab_pin.sym} 2100 970 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2100 1000 0 0 {name=l92 lab=vdd}
T {1.784 x nmos; finger 1 of 4} 2140 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1000 0 0 {name=MINV1PB L=4 W=12.87 nf=1 mult=1 ad=3.7323 as=3.7323 pd=26.32 ps=26.32 nrd=0.022533 nrs=0.022533 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 1030 0 0 {name=l93 lab=otap}
C {lab_pin.sym} 2580 1000 0 0 {name=l94 lab=sump}
C {lab_pin.sym} 2620 970 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2620 1000 0 0 {name=l96 lab=vdd}
T {1.784 x nmos; finger 2 of 4} 2660 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MINV1PC L=4 W=12.87 nf=1 mult=1 ad=3.7323 as=3.7323 pd=26.32 ps=26.32 nrd=0.022533 nrs=0.022533 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l97 lab=otap}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=sump}
C {lab_pin.sym} 20 1170 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=vdd}
T {1.784 x nmos; finger 3 of 4} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1200 0 0 {name=MINV1PD L=4 W=12.87 nf=1 mult=1 ad=3.7323 as=3.7323 pd=26.32 ps=26.32 nrd=0.022533 nrs=0.022533 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1230 0 0 {name=l101 lab=otap}
C {lab_pin.sym} 500 1200 0 0 {name=l102 lab=sump}
C {lab_pin.sym} 540 1170 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 540 1200 0 0 {name=l104 lab=vdd}
T {1.784 x nmos; finger 4 of 4} 580 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1200 0 0 {name=MINV2NA L=7.4 W=14.43 nf=1 mult=1 ad=4.1847 as=4.1847 pd=29.44 ps=29.44 nrd=0.020097 nrs=0.020097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l105 lab=otan}
C {lab_pin.sym} 1020 1200 0 0 {name=l106 lab=sumn}
C {lab_pin.sym} 1060 1230 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1060 1200 0 0 {name=l108 lab=vss}
T {matched to INV1; finger 1 of 2} 1100 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1200 0 0 {name=MINV2NB L=7.4 W=14.43 nf=1 mult=1 ad=4.1847 as=4.1847 pd=29.44 ps=29.44 nrd=0.020097 nrs=0.020097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 0 {name=l109 lab=otan}
C {lab_pin.sym} 1540 1200 0 0 {name=l110 lab=sumn}
C {lab_pin.sym} 1580 1230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1580 1200 0 0 {name=l112 lab=vss}
T {matched to INV1; finger 2 of 2} 1620 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 1200 0 0 {name=MINV2PA L=4 W=12.87 nf=1 mult=1 ad=3.7323 as=3.7323 pd=26.32 ps=26.32 nrd=0.022533 nrs=0.022533 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 1230 0 0 {name=l113 lab=otan}
C {lab_pin.sym} 2060 1200 0 0 {name=l114 lab=sumn}
C {lab_pin.sym} 2100 1170 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2100 1200 0 0 {name=l116 lab=vdd}
T {1.784 x nmos; finger 1 of 4} 2140 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1200 0 0 {name=MINV2PB L=4 W=12.87 nf=1 mult=1 ad=3.7323 as=3.7323 pd=26.32 ps=26.32 nrd=0.022533 nrs=0.022533 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 1230 0 0 {name=l117 lab=otan}
C {lab_pin.sym} 2580 1200 0 0 {name=l118 lab=sumn}
C {lab_pin.sym} 2620 1170 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 2620 1200 0 0 {name=l120 lab=vdd}
T {1.784 x nmos; finger 2 of 4} 2660 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=MINV2PC L=4 W=12.87 nf=1 mult=1 ad=3.7323 as=3.7323 pd=26.32 ps=26.32 nrd=0.022533 nrs=0.022533 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l121 lab=otan}
C {lab_pin.sym} -20 1400 0 0 {name=l122 lab=sumn}
C {lab_pin.sym} 20 1370 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l124 lab=vdd}
T {1.784 x nmos; finger 3 of 4} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1400 0 0 {name=MINV2PD L=4 W=12.87 nf=1 mult=1 ad=3.7323 as=3.7323 pd=26.32 ps=26.32 nrd=0.022533 nrs=0.022533 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1430 0 0 {name=l125 lab=otan}
C {lab_pin.sym} 500 1400 0 0 {name=l126 lab=sumn}
C {lab_pin.sym} 540 1370 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 540 1400 0 0 {name=l128 lab=vdd}
T {1.784 x nmos; finger 4 of 4} 580 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=MINV3NA L=9.5 W=15.5 nf=1 mult=1 ad=4.495 as=4.495 pd=31.58 ps=31.58 nrd=0.0187097 nrs=0.0187097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 0 {name=l129 lab=otan}
C {lab_pin.sym} 1020 1400 0 0 {name=l130 lab=otap}
C {lab_pin.sym} 1060 1430 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1060 1400 0 0 {name=l132 lab=vss}
T {cross-coupled: 0.5 % wider than INV4, gain boost; finger 1 of 4} 1100 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1400 0 0 {name=MINV3NB L=9.5 W=15.5 nf=1 mult=1 ad=4.495 as=4.495 pd=31.58 ps=31.58 nrd=0.0187097 nrs=0.0187097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 0 {name=l133 lab=otan}
C {lab_pin.sym} 1540 1400 0 0 {name=l134 lab=otap}
C {lab_pin.sym} 1580 1430 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1580 1400 0 0 {name=l136 lab=vss}
T {cross-coupled: 0.5 % wider than INV4, gain boost; finger 2 of 4} 1620 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1400 0 0 {name=MINV3NC L=9.5 W=15.5 nf=1 mult=1 ad=4.495 as=4.495 pd=31.58 ps=31.58 nrd=0.0187097 nrs=0.0187097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 0 {name=l137 lab=otan}
C {lab_pin.sym} 2060 1400 0 0 {name=l138 lab=otap}
C {lab_pin.sym} 2100 1430 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 2100 1400 0 0 {name=l140 lab=vss}
T {cross-coupled: 0.5 % wider than INV4, gain boost; finger 3 of 4} 2140 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1400 0 0 {name=MINV3ND L=9.5 W=15.5 nf=1 mult=1 ad=4.495 as=4.495 pd=31.58 ps=31.58 nrd=0.0187097 nrs=0.0187097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1370 0 0 {name=l141 lab=otan}
C {lab_pin.sym} 2580 1400 0 0 {name=l142 lab=otap}
C {lab_pin.sym} 2620 1430 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2620 1400 0 0 {name=l144 lab=vss}
T {cross-coupled: 0.5 % wider than INV4, gain boost; finger 4 of 4} 2660 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=MINV3PA L=4.4 W=23.75 nf=1 mult=1 ad=6.8875 as=6.8875 pd=48.08 ps=48.08 nrd=0.0122105 nrs=0.0122105 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l145 lab=otan}
C {lab_pin.sym} -20 1600 0 0 {name=l146 lab=otap}
C {lab_pin.sym} 20 1570 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l148 lab=vdd}
T {1.532 x nmos; finger 1 of 4} 60 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1600 0 0 {name=MINV3PB L=4.4 W=23.75 nf=1 mult=1 ad=6.8875 as=6.8875 pd=48.08 ps=48.08 nrd=0.0122105 nrs=0.0122105 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1630 0 0 {name=l149 lab=otan}
C {lab_pin.sym} 500 1600 0 0 {name=l150 lab=otap}
C {lab_pin.sym} 540 1570 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 540 1600 0 0 {name=l152 lab=vdd}
T {1.532 x nmos; finger 2 of 4} 580 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1600 0 0 {name=MINV3PC L=4.4 W=23.75 nf=1 mult=1 ad=6.8875 as=6.8875 pd=48.08 ps=48.08 nrd=0.0122105 nrs=0.0122105 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1630 0 0 {name=l153 lab=otan}
C {lab_pin.sym} 1020 1600 0 0 {name=l154 lab=otap}
C {lab_pin.sym} 1060 1570 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1060 1600 0 0 {name=l156 lab=vdd}
T {1.532 x nmos; finger 3 of 4} 1100 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1600 0 0 {name=MINV3PD L=4.4 W=23.75 nf=1 mult=1 ad=6.8875 as=6.8875 pd=48.08 ps=48.08 nrd=0.0122105 nrs=0.0122105 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1630 0 0 {name=l157 lab=otan}
C {lab_pin.sym} 1540 1600 0 0 {name=l158 lab=otap}
C {lab_pin.sym} 1580 1570 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 1580 1600 0 0 {name=l160 lab=vdd}
T {1.532 x nmos; finger 4 of 4} 1620 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1600 0 0 {name=MINV6NA L=9.5 W=15.5 nf=1 mult=1 ad=4.495 as=4.495 pd=31.58 ps=31.58 nrd=0.0187097 nrs=0.0187097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 0 {name=l161 lab=otap}
C {lab_pin.sym} 2060 1600 0 0 {name=l162 lab=otan}
C {lab_pin.sym} 2100 1630 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 2100 1600 0 0 {name=l164 lab=vss}
T {matched to INV3; finger 1 of 4} 2140 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1600 0 0 {name=MINV6NB L=9.5 W=15.5 nf=1 mult=1 ad=4.495 as=4.495 pd=31.58 ps=31.58 nrd=0.0187097 nrs=0.0187097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1570 0 0 {name=l165 lab=otap}
C {lab_pin.sym} 2580 1600 0 0 {name=l166 lab=otan}
C {lab_pin.sym} 2620 1630 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2620 1600 0 0 {name=l168 lab=vss}
T {matched to INV3; finger 2 of 4} 2660 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MINV6NC L=9.5 W=15.5 nf=1 mult=1 ad=4.495 as=4.495 pd=31.58 ps=31.58 nrd=0.0187097 nrs=0.0187097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l169 lab=otap}
C {lab_pin.sym} -20 1800 0 0 {name=l170 lab=otan}
C {lab_pin.sym} 20 1830 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l172 lab=vss}
T {matched to INV3; finger 3 of 4} 60 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1800 0 0 {name=MINV6ND L=9.5 W=15.5 nf=1 mult=1 ad=4.495 as=4.495 pd=31.58 ps=31.58 nrd=0.0187097 nrs=0.0187097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l173 lab=otap}
C {lab_pin.sym} 500 1800 0 0 {name=l174 lab=otan}
C {lab_pin.sym} 540 1830 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 540 1800 0 0 {name=l176 lab=vss}
T {matched to INV3; finger 4 of 4} 580 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1800 0 0 {name=MINV6PA L=4.4 W=23.75 nf=1 mult=1 ad=6.8875 as=6.8875 pd=48.08 ps=48.08 nrd=0.0122105 nrs=0.0122105 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1830 0 0 {name=l177 lab=otap}
C {lab_pin.sym} 1020 1800 0 0 {name=l178 lab=otan}
C {lab_pin.sym} 1060 1770 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1060 1800 0 0 {name=l180 lab=vdd}
T {1.532 x nmos; finger 1 of 4} 1100 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1800 0 0 {name=MINV6PB L=4.4 W=23.75 nf=1 mult=1 ad=6.8875 as=6.8875 pd=48.08 ps=48.08 nrd=0.0122105 nrs=0.0122105 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1830 0 0 {name=l181 lab=otap}
C {lab_pin.sym} 1540 1800 0 0 {name=l182 lab=otan}
C {lab_pin.sym} 1580 1770 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1580 1800 0 0 {name=l184 lab=vdd}
T {1.532 x nmos; finger 2 of 4} 1620 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 1800 0 0 {name=MINV6PC L=4.4 W=23.75 nf=1 mult=1 ad=6.8875 as=6.8875 pd=48.08 ps=48.08 nrd=0.0122105 nrs=0.0122105 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 1830 0 0 {name=l185 lab=otap}
C {lab_pin.sym} 2060 1800 0 0 {name=l186 lab=otan}
C {lab_pin.sym} 2100 1770 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 2100 1800 0 0 {name=l188 lab=vdd}
T {1.532 x nmos; finger 3 of 4} 2140 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1800 0 0 {name=MINV6PD L=4.4 W=23.75 nf=1 mult=1 ad=6.8875 as=6.8875 pd=48.08 ps=48.08 nrd=0.0122105 nrs=0.0122105 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 1830 0 0 {name=l189 lab=otap}
C {lab_pin.sym} 2580 1800 0 0 {name=l190 lab=otan}
C {lab_pin.sym} 2620 1770 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 2620 1800 0 0 {name=l192 lab=vdd}
T {1.532 x nmos; finger 4 of 4} 2660 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MINV4NA L=9.5 W=15.42 nf=1 mult=1 ad=4.4718 as=4.4718 pd=31.42 ps=31.42 nrd=0.0188067 nrs=0.0188067 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l193 lab=otan}
C {lab_pin.sym} -20 2000 0 0 {name=l194 lab=otan}
C {lab_pin.sym} 20 2030 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l196 lab=vss}
T {diode: with INV3 sets common-mode gain 0.3; finger 1 of 4} 60 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2000 0 0 {name=MINV4NB L=9.5 W=15.42 nf=1 mult=1 ad=4.4718 as=4.4718 pd=31.42 ps=31.42 nrd=0.0188067 nrs=0.0188067 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1970 0 0 {name=l197 lab=otan}
C {lab_pin.sym} 500 2000 0 0 {name=l198 lab=otan}
C {lab_pin.sym} 540 2030 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 540 2000 0 0 {name=l200 lab=vss}
T {diode: with INV3 sets common-mode gain 0.3; finger 2 of 4} 580 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2000 0 0 {name=MINV4NC L=9.5 W=15.42 nf=1 mult=1 ad=4.4718 as=4.4718 pd=31.42 ps=31.42 nrd=0.0188067 nrs=0.0188067 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 0 {name=l201 lab=otan}
C {lab_pin.sym} 1020 2000 0 0 {name=l202 lab=otan}
C {lab_pin.sym} 1060 2030 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 1060 2000 0 0 {name=l204 lab=vss}
T {diode: with INV3 sets common-mode gain 0.3; finger 3 of 4} 1100 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2000 0 0 {name=MINV4ND L=9.5 W=15.42 nf=1 mult=1 ad=4.4718 as=4.4718 pd=31.42 ps=31.42 nrd=0.0188067 nrs=0.0188067 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1970 0 0 {name=l205 lab=otan}
C {lab_pin.sym} 1540 2000 0 0 {name=l206 lab=otan}
C {lab_pin.sym} 1580 2030 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1580 2000 0 0 {name=l208 lab=vss}
T {diode: with INV3 sets common-mode gain 0.3; finger 4 of 4} 1620 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 2000 0 0 {name=MINV4PA L=4.4 W=23.63 nf=1 mult=1 ad=6.8527 as=6.8527 pd=47.84 ps=47.84 nrd=0.0122725 nrs=0.0122725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 2030 0 0 {name=l209 lab=otan}
C {lab_pin.sym} 2060 2000 0 0 {name=l210 lab=otan}
C {lab_pin.sym} 2100 1970 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 2100 2000 0 0 {name=l212 lab=vdd}
T {1.532 x nmos; finger 1 of 4} 2140 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 2000 0 0 {name=MINV4PB L=4.4 W=23.63 nf=1 mult=1 ad=6.8527 as=6.8527 pd=47.84 ps=47.84 nrd=0.0122725 nrs=0.0122725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 2030 0 0 {name=l213 lab=otan}
C {lab_pin.sym} 2580 2000 0 0 {name=l214 lab=otan}
C {lab_pin.sym} 2620 1970 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 2620 2000 0 0 {name=l216 lab=vdd}
T {1.532 x nmos; finger 2 of 4} 2660 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2200 0 0 {name=MINV4PC L=4.4 W=23.63 nf=1 mult=1 ad=6.8527 as=6.8527 pd=47.84 ps=47.84 nrd=0.0122725 nrs=0.0122725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2230 0 0 {name=l217 lab=otan}
C {lab_pin.sym} -20 2200 0 0 {name=l218 lab=otan}
C {lab_pin.sym} 20 2170 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 20 2200 0 0 {name=l220 lab=vdd}
T {1.532 x nmos; finger 3 of 4} 60 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2200 0 0 {name=MINV4PD L=4.4 W=23.63 nf=1 mult=1 ad=6.8527 as=6.8527 pd=47.84 ps=47.84 nrd=0.0122725 nrs=0.0122725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2230 0 0 {name=l221 lab=otan}
C {lab_pin.sym} 500 2200 0 0 {name=l222 lab=otan}
C {lab_pin.sym} 540 2170 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 540 2200 0 0 {name=l224 lab=vdd}
T {1.532 x nmos; finger 4 of 4} 580 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2200 0 0 {name=MINV5NA L=9.5 W=15.42 nf=1 mult=1 ad=4.4718 as=4.4718 pd=31.42 ps=31.42 nrd=0.0188067 nrs=0.0188067 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 0 {name=l225 lab=otap}
C {lab_pin.sym} 1020 2200 0 0 {name=l226 lab=otap}
C {lab_pin.sym} 1060 2230 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1060 2200 0 0 {name=l228 lab=vss}
T {matched to INV4; finger 1 of 4} 1100 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2200 0 0 {name=MINV5NB L=9.5 W=15.42 nf=1 mult=1 ad=4.4718 as=4.4718 pd=31.42 ps=31.42 nrd=0.0188067 nrs=0.0188067 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2170 0 0 {name=l229 lab=otap}
C {lab_pin.sym} 1540 2200 0 0 {name=l230 lab=otap}
C {lab_pin.sym} 1580 2230 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1580 2200 0 0 {name=l232 lab=vss}
T {matched to INV4; finger 2 of 4} 1620 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2200 0 0 {name=MINV5NC L=9.5 W=15.42 nf=1 mult=1 ad=4.4718 as=4.4718 pd=31.42 ps=31.42 nrd=0.0188067 nrs=0.0188067 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 2170 0 0 {name=l233 lab=otap}
C {lab_pin.sym} 2060 2200 0 0 {name=l234 lab=otap}
C {lab_pin.sym} 2100 2230 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 2100 2200 0 0 {name=l236 lab=vss}
T {matched to INV4; finger 3 of 4} 2140 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2200 0 0 {name=MINV5ND L=9.5 W=15.42 nf=1 mult=1 ad=4.4718 as=4.4718 pd=31.42 ps=31.42 nrd=0.0188067 nrs=0.0188067 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 2170 0 0 {name=l237 lab=otap}
C {lab_pin.sym} 2580 2200 0 0 {name=l238 lab=otap}
C {lab_pin.sym} 2620 2230 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 2620 2200 0 0 {name=l240 lab=vss}
T {matched to INV4; finger 4 of 4} 2660 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2400 0 0 {name=MINV5PA L=4.4 W=23.63 nf=1 mult=1 ad=6.8527 as=6.8527 pd=47.84 ps=47.84 nrd=0.0122725 nrs=0.0122725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l241 lab=otap}
C {lab_pin.sym} -20 2400 0 0 {name=l242 lab=otap}
C {lab_pin.sym} 20 2370 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 20 2400 0 0 {name=l244 lab=vdd}
T {1.532 x nmos; finger 1 of 4} 60 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2400 0 0 {name=MINV5PB L=4.4 W=23.63 nf=1 mult=1 ad=6.8527 as=6.8527 pd=47.84 ps=47.84 nrd=0.0122725 nrs=0.0122725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2430 0 0 {name=l245 lab=otap}
C {lab_pin.sym} 500 2400 0 0 {name=l246 lab=otap}
C {lab_pin.sym} 540 2370 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 540 2400 0 0 {name=l248 lab=vdd}
T {1.532 x nmos; finger 2 of 4} 580 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2400 0 0 {name=MINV5PC L=4.4 W=23.63 nf=1 mult=1 ad=6.8527 as=6.8527 pd=47.84 ps=47.84 nrd=0.0122725 nrs=0.0122725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2430 0 0 {name=l249 lab=otap}
C {lab_pin.sym} 1020 2400 0 0 {name=l250 lab=otap}
C {lab_pin.sym} 1060 2370 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 1060 2400 0 0 {name=l252 lab=vdd}
T {1.532 x nmos; finger 3 of 4} 1100 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 2400 0 0 {name=MINV5PD L=4.4 W=23.63 nf=1 mult=1 ad=6.8527 as=6.8527 pd=47.84 ps=47.84 nrd=0.0122725 nrs=0.0122725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 2430 0 0 {name=l253 lab=otap}
C {lab_pin.sym} 1540 2400 0 0 {name=l254 lab=otap}
C {lab_pin.sym} 1580 2370 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 1580 2400 0 0 {name=l256 lab=vdd}
T {1.532 x nmos; finger 4 of 4} 1620 2340 0 0 0.2 0.2 {}
