v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -45 0 0 {name=MCK1P L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives clkb, about 10 fF, in 60 ps} 125 -57 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 45 0 0 {name=MCK1N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, about 2 fF on the clk port} 125 33 0 0 0.2 0.2 {}
N -20 -45 -20 0 {lab=clk}
N -20 0 -20 45 {lab=clk}
N 20 -15 20 0 {lab=clkb}
N 20 0 20 15 {lab=clkb}
N 20 -75 20 -200 {lab=vdd}
N 20 75 20 200 {lab=vss}
N 20 -45 110 -45 {lab=vdd}
N 110 -45 110 -200 {lab=vdd}
N 20 45 110 45 {lab=vss}
N 110 45 110 200 {lab=vss}
N -200 0 -20 0 {lab=clk}
C {iopin.sym} -200 0 0 1 {name=p1 lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 550 -45 0 0 {name=MCK2P L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twice the nmos for equal edges} 675 -57 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 45 0 0 {name=MCK2N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives clki, about 8 fF, in 50 ps} 675 33 0 0 0.2 0.2 {}
N 530 -45 530 0 {lab=clkb}
N 530 0 530 45 {lab=clkb}
N 570 -15 570 0 {lab=clki}
N 570 0 570 15 {lab=clki}
N 570 -75 570 -200 {lab=vdd}
N 570 75 570 200 {lab=vss}
N 570 -45 660 -45 {lab=vdd}
N 660 -45 660 -200 {lab=vdd}
N 570 45 660 45 {lab=vss}
N 660 45 660 200 {lab=vss}
N 20 0 530 0 {lab=clkb}
N 410 -300 410 0 {lab=clkb}
N 410 0 410 300 {lab=clkb}
N 570 0 920 0 {lab=clki}
N 920 -260 920 0 {lab=clki}
N 920 0 920 260 {lab=clki}
C {capa.sym} 440 130 3 0 {name=CW_clkb value=3f m=1}
T {estimated wire} 430 155 0 0 0.2 0.2 {}
N 470 130 470 200 {lab=vss}
C {capa.sym} 950 130 3 0 {name=CW_clki value=3f m=1}
T {estimated wire} 940 155 0 0 0.2 0.2 {}
N 980 130 980 200 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -135 0 0 {name=MMIP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pair writes m, about 7 fF, in 0.2 ns} 1225 -147 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -45 0 0 {name=MMIP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pair writes m, about 7 fF, in 0.2 ns} 1225 -57 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 45 0 0 {name=MMIN2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pmos width} 1225 33 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 135 0 0 {name=MMIN1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pmos width} 1225 123 0 0 0.2 0.2 {}
N 1080 -45 1080 0 {lab=qb}
N 1080 0 1080 45 {lab=qb}
N 1120 -15 1120 0 {lab=m}
N 1120 0 1120 15 {lab=m}
N 1120 -105 1120 -75 {lab=MI_p}
N 1120 75 1120 105 {lab=MI_n}
N 1120 -165 1120 -200 {lab=vdd}
N 1120 165 1120 200 {lab=vss}
N 1080 -135 1080 -260 {lab=clki}
N 1080 135 1080 300 {lab=clkb}
N 1120 -135 1210 -135 {lab=vdd}
N 1120 -45 1210 -45 {lab=vdd}
N 1210 -45 1210 -135 {lab=vdd}
N 1210 -135 1210 -200 {lab=vdd}
N 1120 135 1210 135 {lab=vss}
N 1120 45 1210 45 {lab=vss}
N 1210 45 1210 135 {lab=vss}
N 1210 135 1210 200 {lab=vss}
N 1020 0 1080 0 {lab=qb}
C {lab_pin.sym} 1020 0 0 0 {name=l1 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 1650 -45 0 0 {name=MMBP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twice the nmos} 1775 -57 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 45 0 0 {name=MMBN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, drives the keeper only} 1775 33 0 0 0.2 0.2 {}
N 1630 -45 1630 0 {lab=m}
N 1630 0 1630 45 {lab=m}
N 1670 -15 1670 0 {lab=mb}
N 1670 0 1670 15 {lab=mb}
N 1670 -75 1670 -200 {lab=vdd}
N 1670 75 1670 200 {lab=vss}
N 1670 -45 1760 -45 {lab=vdd}
N 1760 -45 1760 -200 {lab=vdd}
N 1670 45 1760 45 {lab=vss}
N 1760 45 1760 200 {lab=vss}
N 1120 0 1630 0 {lab=m}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -135 0 0 {name=MMFP1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum keeper, holds m while clk is high} 2325 -147 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -45 0 0 {name=MMFP2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum keeper, holds m while clk is high} 2325 -57 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 45 0 0 {name=MMFN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum keeper} 2325 33 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 135 0 0 {name=MMFN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum keeper} 2325 123 0 0 0.2 0.2 {}
N 2180 -45 2180 0 {lab=mb}
N 2180 0 2180 45 {lab=mb}
N 2220 -15 2220 0 {lab=m}
N 2220 0 2220 15 {lab=m}
N 2220 -105 2220 -75 {lab=MF_p}
N 2220 75 2220 105 {lab=MF_n}
N 2220 -165 2220 -200 {lab=vdd}
N 2220 165 2220 200 {lab=vss}
N 2180 -135 2180 -300 {lab=clkb}
N 2180 135 2180 260 {lab=clki}
N 2220 -135 2310 -135 {lab=vdd}
N 2220 -45 2310 -45 {lab=vdd}
N 2310 -45 2310 -135 {lab=vdd}
N 2310 -135 2310 -200 {lab=vdd}
N 2220 135 2310 135 {lab=vss}
N 2220 45 2310 45 {lab=vss}
N 2310 45 2310 135 {lab=vss}
N 2310 135 2310 200 {lab=vss}
N 1670 0 2180 0 {lab=mb}
C {sky130_fd_pr/pfet_01v8.sym} 2750 -135 0 0 {name=MSIP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pair writes s, about 7 fF, in 0.2 ns} 2875 -147 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2750 -45 0 0 {name=MSIP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pair writes s, about 7 fF, in 0.2 ns} 2875 -57 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2750 45 0 0 {name=MSIN2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pmos width} 2875 33 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2750 135 0 0 {name=MSIN1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pmos width} 2875 123 0 0 0.2 0.2 {}
N 2730 -45 2730 0 {lab=m}
N 2730 0 2730 45 {lab=m}
N 2770 -15 2770 0 {lab=s}
N 2770 0 2770 15 {lab=s}
N 2770 -105 2770 -75 {lab=SI_p}
N 2770 75 2770 105 {lab=SI_n}
N 2770 -165 2770 -200 {lab=vdd}
N 2770 165 2770 200 {lab=vss}
N 2730 -135 2730 -300 {lab=clkb}
N 2730 135 2730 260 {lab=clki}
N 2770 -135 2860 -135 {lab=vdd}
N 2770 -45 2860 -45 {lab=vdd}
N 2860 -45 2860 -135 {lab=vdd}
N 2860 -135 2860 -200 {lab=vdd}
N 2770 135 2860 135 {lab=vss}
N 2770 45 2860 45 {lab=vss}
N 2860 45 2860 135 {lab=vss}
N 2860 135 2860 200 {lab=vss}
N 2220 0 2730 0 {lab=m}
N 1510 0 1510 -230 {lab=m}
N 1510 -230 2610 -230 {lab=m}
N 2610 -230 2610 0 {lab=m}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -45 0 0 {name=MSBP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twice the nmos} 3425 -57 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 45 0 0 {name=MSBN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, qb (about 10 fF) lags s by 60 ps} 3425 33 0 0 0.2 0.2 {}
N 3280 -45 3280 0 {lab=s}
N 3280 0 3280 45 {lab=s}
N 3320 -15 3320 0 {lab=qb}
N 3320 0 3320 15 {lab=qb}
N 3320 -75 3320 -200 {lab=vdd}
N 3320 75 3320 200 {lab=vss}
N 3320 -45 3410 -45 {lab=vdd}
N 3410 -45 3410 -200 {lab=vdd}
N 3320 45 3410 45 {lab=vss}
N 3410 45 3410 200 {lab=vss}
N 2770 0 3280 0 {lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 3850 -135 0 0 {name=MSFP1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum keeper, holds s while clk is low} 3975 -147 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3850 -45 0 0 {name=MSFP2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum keeper, holds s while clk is low} 3975 -57 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3850 45 0 0 {name=MSFN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum keeper} 3975 33 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3850 135 0 0 {name=MSFN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum keeper} 3975 123 0 0 0.2 0.2 {}
N 3830 -45 3830 0 {lab=qb}
N 3830 0 3830 45 {lab=qb}
N 3870 -15 3870 0 {lab=s}
N 3870 0 3870 15 {lab=s}
N 3870 -105 3870 -75 {lab=SF_p}
N 3870 75 3870 105 {lab=SF_n}
N 3870 -165 3870 -200 {lab=vdd}
N 3870 165 3870 200 {lab=vss}
N 3830 -135 3830 -260 {lab=clki}
N 3830 135 3830 300 {lab=clkb}
N 3870 -135 3960 -135 {lab=vdd}
N 3870 -45 3960 -45 {lab=vdd}
N 3960 -45 3960 -135 {lab=vdd}
N 3960 -135 3960 -200 {lab=vdd}
N 3870 135 3960 135 {lab=vss}
N 3870 45 3960 45 {lab=vss}
N 3960 45 3960 135 {lab=vss}
N 3960 135 3960 200 {lab=vss}
N 3320 0 3830 0 {lab=qb}
N 920 -260 3830 -260 {lab=clki}
N 410 300 3830 300 {lab=clkb}
N 410 -300 2730 -300 {lab=clkb}
N 920 260 2730 260 {lab=clki}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -135 0 0 {name=MNR1PA L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pair, rises in 0.15 ns} 4525 -147 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -45 0 0 {name=MNR1PB L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pair, rises in 0.15 ns} 4525 -57 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 45 0 0 {name=MNR1NA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, falls in 0.1 ns} 4525 33 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4950 45 0 0 {name=MNR1NB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, as MNR1NA} 5075 33 0 0 0.2 0.2 {}
N 4380 -45 4380 0 {lab=s}
N 4380 0 4380 45 {lab=s}
N 4420 -15 4420 0 {lab=n1}
N 4420 0 4420 15 {lab=n1}
N 4420 0 4970 0 {lab=n1}
N 4970 0 4970 15 {lab=n1}
N 4420 -105 4420 -75 {lab=NR1_x}
N 4420 -165 4420 -200 {lab=vdd}
N 4420 75 4420 200 {lab=vss}
N 4970 75 4970 200 {lab=vss}
N 4380 -135 4350 -135 {lab=ph2}
C {lab_pin.sym} 4350 -135 0 0 {name=l2 lab=ph2}
N 4930 45 4900 45 {lab=ph2}
C {lab_pin.sym} 4900 45 0 0 {name=l3 lab=ph2}
N 4420 -135 4510 -135 {lab=vdd}
N 4420 -45 4510 -45 {lab=vdd}
N 4510 -45 4510 -135 {lab=vdd}
N 4510 -135 4510 -200 {lab=vdd}
N 4420 45 4510 45 {lab=vss}
N 4510 45 4510 200 {lab=vss}
N 4970 45 5060 45 {lab=vss}
N 5060 45 5060 200 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5500 -45 0 0 {name=MDL1AP L=1.2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L 1.2 for about 0.6 ns of rise} 5625 -57 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5500 45 0 0 {name=MDL1AN L=1.2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L 1.2 for about 0.3 ns of fall} 5625 33 0 0 0.2 0.2 {}
N 5480 -45 5480 0 {lab=n1}
N 5480 0 5480 45 {lab=n1}
N 5520 -15 5520 0 {lab=d1a}
N 5520 0 5520 15 {lab=d1a}
N 5520 -75 5520 -200 {lab=vdd}
N 5520 75 5520 200 {lab=vss}
N 5520 -45 5610 -45 {lab=vdd}
N 5610 -45 5610 -200 {lab=vdd}
N 5520 45 5610 45 {lab=vss}
N 5610 45 5610 200 {lab=vss}
N 4970 0 5480 0 {lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} 6050 -45 0 0 {name=MDL1BP L=1.2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L 1.2 for about 0.6 ns of rise} 6175 -57 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6050 45 0 0 {name=MDL1BN L=1.2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L 1.2 for about 0.3 ns of fall} 6175 33 0 0 0.2 0.2 {}
N 6030 -45 6030 0 {lab=d1a}
N 6030 0 6030 45 {lab=d1a}
N 6070 -15 6070 0 {lab=d1b}
N 6070 0 6070 15 {lab=d1b}
N 6070 -75 6070 -200 {lab=vdd}
N 6070 75 6070 200 {lab=vss}
N 6070 -45 6160 -45 {lab=vdd}
N 6160 -45 6160 -200 {lab=vdd}
N 6070 45 6160 45 {lab=vss}
N 6160 45 6160 200 {lab=vss}
N 5520 0 6030 0 {lab=d1a}
C {sky130_fd_pr/pfet_01v8.sym} 6600 -45 0 0 {name=MBF1AP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twice the nmos for equal edges} 6725 -57 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6600 45 0 0 {name=MBF1AN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, tapers to the output stage} 6725 33 0 0 0.2 0.2 {}
N 6580 -45 6580 0 {lab=d1b}
N 6580 0 6580 45 {lab=d1b}
N 6620 -15 6620 0 {lab=b1}
N 6620 0 6620 15 {lab=b1}
N 6620 -75 6620 -200 {lab=vdd}
N 6620 75 6620 200 {lab=vss}
N 6620 -45 6710 -45 {lab=vdd}
N 6710 -45 6710 -200 {lab=vdd}
N 6620 45 6710 45 {lab=vss}
N 6710 45 6710 200 {lab=vss}
N 6070 0 6580 0 {lab=d1b}
C {sky130_fd_pr/pfet_01v8.sym} 7150 -45 0 0 {name=MBF1BP L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives 30 fF, 0.2 ns rise} 7275 -57 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7150 45 0 0 {name=MBF1BN L=0.15 W=0.75 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.386667 nrs=0.386667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives 30 fF, 0.3 ns fall} 7275 33 0 0 0.2 0.2 {}
N 7130 -45 7130 0 {lab=b1}
N 7130 0 7130 45 {lab=b1}
N 7170 -15 7170 0 {lab=ph1}
N 7170 0 7170 15 {lab=ph1}
N 7170 -75 7170 -200 {lab=vdd}
N 7170 75 7170 200 {lab=vss}
N 7170 -45 7260 -45 {lab=vdd}
N 7260 -45 7260 -200 {lab=vdd}
N 7170 45 7260 45 {lab=vss}
N 7260 45 7260 200 {lab=vss}
N 6620 0 7130 0 {lab=b1}
N 7170 0 7400 0 {lab=ph1}
C {iopin.sym} 7400 0 0 0 {name=p2 lab=ph1}
N 3870 0 4380 0 {lab=s}
N 3160 0 3160 -230 {lab=s}
N 3160 -230 4260 -230 {lab=s}
N 4260 -230 4260 0 {lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 4400 665 0 0 {name=MNR2PA L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pair, rises in 0.15 ns} 4525 653 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 755 0 0 {name=MNR2PB L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pair, rises in 0.15 ns} 4525 743 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 845 0 0 {name=MNR2NA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, falls in 0.1 ns} 4525 833 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4950 845 0 0 {name=MNR2NB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, as MNR2NA} 5075 833 0 0 0.2 0.2 {}
N 4380 755 4380 800 {lab=qb}
N 4380 800 4380 845 {lab=qb}
N 4420 785 4420 800 {lab=n2}
N 4420 800 4420 815 {lab=n2}
N 4420 800 4970 800 {lab=n2}
N 4970 800 4970 815 {lab=n2}
N 4420 695 4420 725 {lab=NR2_x}
N 4420 635 4420 600 {lab=vdd}
N 4420 875 4420 1000 {lab=vss}
N 4970 875 4970 1000 {lab=vss}
N 4380 665 4350 665 {lab=ph1}
C {lab_pin.sym} 4350 665 0 0 {name=l4 lab=ph1}
N 4930 845 4900 845 {lab=ph1}
C {lab_pin.sym} 4900 845 0 0 {name=l5 lab=ph1}
N 4420 665 4510 665 {lab=vdd}
N 4420 755 4510 755 {lab=vdd}
N 4510 755 4510 665 {lab=vdd}
N 4510 665 4510 600 {lab=vdd}
N 4420 845 4510 845 {lab=vss}
N 4510 845 4510 1000 {lab=vss}
N 4970 845 5060 845 {lab=vss}
N 5060 845 5060 1000 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5500 755 0 0 {name=MDL2AP L=1.2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L 1.2 for about 0.6 ns of rise} 5625 743 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5500 845 0 0 {name=MDL2AN L=1.2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L 1.2 for about 0.3 ns of fall} 5625 833 0 0 0.2 0.2 {}
N 5480 755 5480 800 {lab=n2}
N 5480 800 5480 845 {lab=n2}
N 5520 785 5520 800 {lab=d2a}
N 5520 800 5520 815 {lab=d2a}
N 5520 725 5520 600 {lab=vdd}
N 5520 875 5520 1000 {lab=vss}
N 5520 755 5610 755 {lab=vdd}
N 5610 755 5610 600 {lab=vdd}
N 5520 845 5610 845 {lab=vss}
N 5610 845 5610 1000 {lab=vss}
N 4970 800 5480 800 {lab=n2}
C {sky130_fd_pr/pfet_01v8.sym} 6050 755 0 0 {name=MDL2BP L=1.2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L 1.2 for about 0.6 ns of rise} 6175 743 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6050 845 0 0 {name=MDL2BN L=1.2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L 1.2 for about 0.3 ns of fall} 6175 833 0 0 0.2 0.2 {}
N 6030 755 6030 800 {lab=d2a}
N 6030 800 6030 845 {lab=d2a}
N 6070 785 6070 800 {lab=d2b}
N 6070 800 6070 815 {lab=d2b}
N 6070 725 6070 600 {lab=vdd}
N 6070 875 6070 1000 {lab=vss}
N 6070 755 6160 755 {lab=vdd}
N 6160 755 6160 600 {lab=vdd}
N 6070 845 6160 845 {lab=vss}
N 6160 845 6160 1000 {lab=vss}
N 5520 800 6030 800 {lab=d2a}
C {sky130_fd_pr/pfet_01v8.sym} 6600 755 0 0 {name=MBF2AP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twice the nmos for equal edges} 6725 743 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6600 845 0 0 {name=MBF2AN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, tapers to the output stage} 6725 833 0 0 0.2 0.2 {}
N 6580 755 6580 800 {lab=d2b}
N 6580 800 6580 845 {lab=d2b}
N 6620 785 6620 800 {lab=b2}
N 6620 800 6620 815 {lab=b2}
N 6620 725 6620 600 {lab=vdd}
N 6620 875 6620 1000 {lab=vss}
N 6620 755 6710 755 {lab=vdd}
N 6710 755 6710 600 {lab=vdd}
N 6620 845 6710 845 {lab=vss}
N 6710 845 6710 1000 {lab=vss}
N 6070 800 6580 800 {lab=d2b}
C {sky130_fd_pr/pfet_01v8.sym} 7150 755 0 0 {name=MBF2BP L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives 30 fF, 0.2 ns rise} 7275 743 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7150 845 0 0 {name=MBF2BN L=0.15 W=0.75 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.386667 nrs=0.386667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives 30 fF, 0.3 ns fall} 7275 833 0 0 0.2 0.2 {}
N 7130 755 7130 800 {lab=b2}
N 7130 800 7130 845 {lab=b2}
N 7170 785 7170 800 {lab=ph2}
N 7170 800 7170 815 {lab=ph2}
N 7170 725 7170 600 {lab=vdd}
N 7170 875 7170 1000 {lab=vss}
N 7170 755 7260 755 {lab=vdd}
N 7260 755 7260 600 {lab=vdd}
N 7170 845 7260 845 {lab=vss}
N 7260 845 7260 1000 {lab=vss}
N 6620 800 7130 800 {lab=b2}
N 7170 800 7400 800 {lab=ph2}
C {iopin.sym} 7400 800 0 0 {name=p3 lab=ph2}
N 3710 0 3710 800 {lab=qb}
N 3710 800 4380 800 {lab=qb}
C {lab_pin.sym} 3710 800 0 0 {name=l6 lab=qb}
C {capa.sym} 3740 700 3 0 {name=CW_qb value=2f m=1}
T {estimated wire} 3730 725 0 0 0.2 0.2 {}
N 3770 700 3790 700 {lab=vss}
C {lab_pin.sym} 3790 700 0 1 {name=l7 lab=vss}
N -200 -200 7350 -200 {lab=vdd}
N -200 200 7350 200 {lab=vss}
C {iopin.sym} -200 -200 0 1 {name=p4 lab=vdd}
C {iopin.sym} -200 200 0 1 {name=p5 lab=vss}
N 4200 600 7350 600 {lab=vdd}
N 4200 1000 7350 1000 {lab=vss}
C {lab_pin.sym} 4200 600 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 4200 1000 0 0 {name=l9 lab=vss}
T {clock buffer} -100 -400 0 0 0.4 0.4 {}
T {master latch, open while clk is low} 1000 -400 0 0 0.4 0.4 {}
T {slave latch, open while clk is high} 2650 -400 0 0 0.4 0.4 {}
T {non-overlap nor pair} 4300 -400 0 0 0.4 0.4 {}
T {delay pair} 5400 -400 0 0 0.4 0.4 {}
T {output buffer} 6500 -400 0 0 0.4 0.4 {}
T {ph2 side, driven by qb} 4300 500 0 0 0.4 0.4 {}
