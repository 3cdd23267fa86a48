v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -80 0 0 {name=p1 lab=inp}
C {ipin.sym} 5580 -80 0 1 {name=p2 lab=inn}
C {ipin.sym} 0 80 0 0 {name=p3 lab=dacp}
C {ipin.sym} 5580 80 0 1 {name=p4 lab=dacn}
C {opin.sym} 1530 -940 0 0 {name=p5 lab=outp}
C {opin.sym} 4050 -940 0 1 {name=p6 lab=outn}
C {opin.sym} 970 640 0 1 {name=p7 lab=otap}
C {opin.sym} 4610 720 0 0 {name=p8 lab=otan}
C {iopin.sym} 590 -500 0 1 {name=p9 lab=vdd}
C {iopin.sym} 590 500 0 1 {name=p10 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 -80 3 0 {name=RINP1 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
N 0 -80 70 -80 {lab=inp}
N 100 -60 100 -40 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -80 3 0 {name=RINP2 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
N 130 -80 170 -80 {lab=rinp_1}
C {lab_wire.sym} 150 -80 0 0 {name=l1 lab=rinp_1}
N 200 -60 200 -40 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -80 3 0 {name=RINP3 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
N 230 -80 270 -80 {lab=rinp_2}
C {lab_wire.sym} 250 -80 0 0 {name=l2 lab=rinp_2}
N 300 -60 300 -40 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 -80 3 0 {name=RINP4 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
N 330 -80 370 -80 {lab=rinp_3}
C {lab_wire.sym} 350 -80 0 0 {name=l3 lab=rinp_3}
N 400 -60 400 -40 {lab=vss}
N 60 -40 400 -40 {lab=vss}
C {lab_pin.sym} 60 -40 0 0 {name=l4 lab=vss}
T {R1: 120 k, four pieces of 29.86 um; sets 13 uV of the 23 uV at tt} 40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 80 3 0 {name=RDACP1 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
N 0 80 70 80 {lab=dacp}
N 100 100 100 120 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 80 3 0 {name=RDACP2 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
N 130 80 170 80 {lab=rdacp_1}
C {lab_wire.sym} 150 80 0 0 {name=l5 lab=rdacp_1}
N 200 100 200 120 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 80 3 0 {name=RDACP3 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
N 230 80 270 80 {lab=rdacp_2}
C {lab_wire.sym} 250 80 0 0 {name=l6 lab=rdacp_2}
N 300 100 300 120 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 80 3 0 {name=RDACP4 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
N 330 80 370 80 {lab=rdacp_3}
C {lab_wire.sym} 350 80 0 0 {name=l7 lab=rdacp_3}
N 400 100 400 120 {lab=vss}
N 60 120 400 120 {lab=vss}
C {lab_pin.sym} 60 120 0 0 {name=l8 lab=vss}
T {Rd1: 120 k, equal to R1 so the dac sets full scale} 40 20 0 0 0.2 0.2 {}
N 430 -80 490 -80 {lab=sump}
N 430 80 490 80 {lab=sump}
N 490 -1060 490 80 {lab=sump}
C {lab_wire.sym} 490 -500 0 0 {name=l9 lab=sump}
C {sky130_fd_pr/cap_mim_m3_1.sym} 570 -1000 0 0 {name=CINTP1 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 570 -1030 570 -1060 {lab=sump}
N 570 -970 570 -940 {lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 690 -1000 0 0 {name=CINTP2 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 690 -1030 690 -1060 {lab=sump}
N 690 -970 690 -940 {lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 810 -1000 0 0 {name=CINTP3 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 810 -1030 810 -1060 {lab=sump}
N 810 -970 810 -940 {lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 930 -1000 0 0 {name=CINTP4 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 930 -1030 930 -1060 {lab=sump}
N 930 -970 930 -940 {lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 -1000 0 0 {name=CINTP5 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1050 -1030 1050 -1060 {lab=sump}
N 1050 -970 1050 -940 {lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1170 -1000 0 0 {name=CINTP6 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1170 -1030 1170 -1060 {lab=sump}
N 1170 -970 1170 -940 {lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1290 -1000 0 0 {name=CINTP7 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1290 -1030 1290 -1060 {lab=sump}
N 1290 -970 1290 -940 {lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1410 -1000 0 0 {name=CINTP8 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1410 -1030 1410 -1060 {lab=sump}
N 1410 -970 1410 -940 {lab=outp}
N 490 -1060 1410 -1060 {lab=sump}
N 570 -940 1530 -940 {lab=outp}
T {C1: 7.33 pF in eight 21.3 um units, w1 T = 0.1 with R1; bottom plates on the driven output} 530 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 730 -200 0 0 {name=MINV1PA L=4 W=12.87 nf=1 mult=1 ad=3.7323 as=3.7323 pd=26.32 ps=26.32 nrd=0.022533 nrs=0.022533 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 750 -230 750 -500 {lab=vdd}
N 750 -200 770 -200 {lab=vdd}
N 770 -200 770 -500 {lab=vdd}
N 750 -170 750 -100 {lab=otap}
N 710 -200 710 0 {lab=sump}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 -200 0 0 {name=MINV1PB L=4 W=12.87 nf=1 mult=1 ad=3.7323 as=3.7323 pd=26.32 ps=26.32 nrd=0.022533 nrs=0.022533 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 870 -230 870 -500 {lab=vdd}
N 870 -200 890 -200 {lab=vdd}
N 890 -200 890 -500 {lab=vdd}
N 870 -170 870 -100 {lab=otap}
N 830 -200 830 0 {lab=sump}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 970 -200 0 0 {name=MINV1PC L=4 W=12.87 nf=1 mult=1 ad=3.7323 as=3.7323 pd=26.32 ps=26.32 nrd=0.022533 nrs=0.022533 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 990 -230 990 -500 {lab=vdd}
N 990 -200 1010 -200 {lab=vdd}
N 1010 -200 1010 -500 {lab=vdd}
N 990 -170 990 -100 {lab=otap}
N 950 -200 950 0 {lab=sump}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1090 -200 0 0 {name=MINV1PD L=4 W=12.87 nf=1 mult=1 ad=3.7323 as=3.7323 pd=26.32 ps=26.32 nrd=0.022533 nrs=0.022533 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1110 -230 1110 -500 {lab=vdd}
N 1110 -200 1130 -200 {lab=vdd}
N 1130 -200 1130 -500 {lab=vdd}
N 1110 -170 1110 -100 {lab=otap}
N 1070 -200 1070 0 {lab=sump}
C {sky130_fd_pr/nfet_01v8.sym} 730 200 0 0 {name=MINV1NA L=7.4 W=14.43 nf=1 mult=1 ad=4.1847 as=4.1847 pd=29.44 ps=29.44 nrd=0.020097 nrs=0.020097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 750 230 750 500 {lab=vss}
N 750 200 770 200 {lab=vss}
N 770 200 770 500 {lab=vss}
N 750 170 750 100 {lab=otap}
N 710 200 710 0 {lab=sump}
C {sky130_fd_pr/nfet_01v8.sym} 850 200 0 0 {name=MINV1NB L=7.4 W=14.43 nf=1 mult=1 ad=4.1847 as=4.1847 pd=29.44 ps=29.44 nrd=0.020097 nrs=0.020097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 870 230 870 500 {lab=vss}
N 870 200 890 200 {lab=vss}
N 890 200 890 500 {lab=vss}
N 870 170 870 100 {lab=otap}
N 830 200 830 0 {lab=sump}
N 750 -100 1170 -100 {lab=otap}
N 750 100 1170 100 {lab=otap}
N 1170 -100 1170 100 {lab=otap}
N 670 0 1070 0 {lab=sump}
N 490 0 670 0 {lab=sump}
T {INV1: W/L 3.9 sets gm1 and the int1 loop} 690 -470 0 0 0.2 0.2 {}
T {pmos 12.87/4: P/N centres the trip point} 690 -448 0 0 0.2 0.2 {}
T {nmos 14.43/7.4: gate area for flicker} 690 280 0 0 0.2 0.2 {}
T {fingers common-centroid with INV2} 690 302 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1470 -200 0 0 {name=MINV5PA L=5.1 W=27.72 nf=1 mult=1 ad=8.0388 as=8.0388 pd=56.02 ps=56.02 nrd=0.0104618 nrs=0.0104618 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1490 -230 1490 -500 {lab=vdd}
N 1490 -200 1510 -200 {lab=vdd}
N 1510 -200 1510 -500 {lab=vdd}
N 1490 -170 1490 -100 {lab=otap}
N 1450 -200 1450 0 {lab=otap}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1590 -200 0 0 {name=MINV5PB L=5.1 W=27.72 nf=1 mult=1 ad=8.0388 as=8.0388 pd=56.02 ps=56.02 nrd=0.0104618 nrs=0.0104618 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1610 -230 1610 -500 {lab=vdd}
N 1610 -200 1630 -200 {lab=vdd}
N 1630 -200 1630 -500 {lab=vdd}
N 1610 -170 1610 -100 {lab=otap}
N 1570 -200 1570 0 {lab=otap}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1710 -200 0 0 {name=MINV5PC L=5.1 W=27.72 nf=1 mult=1 ad=8.0388 as=8.0388 pd=56.02 ps=56.02 nrd=0.0104618 nrs=0.0104618 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1730 -230 1730 -500 {lab=vdd}
N 1730 -200 1750 -200 {lab=vdd}
N 1750 -200 1750 -500 {lab=vdd}
N 1730 -170 1730 -100 {lab=otap}
N 1690 -200 1690 0 {lab=otap}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1830 -200 0 0 {name=MINV5PD L=5.1 W=27.72 nf=1 mult=1 ad=8.0388 as=8.0388 pd=56.02 ps=56.02 nrd=0.0104618 nrs=0.0104618 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1850 -230 1850 -500 {lab=vdd}
N 1850 -200 1870 -200 {lab=vdd}
N 1870 -200 1870 -500 {lab=vdd}
N 1850 -170 1850 -100 {lab=otap}
N 1810 -200 1810 0 {lab=otap}
C {sky130_fd_pr/nfet_01v8.sym} 1470 200 0 0 {name=MINV5NA L=9.5 W=15.42 nf=1 mult=1 ad=4.4718 as=4.4718 pd=31.42 ps=31.42 nrd=0.0188067 nrs=0.0188067 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1490 230 1490 500 {lab=vss}
N 1490 200 1510 200 {lab=vss}
N 1510 200 1510 500 {lab=vss}
N 1490 170 1490 100 {lab=otap}
N 1450 200 1450 0 {lab=otap}
C {sky130_fd_pr/nfet_01v8.sym} 1590 200 0 0 {name=MINV5NB L=9.5 W=15.42 nf=1 mult=1 ad=4.4718 as=4.4718 pd=31.42 ps=31.42 nrd=0.0188067 nrs=0.0188067 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1610 230 1610 500 {lab=vss}
N 1610 200 1630 200 {lab=vss}
N 1630 200 1630 500 {lab=vss}
N 1610 170 1610 100 {lab=otap}
N 1570 200 1570 0 {lab=otap}
C {sky130_fd_pr/nfet_01v8.sym} 1710 200 0 0 {name=MINV5NC L=9.5 W=15.42 nf=1 mult=1 ad=4.4718 as=4.4718 pd=31.42 ps=31.42 nrd=0.0188067 nrs=0.0188067 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1730 230 1730 500 {lab=vss}
N 1730 200 1750 200 {lab=vss}
N 1750 200 1750 500 {lab=vss}
N 1730 170 1730 100 {lab=otap}
N 1690 200 1690 0 {lab=otap}
C {sky130_fd_pr/nfet_01v8.sym} 1830 200 0 0 {name=MINV5ND L=9.5 W=15.42 nf=1 mult=1 ad=4.4718 as=4.4718 pd=31.42 ps=31.42 nrd=0.0188067 nrs=0.0188067 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1850 230 1850 500 {lab=vss}
N 1850 200 1870 200 {lab=vss}
N 1870 200 1870 500 {lab=vss}
N 1850 170 1850 100 {lab=otap}
N 1810 200 1810 0 {lab=otap}
N 1490 -100 1910 -100 {lab=otap}
N 1490 100 1910 100 {lab=otap}
N 1910 -100 1910 100 {lab=otap}
N 1410 0 1810 0 {lab=otap}
N 1410 0 1410 640 {lab=otap}
N 1910 100 1910 640 {lab=otap}
T {INV5: diode, matched to INV4} 1430 -470 0 0 0.2 0.2 {}
T {pmos 27.72/5.1: area for offset, P/N centres the CM} 1430 -448 0 0 0.2 0.2 {}
T {nmos 15.42/9.5: gate area for flicker} 1430 280 0 0 0.2 0.2 {}
T {W/L set by the 0.3 common-mode gain} 1430 302 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2210 -200 0 0 {name=MINV3PA L=5.1 W=27.86 nf=1 mult=1 ad=8.0794 as=8.0794 pd=56.3 ps=56.3 nrd=0.0104092 nrs=0.0104092 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2230 -230 2230 -500 {lab=vdd}
N 2230 -200 2250 -200 {lab=vdd}
N 2250 -200 2250 -500 {lab=vdd}
N 2230 -170 2230 -100 {lab=otan}
N 2190 -200 2190 0 {lab=otap}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2330 -200 0 0 {name=MINV3PB L=5.1 W=27.86 nf=1 mult=1 ad=8.0794 as=8.0794 pd=56.3 ps=56.3 nrd=0.0104092 nrs=0.0104092 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2350 -230 2350 -500 {lab=vdd}
N 2350 -200 2370 -200 {lab=vdd}
N 2370 -200 2370 -500 {lab=vdd}
N 2350 -170 2350 -100 {lab=otan}
N 2310 -200 2310 0 {lab=otap}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2450 -200 0 0 {name=MINV3PC L=5.1 W=27.86 nf=1 mult=1 ad=8.0794 as=8.0794 pd=56.3 ps=56.3 nrd=0.0104092 nrs=0.0104092 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2470 -230 2470 -500 {lab=vdd}
N 2470 -200 2490 -200 {lab=vdd}
N 2490 -200 2490 -500 {lab=vdd}
N 2470 -170 2470 -100 {lab=otan}
N 2430 -200 2430 0 {lab=otap}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2570 -200 0 0 {name=MINV3PD L=5.1 W=27.86 nf=1 mult=1 ad=8.0794 as=8.0794 pd=56.3 ps=56.3 nrd=0.0104092 nrs=0.0104092 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2590 -230 2590 -500 {lab=vdd}
N 2590 -200 2610 -200 {lab=vdd}
N 2610 -200 2610 -500 {lab=vdd}
N 2590 -170 2590 -100 {lab=otan}
N 2550 -200 2550 0 {lab=otap}
C {sky130_fd_pr/nfet_01v8.sym} 2210 200 0 0 {name=MINV3NA L=9.5 W=15.5 nf=1 mult=1 ad=4.495 as=4.495 pd=31.58 ps=31.58 nrd=0.0187097 nrs=0.0187097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2230 230 2230 500 {lab=vss}
N 2230 200 2250 200 {lab=vss}
N 2250 200 2250 500 {lab=vss}
N 2230 170 2230 100 {lab=otan}
N 2190 200 2190 0 {lab=otap}
C {sky130_fd_pr/nfet_01v8.sym} 2330 200 0 0 {name=MINV3NB L=9.5 W=15.5 nf=1 mult=1 ad=4.495 as=4.495 pd=31.58 ps=31.58 nrd=0.0187097 nrs=0.0187097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2350 230 2350 500 {lab=vss}
N 2350 200 2370 200 {lab=vss}
N 2370 200 2370 500 {lab=vss}
N 2350 170 2350 100 {lab=otan}
N 2310 200 2310 0 {lab=otap}
C {sky130_fd_pr/nfet_01v8.sym} 2450 200 0 0 {name=MINV3NC L=9.5 W=15.5 nf=1 mult=1 ad=4.495 as=4.495 pd=31.58 ps=31.58 nrd=0.0187097 nrs=0.0187097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2470 230 2470 500 {lab=vss}
N 2470 200 2490 200 {lab=vss}
N 2490 200 2490 500 {lab=vss}
N 2470 170 2470 100 {lab=otan}
N 2430 200 2430 0 {lab=otap}
C {sky130_fd_pr/nfet_01v8.sym} 2570 200 0 0 {name=MINV3ND L=9.5 W=15.5 nf=1 mult=1 ad=4.495 as=4.495 pd=31.58 ps=31.58 nrd=0.0187097 nrs=0.0187097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2590 230 2590 500 {lab=vss}
N 2590 200 2610 200 {lab=vss}
N 2610 200 2610 500 {lab=vss}
N 2590 170 2590 100 {lab=otan}
N 2550 200 2550 0 {lab=otap}
N 2230 -100 2650 -100 {lab=otan}
N 2230 100 2650 100 {lab=otan}
N 2650 -100 2650 100 {lab=otan}
N 2150 0 2550 0 {lab=otap}
N 2150 0 2150 640 {lab=otap}
N 2650 100 2650 720 {lab=otan}
T {INV3: cross, 0.5 % wider than INV4} 2170 -470 0 0 0.2 0.2 {}
T {pmos 27.86/5.1: area for offset, P/N centres the CM} 2170 -448 0 0 0.2 0.2 {}
T {nmos 15.5/9.5: gate area for flicker} 2170 280 0 0 0.2 0.2 {}
T {W/L set by the 0.3 common-mode gain} 2170 302 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2950 -200 0 0 {name=MINV6PA L=5.1 W=27.86 nf=1 mult=1 ad=8.0794 as=8.0794 pd=56.3 ps=56.3 nrd=0.0104092 nrs=0.0104092 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2970 -230 2970 -500 {lab=vdd}
N 2970 -200 2990 -200 {lab=vdd}
N 2990 -200 2990 -500 {lab=vdd}
N 2970 -170 2970 -100 {lab=otap}
N 2930 -200 2930 0 {lab=otan}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3070 -200 0 0 {name=MINV6PB L=5.1 W=27.86 nf=1 mult=1 ad=8.0794 as=8.0794 pd=56.3 ps=56.3 nrd=0.0104092 nrs=0.0104092 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3090 -230 3090 -500 {lab=vdd}
N 3090 -200 3110 -200 {lab=vdd}
N 3110 -200 3110 -500 {lab=vdd}
N 3090 -170 3090 -100 {lab=otap}
N 3050 -200 3050 0 {lab=otan}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3190 -200 0 0 {name=MINV6PC L=5.1 W=27.86 nf=1 mult=1 ad=8.0794 as=8.0794 pd=56.3 ps=56.3 nrd=0.0104092 nrs=0.0104092 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3210 -230 3210 -500 {lab=vdd}
N 3210 -200 3230 -200 {lab=vdd}
N 3230 -200 3230 -500 {lab=vdd}
N 3210 -170 3210 -100 {lab=otap}
N 3170 -200 3170 0 {lab=otan}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3310 -200 0 0 {name=MINV6PD L=5.1 W=27.86 nf=1 mult=1 ad=8.0794 as=8.0794 pd=56.3 ps=56.3 nrd=0.0104092 nrs=0.0104092 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3330 -230 3330 -500 {lab=vdd}
N 3330 -200 3350 -200 {lab=vdd}
N 3350 -200 3350 -500 {lab=vdd}
N 3330 -170 3330 -100 {lab=otap}
N 3290 -200 3290 0 {lab=otan}
C {sky130_fd_pr/nfet_01v8.sym} 2950 200 0 0 {name=MINV6NA L=9.5 W=15.5 nf=1 mult=1 ad=4.495 as=4.495 pd=31.58 ps=31.58 nrd=0.0187097 nrs=0.0187097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2970 230 2970 500 {lab=vss}
N 2970 200 2990 200 {lab=vss}
N 2990 200 2990 500 {lab=vss}
N 2970 170 2970 100 {lab=otap}
N 2930 200 2930 0 {lab=otan}
C {sky130_fd_pr/nfet_01v8.sym} 3070 200 0 0 {name=MINV6NB L=9.5 W=15.5 nf=1 mult=1 ad=4.495 as=4.495 pd=31.58 ps=31.58 nrd=0.0187097 nrs=0.0187097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3090 230 3090 500 {lab=vss}
N 3090 200 3110 200 {lab=vss}
N 3110 200 3110 500 {lab=vss}
N 3090 170 3090 100 {lab=otap}
N 3050 200 3050 0 {lab=otan}
C {sky130_fd_pr/nfet_01v8.sym} 3190 200 0 0 {name=MINV6NC L=9.5 W=15.5 nf=1 mult=1 ad=4.495 as=4.495 pd=31.58 ps=31.58 nrd=0.0187097 nrs=0.0187097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3210 230 3210 500 {lab=vss}
N 3210 200 3230 200 {lab=vss}
N 3230 200 3230 500 {lab=vss}
N 3210 170 3210 100 {lab=otap}
N 3170 200 3170 0 {lab=otan}
C {sky130_fd_pr/nfet_01v8.sym} 3310 200 0 0 {name=MINV6ND L=9.5 W=15.5 nf=1 mult=1 ad=4.495 as=4.495 pd=31.58 ps=31.58 nrd=0.0187097 nrs=0.0187097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3330 230 3330 500 {lab=vss}
N 3330 200 3350 200 {lab=vss}
N 3350 200 3350 500 {lab=vss}
N 3330 170 3330 100 {lab=otap}
N 3290 200 3290 0 {lab=otan}
N 2970 -100 3390 -100 {lab=otap}
N 2970 100 3390 100 {lab=otap}
N 3390 -100 3390 100 {lab=otap}
N 2890 0 3290 0 {lab=otan}
N 2890 0 2890 720 {lab=otan}
N 3390 100 3390 640 {lab=otap}
T {INV6: cross, matched to INV3} 2910 -470 0 0 0.2 0.2 {}
T {pmos 27.86/5.1: area for offset, P/N centres the CM} 2910 -448 0 0 0.2 0.2 {}
T {nmos 15.5/9.5: gate area for flicker} 2910 280 0 0 0.2 0.2 {}
T {W/L set by the 0.3 common-mode gain} 2910 302 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3690 -200 0 0 {name=MINV4PA L=5.1 W=27.72 nf=1 mult=1 ad=8.0388 as=8.0388 pd=56.02 ps=56.02 nrd=0.0104618 nrs=0.0104618 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3710 -230 3710 -500 {lab=vdd}
N 3710 -200 3730 -200 {lab=vdd}
N 3730 -200 3730 -500 {lab=vdd}
N 3710 -170 3710 -100 {lab=otan}
N 3670 -200 3670 0 {lab=otan}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3810 -200 0 0 {name=MINV4PB L=5.1 W=27.72 nf=1 mult=1 ad=8.0388 as=8.0388 pd=56.02 ps=56.02 nrd=0.0104618 nrs=0.0104618 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3830 -230 3830 -500 {lab=vdd}
N 3830 -200 3850 -200 {lab=vdd}
N 3850 -200 3850 -500 {lab=vdd}
N 3830 -170 3830 -100 {lab=otan}
N 3790 -200 3790 0 {lab=otan}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3930 -200 0 0 {name=MINV4PC L=5.1 W=27.72 nf=1 mult=1 ad=8.0388 as=8.0388 pd=56.02 ps=56.02 nrd=0.0104618 nrs=0.0104618 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3950 -230 3950 -500 {lab=vdd}
N 3950 -200 3970 -200 {lab=vdd}
N 3970 -200 3970 -500 {lab=vdd}
N 3950 -170 3950 -100 {lab=otan}
N 3910 -200 3910 0 {lab=otan}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4050 -200 0 0 {name=MINV4PD L=5.1 W=27.72 nf=1 mult=1 ad=8.0388 as=8.0388 pd=56.02 ps=56.02 nrd=0.0104618 nrs=0.0104618 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 4070 -230 4070 -500 {lab=vdd}
N 4070 -200 4090 -200 {lab=vdd}
N 4090 -200 4090 -500 {lab=vdd}
N 4070 -170 4070 -100 {lab=otan}
N 4030 -200 4030 0 {lab=otan}
C {sky130_fd_pr/nfet_01v8.sym} 3690 200 0 0 {name=MINV4NA L=9.5 W=15.42 nf=1 mult=1 ad=4.4718 as=4.4718 pd=31.42 ps=31.42 nrd=0.0188067 nrs=0.0188067 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3710 230 3710 500 {lab=vss}
N 3710 200 3730 200 {lab=vss}
N 3730 200 3730 500 {lab=vss}
N 3710 170 3710 100 {lab=otan}
N 3670 200 3670 0 {lab=otan}
C {sky130_fd_pr/nfet_01v8.sym} 3810 200 0 0 {name=MINV4NB L=9.5 W=15.42 nf=1 mult=1 ad=4.4718 as=4.4718 pd=31.42 ps=31.42 nrd=0.0188067 nrs=0.0188067 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3830 230 3830 500 {lab=vss}
N 3830 200 3850 200 {lab=vss}
N 3850 200 3850 500 {lab=vss}
N 3830 170 3830 100 {lab=otan}
N 3790 200 3790 0 {lab=otan}
C {sky130_fd_pr/nfet_01v8.sym} 3930 200 0 0 {name=MINV4NC L=9.5 W=15.42 nf=1 mult=1 ad=4.4718 as=4.4718 pd=31.42 ps=31.42 nrd=0.0188067 nrs=0.0188067 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3950 230 3950 500 {lab=vss}
N 3950 200 3970 200 {lab=vss}
N 3970 200 3970 500 {lab=vss}
N 3950 170 3950 100 {lab=otan}
N 3910 200 3910 0 {lab=otan}
C {sky130_fd_pr/nfet_01v8.sym} 4050 200 0 0 {name=MINV4ND L=9.5 W=15.42 nf=1 mult=1 ad=4.4718 as=4.4718 pd=31.42 ps=31.42 nrd=0.0188067 nrs=0.0188067 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4070 230 4070 500 {lab=vss}
N 4070 200 4090 200 {lab=vss}
N 4090 200 4090 500 {lab=vss}
N 4070 170 4070 100 {lab=otan}
N 4030 200 4030 0 {lab=otan}
N 3710 -100 4130 -100 {lab=otan}
N 3710 100 4130 100 {lab=otan}
N 4130 -100 4130 100 {lab=otan}
N 3630 0 4030 0 {lab=otan}
N 3630 0 3630 720 {lab=otan}
N 4130 100 4130 720 {lab=otan}
T {INV4: diode, common-mode gain 0.3} 3650 -470 0 0 0.2 0.2 {}
T {pmos 27.72/5.1: area for offset, P/N centres the CM} 3650 -448 0 0 0.2 0.2 {}
T {nmos 15.42/9.5: gate area for flicker} 3650 280 0 0 0.2 0.2 {}
T {W/L set by the 0.3 common-mode gain} 3650 302 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4850 -200 0 1 {name=MINV2PA L=4 W=12.87 nf=1 mult=1 ad=3.7323 as=3.7323 pd=26.32 ps=26.32 nrd=0.022533 nrs=0.022533 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 4830 -230 4830 -500 {lab=vdd}
N 4830 -200 4810 -200 {lab=vdd}
N 4810 -200 4810 -500 {lab=vdd}
N 4830 -170 4830 -100 {lab=otan}
N 4870 -200 4870 0 {lab=sumn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4730 -200 0 1 {name=MINV2PB L=4 W=12.87 nf=1 mult=1 ad=3.7323 as=3.7323 pd=26.32 ps=26.32 nrd=0.022533 nrs=0.022533 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 4710 -230 4710 -500 {lab=vdd}
N 4710 -200 4690 -200 {lab=vdd}
N 4690 -200 4690 -500 {lab=vdd}
N 4710 -170 4710 -100 {lab=otan}
N 4750 -200 4750 0 {lab=sumn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4610 -200 0 1 {name=MINV2PC L=4 W=12.87 nf=1 mult=1 ad=3.7323 as=3.7323 pd=26.32 ps=26.32 nrd=0.022533 nrs=0.022533 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 4590 -230 4590 -500 {lab=vdd}
N 4590 -200 4570 -200 {lab=vdd}
N 4570 -200 4570 -500 {lab=vdd}
N 4590 -170 4590 -100 {lab=otan}
N 4630 -200 4630 0 {lab=sumn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4490 -200 0 1 {name=MINV2PD L=4 W=12.87 nf=1 mult=1 ad=3.7323 as=3.7323 pd=26.32 ps=26.32 nrd=0.022533 nrs=0.022533 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 4470 -230 4470 -500 {lab=vdd}
N 4470 -200 4450 -200 {lab=vdd}
N 4450 -200 4450 -500 {lab=vdd}
N 4470 -170 4470 -100 {lab=otan}
N 4510 -200 4510 0 {lab=sumn}
C {sky130_fd_pr/nfet_01v8.sym} 4850 200 0 1 {name=MINV2NA L=7.4 W=14.43 nf=1 mult=1 ad=4.1847 as=4.1847 pd=29.44 ps=29.44 nrd=0.020097 nrs=0.020097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4830 230 4830 500 {lab=vss}
N 4830 200 4810 200 {lab=vss}
N 4810 200 4810 500 {lab=vss}
N 4830 170 4830 100 {lab=otan}
N 4870 200 4870 0 {lab=sumn}
C {sky130_fd_pr/nfet_01v8.sym} 4730 200 0 1 {name=MINV2NB L=7.4 W=14.43 nf=1 mult=1 ad=4.1847 as=4.1847 pd=29.44 ps=29.44 nrd=0.020097 nrs=0.020097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4710 230 4710 500 {lab=vss}
N 4710 200 4690 200 {lab=vss}
N 4690 200 4690 500 {lab=vss}
N 4710 170 4710 100 {lab=otan}
N 4750 200 4750 0 {lab=sumn}
N 4830 -100 4410 -100 {lab=otan}
N 4830 100 4410 100 {lab=otan}
N 4410 -100 4410 100 {lab=otan}
N 4910 0 4510 0 {lab=sumn}
T {INV2: matched to INV1} 4490 -470 0 0 0.2 0.2 {}
N 4910 0 5090 0 {lab=sumn}
C {sky130_fd_pr/res_high_po.sym} 5480 -80 1 0 {name=RINN1 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
N 5580 -80 5510 -80 {lab=inn}
N 5480 -100 5480 -120 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5380 -80 1 0 {name=RINN2 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
N 5450 -80 5410 -80 {lab=rinn_1}
C {lab_wire.sym} 5430 -80 0 0 {name=l10 lab=rinn_1}
N 5380 -100 5380 -120 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5280 -80 1 0 {name=RINN3 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
N 5350 -80 5310 -80 {lab=rinn_2}
C {lab_wire.sym} 5330 -80 0 0 {name=l11 lab=rinn_2}
N 5280 -100 5280 -120 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5180 -80 1 0 {name=RINN4 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
N 5250 -80 5210 -80 {lab=rinn_3}
C {lab_wire.sym} 5230 -80 0 0 {name=l12 lab=rinn_3}
N 5180 -100 5180 -120 {lab=vss}
N 5520 -120 5180 -120 {lab=vss}
C {lab_pin.sym} 5520 -120 0 1 {name=l13 lab=vss}
T {R1: 120 k, as on the p side} 5120 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5480 80 1 0 {name=RDACN1 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
N 5580 80 5510 80 {lab=dacn}
N 5480 60 5480 40 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5380 80 1 0 {name=RDACN2 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
N 5450 80 5410 80 {lab=rdacn_1}
C {lab_wire.sym} 5430 80 0 0 {name=l14 lab=rdacn_1}
N 5380 60 5380 40 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5280 80 1 0 {name=RDACN3 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
N 5350 80 5310 80 {lab=rdacn_2}
C {lab_wire.sym} 5330 80 0 0 {name=l15 lab=rdacn_2}
N 5280 60 5280 40 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5180 80 1 0 {name=RDACN4 W=0.35 L=29.86 model=res_high_po spiceprefix=X mult=1}
N 5250 80 5210 80 {lab=rdacn_3}
C {lab_wire.sym} 5230 80 0 0 {name=l16 lab=rdacn_3}
N 5180 60 5180 40 {lab=vss}
N 5520 40 5180 40 {lab=vss}
C {lab_pin.sym} 5520 40 0 1 {name=l17 lab=vss}
T {Rd1: 120 k} 5120 140 0 0 0.2 0.2 {}
N 5150 -80 5090 -80 {lab=sumn}
N 5150 80 5090 80 {lab=sumn}
N 5090 -1060 5090 80 {lab=sumn}
C {lab_wire.sym} 5090 -500 0 0 {name=l18 lab=sumn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5010 -1000 0 0 {name=CINTN1 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 5010 -1030 5010 -1060 {lab=sumn}
N 5010 -970 5010 -940 {lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4890 -1000 0 0 {name=CINTN2 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 4890 -1030 4890 -1060 {lab=sumn}
N 4890 -970 4890 -940 {lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4770 -1000 0 0 {name=CINTN3 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 4770 -1030 4770 -1060 {lab=sumn}
N 4770 -970 4770 -940 {lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4650 -1000 0 0 {name=CINTN4 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 4650 -1030 4650 -1060 {lab=sumn}
N 4650 -970 4650 -940 {lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4530 -1000 0 0 {name=CINTN5 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 4530 -1030 4530 -1060 {lab=sumn}
N 4530 -970 4530 -940 {lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4410 -1000 0 0 {name=CINTN6 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 4410 -1030 4410 -1060 {lab=sumn}
N 4410 -970 4410 -940 {lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4290 -1000 0 0 {name=CINTN7 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 4290 -1030 4290 -1060 {lab=sumn}
N 4290 -970 4290 -940 {lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4170 -1000 0 0 {name=CINTN8 W=21.3 L=21.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 4170 -1030 4170 -1060 {lab=sumn}
N 4170 -970 4170 -940 {lab=outn}
N 5090 -1060 4170 -1060 {lab=sumn}
N 5010 -940 4050 -940 {lab=outn}
N 1170 100 1170 640 {lab=otap}
N 4410 100 4410 720 {lab=otan}
N 970 640 3390 640 {lab=otap}
N 2650 720 4610 720 {lab=otan}
T {otap and otan are the OTA's outputs; the level above joins them to outp and outn} 1170 760 0 0 0.2 0.2 {}
N 590 -500 4990 -500 {lab=vdd}
N 590 500 4990 500 {lab=vss}
