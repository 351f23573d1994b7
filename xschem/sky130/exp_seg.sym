v {xschem version=3.4.7 file_version=1.2
* Written by rajex::schematic from the design file
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 -20 -80 -20 -60 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout sim_pinnumber=1}
T {vdd} -20 -55 0 0 0.2 0.2 {hcenter=true}
L 4 20 -80 20 -60 {}
B 5 17.5 -82.5 22.5 -77.5 {name=vddb dir=inout sim_pinnumber=2}
T {vddb} 20 -55 0 0 0.2 0.2 {hcenter=true}
L 4 0 80 0 60 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout sim_pinnumber=3}
T {vss} 0 40 0 0 0.2 0.2 {hcenter=true}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=iin dir=in sim_pinnumber=4}
T {iin} -95 -6 0 0 0.2 0.2 {}
L 4 120 -20 100 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=iout dir=out sim_pinnumber=5}
T {iout} 95 -26 0 1 0.2 0.2 {}
L 4 120 20 100 20 {}
B 5 117.5 17.5 122.5 22.5 {name=iref dir=out sim_pinnumber=6}
T {iref} 95 14 0 1 0.2 0.2 {}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -78 0 0 0.2 0.2 {}
