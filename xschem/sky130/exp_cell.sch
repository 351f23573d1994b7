v {xschem version=3.4.7 file_version=1.2
* Written by rajex::schematic from the design file
}
G {}
K {}
V {}
S {}
E {}
N 1100 -250 1100 -270 {lab=vdd}
N 1060 -220 1040 -220 {lab=iin}
N 1100 -220 1200 -220 {lab=vdd}
N 1100 -190 1100 -170 {lab=iin}
N 1100 -30 1100 -50 {lab=iin}
N 1060 0 1040 0 {lab=iin}
N 1100 0 1200 0 {lab=vss}
N 1100 30 1100 50 {lab=vss}
N 20 -250 20 -270 {lab=vddb}
N -20 -220 -40 -220 {lab=bias}
N 20 -220 120 -220 {lab=vdd}
N 20 -190 20 -170 {lab=bias}
N 20 -30 20 -50 {lab=bias}
N -20 0 -40 0 {lab=bias}
N 20 0 120 0 {lab=vss}
N 20 30 20 50 {lab=vss}
N 1460 -250 1460 -270 {lab=vdd}
N 1420 -220 1400 -220 {lab=iin}
N 1460 -220 1560 -220 {lab=vdd}
N 1460 -190 1460 -170 {lab=iout}
N 1460 -30 1460 -50 {lab=fall}
N 1420 0 1400 0 {lab=iin}
N 1460 0 1560 0 {lab=vss}
N 1460 30 1460 50 {lab=vss}
N 1820 -250 1820 -270 {lab=vdd}
N 1780 -220 1760 -220 {lab=fall}
N 1820 -220 1920 -220 {lab=vdd}
N 1820 -190 1820 -170 {lab=fall}
N 2180 -250 2180 -270 {lab=vdd}
N 2140 -220 2120 -220 {lab=fall}
N 2180 -220 2280 -220 {lab=vdd}
N 2180 -190 2180 -170 {lab=iout}
N 380 -250 380 -270 {lab=vdd}
N 340 -220 320 -220 {lab=bias}
N 380 -220 480 -220 {lab=vdd}
N 380 -190 380 -170 {lab=iref}
N 2540 -250 2540 -270 {lab=vdd}
N 2500 -220 2480 -220 {lab=iin}
N 2540 -220 2640 -220 {lab=vdd}
N 2540 -190 2540 -170 {lab=sr}
N 2540 -30 2540 -50 {lab=sf}
N 2500 0 2480 0 {lab=iin}
N 2540 0 2640 0 {lab=vss}
N 2540 30 2540 50 {lab=vss}
N 2540 410 2540 390 {lab=sr}
N 2500 440 2480 440 {lab=sr}
N 2540 440 2640 440 {lab=vss}
N 2540 470 2540 490 {lab=vss}
N 2540 190 2540 170 {lab=vdd}
N 2500 220 2480 220 {lab=sf}
N 2540 220 2640 220 {lab=vdd}
N 2540 250 2540 270 {lab=sf}
N 2900 -30 2900 -50 {lab=z1}
N 2860 0 2840 0 {lab=sr}
N 2900 0 3000 0 {lab=vss}
N 2900 30 2900 50 {lab=vss}
N 2900 -250 2900 -270 {lab=vdd}
N 2860 -220 2840 -220 {lab=sf}
N 2900 -220 3000 -220 {lab=vdd}
N 2900 -190 2900 -170 {lab=z1}
N 2900 630 2900 610 {lab=vdd}
N 2860 660 2840 660 {lab=bias}
N 2900 660 3000 660 {lab=vdd}
N 2900 690 2900 710 {lab=z1}
N 2900 190 2900 170 {lab=vdd}
N 2860 220 2840 220 {lab=z1}
N 2900 220 3000 220 {lab=vdd}
N 2900 250 2900 270 {lab=z1}
N 2900 850 2900 830 {lab=vdd}
N 2860 880 2840 880 {lab=z1}
N 2900 880 3000 880 {lab=vdd}
N 2900 910 2900 930 {lab=iout}
N 3260 -30 3260 -50 {lab=z2}
N 3220 0 3200 0 {lab=sr}
N 3260 0 3360 0 {lab=vss}
N 3260 30 3260 50 {lab=vss}
N 3260 -250 3260 -270 {lab=vdd}
N 3220 -220 3200 -220 {lab=sf}
N 3260 -220 3360 -220 {lab=vdd}
N 3260 -190 3260 -170 {lab=z2}
N 3260 630 3260 610 {lab=vdd}
N 3220 660 3200 660 {lab=bias}
N 3260 660 3360 660 {lab=vdd}
N 3260 690 3260 710 {lab=z2}
N 3260 190 3260 170 {lab=vdd}
N 3220 220 3200 220 {lab=z2}
N 3260 220 3360 220 {lab=vdd}
N 3260 250 3260 270 {lab=z2}
N 3260 410 3260 390 {lab=z2}
N 3220 440 3200 440 {lab=z2}
N 3260 440 3360 440 {lab=vss}
N 3260 470 3260 490 {lab=vss}
N 3260 850 3260 830 {lab=vdd}
N 3220 880 3200 880 {lab=z2}
N 3260 880 3360 880 {lab=vdd}
N 3260 910 3260 930 {lab=iout}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -220 0 0 {name=M1
L=1.8
W=70.84
nf=14
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M2
L=1.8
W=15.82
nf=14
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 0 -220 0 0 {name=M3
L=1.8
W=161.92
nf=32
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M4
L=1.8
W=36.16
nf=32
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -220 0 0 {name=M5
L=1.8
W=20.24
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M6
L=1.8
W=2.26
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -220 0 0 {name=M11
L=1.8
W=131.56
nf=26
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -220 0 0 {name=M7
L=1.8
W=10.12
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 360 -220 0 0 {name=M8
L=1.8
W=161.92
nf=32
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -220 0 0 {name=MSP
L=1.8
W=40.48
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2520 0 0 0 {name=MSN
L=1.8
W=9.04
nf=8
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2520 440 0 0 {name=MDR
L=3.89
W=9.04
nf=8
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2520 220 0 0 {name=MDF
L=1.8
W=40.48
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2880 0 0 0 {name=MR1
L=3.89
W=9.04
nf=8
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2880 -220 0 0 {name=MF1
L=1.8
W=40.48
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2880 660 0 0 {name=MT1
L=1.8
W=86.02
nf=17
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2880 220 0 0 {name=MA1
L=1.8
W=25.3
nf=5
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2880 880 0 0 {name=MO1
L=1.8
W=10.12
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3240 0 0 0 {name=MR2
L=3.89
W=9.04
nf=8
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -220 0 0 {name=MF2
L=1.8
W=40.48
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3240 660 0 0 {name=MT2
L=1.8
W=187.22
nf=37
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3240 220 0 0 {name=MA2
L=1.8
W=10.12
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3240 440 0 0 {name=MB2
L=1.8
W=2.26
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3240 880 0 0 {name=MO2
L=1.8
W=20.24
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/iopin.sym} -280 -240 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -280 -200 0 0 {name=p2 lab=vddb}
C {devices/iopin.sym} -280 -160 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -240 -120 0 0 {name=p4 lab=iin}
C {devices/opin.sym} -280 -80 0 0 {name=p5 lab=iout}
C {devices/opin.sym} -280 -40 0 0 {name=p6 lab=iref}
C {devices/lab_pin.sym} 1100 -270 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 -220 0 0 {name=l2 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 1200 -220 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -170 3 0 {name=l4 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 1100 -50 1 0 {name=l5 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l6 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 1200 0 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 50 3 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -270 1 0 {name=l9 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} -40 -220 0 0 {name=l10 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -170 3 0 {name=l12 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 20 -50 1 0 {name=l13 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} -40 0 0 0 {name=l14 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 120 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 50 3 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 -270 1 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 -220 0 0 {name=l18 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 1560 -220 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 -170 3 0 {name=l20 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 1460 -50 1 0 {name=l21 sig_type=std_logic lab=fall}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l22 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 50 3 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -270 1 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 -220 0 0 {name=l26 sig_type=std_logic lab=fall}
C {devices/lab_pin.sym} 1920 -220 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -170 3 0 {name=l28 sig_type=std_logic lab=fall}
C {devices/lab_pin.sym} 2180 -270 1 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 -220 0 0 {name=l30 sig_type=std_logic lab=fall}
C {devices/lab_pin.sym} 2280 -220 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 -170 3 0 {name=l32 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 380 -270 1 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l34 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 480 -220 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -170 3 0 {name=l36 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2540 -270 1 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 -220 0 0 {name=l38 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 2640 -220 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 -170 3 0 {name=l40 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 2540 -50 1 0 {name=l41 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l42 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 2640 0 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2540 50 3 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2540 390 1 0 {name=l45 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 2480 440 0 0 {name=l46 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 2640 440 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2540 490 3 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2540 170 1 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 220 0 0 {name=l50 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 2640 220 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 270 3 0 {name=l52 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 2900 -50 1 0 {name=l53 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 2840 0 0 0 {name=l54 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 3000 0 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2900 50 3 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2900 -270 1 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2840 -220 0 0 {name=l58 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 3000 -220 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2900 -170 3 0 {name=l60 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 2900 610 1 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2840 660 0 0 {name=l62 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 3000 660 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2900 710 3 0 {name=l64 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 2900 170 1 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2840 220 0 0 {name=l66 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 3000 220 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2900 270 3 0 {name=l68 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 2900 830 1 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2840 880 0 0 {name=l70 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 3000 880 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2900 930 3 0 {name=l72 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 3260 -50 1 0 {name=l73 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 3200 0 0 0 {name=l74 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 3360 0 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3260 50 3 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3260 -270 1 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3200 -220 0 0 {name=l78 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 3360 -220 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3260 -170 3 0 {name=l80 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 3260 610 1 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3200 660 0 0 {name=l82 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 3360 660 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3260 710 3 0 {name=l84 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 3260 170 1 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3200 220 0 0 {name=l86 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 3360 220 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3260 270 3 0 {name=l88 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 3260 390 1 0 {name=l89 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 3200 440 0 0 {name=l90 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 3360 440 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3260 490 3 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3260 830 1 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3200 880 0 0 {name=l94 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 3360 880 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3260 930 3 0 {name=l96 sig_type=std_logic lab=iout}
