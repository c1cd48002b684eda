v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -100 0 -80 0 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in sim_pinnumber=3}
B 5 97.5 -82.5 102.5 -77.5 {name=ib_a dir=out sim_pinnumber=4}
B 5 97.5 -42.5 102.5 -37.5 {name=ib_b dir=out sim_pinnumber=5}
B 5 97.5 -2.5 102.5 2.5 {name=ib_c dir=out sim_pinnumber=6}
B 5 97.5 37.5 102.5 42.5 {name=bgood dir=out sim_pinnumber=7}
B 5 97.5 57.5 102.5 62.5 {name=run dir=out sim_pinnumber=8}
B 5 97.5 77.5 102.5 82.5 {name=runb dir=out sim_pinnumber=9}
T {@symname} -30 -15 0 0 0.3 0.3 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 82 0 0 0.2 0.2 {}
T {en} -75 -7 0 0 0.2 0.2 {}
T {ib_a} 75 -87 0 1 0.2 0.2 {}
T {ib_b} 75 -47 0 1 0.2 0.2 {}
T {ib_c} 75 -7 0 1 0.2 0.2 {}
T {bgood} 75 33 0 1 0.2 0.2 {}
T {run} 75 53 0 1 0.2 0.2 {}
T {runb} 75 73 0 1 0.2 0.2 {}
