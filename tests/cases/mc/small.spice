* exp_cell in three devices and two wires, for the study's netlist tests
.subckt exp_cell vdd vddb vss iin iout iref
X0 iin iin vdd__label0xt1 vdd sky130_fd_pr__pfet_01v8 ad=0.7337 pd=5.35 as=0.7337 ps=5.35 w=5.06 l=1.8
X1 iout__a_10_20t3 iin__label3xt2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.7337 pd=5.35 as=0.7337 ps=5.35 w=5.06 l=1.8
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.16385 pd=1.42 as=0.16385 ps=1.42 w=1.13 l=1.8
Rw0 vdd vdd__label0xt1 12.9555
Rw1 iout iout__a_10_20t3 3.5
Cw0 iin iout 1.5e-15
.ends exp_cell
