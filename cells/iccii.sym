v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -40 80 -40 100 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -102.5 -42.5 -97.5 -37.5 {name=y dir=in sim_pinnumber=3}
B 5 97.5 -42.5 102.5 -37.5 {name=x dir=out sim_pinnumber=4}
B 5 -102.5 -2.5 -97.5 2.5 {name=xs dir=in sim_pinnumber=5}
B 5 97.5 37.5 102.5 42.5 {name=z dir=out sim_pinnumber=6}
B 5 -102.5 37.5 -97.5 42.5 {name=ref dir=in sim_pinnumber=7}
B 5 -42.5 97.5 -37.5 102.5 {name=ib dir=in sim_pinnumber=8}
T {@symname} -30 -15 0 0 0.3 0.3 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
T {vdd} 5 -75 0 0 0.2 0.2 {}
T {vss} 5 62 0 0 0.2 0.2 {}
T {y} -75 -47 0 0 0.2 0.2 {}
T {xs} -75 -7 0 0 0.2 0.2 {}
T {ref} -75 33 0 0 0.2 0.2 {}
T {ib} -45 62 0 0 0.2 0.2 {}
T {x} 75 -47 0 1 0.2 0.2 {}
T {z} 75 33 0 1 0.2 0.2 {}
