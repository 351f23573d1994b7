v {xschem version=3.4.7 file_version=1.2
* Written by rajex::schematic from the design file
}
G {}
K {}
V {}
S {}
E {}
N 380 -250 380 -270 {lab=vdd}
N 340 -220 320 -220 {lab=x}
N 380 -220 480 -220 {lab=vdd}
N 380 -190 380 -170 {lab=x}
N 380 -30 380 -50 {lab=x}
N 340 0 320 0 {lab=x}
N 380 0 480 0 {lab=vss}
N 380 30 380 50 {lab=vss}
N 20 -250 20 -270 {lab=vddb}
N -20 -220 -40 -220 {lab=bias}
N 20 -220 120 -220 {lab=vdd}
N 20 -190 20 -170 {lab=bias}
N 20 -30 20 -50 {lab=bias}
N -20 0 -40 0 {lab=bias}
N 20 0 120 0 {lab=vss}
N 20 30 20 50 {lab=vss}
N 740 -250 740 -270 {lab=vdd}
N 700 -220 680 -220 {lab=x}
N 740 -220 840 -220 {lab=vdd}
N 740 -190 740 -170 {lab=irise}
N 740 -30 740 -50 {lab=ifall}
N 700 0 680 0 {lab=x}
N 740 0 840 0 {lab=vss}
N 740 30 740 50 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 -220 0 0 {name=M1
L=1.8
W=70.84
nf=14
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M2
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
C {sky130_fd_pr/pfet_01v8.sym} 720 -220 0 0 {name=M5
L=1.8
W=20.24
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M6
L=1.8
W=2.26
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/iopin.sym} -280 -240 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -280 -200 0 0 {name=p2 lab=vddb}
C {devices/iopin.sym} -280 -160 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -240 -120 0 0 {name=p4 lab=x}
C {devices/opin.sym} -280 -80 0 0 {name=p5 lab=irise}
C {devices/opin.sym} -280 -40 0 0 {name=p6 lab=ifall}
C {devices/lab_pin.sym} 380 -270 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l2 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 480 -220 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -170 3 0 {name=l4 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 380 -50 1 0 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 480 0 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 50 3 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -270 1 0 {name=l9 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} -40 -220 0 0 {name=l10 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -170 3 0 {name=l12 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 20 -50 1 0 {name=l13 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} -40 0 0 0 {name=l14 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 120 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 50 3 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -270 1 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -220 0 0 {name=l18 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 840 -220 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 -170 3 0 {name=l20 sig_type=std_logic lab=irise}
C {devices/lab_pin.sym} 740 -50 1 0 {name=l21 sig_type=std_logic lab=ifall}
C {devices/lab_pin.sym} 680 0 0 0 {name=l22 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 840 0 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 50 3 0 {name=l24 sig_type=std_logic lab=vss}
