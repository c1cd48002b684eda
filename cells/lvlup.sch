v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvlup: logic level up to vdd, held low while vddd is absent} -200 -860 0 0 0.6 0.6 {}
T {bodies are tied to their sources unless labelled} -200 -800 0 0 0.25 0.25 {}
P 4 5 -40 -640 380 -640 380 -20 -40 -20 -40 -640 {dash=8}
T {input inverter on vddd} -30 -680 0 0 0.35 0.35 {}
P 4 5 400 -640 1020 -640 1020 -20 400 -20 400 -640 {dash=8}
T {cross-coupled latch on vdd} 410 -680 0 0 0.35 0.35 {}
P 4 5 1040 -640 1680 -640 1680 -20 1040 -20 1040 -640 {dash=8}
T {output nor} 1050 -680 0 0 0.35 0.35 {}
P 4 5 1040 0 1680 0 1680 320 1040 320 1040 0 {dash=8}
T {vddd detector} 1050 330 0 0 0.35 0.35 {}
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
T {weak and long, so that the nmos} 580 -610 0 0 0.2 0.2 {}
T {wins by about ten times} 580 -590 0 0 0.2 0.2 {}
T {1.08 V on the gate at ss, -40 C} 580 -150 0 0 0.2 0.2 {}
T {must beat P1 at 3.6 V} 580 -130 0 0 0.2 0.2 {}
T {copy of N1} 900 -150 0 0 0.2 0.2 {}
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
N 760 -340 1080 -340 {lab=n1}
N 1080 -340 1160 -340 {lab=n1}
C {lab_wire.sym} 1080 -340 0 0 {name=w2 lab=n1}
N 860 -280 920 -280 {lab=n2}
C {lab_wire.sym} 920 -280 0 0 {name=w3 lab=n2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -520 0 0 {name=PG model=sg13_hv_pmos spiceprefix=X w=4u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -380 0 0 {name=PO model=sg13_hv_pmos spiceprefix=X w=4u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=NO model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -200 0 0 {name=NG model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
T {series pair twice the width} 1300 -590 0 0 0.2 0.2 {}
T {of a plain inverter's pmos} 1300 -570 0 0 0.2 0.2 {}
T {drives the ladder switches} 1240 -330 0 0 0.2 0.2 {}
T {and the comparator clock} 1240 -310 0 0 0.2 0.2 {}
T {NG holds y low} 1240 -110 0 0 0.2 0.2 {}
T {while vddd is absent} 1240 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -580 0 0 {name=l7 lab=vdd}
N 1220 -580 1220 -550 {lab=vdd}
N 1220 -520 1220 -550 {lab=vdd}
N 1220 -380 1320 -380 {lab=vdd}
C {lab_pin.sym} 1320 -380 0 0 {name=l8 lab=vdd}
N 1220 -490 1220 -450 {lab=yp}
N 1220 -450 1220 -410 {lab=yp}
N 1220 -450 1400 -450 {lab=yp}
C {lab_wire.sym} 1400 -450 0 0 {name=w4 lab=yp}
N 1160 -380 1160 -340 {lab=n1}
N 1160 -340 1160 -200 {lab=n1}
N 1160 -380 1180 -380 {lab=n1}
N 1160 -200 1180 -200 {lab=n1}
N 1220 -350 1220 -280 {lab=y}
N 1220 -280 1220 -230 {lab=y}
N 1220 -280 1380 -280 {lab=y}
N 1380 -280 1380 -230 {lab=y}
N 1380 -280 1480 -280 {lab=y}
N 1480 -280 1640 -280 {lab=y}
C {lab_pin.sym} 1220 -140 0 0 {name=l9 lab=vss}
N 1220 -170 1220 -140 {lab=vss}
N 1220 -200 1220 -170 {lab=vss}
C {lab_pin.sym} 1380 -140 0 0 {name=l10 lab=vss}
N 1380 -170 1380 -140 {lab=vss}
N 1380 -200 1380 -170 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 60 0 0 {name=DP model=sg13_hv_pmos spiceprefix=X w=0.3u l=40u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=DN model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
T {about 0.8 uA, holds vg} 1060 30 0 0 0.2 0.2 {}
T {at vdd while vddd is absent} 1060 50 0 0 0.2 0.2 {}
T {1.08 V at ss, -40 C pulls vg} 1060 230 0 0 0.2 0.2 {}
T {under 0.1 V against DP} 1060 250 0 0 0.2 0.2 {}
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
N 1560 -620 1560 -60 {lab=vg}
N 1560 40 1620 40 {lab=vg}
C {lab_wire.sym} 1620 40 0 0 {name=w5 lab=vg}
N 1320 -60 1560 -60 {lab=vg}
N 1320 -200 1320 -60 {lab=vg}
N 1320 -200 1340 -200 {lab=vg}
N 1140 -620 1560 -620 {lab=vg}
N 1140 -620 1140 -520 {lab=vg}
N 1140 -520 1180 -520 {lab=vg}
C {sg13g2_pr/cap_cpara.sym} 60 -260 0 0 {name=CW_a model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 60 -230 0 0 {name=l15 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 280 -260 0 0 {name=CW_ab model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 280 -230 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 -310 0 0 {name=CW_n1 model=cparasitic C=3.5f spiceprefix=X}
C {lab_pin.sym} 1080 -280 0 0 {name=l17 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 920 -250 0 0 {name=CW_n2 model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 920 -220 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1620 70 0 0 {name=CW_vg model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1620 100 0 0 {name=l19 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1480 -250 0 0 {name=CW_y model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 1480 -220 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 -420 0 0 {name=CW_yp model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 -390 0 0 {name=l21 lab=vss}
T {estimated wire loads: cparasitic to vss on each net} -200 -780 0 0 0.25 0.25 {}
