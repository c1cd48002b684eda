v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvlup: logic level up to vdd, held low while vddd is absent} -200 -860 0 0 0.6 0.6 {}
T {bodies are tied to their sources} -200 -800 0 0 0.25 0.25 {}
T {estimated wire loads: cparasitic to vss on each net} -200 -780 0 0 0.25 0.25 {}
P 4 5 -40 -640 380 -640 380 -20 -40 -20 -40 -640 {dash=8}
T {input inverter on vddd} -30 -680 0 0 0.35 0.35 {}
P 4 5 400 -640 1100 -640 1100 20 400 20 400 -640 {dash=8}
T {cross-coupled latch on vdd} 410 -680 0 0 0.35 0.35 {}
P 4 5 1120 -640 1680 -640 1680 -20 1120 -20 1120 -640 {dash=8}
T {output inverter} 1130 -680 0 0 0.35 0.35 {}
P 4 5 1120 0 1680 0 1680 320 1120 320 1120 0 {dash=8}
T {vddd detector} 1130 330 0 0 0.35 0.35 {}
C {iopin.sym} -180 -760 0 0 {name=p1 lab=vdd}
C {iopin.sym} -180 -730 0 0 {name=p2 lab=vss}
C {iopin.sym} -180 -700 0 0 {name=p3 lab=vddd}
C {ipin.sym} 0 -290 0 0 {name=p4 lab=a}
C {opin.sym} 1640 -280 0 0 {name=p5 lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -380 0 0 {name=PI model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -200 0 0 {name=NI model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
T {twice the nmos width} 100 -500 0 0 0.2 0.2 {}
T {for a centred edge} 100 -480 0 0 0.2 0.2 {}
T {drives only the gate of N2} 60 -125 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -440 0 0 {name=l1 lab=vddd}
N 180 -440 180 -410 {lab=vddd}
N 180 -380 180 -410 {lab=vddd}
C {lab_pin.sym} 180 -140 0 0 {name=l2 lab=vss}
N 180 -170 180 -140 {lab=vss}
N 180 -200 180 -170 {lab=vss}
N 0 -290 60 -290 {lab=a}
N 60 -290 140 -290 {lab=a}
N 140 -380 140 -290 {lab=a}
N 140 -290 140 -200 {lab=a}
N 140 -200 140 -60 {lab=a}
N 140 -60 480 -60 {lab=a}
N 480 -200 480 -60 {lab=a}
N 480 -200 500 -200 {lab=a}
N 180 -350 180 -290 {lab=ab}
N 180 -290 180 -230 {lab=ab}
N 180 -290 280 -290 {lab=ab}
N 280 -290 320 -290 {lab=ab}
N 320 -290 320 -100 {lab=ab}
N 320 -100 800 -100 {lab=ab}
N 800 -200 800 -100 {lab=ab}
N 800 -200 820 -200 {lab=ab}
C {lab_wire.sym} 280 -290 0 0 {name=w1 lab=ab}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -480 0 1 {name=P1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -480 0 0 {name=P2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -200 0 0 {name=N1 model=sg13_hv_nmos spiceprefix=X w=8u l=0.45u ng=2 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -200 0 0 {name=N2 model=sg13_hv_nmos spiceprefix=X w=8u l=0.45u ng=2 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -200 0 0 {name=NR model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
T {weak and long, so that the nmos} 580 -610 0 0 0.2 0.2 {}
T {wins by about ten times} 580 -590 0 0 0.2 0.2 {}
T {1.08 V on the gate at ss, -40 C} 580 -150 0 0 0.2 0.2 {}
T {must beat P1 at 3.6 V} 580 -130 0 0 0.2 0.2 {}
T {copy of N1} 880 -150 0 0 0.2 0.2 {}
T {NR sets the latch to y low while vddd is absent,} 660 -40 0 0 0.2 0.2 {}
T {whatever state it powered up in, and is off once vg is low} 660 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -540 0 0 {name=l3 lab=vdd}
N 540 -540 540 -510 {lab=vdd}
N 540 -480 540 -510 {lab=vdd}
C {lab_pin.sym} 860 -540 0 0 {name=l4 lab=vdd}
N 860 -540 860 -510 {lab=vdd}
N 860 -480 860 -510 {lab=vdd}
C {lab_pin.sym} 540 -140 0 0 {name=l5 lab=vss}
N 540 -170 540 -140 {lab=vss}
N 540 -200 540 -170 {lab=vss}
C {lab_pin.sym} 860 -140 0 0 {name=l6 lab=vss}
N 860 -170 860 -140 {lab=vss}
N 860 -200 860 -170 {lab=vss}
C {lab_pin.sym} 1020 -140 0 0 {name=l7 lab=vss}
N 1020 -170 1020 -140 {lab=vss}
N 1020 -200 1020 -170 {lab=vss}
N 540 -450 540 -340 {lab=n1}
N 540 -340 540 -230 {lab=n1}
N 860 -450 860 -400 {lab=n2}
N 860 -400 860 -280 {lab=n2}
N 860 -280 860 -230 {lab=n2}
N 580 -480 640 -480 {lab=n2}
N 640 -480 640 -400 {lab=n2}
N 640 -400 860 -400 {lab=n2}
N 760 -480 820 -480 {lab=n1}
N 760 -480 760 -340 {lab=n1}
N 540 -340 760 -340 {lab=n1}
N 760 -340 1160 -340 {lab=n1}
N 1160 -340 1200 -340 {lab=n1}
C {lab_wire.sym} 1160 -340 0 0 {name=w2 lab=n1}
N 860 -280 920 -280 {lab=n2}
N 920 -280 1020 -280 {lab=n2}
N 1020 -280 1020 -230 {lab=n2}
C {lab_wire.sym} 920 -280 0 0 {name=w3 lab=n2}
N 980 -200 980 -60 {lab=vg}
N 980 -60 1560 -60 {lab=vg}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -380 0 0 {name=PO model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -200 0 0 {name=NO model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
T {drives the ladder switches} 1320 -430 0 0 0.2 0.2 {}
T {and the comparator clock} 1320 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -440 0 0 {name=l8 lab=vdd}
N 1280 -440 1280 -410 {lab=vdd}
N 1280 -380 1280 -410 {lab=vdd}
N 1200 -380 1200 -340 {lab=n1}
N 1200 -340 1200 -200 {lab=n1}
N 1200 -380 1240 -380 {lab=n1}
N 1200 -200 1240 -200 {lab=n1}
N 1280 -350 1280 -280 {lab=y}
N 1280 -280 1280 -230 {lab=y}
N 1280 -280 1480 -280 {lab=y}
N 1480 -280 1640 -280 {lab=y}
C {lab_pin.sym} 1280 -140 0 0 {name=l9 lab=vss}
N 1280 -170 1280 -140 {lab=vss}
N 1280 -200 1280 -170 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 60 0 0 {name=DP model=sg13_hv_pmos spiceprefix=X w=0.3u l=40u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=DN model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
T {about 0.8 uA, holds vg} 1140 30 0 0 0.2 0.2 {}
T {at vdd while vddd is absent} 1140 50 0 0 0.2 0.2 {}
T {1.08 V at ss, -40 C pulls vg} 1140 230 0 0 0.2 0.2 {}
T {under 0.1 V against DP} 1140 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 0 0 0 {name=l11 lab=vdd}
N 1420 0 1420 30 {lab=vdd}
N 1420 60 1420 30 {lab=vdd}
C {lab_pin.sym} 1340 60 0 1 {name=l12 lab=vss}
N 1340 60 1380 60 {lab=vss}
C {lab_pin.sym} 1340 200 0 1 {name=l13 lab=vddd}
N 1340 200 1380 200 {lab=vddd}
C {lab_pin.sym} 1420 260 0 0 {name=l14 lab=vss}
N 1420 230 1420 260 {lab=vss}
N 1420 200 1420 230 {lab=vss}
N 1420 90 1420 130 {lab=vg}
N 1420 130 1420 170 {lab=vg}
N 1420 130 1560 130 {lab=vg}
N 1560 40 1560 130 {lab=vg}
N 1560 -60 1560 40 {lab=vg}
N 1560 40 1620 40 {lab=vg}
C {lab_wire.sym} 1620 40 0 0 {name=w5 lab=vg}
C {sg13g2_pr/cap_cpara.sym} 60 -260 0 0 {name=CW_a model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 60 -230 0 0 {name=l15 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 280 -260 0 0 {name=CW_ab model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 280 -230 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1160 -310 0 0 {name=CW_n1 model=cparasitic C=3.5f spiceprefix=X}
C {lab_pin.sym} 1160 -280 0 0 {name=l17 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 920 -250 0 0 {name=CW_n2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 920 -220 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1620 70 0 0 {name=CW_vg model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 1620 100 0 0 {name=l19 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1480 -250 0 0 {name=CW_y model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1480 -220 0 0 {name=l20 lab=vss}
