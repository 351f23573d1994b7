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
