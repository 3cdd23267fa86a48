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
C {iopin.sym} -400 80 0 0 {name=p5 lab=fwdp}
C {iopin.sym} -400 100 0 0 {name=p6 lab=fwdn}
C {iopin.sym} -400 120 0 0 {name=p7 lab=outp}
C {iopin.sym} -400 140 0 0 {name=p8 lab=outn}
C {iopin.sym} -400 160 0 0 {name=p9 lab=otap}
C {iopin.sym} -400 180 0 0 {name=p10 lab=otan}
C {iopin.sym} -400 200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 220 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RINP1 W=0.35 L=99.542 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=rinp_1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {400 k in 4 pieces of 99.542 um} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=RINP2 W=0.35 L=99.542 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -30 0 0 {name=l4 lab=rinp_1}
C {lab_pin.sym} 520 30 0 0 {name=l5 lab=rinp_2}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=vss}
T {400 k in 4 pieces of 99.542 um} 580 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=RINP3 W=0.35 L=99.542 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l7 lab=rinp_2}
C {lab_pin.sym} 1040 30 0 0 {name=l8 lab=rinp_3}
C {lab_pin.sym} 1020 0 0 0 {name=l9 lab=vss}
T {400 k in 4 pieces of 99.542 um} 1100 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 0 0 0 {name=RINP4 W=0.35 L=99.542 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l10 lab=rinp_3}
C {lab_pin.sym} 1560 30 0 0 {name=l11 lab=sump}
C {lab_pin.sym} 1540 0 0 0 {name=l12 lab=vss}
T {400 k in 4 pieces of 99.542 um} 1620 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 0 0 0 {name=RINN1 W=0.35 L=99.542 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 -30 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 2080 30 0 0 {name=l14 lab=rinn_1}
C {lab_pin.sym} 2060 0 0 0 {name=l15 lab=vss}
T {400 k in 4 pieces of 99.542 um} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 0 0 0 {name=RINN2 W=0.35 L=99.542 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l16 lab=rinn_1}
C {lab_pin.sym} 2600 30 0 0 {name=l17 lab=rinn_2}
C {lab_pin.sym} 2580 0 0 0 {name=l18 lab=vss}
T {400 k in 4 pieces of 99.542 um} 2660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RINN3 W=0.35 L=99.542 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l19 lab=rinn_2}
C {lab_pin.sym} 0 230 0 0 {name=l20 lab=rinn_3}
C {lab_pin.sym} -20 200 0 0 {name=l21 lab=vss}
T {400 k in 4 pieces of 99.542 um} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 200 0 0 {name=RINN4 W=0.35 L=99.542 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 170 0 0 {name=l22 lab=rinn_3}
C {lab_pin.sym} 520 230 0 0 {name=l23 lab=sumn}
C {lab_pin.sym} 500 200 0 0 {name=l24 lab=vss}
T {400 k in 4 pieces of 99.542 um} 580 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 200 0 0 {name=RDACP1 W=0.35 L=355.863 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 170 0 0 {name=l25 lab=dacp}
C {lab_pin.sym} 1040 230 0 0 {name=l26 lab=rdacp_1}
C {lab_pin.sym} 1020 200 0 0 {name=l27 lab=vss}
T {1430 k in 4 pieces of 355.863 um} 1100 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 200 0 0 {name=RDACP2 W=0.35 L=355.863 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 170 0 0 {name=l28 lab=rdacp_1}
C {lab_pin.sym} 1560 230 0 0 {name=l29 lab=rdacp_2}
C {lab_pin.sym} 1540 200 0 0 {name=l30 lab=vss}
T {1430 k in 4 pieces of 355.863 um} 1620 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 200 0 0 {name=RDACP3 W=0.35 L=355.863 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 170 0 0 {name=l31 lab=rdacp_2}
C {lab_pin.sym} 2080 230 0 0 {name=l32 lab=rdacp_3}
C {lab_pin.sym} 2060 200 0 0 {name=l33 lab=vss}
T {1430 k in 4 pieces of 355.863 um} 2140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 200 0 0 {name=RDACP4 W=0.35 L=355.863 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 170 0 0 {name=l34 lab=rdacp_3}
C {lab_pin.sym} 2600 230 0 0 {name=l35 lab=sump}
C {lab_pin.sym} 2580 200 0 0 {name=l36 lab=vss}
T {1430 k in 4 pieces of 355.863 um} 2660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RDACN1 W=0.35 L=355.863 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l37 lab=dacn}
C {lab_pin.sym} 0 430 0 0 {name=l38 lab=rdacn_1}
C {lab_pin.sym} -20 400 0 0 {name=l39 lab=vss}
T {1430 k in 4 pieces of 355.863 um} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 400 0 0 {name=RDACN2 W=0.35 L=355.863 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 370 0 0 {name=l40 lab=rdacn_1}
C {lab_pin.sym} 520 430 0 0 {name=l41 lab=rdacn_2}
C {lab_pin.sym} 500 400 0 0 {name=l42 lab=vss}
T {1430 k in 4 pieces of 355.863 um} 580 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 400 0 0 {name=RDACN3 W=0.35 L=355.863 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 370 0 0 {name=l43 lab=rdacn_2}
C {lab_pin.sym} 1040 430 0 0 {name=l44 lab=rdacn_3}
C {lab_pin.sym} 1020 400 0 0 {name=l45 lab=vss}
T {1430 k in 4 pieces of 355.863 um} 1100 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 400 0 0 {name=RDACN4 W=0.35 L=355.863 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 370 0 0 {name=l46 lab=rdacn_3}
C {lab_pin.sym} 1560 430 0 0 {name=l47 lab=sumn}
C {lab_pin.sym} 1540 400 0 0 {name=l48 lab=vss}
T {1430 k in 4 pieces of 355.863 um} 1620 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 400 0 0 {name=RFWDP1 W=0.35 L=355.863 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 370 0 0 {name=l49 lab=fwdp}
C {lab_pin.sym} 2080 430 0 0 {name=l50 lab=rfwdp_1}
C {lab_pin.sym} 2060 400 0 0 {name=l51 lab=vss}
T {1430 k in 4 pieces of 355.863 um} 2140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 400 0 0 {name=RFWDP2 W=0.35 L=355.863 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 370 0 0 {name=l52 lab=rfwdp_1}
C {lab_pin.sym} 2600 430 0 0 {name=l53 lab=rfwdp_2}
C {lab_pin.sym} 2580 400 0 0 {name=l54 lab=vss}
T {1430 k in 4 pieces of 355.863 um} 2660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RFWDP3 W=0.35 L=355.863 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l55 lab=rfwdp_2}
C {lab_pin.sym} 0 630 0 0 {name=l56 lab=rfwdp_3}
C {lab_pin.sym} -20 600 0 0 {name=l57 lab=vss}
T {1430 k in 4 pieces of 355.863 um} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 600 0 0 {name=RFWDP4 W=0.35 L=355.863 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 570 0 0 {name=l58 lab=rfwdp_3}
C {lab_pin.sym} 520 630 0 0 {name=l59 lab=sump}
C {lab_pin.sym} 500 600 0 0 {name=l60 lab=vss}
T {1430 k in 4 pieces of 355.863 um} 580 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 600 0 0 {name=RFWDN1 W=0.35 L=355.863 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 570 0 0 {name=l61 lab=fwdn}
C {lab_pin.sym} 1040 630 0 0 {name=l62 lab=rfwdn_1}
C {lab_pin.sym} 1020 600 0 0 {name=l63 lab=vss}
T {1430 k in 4 pieces of 355.863 um} 1100 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 600 0 0 {name=RFWDN2 W=0.35 L=355.863 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 570 0 0 {name=l64 lab=rfwdn_1}
C {lab_pin.sym} 1560 630 0 0 {name=l65 lab=rfwdn_2}
C {lab_pin.sym} 1540 600 0 0 {name=l66 lab=vss}
T {1430 k in 4 pieces of 355.863 um} 1620 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 600 0 0 {name=RFWDN3 W=0.35 L=355.863 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 570 0 0 {name=l67 lab=rfwdn_2}
C {lab_pin.sym} 2080 630 0 0 {name=l68 lab=rfwdn_3}
C {lab_pin.sym} 2060 600 0 0 {name=l69 lab=vss}
T {1430 k in 4 pieces of 355.863 um} 2140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 600 0 0 {name=RFWDN4 W=0.35 L=355.863 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 570 0 0 {name=l70 lab=rfwdn_3}
C {lab_pin.sym} 2600 630 0 0 {name=l71 lab=sumn}
C {lab_pin.sym} 2580 600 0 0 {name=l72 lab=vss}
T {1430 k in 4 pieces of 355.863 um} 2660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CINTP W=24.37 L=24.37 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l73 lab=sump}
C {lab_pin.sym} 0 830 0 0 {name=l74 lab=outp}
T {1.2 pF; bottom plate on the driven output} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 800 0 0 {name=CINTN W=24.37 L=24.37 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l75 lab=sumn}
C {lab_pin.sym} 520 830 0 0 {name=l76 lab=outn}
T {1.2 pF; bottom plate on the driven output} 580 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 800 0 0 {name=MINV1N L=1 W=1.3 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.223077 nrs=0.223077 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l77 lab=otap}
C {lab_pin.sym} 1020 800 0 0 {name=l78 lab=sump}
C {lab_pin.sym} 1060 830 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1060 800 0 0 {name=l80 lab=vss}
T {half of INV1 in int1: only the comparator loads it} 1100 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 800 0 0 {name=MINV1P L=2.5 W=13.13 nf=1 mult=1 ad=3.8077 as=3.8077 pd=26.84 ps=26.84 nrd=0.0220868 nrs=0.0220868 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 830 0 0 {name=l81 lab=otap}
C {lab_pin.sym} 1540 800 0 0 {name=l82 lab=sump}
C {lab_pin.sym} 1580 770 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l84 lab=vdd}
T {10.1 x nmos, for a centred trip point} 1620 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 800 0 0 {name=MINV2N L=1 W=1.3 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.223077 nrs=0.223077 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 770 0 0 {name=l85 lab=otan}
C {lab_pin.sym} 2060 800 0 0 {name=l86 lab=sumn}
C {lab_pin.sym} 2100 830 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2100 800 0 0 {name=l88 lab=vss}
T {matched to INV1} 2140 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 800 0 0 {name=MINV2P L=2.5 W=13.13 nf=1 mult=1 ad=3.8077 as=3.8077 pd=26.84 ps=26.84 nrd=0.0220868 nrs=0.0220868 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 830 0 0 {name=l89 lab=otan}
C {lab_pin.sym} 2580 800 0 0 {name=l90 lab=sumn}
C {lab_pin.sym} 2620 770 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2620 800 0 0 {name=l92 lab=vdd}
T {10.1 x nmos, for a centred trip point} 2660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MINV3N L=1 W=2.496 nf=1 mult=1 ad=0.72384 as=0.72384 pd=5.572 ps=5.572 nrd=0.116186 nrs=0.116186 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l93 lab=otan}
C {lab_pin.sym} -20 1000 0 0 {name=l94 lab=otap}
C {lab_pin.sym} 20 1030 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l96 lab=vss}
T {cross-coupled: 2.12 % wider than INV4, gain boost} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1000 0 0 {name=MINV3P L=2.25 W=22.963 nf=1 mult=1 ad=6.65927 as=6.65927 pd=46.506 ps=46.506 nrd=0.012629 nrs=0.012629 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1030 0 0 {name=l97 lab=otan}
C {lab_pin.sym} 500 1000 0 0 {name=l98 lab=otap}
C {lab_pin.sym} 540 970 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 540 1000 0 0 {name=l100 lab=vdd}
T {9.2 x nmos, for a centred trip point} 580 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1000 0 0 {name=MINV6N L=1 W=2.496 nf=1 mult=1 ad=0.72384 as=0.72384 pd=5.572 ps=5.572 nrd=0.116186 nrs=0.116186 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l101 lab=otap}
C {lab_pin.sym} 1020 1000 0 0 {name=l102 lab=otan}
C {lab_pin.sym} 1060 1030 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1060 1000 0 0 {name=l104 lab=vss}
T {matched to INV3} 1100 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1000 0 0 {name=MINV6P L=2.25 W=22.963 nf=1 mult=1 ad=6.65927 as=6.65927 pd=46.506 ps=46.506 nrd=0.012629 nrs=0.012629 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1030 0 0 {name=l105 lab=otap}
C {lab_pin.sym} 1540 1000 0 0 {name=l106 lab=otan}
C {lab_pin.sym} 1580 970 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1580 1000 0 0 {name=l108 lab=vdd}
T {9.2 x nmos, for a centred trip point} 1620 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 1000 0 0 {name=MINV4N L=1 W=2.444 nf=1 mult=1 ad=0.70876 as=0.70876 pd=5.468 ps=5.468 nrd=0.118658 nrs=0.118658 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 970 0 0 {name=l109 lab=otan}
C {lab_pin.sym} 2060 1000 0 0 {name=l110 lab=otan}
C {lab_pin.sym} 2100 1030 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2100 1000 0 0 {name=l112 lab=vss}
T {diode: with INV3 sets common-mode gain 0.26} 2140 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1000 0 0 {name=MINV4P L=2.25 W=22.485 nf=1 mult=1 ad=6.52065 as=6.52065 pd=45.55 ps=45.55 nrd=0.0128975 nrs=0.0128975 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 1030 0 0 {name=l113 lab=otan}
C {lab_pin.sym} 2580 1000 0 0 {name=l114 lab=otan}
C {lab_pin.sym} 2620 970 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2620 1000 0 0 {name=l116 lab=vdd}
T {9.2 x nmos, for a centred trip point} 2660 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MINV5N L=1 W=2.444 nf=1 mult=1 ad=0.70876 as=0.70876 pd=5.468 ps=5.468 nrd=0.118658 nrs=0.118658 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l117 lab=otap}
C {lab_pin.sym} -20 1200 0 0 {name=l118 lab=otap}
C {lab_pin.sym} 20 1230 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l120 lab=vss}
T {matched to INV4} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1200 0 0 {name=MINV5P L=2.25 W=22.485 nf=1 mult=1 ad=6.52065 as=6.52065 pd=45.55 ps=45.55 nrd=0.0128975 nrs=0.0128975 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1230 0 0 {name=l121 lab=otap}
C {lab_pin.sym} 500 1200 0 0 {name=l122 lab=otap}
C {lab_pin.sym} 540 1170 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 540 1200 0 0 {name=l124 lab=vdd}
T {9.2 x nmos, for a centred trip point} 580 1140 0 0 0.2 0.2 {}
C {capa.sym} 1040 1200 0 0 {name=CW_SUMP value=3f m=1}
C {lab_pin.sym} 1040 1170 0 0 {name=l125 lab=sump}
C {lab_pin.sym} 1040 1230 0 0 {name=l126 lab=vss}
T {estimated wire} 1100 1140 0 0 0.2 0.2 {}
C {capa.sym} 1560 1200 0 0 {name=CW_SUMN value=3f m=1}
C {lab_pin.sym} 1560 1170 0 0 {name=l127 lab=sumn}
C {lab_pin.sym} 1560 1230 0 0 {name=l128 lab=vss}
T {estimated wire} 1620 1140 0 0 0.2 0.2 {}
C {capa.sym} 2080 1200 0 0 {name=CW_OUTP value=8f m=1}
C {lab_pin.sym} 2080 1170 0 0 {name=l129 lab=outp}
C {lab_pin.sym} 2080 1230 0 0 {name=l130 lab=vss}
T {estimated wire} 2140 1140 0 0 0.2 0.2 {}
C {capa.sym} 2600 1200 0 0 {name=CW_OUTN value=8f m=1}
C {lab_pin.sym} 2600 1170 0 0 {name=l131 lab=outn}
C {lab_pin.sym} 2600 1230 0 0 {name=l132 lab=vss}
T {estimated wire} 2660 1140 0 0 0.2 0.2 {}
