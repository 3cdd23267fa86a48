v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first stage small, about 3 fF on q} -60 -540 0 0 0.2 0.2 {}
T {second stage drives two leg gates,
about 50 fF, pmos rise matched to
the nmos fall} 180 -560 0 0 0.2 0.2 {}
T {mirror of the q chain} -60 130 0 0 0.2 0.2 {}
T {pmos 12 um, under 550 ohm at ss_cold,
0.14 % of rd1, d1n matched to d1p} 500 -400 0 0 0.2 0.2 {}
T {equal to d1, so rise and fall stay alike into
the larger poly capacitance of rd2, d2n matched to d2p} 1100 -400 0 0 0.2 0.2 {}
T {pmos wells on vrefp, so ron has no body effect and does not follow vdd} 500 -440 0 0 0.2 0.2 {}
T {nmos 4 um, under 550 ohm at ss_hot
with 0.45 v body bias} 500 -30 0 0 0.2 0.2 {}
T {as d1} 1100 -30 0 0 0.2 0.2 {}
N -120 -340 -40 -340 {lab=q}
N -20 -400 -40 -400 {lab=q}
N -40 -400 -40 -280 {lab=q}
N -40 -280 -20 -280 {lab=q}
N 20 -370 20 -310 {lab=qi}
N 20 -340 200 -340 {lab=qi}
N 220 -400 200 -400 {lab=qi}
N 200 -400 200 -280 {lab=qi}
N 200 -280 220 -280 {lab=qi}
N 260 -370 260 -310 {lab=gp}
N 260 -340 360 -340 {lab=gp}
N -80 -460 290 -460 {lab=vdd}
N 20 -430 20 -460 {lab=vdd}
N 20 -400 50 -400 {lab=vdd}
N 50 -400 50 -460 {lab=vdd}
N 260 -430 260 -460 {lab=vdd}
N 260 -400 290 -400 {lab=vdd}
N 290 -400 290 -460 {lab=vdd}
N -80 -220 290 -220 {lab=vss}
N 20 -250 20 -220 {lab=vss}
N 20 -280 50 -280 {lab=vss}
N 50 -280 50 -220 {lab=vss}
N 260 -250 260 -220 {lab=vss}
N 260 -280 290 -280 {lab=vss}
N 290 -280 290 -220 {lab=vss}
N -120 -20 -40 -20 {lab=qb}
N -20 -80 -40 -80 {lab=qb}
N -40 -80 -40 40 {lab=qb}
N -40 40 -20 40 {lab=qb}
N 20 -50 20 10 {lab=qbi}
N 20 -20 200 -20 {lab=qbi}
N 220 -80 200 -80 {lab=qbi}
N 200 -80 200 40 {lab=qbi}
N 200 40 220 40 {lab=qbi}
N 260 -50 260 10 {lab=gn}
N 260 -20 360 -20 {lab=gn}
N -80 -140 290 -140 {lab=vdd}
N 20 -110 20 -140 {lab=vdd}
N 20 -80 50 -80 {lab=vdd}
N 50 -80 50 -140 {lab=vdd}
N 260 -110 260 -140 {lab=vdd}
N 260 -80 290 -80 {lab=vdd}
N 290 -80 290 -140 {lab=vdd}
N -80 100 290 100 {lab=vss}
N 20 70 20 100 {lab=vss}
N 20 40 50 40 {lab=vss}
N 50 40 50 100 {lab=vss}
N 260 70 260 100 {lab=vss}
N 260 40 290 40 {lab=vss}
N 290 40 290 100 {lab=vss}
N 480 -300 1510 -300 {lab=vrefp}
N 480 -60 1480 -60 {lab=vrefn}
N 580 -270 580 -300 {lab=vrefp}
N 580 -240 610 -240 {lab=vrefp}
N 610 -240 610 -300 {lab=vrefp}
N 580 -210 580 -150 {lab=d1p}
N 580 -180 660 -180 {lab=d1p}
N 540 -240 520 -240 {lab=gp}
N 520 -240 520 -120 {lab=gp}
N 520 -120 540 -120 {lab=gp}
N 480 -180 520 -180 {lab=gp}
N 580 -90 580 -60 {lab=vrefn}
N 580 -120 610 -120 {lab=vss}
N 880 -270 880 -300 {lab=vrefp}
N 880 -240 910 -240 {lab=vrefp}
N 910 -240 910 -300 {lab=vrefp}
N 880 -210 880 -150 {lab=d1n}
N 880 -180 960 -180 {lab=d1n}
N 840 -240 820 -240 {lab=gn}
N 820 -240 820 -120 {lab=gn}
N 820 -120 840 -120 {lab=gn}
N 780 -180 820 -180 {lab=gn}
N 880 -90 880 -60 {lab=vrefn}
N 880 -120 910 -120 {lab=vss}
N 1180 -270 1180 -300 {lab=vrefp}
N 1180 -240 1210 -240 {lab=vrefp}
N 1210 -240 1210 -300 {lab=vrefp}
N 1180 -210 1180 -150 {lab=d2p}
N 1180 -180 1260 -180 {lab=d2p}
N 1140 -240 1120 -240 {lab=gn}
N 1120 -240 1120 -120 {lab=gn}
N 1120 -120 1140 -120 {lab=gn}
N 1080 -180 1120 -180 {lab=gn}
N 1180 -90 1180 -60 {lab=vrefn}
N 1180 -120 1210 -120 {lab=vss}
N 1480 -270 1480 -300 {lab=vrefp}
N 1480 -240 1510 -240 {lab=vrefp}
N 1510 -240 1510 -300 {lab=vrefp}
N 1480 -210 1480 -150 {lab=d2n}
N 1480 -180 1560 -180 {lab=d2n}
N 1440 -240 1420 -240 {lab=gp}
N 1420 -240 1420 -120 {lab=gp}
N 1420 -120 1440 -120 {lab=gp}
N 1380 -180 1420 -180 {lab=gp}
N 1480 -90 1480 -60 {lab=vrefn}
N 1480 -120 1510 -120 {lab=vss}
C {ipin.sym} -120 -340 0 0 {name=p1 lab=q}
C {ipin.sym} -120 -20 0 0 {name=p2 lab=qb}
C {iopin.sym} 480 -300 2 0 {name=p3 lab=vrefp}
C {iopin.sym} 480 -60 2 0 {name=p4 lab=vrefn}
C {opin.sym} 660 -180 0 0 {name=p5 lab=d1p}
C {opin.sym} 960 -180 0 0 {name=p6 lab=d1n}
C {opin.sym} 1260 -180 0 0 {name=p7 lab=d2p}
C {opin.sym} 1560 -180 0 0 {name=p8 lab=d2n}
C {iopin.sym} -80 -460 2 0 {name=p9 lab=vdd}
C {iopin.sym} -80 100 2 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=MBQ1N L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MBQ1P L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.241667 nrs=0.241667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 -280 0 0 {name=MBQ2N L=0.15 W=2.7 nf=1 mult=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 nrd=0.107407 nrs=0.107407 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -400 0 0 {name=MBQ2P L=0.15 W=6.7 nf=1 mult=1 ad=1.943 as=1.943 pd=13.98 ps=13.98 nrd=0.0432836 nrs=0.0432836 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MBQB1N L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MBQB1P L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.241667 nrs=0.241667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 40 0 0 {name=MBQB2N L=0.15 W=2.7 nf=1 mult=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 nrd=0.107407 nrs=0.107407 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -80 0 0 {name=MBQB2P L=0.15 W=6.7 nf=1 mult=1 ad=1.943 as=1.943 pd=13.98 ps=13.98 nrd=0.0432836 nrs=0.0432836 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -240 0 0 {name=MD1PP L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 -120 0 0 {name=MD1PN L=0.15 W=5.4 nf=1 mult=1 ad=1.566 as=1.566 pd=11.38 ps=11.38 nrd=0.0537037 nrs=0.0537037 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 -240 0 0 {name=MD1NP L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 -120 0 0 {name=MD1NN L=0.15 W=5.4 nf=1 mult=1 ad=1.566 as=1.566 pd=11.38 ps=11.38 nrd=0.0537037 nrs=0.0537037 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -240 0 0 {name=MD2PP L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -120 0 0 {name=MD2PN L=0.15 W=5.4 nf=1 mult=1 ad=1.566 as=1.566 pd=11.38 ps=11.38 nrd=0.0537037 nrs=0.0537037 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -240 0 0 {name=MD2NP L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -120 0 0 {name=MD2NN L=0.15 W=5.4 nf=1 mult=1 ad=1.566 as=1.566 pd=11.38 ps=11.38 nrd=0.0537037 nrs=0.0537037 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 110 -340 0 0 {name=l1 lab=qi}
C {lab_pin.sym} 360 -340 2 0 {name=l2 lab=gp}
C {lab_pin.sym} -80 -220 0 0 {name=l3 lab=vss}
C {lab_wire.sym} 110 -20 0 0 {name=l4 lab=qbi}
C {lab_pin.sym} 360 -20 2 0 {name=l5 lab=gn}
C {lab_pin.sym} -80 -140 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 480 -180 0 0 {name=l7 lab=gp}
C {lab_pin.sym} 610 -120 2 0 {name=l8 lab=vss}
C {lab_pin.sym} 780 -180 0 0 {name=l9 lab=gn}
C {lab_pin.sym} 910 -120 2 0 {name=l10 lab=vss}
C {lab_pin.sym} 1080 -180 0 0 {name=l11 lab=gn}
C {lab_pin.sym} 1210 -120 2 0 {name=l12 lab=vss}
C {lab_pin.sym} 1380 -180 0 0 {name=l13 lab=gp}
C {lab_pin.sym} 1510 -120 2 0 {name=l14 lab=vss}
