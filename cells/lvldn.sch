v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
P 4 5 180 -220 500 -220 500 200 180 200 180 -220 {dash=8}
P 4 5 540 -220 860 -220 860 200 540 200 540 -220 {dash=8}
T {lvldn, level shifter from vdd to vddd} 60 -340 0 0 0.6 0.6 {}
T {ratioed first stage} 190 -250 0 0 0.35 0.35 {}
T {the hv nmos takes the 3.3 V input and a core pmos
held on pulls up to vddd, so no thin oxide sees vdd} 190 220 0 0 0.2 0.2 {}
T {core buffer} 550 -250 0 0 0.35 0.35 {}
T {weak load, a few uA
while a is high} 370 -130 0 0 0.2 0.2 {}
T {strong against the
load even at ss} 350 100 0 0 0.2 0.2 {}
T {drives the logic input} 700 -130 0 0 0.2 0.2 {}
T {restores the
ratioed level} 700 40 0 0 0.2 0.2 {}
N 60 60 160 60 {lab=a}
N 160 60 280 60 {lab=a}
N 160 60 160 80 {lab=a}
N 320 -70 320 -20 {lab=n1}
N 320 -20 320 30 {lab=n1}
N 320 -20 440 -20 {lab=n1}
N 440 -20 580 -20 {lab=n1}
N 440 -20 440 -10 {lab=n1}
N 580 -100 580 -20 {lab=n1}
N 580 -20 580 60 {lab=n1}
N 620 -70 620 -20 {lab=y}
N 620 -20 620 30 {lab=y}
N 620 -20 760 -20 {lab=y}
N 760 -20 920 -20 {lab=y}
N 760 -20 760 -10 {lab=y}
N 320 -160 320 -130 {lab=vddd}
N 320 -100 340 -100 {lab=vddd}
N 340 -130 340 -100 {lab=vddd}
N 320 -130 340 -130 {lab=vddd}
N 320 90 320 120 {lab=vss}
N 320 60 340 60 {lab=vss}
N 340 60 340 90 {lab=vss}
N 320 90 340 90 {lab=vss}
N 620 -160 620 -130 {lab=vddd}
N 620 -100 640 -100 {lab=vddd}
N 640 -130 640 -100 {lab=vddd}
N 620 -130 640 -130 {lab=vddd}
N 620 90 620 120 {lab=vss}
N 620 60 640 60 {lab=vss}
N 640 60 640 90 {lab=vss}
N 620 90 640 90 {lab=vss}
C {iopin.sym} 60 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} 60 -270 0 1 {name=p2 lab=vss}
C {iopin.sym} 60 -240 0 1 {name=p3 lab=vddd}
C {ipin.sym} 60 60 0 0 {name=p4 lab=a}
C {opin.sym} 920 -20 0 0 {name=p5 lab=y}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 60 0 0 {name=N1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=P1
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=N2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=P2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -100 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_wire.sym} 520 -20 0 0 {name=w1 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 -160 3 1 {name=l2 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 320 120 1 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -160 3 1 {name=l4 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 620 120 1 1 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 110 0 0 {name=CW_a model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 160 140 1 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 20 0 0 {name=CW_n1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 440 50 1 1 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 760 20 0 0 {name=CW_y model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 760 50 1 1 {name=l8 sig_type=std_logic lab=vss}
