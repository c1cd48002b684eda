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
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 0 100 0 {}
L 4 -80 48 -68 60 {}
L 4 -68 60 -80 72 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in sim_pinnumber=3}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inm dir=in sim_pinnumber=4}
B 5 -102.5 17.5 -97.5 22.5 {name=vref dir=in sim_pinnumber=5}
B 5 -102.5 57.5 -97.5 62.5 {name=clk dir=in sim_pinnumber=6}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out sim_pinnumber=7}
T {@symname} -40 -15 0 0 0.3 0.3 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 82 0 0 0.2 0.2 {}
T {inp} -75 -67 0 0 0.2 0.2 {}
T {inm} -75 -27 0 0 0.2 0.2 {}
T {vref} -75 13 0 0 0.2 0.2 {}
T {clk} -62 53 0 0 0.2 0.2 {}
T {out} 75 -7 0 1 0.2 0.2 {}
