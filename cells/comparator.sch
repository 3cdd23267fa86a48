v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 780 70 0 0 {name=p1 lab=inp}
C {ipin.sym} 1220 70 0 1 {name=p2 lab=inn}
C {ipin.sym} 100 -50 0 0 {name=p3 lab=clk}
C {opin.sym} 3700 -50 0 0 {name=p4 lab=q}
C {opin.sym} 4600 -50 0 0 {name=p5 lab=qb}
C {iopin.sym} 0 -600 0 1 {name=p6 lab=vdd}
C {iopin.sym} 0 400 0 1 {name=p7 lab=vss}
N 0 -600 4650 -600 {lab=vdd}
N 0 400 4650 400 {lab=vss}
T {clock buffer} 120 -680 0 0 0.4 0.4 {}
T {strongarm} 880 -680 0 0 0.4 0.4 {}
T {output buffers} 1750 -680 0 0 0.4 0.4 {}
T {sr latch} 2450 -680 0 0 0.4 0.4 {}
T {retiming latch, q} 2950 -680 0 0 0.4 0.4 {}
T {retiming latch, qb} 3850 -680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MCK1P L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MCK1N L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 -230 220 -600 {lab=vdd}
N 220 -200 240 -200 {lab=vdd}
N 240 -200 240 -600 {lab=vdd}
N 220 130 220 400 {lab=vss}
N 220 100 240 100 {lab=vss}
N 240 100 240 400 {lab=vss}
N 100 -50 180 -50 {lab=clk}
N 180 -200 180 100 {lab=clk}
N 220 -170 220 70 {lab=clkb}
T {small load on the clk port} 120 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MCK2P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MCK2N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 -230 420 -600 {lab=vdd}
N 420 -200 440 -200 {lab=vdd}
N 440 -200 440 -600 {lab=vdd}
N 420 130 420 400 {lab=vss}
N 420 100 440 100 {lab=vss}
N 440 100 440 400 {lab=vss}
N 220 -50 380 -50 {lab=clkb}
C {lab_wire.sym} 300 -50 0 0 {name=l1 lab=clkb}
N 380 -200 380 100 {lab=clkb}
N 420 -170 420 70 {lab=clki}
N 420 -50 460 -50 {lab=clki}
C {lab_pin.sym} 460 -50 0 1 {name=l2 lab=clki}
T {drives tail, reset and latch gates,} 320 180 0 0 0.2 0.2 {}
T {about 15 fF} 320 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -480 0 0 {name=MRSTI1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 560 -510 560 -600 {lab=vdd}
N 560 -480 580 -480 {lab=vdd}
N 580 -480 580 -600 {lab=vdd}
N 520 -480 490 -480 {lab=clki}
C {lab_pin.sym} 490 -480 0 0 {name=l3 lab=clki}
N 560 -450 560 -60 {lab=fn}
N 560 -60 880 -60 {lab=fn}
C {lab_wire.sym} 720 -60 0 0 {name=l4 lab=fn}
C {sky130_fd_pr/pfet_01v8.sym} 700 -480 0 0 {name=MRSTO1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 720 -510 720 -600 {lab=vdd}
N 720 -480 740 -480 {lab=vdd}
N 740 -480 740 -600 {lab=vdd}
N 680 -480 640 -480 {lab=clki}
C {lab_pin.sym} 640 -480 0 0 {name=l5 lab=clki}
N 720 -450 720 -400 {lab=outn}
N 720 -400 880 -400 {lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 900 -480 0 1 {name=MLATP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 880 -510 880 -600 {lab=vdd}
N 880 -480 860 -480 {lab=vdd}
N 860 -480 860 -600 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -480 0 0 {name=MLATP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1120 -510 1120 -600 {lab=vdd}
N 1120 -480 1140 -480 {lab=vdd}
N 1140 -480 1140 -600 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -180 0 1 {name=MLATN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 880 -180 860 -180 {lab=vss}
C {lab_pin.sym} 860 -180 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -180 0 0 {name=MLATN2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 -180 1140 -180 {lab=vss}
C {lab_pin.sym} 1140 -180 0 1 {name=l7 lab=vss}
N 880 -450 880 -210 {lab=outn}
N 1120 -450 1120 -210 {lab=outp}
N 920 -480 920 -180 {lab=outp}
N 1080 -480 1080 -180 {lab=outn}
N 920 -300 1120 -360 {lab=outp}
N 1080 -300 880 -360 {lab=outn}
T {minimum length for a short} 1140 -370 0 0 0.2 0.2 {}
T {regeneration time} 1140 -350 0 0 0.2 0.2 {}
N 1080 -270 1650 -270 {lab=outn}
C {lab_wire.sym} 1560 -270 0 0 {name=l8 lab=outn}
N 1650 -270 1650 -140 {lab=outn}
N 1650 -140 1730 -140 {lab=outn}
N 1120 -240 1610 -240 {lab=outp}
C {lab_wire.sym} 1560 -240 0 0 {name=l9 lab=outp}
N 1610 -240 1610 -20 {lab=outp}
N 1610 -20 1880 -20 {lab=outp}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -480 0 1 {name=MRSTO2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1280 -510 1280 -600 {lab=vdd}
N 1280 -480 1260 -480 {lab=vdd}
N 1260 -480 1260 -600 {lab=vdd}
N 1320 -480 1360 -480 {lab=clki}
C {lab_pin.sym} 1360 -480 0 1 {name=l10 lab=clki}
N 1280 -450 1280 -400 {lab=outp}
N 1280 -400 1120 -400 {lab=outp}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -480 0 1 {name=MRSTI2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1440 -510 1440 -600 {lab=vdd}
N 1440 -480 1420 -480 {lab=vdd}
N 1420 -480 1420 -600 {lab=vdd}
N 1480 -480 1510 -480 {lab=clki}
C {lab_pin.sym} 1510 -480 0 1 {name=l11 lab=clki}
N 1440 -450 1440 -60 {lab=fp}
N 1440 -60 1120 -60 {lab=fp}
C {lab_wire.sym} 1280 -60 0 0 {name=l12 lab=fp}
T {precharge about 10 fF} 590 -390 0 0 0.2 0.2 {}
T {in under 1 ns} 590 -370 0 0 0.2 0.2 {}
T {clear the last decision from fn and fp} 590 -40 0 0 0.2 0.2 {}
N 880 -150 880 40 {lab=fn}
N 1120 -150 1120 40 {lab=fp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 70 0 0 {name=MINP L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 780 70 840 70 {lab=inp}
N 880 70 900 70 {lab=vss}
C {lab_pin.sym} 900 70 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 70 0 1 {name=MINN L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1160 70 1220 70 {lab=inn}
N 1120 70 1100 70 {lab=vss}
C {lab_pin.sym} 1100 70 0 0 {name=l14 lab=vss}
T {lvt keeps the overdrive at 0.8 V, 1.71 V and 0 C} 560 120 0 0 0.2 0.2 {}
T {1 um2 each for 5.5 mV sigma and moderate kickback} 560 140 0 0 0.2 0.2 {}
N 880 100 880 150 {lab=tail}
N 880 150 1120 150 {lab=tail}
N 1120 100 1120 150 {lab=tail}
C {lab_wire.sym} 1060 150 0 0 {name=l15 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 980 250 0 0 {name=MTAIL L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1000 220 1000 150 {lab=tail}
N 1000 280 1000 400 {lab=vss}
N 1000 250 1020 250 {lab=vss}
N 1020 250 1020 400 {lab=vss}
N 960 250 920 250 {lab=clki}
C {lab_pin.sym} 920 250 0 0 {name=l16 lab=clki}
T {weak enough for a longer integration phase} 1060 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -200 0 0 {name=MBN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1750 100 0 0 {name=MBN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1770 -230 1770 -600 {lab=vdd}
N 1770 -200 1790 -200 {lab=vdd}
N 1790 -200 1790 -600 {lab=vdd}
N 1770 130 1770 400 {lab=vss}
N 1770 100 1790 100 {lab=vss}
N 1790 100 1790 400 {lab=vss}
N 1730 -200 1730 100 {lab=outn}
N 1770 -170 1770 70 {lab=on_b}
N 1770 -140 2030 -140 {lab=on_b}
C {lab_wire.sym} 1840 -140 0 0 {name=l17 lab=on_b}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -200 0 0 {name=MBP2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=MBP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1920 -230 1920 -600 {lab=vdd}
N 1920 -200 1940 -200 {lab=vdd}
N 1940 -200 1940 -600 {lab=vdd}
N 1920 130 1920 400 {lab=vss}
N 1920 100 1940 100 {lab=vss}
N 1940 100 1940 400 {lab=vss}
N 1880 -200 1880 100 {lab=outp}
N 1920 -170 1920 70 {lab=op_b}
N 1920 -20 2180 -20 {lab=op_b}
C {lab_wire.sym} 1990 -20 0 0 {name=l18 lab=op_b}
T {minimum pmos and strong nmos} 1710 -320 0 0 0.2 0.2 {}
T {for a low trip point} 1710 -300 0 0 0.2 0.2 {}
T {both sit in one state at every rising edge, so the} 1710 200 0 0 0.2 0.2 {}
T {strongarm sees equal loads, and their low trip point} 1710 220 0 0 0.2 0.2 {}
T {keeps them still while outn and outp dip together} 1710 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -200 0 0 {name=MBN4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2050 100 0 0 {name=MBN3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2070 -230 2070 -600 {lab=vdd}
N 2070 -200 2090 -200 {lab=vdd}
N 2090 -200 2090 -600 {lab=vdd}
N 2070 130 2070 400 {lab=vss}
N 2070 100 2090 100 {lab=vss}
N 2090 100 2090 400 {lab=vss}
N 2030 -200 2030 100 {lab=on_b}
N 2070 -170 2070 70 {lab=s_n}
N 2070 -140 2380 -140 {lab=s_n}
C {lab_wire.sym} 2140 -140 0 0 {name=l19 lab=s_n}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=MBP4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=MBP3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2220 -230 2220 -600 {lab=vdd}
N 2220 -200 2240 -200 {lab=vdd}
N 2240 -200 2240 -600 {lab=vdd}
N 2220 130 2220 400 {lab=vss}
N 2220 100 2240 100 {lab=vss}
N 2240 100 2240 400 {lab=vss}
N 2180 -200 2180 100 {lab=op_b}
N 2220 -170 2220 70 {lab=r_n}
N 2220 -20 2630 -20 {lab=r_n}
C {lab_wire.sym} 2290 -20 0 0 {name=l20 lab=r_n}
T {each drives one nand input} 2010 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=MSRP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -200 0 0 {name=MSRP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MSRN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 250 0 0 {name=MSRN2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2420 -230 2420 -600 {lab=vdd}
N 2420 -200 2440 -200 {lab=vdd}
N 2440 -200 2440 -600 {lab=vdd}
N 2520 -230 2520 -600 {lab=vdd}
N 2520 -200 2540 -200 {lab=vdd}
N 2540 -200 2540 -600 {lab=vdd}
N 2420 100 2450 100 {lab=vss}
N 2450 100 2450 400 {lab=vss}
N 2520 280 2520 400 {lab=vss}
N 2520 250 2540 250 {lab=vss}
N 2540 250 2540 400 {lab=vss}
N 2380 -200 2380 100 {lab=s_n}
N 2480 -200 2480 250 {lab=sr_qb}
N 2420 -170 2420 70 {lab=sr_q}
N 2520 -170 2520 -120 {lab=sr_q}
N 2520 -120 2420 -120 {lab=sr_q}
N 2420 130 2420 160 {lab=srx1}
N 2420 160 2520 160 {lab=srx1}
N 2520 160 2520 220 {lab=srx1}
C {lab_wire.sym} 2460 160 0 0 {name=l21 lab=srx1}
N 2420 40 2730 40 {lab=sr_q}
C {lab_wire.sym} 2580 40 0 0 {name=l22 lab=sr_q}
C {sky130_fd_pr/pfet_01v8.sym} 2650 -200 0 0 {name=MSRP3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2750 -200 0 0 {name=MSRP4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2650 100 0 0 {name=MSRN3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2750 250 0 0 {name=MSRN4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2670 -230 2670 -600 {lab=vdd}
N 2670 -200 2690 -200 {lab=vdd}
N 2690 -200 2690 -600 {lab=vdd}
N 2770 -230 2770 -600 {lab=vdd}
N 2770 -200 2790 -200 {lab=vdd}
N 2790 -200 2790 -600 {lab=vdd}
N 2670 100 2700 100 {lab=vss}
N 2700 100 2700 400 {lab=vss}
N 2770 280 2770 400 {lab=vss}
N 2770 250 2790 250 {lab=vss}
N 2790 250 2790 400 {lab=vss}
N 2630 -200 2630 100 {lab=r_n}
N 2730 -200 2730 250 {lab=sr_q}
N 2670 -170 2670 70 {lab=sr_qb}
N 2770 -170 2770 -120 {lab=sr_qb}
N 2770 -120 2670 -120 {lab=sr_qb}
N 2670 130 2670 160 {lab=srx2}
N 2670 160 2770 160 {lab=srx2}
N 2770 160 2770 220 {lab=srx2}
C {lab_wire.sym} 2750 160 0 0 {name=l23 lab=srx2}
N 2670 -60 2480 -60 {lab=sr_qb}
C {lab_wire.sym} 2580 -60 0 0 {name=l24 lab=sr_qb}
N 2480 250 2480 330 {lab=sr_qb}
N 2480 330 3800 330 {lab=sr_qb}
T {holds the decision through the reset phase} 2370 -360 0 0 0.2 0.2 {}
T {set and reset on the top nmos, all 1 um} 2370 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -330 0 0 {name=MRlq1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -200 0 0 {name=MRlq2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 0 {name=MRlq3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 230 0 0 {name=MRlq4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3020 -360 3020 -600 {lab=vdd}
N 3020 -330 3040 -330 {lab=vdd}
N 3040 -330 3040 -600 {lab=vdd}
N 3020 -300 3020 -230 {lab=lq_px}
C {lab_wire.sym} 3020 -265 0 0 {name=l25 lab=lq_px}
N 3020 -200 3040 -200 {lab=vdd}
C {lab_pin.sym} 3040 -200 0 1 {name=l26 lab=vdd}
N 3020 -170 3020 70 {lab=lq_m}
N 3020 100 3040 100 {lab=vss}
C {lab_pin.sym} 3040 100 0 1 {name=l27 lab=vss}
N 3020 130 3020 200 {lab=lq_nx}
C {lab_wire.sym} 3020 165 0 0 {name=l28 lab=lq_nx}
N 3020 260 3020 400 {lab=vss}
N 3020 230 3040 230 {lab=vss}
N 3040 230 3040 400 {lab=vss}
N 2980 -330 2900 -330 {lab=sr_q}
N 2900 -330 2900 230 {lab=sr_q}
N 2900 230 2980 230 {lab=sr_q}
N 2730 40 2900 40 {lab=sr_q}
N 2980 -200 2960 -200 {lab=clki}
C {lab_pin.sym} 2960 -200 0 0 {name=l29 lab=clki}
N 2980 100 2960 100 {lab=clkb}
C {lab_pin.sym} 2960 100 0 0 {name=l30 lab=clkb}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -200 0 0 {name=MRlq5 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3200 100 0 0 {name=MRlq6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3220 -230 3220 -600 {lab=vdd}
N 3220 -200 3240 -200 {lab=vdd}
N 3240 -200 3240 -600 {lab=vdd}
N 3220 130 3220 400 {lab=vss}
N 3220 100 3240 100 {lab=vss}
N 3240 100 3240 400 {lab=vss}
N 3180 -200 3180 100 {lab=lq_m}
N 3220 -170 3220 70 {lab=lq_k}
N 3020 -50 3180 -50 {lab=lq_m}
C {lab_wire.sym} 3100 -50 0 0 {name=l31 lab=lq_m}
N 3220 -110 3300 -110 {lab=lq_k}
C {lab_wire.sym} 3260 -110 0 0 {name=l32 lab=lq_k}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -330 0 0 {name=MRlq7 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -200 0 0 {name=MRlq8 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3400 100 0 0 {name=MRlq9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3400 230 0 0 {name=MRlq10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3420 -360 3420 -600 {lab=vdd}
N 3420 -330 3440 -330 {lab=vdd}
N 3440 -330 3440 -600 {lab=vdd}
N 3420 -300 3420 -230 {lab=lq_fpx}
C {lab_wire.sym} 3420 -265 0 0 {name=l33 lab=lq_fpx}
N 3420 -200 3440 -200 {lab=vdd}
C {lab_pin.sym} 3440 -200 0 1 {name=l34 lab=vdd}
N 3420 -170 3420 70 {lab=lq_m}
N 3420 100 3440 100 {lab=vss}
C {lab_pin.sym} 3440 100 0 1 {name=l35 lab=vss}
N 3420 130 3420 200 {lab=lq_fnx}
C {lab_wire.sym} 3420 165 0 0 {name=l36 lab=lq_fnx}
N 3420 260 3420 400 {lab=vss}
N 3420 230 3440 230 {lab=vss}
N 3440 230 3440 400 {lab=vss}
N 3380 -330 3300 -330 {lab=lq_k}
N 3300 -330 3300 230 {lab=lq_k}
N 3300 230 3380 230 {lab=lq_k}
N 3380 -200 3360 -200 {lab=clkb}
C {lab_pin.sym} 3360 -200 0 0 {name=l37 lab=clkb}
N 3380 100 3360 100 {lab=clki}
C {lab_pin.sym} 3360 100 0 0 {name=l38 lab=clki}
N 3180 -50 3420 -50 {lab=lq_m}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -200 0 0 {name=MRlq11 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3600 100 0 0 {name=MRlq12 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3620 -230 3620 -600 {lab=vdd}
N 3620 -200 3640 -200 {lab=vdd}
N 3640 -200 3640 -600 {lab=vdd}
N 3620 130 3620 400 {lab=vss}
N 3620 100 3640 100 {lab=vss}
N 3640 100 3640 400 {lab=vss}
N 3580 -200 3580 100 {lab=lq_m}
N 3620 -170 3620 70 {lab=q}
N 3420 -50 3580 -50 {lab=lq_m}
N 3620 -50 3700 -50 {lab=q}
T {transparent while clk is low, so q} 2910 -460 0 0 0.2 0.2 {}
T {moves only just after the falling edge} 2910 -440 0 0 0.2 0.2 {}
T {input clocked inverter, its enables} 2910 280 0 0 0.2 0.2 {}
T {off while clk is high} 2910 300 0 0 0.2 0.2 {}
T {keeper} 3150 -260 0 0 0.2 0.2 {}
T {feedback clocked inverter,} 3310 280 0 0 0.2 0.2 {}
T {its enables on while clk is high} 3310 300 0 0 0.2 0.2 {}
T {drives the dac buffers,} 3550 -260 0 0 0.2 0.2 {}
T {about 10 fF} 3550 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -330 0 0 {name=MRlqb1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -200 0 0 {name=MRlqb2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3900 100 0 0 {name=MRlqb3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3900 230 0 0 {name=MRlqb4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3920 -360 3920 -600 {lab=vdd}
N 3920 -330 3940 -330 {lab=vdd}
N 3940 -330 3940 -600 {lab=vdd}
N 3920 -300 3920 -230 {lab=lqb_px}
C {lab_wire.sym} 3920 -265 0 0 {name=l39 lab=lqb_px}
N 3920 -200 3940 -200 {lab=vdd}
C {lab_pin.sym} 3940 -200 0 1 {name=l40 lab=vdd}
N 3920 -170 3920 70 {lab=lqb_m}
N 3920 100 3940 100 {lab=vss}
C {lab_pin.sym} 3940 100 0 1 {name=l41 lab=vss}
N 3920 130 3920 200 {lab=lqb_nx}
C {lab_wire.sym} 3920 165 0 0 {name=l42 lab=lqb_nx}
N 3920 260 3920 400 {lab=vss}
N 3920 230 3940 230 {lab=vss}
N 3940 230 3940 400 {lab=vss}
N 3880 -330 3800 -330 {lab=sr_qb}
N 3800 -330 3800 230 {lab=sr_qb}
N 3800 230 3880 230 {lab=sr_qb}
N 3800 330 3800 230 {lab=sr_qb}
N 3880 -200 3860 -200 {lab=clki}
C {lab_pin.sym} 3860 -200 0 0 {name=l43 lab=clki}
N 3880 100 3860 100 {lab=clkb}
C {lab_pin.sym} 3860 100 0 0 {name=l44 lab=clkb}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -200 0 0 {name=MRlqb5 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4100 100 0 0 {name=MRlqb6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4120 -230 4120 -600 {lab=vdd}
N 4120 -200 4140 -200 {lab=vdd}
N 4140 -200 4140 -600 {lab=vdd}
N 4120 130 4120 400 {lab=vss}
N 4120 100 4140 100 {lab=vss}
N 4140 100 4140 400 {lab=vss}
N 4080 -200 4080 100 {lab=lqb_m}
N 4120 -170 4120 70 {lab=lqb_k}
N 3920 -50 4080 -50 {lab=lqb_m}
C {lab_wire.sym} 4000 -50 0 0 {name=l45 lab=lqb_m}
N 4120 -110 4200 -110 {lab=lqb_k}
C {lab_wire.sym} 4160 -110 0 0 {name=l46 lab=lqb_k}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -330 0 0 {name=MRlqb7 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -200 0 0 {name=MRlqb8 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4300 100 0 0 {name=MRlqb9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4300 230 0 0 {name=MRlqb10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4320 -360 4320 -600 {lab=vdd}
N 4320 -330 4340 -330 {lab=vdd}
N 4340 -330 4340 -600 {lab=vdd}
N 4320 -300 4320 -230 {lab=lqb_fpx}
C {lab_wire.sym} 4320 -265 0 0 {name=l47 lab=lqb_fpx}
N 4320 -200 4340 -200 {lab=vdd}
C {lab_pin.sym} 4340 -200 0 1 {name=l48 lab=vdd}
N 4320 -170 4320 70 {lab=lqb_m}
N 4320 100 4340 100 {lab=vss}
C {lab_pin.sym} 4340 100 0 1 {name=l49 lab=vss}
N 4320 130 4320 200 {lab=lqb_fnx}
C {lab_wire.sym} 4320 165 0 0 {name=l50 lab=lqb_fnx}
N 4320 260 4320 400 {lab=vss}
N 4320 230 4340 230 {lab=vss}
N 4340 230 4340 400 {lab=vss}
N 4280 -330 4200 -330 {lab=lqb_k}
N 4200 -330 4200 230 {lab=lqb_k}
N 4200 230 4280 230 {lab=lqb_k}
N 4280 -200 4260 -200 {lab=clkb}
C {lab_pin.sym} 4260 -200 0 0 {name=l51 lab=clkb}
N 4280 100 4260 100 {lab=clki}
C {lab_pin.sym} 4260 100 0 0 {name=l52 lab=clki}
N 4080 -50 4320 -50 {lab=lqb_m}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -200 0 0 {name=MRlqb11 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4500 100 0 0 {name=MRlqb12 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4520 -230 4520 -600 {lab=vdd}
N 4520 -200 4540 -200 {lab=vdd}
N 4540 -200 4540 -600 {lab=vdd}
N 4520 130 4520 400 {lab=vss}
N 4520 100 4540 100 {lab=vss}
N 4540 100 4540 400 {lab=vss}
N 4480 -200 4480 100 {lab=lqb_m}
N 4520 -170 4520 70 {lab=qb}
N 4320 -50 4480 -50 {lab=lqb_m}
N 4520 -50 4600 -50 {lab=qb}
T {same as the q latch} 3910 -460 0 0 0.2 0.2 {}
