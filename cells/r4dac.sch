v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {r4dac: R4 trim ladder from xa to mid, binary-weighted, code 0 the lowest} 0 -560 0 0 0.6 0.6 {}
T {Every bit is a bypass switch beside a series switch of the same size, so every code has five switches in series} 0 -490 0 0 0.3 0.3 {}
T {and each step is the rppd units alone. The nmos switches have their bodies on vss, the complements on their sources.} 0 -460 0 0 0.3 0.3 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} 40 0 0 1 {name=p3 lab=a}
C {iopin.sym} 4140 0 0 0 {name=p4 lab=b}
C {ipin.sym} 420 1040 3 0 {name=p5 lab=d0}
C {ipin.sym} 880 1040 3 0 {name=p6 lab=d1}
C {ipin.sym} 1340 1040 3 0 {name=p7 lab=d2}
C {ipin.sym} 1920 1040 3 0 {name=p8 lab=d3}
C {ipin.sym} 2740 1040 3 0 {name=p9 lab=d4}
P 4 5 0 -220 380 -220 380 300 0 300 0 -220 {dash=8}
T {fixed part} 10 -250 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 200 0 3 0 {name=RF model=rppd spiceprefix=X w=2u l=12.83u b=0 body=vss m=1 value=1.69k}
T {width of r2, so it tracks r2} 20 -180 0 0 0.2 0.2 {}
T {code 15.5 plus 15 ohm of x resistance} 20 -160 0 0 0.2 0.2 {}
T {equals r2 at tt} 20 -140 0 0 0.2 0.2 {}
N 40 0 100 0 {lab=a}
N 100 0 170 0 {lab=a}
C {sg13g2_pr/cap_cpara.sym} 100 30 0 0 {name=CW_a model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 100 60 0 0 {name=l1 lab=vss}
N 230 0 400 0 {lab=n0}
N 400 0 400 200 {lab=n0}
N 400 200 400 400 {lab=n0}
N 400 200 360 200 {lab=n0}
C {lab_wire.sym} 360 200 0 0 {name=w1 lab=n0}
C {sg13g2_pr/cap_cpara.sym} 360 230 0 0 {name=CW_n0 model=cparasitic C=3.5f spiceprefix=X}
C {lab_pin.sym} 360 260 0 0 {name=l2 lab=vss}
P 4 5 410 -220 850 -220 850 1000 410 1000 410 -220 {dash=8}
T {bit 0, 15 ohm} 420 -250 0 0 0.35 0.35 {}
T {bypass, on for a 0 bit, 15 ohm} 440 -200 0 0 0.2 0.2 {}
T {pmos three times the nmos, so r is flat over the node voltage} 440 -180 0 0 0.2 0.2 {}
T {pmos wells on their mid-side terminal: no body effect, no vdd coupling into R4} 440 -160 0 0 0.2 0.2 {}
N 400 0 600 0 {lab=n0}
N 600 -100 600 0 {lab=n0}
N 600 0 600 100 {lab=n0}
N 660 -100 660 0 {lab=n1}
N 660 0 660 100 {lab=n1}
N 660 0 860 0 {lab=n1}
C {sg13g2_pr/sg13_hv_pmos.sym} 630 -120 1 0 {name=SP0 model=sg13_hv_pmos spiceprefix=X w=480u l=0.45u ng=96 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 630 120 3 0 {name=SN0 model=sg13_hv_nmos spiceprefix=X w=160u l=0.45u ng=32 m=1}
N 630 -100 660 -100 {lab=n1}
N 630 100 630 70 {lab=vss}
C {lab_pin.sym} 630 70 0 0 {name=l4 lab=vss}
N 420 -140 630 -140 {lab=d0}
N 540 140 630 140 {lab=e0}
N 400 400 570 400 {lab=n0}
N 570 300 570 400 {lab=n0}
N 570 400 570 500 {lab=n0}
N 630 300 630 400 {lab=m0}
N 630 400 630 500 {lab=m0}
N 630 400 660 400 {lab=m0}
N 660 400 700 400 {lab=m0}
C {lab_wire.sym} 660 400 0 0 {name=w2 lab=m0}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 280 1 0 {name=TP0 model=sg13_hv_pmos spiceprefix=X w=480u l=0.45u ng=96 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 520 3 0 {name=TN0 model=sg13_hv_nmos spiceprefix=X w=160u l=0.45u ng=32 m=1}
N 600 300 630 300 {lab=m0}
N 600 500 600 470 {lab=vss}
C {lab_pin.sym} 600 470 0 0 {name=l6 lab=vss}
N 540 260 600 260 {lab=e0}
N 420 540 600 540 {lab=d0}
C {sg13g2_pr/cap_cpara.sym} 660 430 0 0 {name=CW_m0 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 660 460 0 0 {name=l7 lab=vss}
T {series switch, on for a 1 bit, equal to} 440 560 0 0 0.2 0.2 {}
T {the bypass, so the step is the units alone} 440 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 730 400 3 0 {name=U0A model=rppd spiceprefix=X w=16u l=1.58u b=0 body=vss m=1 value=30}
C {sg13g2_pr/rppd.sym} 730 520 3 0 {name=U0B model=rppd spiceprefix=X w=16u l=1.58u b=0 body=vss m=1 value=30}
N 700 400 700 520 {lab=m0}
N 760 400 760 520 {lab=n1}
N 760 400 860 400 {lab=n1}
T {30 ohm units, wide so their heads} 440 620 0 0 0.2 0.2 {}
T {are 15 % of them, two in parallel} 440 640 0 0 0.2 0.2 {}
T {make the 15 ohm lsb} 440 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 760 0 0 {name=MJ0 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 880 0 0 {name=MI0 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
N 480 700 480 730 {lab=vdd}
C {lab_pin.sym} 480 700 0 0 {name=l8 lab=vdd}
N 480 760 480 730 {lab=vdd}
N 480 790 480 820 {lab=e0}
N 480 820 480 850 {lab=e0}
N 480 910 480 940 {lab=vss}
C {lab_pin.sym} 480 940 0 0 {name=l9 lab=vss}
N 480 880 480 910 {lab=vss}
N 480 820 540 820 {lab=e0}
N 440 760 440 820 {lab=d0}
N 440 820 440 880 {lab=d0}
N 420 820 440 820 {lab=d0}
T {bit complement, its later} 580 860 0 0 0.2 0.2 {}
T {edge keeps one path on} 580 880 0 0 0.2 0.2 {}
T {through every change} 580 900 0 0 0.2 0.2 {}
N 420 1040 420 960 {lab=d0}
N 420 960 420 820 {lab=d0}
N 420 820 420 540 {lab=d0}
N 420 540 420 -140 {lab=d0}
N 420 960 380 960 {lab=d0}
C {sg13g2_pr/cap_cpara.sym} 380 990 0 0 {name=CW_d0 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 380 1020 0 0 {name=l10 lab=vss}
N 540 820 540 700 {lab=e0}
N 540 700 540 260 {lab=e0}
N 540 260 540 140 {lab=e0}
N 540 700 580 700 {lab=e0}
C {lab_wire.sym} 580 700 0 0 {name=w3 lab=e0}
C {sg13g2_pr/cap_cpara.sym} 580 730 0 0 {name=CW_e0 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 580 760 0 0 {name=l11 lab=vss}
N 860 0 860 200 {lab=n1}
N 860 200 860 400 {lab=n1}
N 860 200 820 200 {lab=n1}
C {lab_wire.sym} 820 200 0 0 {name=w4 lab=n1}
C {sg13g2_pr/cap_cpara.sym} 820 230 0 0 {name=CW_n1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 820 260 0 0 {name=l12 lab=vss}
P 4 5 870 -220 1310 -220 1310 1000 870 1000 870 -220 {dash=8}
T {bit 1, 30 ohm} 880 -250 0 0 0.35 0.35 {}
N 860 0 1060 0 {lab=n1}
N 1060 -100 1060 0 {lab=n1}
N 1060 0 1060 100 {lab=n1}
N 1120 -100 1120 0 {lab=n2}
N 1120 0 1120 100 {lab=n2}
N 1120 0 1320 0 {lab=n2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1090 -120 1 0 {name=SP1 model=sg13_hv_pmos spiceprefix=X w=480u l=0.45u ng=96 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1090 120 3 0 {name=SN1 model=sg13_hv_nmos spiceprefix=X w=160u l=0.45u ng=32 m=1}
N 1090 -100 1120 -100 {lab=n2}
N 1090 100 1090 70 {lab=vss}
C {lab_pin.sym} 1090 70 0 0 {name=l14 lab=vss}
N 880 -140 1090 -140 {lab=d1}
N 1000 140 1090 140 {lab=e1}
N 860 400 1030 400 {lab=n1}
N 1030 300 1030 400 {lab=n1}
N 1030 400 1030 500 {lab=n1}
N 1090 300 1090 400 {lab=m1}
N 1090 400 1090 500 {lab=m1}
N 1090 400 1120 400 {lab=m1}
N 1120 400 1160 400 {lab=m1}
C {lab_wire.sym} 1120 400 0 0 {name=w5 lab=m1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 280 1 0 {name=TP1 model=sg13_hv_pmos spiceprefix=X w=480u l=0.45u ng=96 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 520 3 0 {name=TN1 model=sg13_hv_nmos spiceprefix=X w=160u l=0.45u ng=32 m=1}
N 1060 300 1090 300 {lab=m1}
N 1060 500 1060 470 {lab=vss}
C {lab_pin.sym} 1060 470 0 0 {name=l16 lab=vss}
N 1000 260 1060 260 {lab=e1}
N 880 540 1060 540 {lab=d1}
C {sg13g2_pr/cap_cpara.sym} 1120 430 0 0 {name=CW_m1 model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 1120 460 0 0 {name=l17 lab=vss}
C {sg13g2_pr/rppd.sym} 1190 400 3 0 {name=U1 model=rppd spiceprefix=X w=16u l=1.58u b=0 body=vss m=1 value=30}
N 1220 400 1320 400 {lab=n2}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 760 0 0 {name=MJ1 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 880 0 0 {name=MI1 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
N 940 700 940 730 {lab=vdd}
C {lab_pin.sym} 940 700 0 0 {name=l18 lab=vdd}
N 940 760 940 730 {lab=vdd}
N 940 790 940 820 {lab=e1}
N 940 820 940 850 {lab=e1}
N 940 910 940 940 {lab=vss}
C {lab_pin.sym} 940 940 0 0 {name=l19 lab=vss}
N 940 880 940 910 {lab=vss}
N 940 820 1000 820 {lab=e1}
N 900 760 900 820 {lab=d1}
N 900 820 900 880 {lab=d1}
N 880 820 900 820 {lab=d1}
N 880 1040 880 960 {lab=d1}
N 880 960 880 820 {lab=d1}
N 880 820 880 540 {lab=d1}
N 880 540 880 -140 {lab=d1}
N 880 960 840 960 {lab=d1}
C {sg13g2_pr/cap_cpara.sym} 840 990 0 0 {name=CW_d1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 840 1020 0 0 {name=l20 lab=vss}
N 1000 820 1000 700 {lab=e1}
N 1000 700 1000 260 {lab=e1}
N 1000 260 1000 140 {lab=e1}
N 1000 700 1040 700 {lab=e1}
C {lab_wire.sym} 1040 700 0 0 {name=w6 lab=e1}
C {sg13g2_pr/cap_cpara.sym} 1040 730 0 0 {name=CW_e1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1040 760 0 0 {name=l21 lab=vss}
N 1320 0 1320 200 {lab=n2}
N 1320 200 1320 400 {lab=n2}
N 1320 200 1280 200 {lab=n2}
C {lab_wire.sym} 1280 200 0 0 {name=w7 lab=n2}
C {sg13g2_pr/cap_cpara.sym} 1280 230 0 0 {name=CW_n2 model=cparasitic C=4.5f spiceprefix=X}
C {lab_pin.sym} 1280 260 0 0 {name=l22 lab=vss}
P 4 5 1330 -220 1890 -220 1890 1000 1330 1000 1330 -220 {dash=8}
T {bit 2, 60 ohm} 1340 -250 0 0 0.35 0.35 {}
N 1320 0 1580 0 {lab=n2}
N 1580 -100 1580 0 {lab=n2}
N 1580 0 1580 100 {lab=n2}
N 1640 -100 1640 0 {lab=n3}
N 1640 0 1640 100 {lab=n3}
N 1640 0 1900 0 {lab=n3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1610 -120 1 0 {name=SP2 model=sg13_hv_pmos spiceprefix=X w=480u l=0.45u ng=96 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1610 120 3 0 {name=SN2 model=sg13_hv_nmos spiceprefix=X w=160u l=0.45u ng=32 m=1}
N 1610 -100 1640 -100 {lab=n3}
N 1610 100 1610 70 {lab=vss}
C {lab_pin.sym} 1610 70 0 0 {name=l24 lab=vss}
N 1340 -140 1610 -140 {lab=d2}
N 1460 140 1610 140 {lab=e2}
N 1320 400 1490 400 {lab=n2}
N 1490 300 1490 400 {lab=n2}
N 1490 400 1490 500 {lab=n2}
N 1550 300 1550 400 {lab=m2}
N 1550 400 1550 500 {lab=m2}
N 1550 400 1580 400 {lab=m2}
N 1580 400 1620 400 {lab=m2}
C {lab_wire.sym} 1580 400 0 0 {name=w8 lab=m2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 280 1 0 {name=TP2 model=sg13_hv_pmos spiceprefix=X w=480u l=0.45u ng=96 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 520 3 0 {name=TN2 model=sg13_hv_nmos spiceprefix=X w=160u l=0.45u ng=32 m=1}
N 1520 300 1550 300 {lab=m2}
N 1520 500 1520 470 {lab=vss}
C {lab_pin.sym} 1520 470 0 0 {name=l26 lab=vss}
N 1460 260 1520 260 {lab=e2}
N 1340 540 1520 540 {lab=d2}
C {sg13g2_pr/cap_cpara.sym} 1580 430 0 0 {name=CW_m2 model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 1580 460 0 0 {name=l27 lab=vss}
C {sg13g2_pr/rppd.sym} 1650 400 3 0 {name=U2A model=rppd spiceprefix=X w=16u l=1.58u b=0 body=vss m=1 value=30}
N 1680 400 1740 400 {}
C {sg13g2_pr/rppd.sym} 1770 400 3 0 {name=U2B model=rppd spiceprefix=X w=16u l=1.58u b=0 body=vss m=1 value=30}
N 1800 400 1900 400 {lab=n3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 760 0 0 {name=MJ2 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 880 0 0 {name=MI2 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
N 1400 700 1400 730 {lab=vdd}
C {lab_pin.sym} 1400 700 0 0 {name=l28 lab=vdd}
N 1400 760 1400 730 {lab=vdd}
N 1400 790 1400 820 {lab=e2}
N 1400 820 1400 850 {lab=e2}
N 1400 910 1400 940 {lab=vss}
C {lab_pin.sym} 1400 940 0 0 {name=l29 lab=vss}
N 1400 880 1400 910 {lab=vss}
N 1400 820 1460 820 {lab=e2}
N 1360 760 1360 820 {lab=d2}
N 1360 820 1360 880 {lab=d2}
N 1340 820 1360 820 {lab=d2}
N 1340 1040 1340 960 {lab=d2}
N 1340 960 1340 820 {lab=d2}
N 1340 820 1340 540 {lab=d2}
N 1340 540 1340 -140 {lab=d2}
N 1340 960 1300 960 {lab=d2}
C {sg13g2_pr/cap_cpara.sym} 1300 990 0 0 {name=CW_d2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1300 1020 0 0 {name=l30 lab=vss}
N 1460 820 1460 700 {lab=e2}
N 1460 700 1460 260 {lab=e2}
N 1460 260 1460 140 {lab=e2}
N 1460 700 1500 700 {lab=e2}
C {lab_wire.sym} 1500 700 0 0 {name=w9 lab=e2}
C {sg13g2_pr/cap_cpara.sym} 1500 730 0 0 {name=CW_e2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 760 0 0 {name=l31 lab=vss}
N 1900 0 1900 200 {lab=n3}
N 1900 200 1900 400 {lab=n3}
N 1900 200 1860 200 {lab=n3}
C {lab_wire.sym} 1860 200 0 0 {name=w10 lab=n3}
C {sg13g2_pr/cap_cpara.sym} 1860 230 0 0 {name=CW_n3 model=cparasitic C=4.5f spiceprefix=X}
C {lab_pin.sym} 1860 260 0 0 {name=l32 lab=vss}
P 4 5 1910 -220 2710 -220 2710 1000 1910 1000 1910 -220 {dash=8}
T {bit 3, 120 ohm} 1920 -250 0 0 0.35 0.35 {}
N 1900 0 2280 0 {lab=n3}
N 2280 -100 2280 0 {lab=n3}
N 2280 0 2280 100 {lab=n3}
N 2340 -100 2340 0 {lab=n4}
N 2340 0 2340 100 {lab=n4}
N 2340 0 2720 0 {lab=n4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2310 -120 1 0 {name=SP3 model=sg13_hv_pmos spiceprefix=X w=480u l=0.45u ng=96 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2310 120 3 0 {name=SN3 model=sg13_hv_nmos spiceprefix=X w=160u l=0.45u ng=32 m=1}
N 2310 -100 2340 -100 {lab=n4}
N 2310 100 2310 70 {lab=vss}
C {lab_pin.sym} 2310 70 0 0 {name=l34 lab=vss}
N 1920 -140 2310 -140 {lab=d3}
N 2040 140 2310 140 {lab=e3}
N 1900 400 2070 400 {lab=n3}
N 2070 300 2070 400 {lab=n3}
N 2070 400 2070 500 {lab=n3}
N 2130 300 2130 400 {lab=m3}
N 2130 400 2130 500 {lab=m3}
N 2130 400 2160 400 {lab=m3}
N 2160 400 2200 400 {lab=m3}
C {lab_wire.sym} 2160 400 0 0 {name=w11 lab=m3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 280 1 0 {name=TP3 model=sg13_hv_pmos spiceprefix=X w=480u l=0.45u ng=96 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 520 3 0 {name=TN3 model=sg13_hv_nmos spiceprefix=X w=160u l=0.45u ng=32 m=1}
N 2100 300 2130 300 {lab=m3}
N 2100 500 2100 470 {lab=vss}
C {lab_pin.sym} 2100 470 0 0 {name=l36 lab=vss}
N 2040 260 2100 260 {lab=e3}
N 1920 540 2100 540 {lab=d3}
C {sg13g2_pr/cap_cpara.sym} 2160 430 0 0 {name=CW_m3 model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 2160 460 0 0 {name=l37 lab=vss}
C {sg13g2_pr/rppd.sym} 2230 400 3 0 {name=U3A model=rppd spiceprefix=X w=16u l=1.58u b=0 body=vss m=1 value=30}
N 2260 400 2320 400 {}
C {sg13g2_pr/rppd.sym} 2350 400 3 0 {name=U3B model=rppd spiceprefix=X w=16u l=1.58u b=0 body=vss m=1 value=30}
N 2380 400 2440 400 {}
C {sg13g2_pr/rppd.sym} 2470 400 3 0 {name=U3C model=rppd spiceprefix=X w=16u l=1.58u b=0 body=vss m=1 value=30}
N 2500 400 2560 400 {}
C {sg13g2_pr/rppd.sym} 2590 400 3 0 {name=U3D model=rppd spiceprefix=X w=16u l=1.58u b=0 body=vss m=1 value=30}
N 2620 400 2720 400 {lab=n4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 760 0 0 {name=MJ3 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 880 0 0 {name=MI3 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
N 1980 700 1980 730 {lab=vdd}
C {lab_pin.sym} 1980 700 0 0 {name=l38 lab=vdd}
N 1980 760 1980 730 {lab=vdd}
N 1980 790 1980 820 {lab=e3}
N 1980 820 1980 850 {lab=e3}
N 1980 910 1980 940 {lab=vss}
C {lab_pin.sym} 1980 940 0 0 {name=l39 lab=vss}
N 1980 880 1980 910 {lab=vss}
N 1980 820 2040 820 {lab=e3}
N 1940 760 1940 820 {lab=d3}
N 1940 820 1940 880 {lab=d3}
N 1920 820 1940 820 {lab=d3}
N 1920 1040 1920 960 {lab=d3}
N 1920 960 1920 820 {lab=d3}
N 1920 820 1920 540 {lab=d3}
N 1920 540 1920 -140 {lab=d3}
N 1920 960 1880 960 {lab=d3}
C {sg13g2_pr/cap_cpara.sym} 1880 990 0 0 {name=CW_d3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1880 1020 0 0 {name=l40 lab=vss}
N 2040 820 2040 700 {lab=e3}
N 2040 700 2040 260 {lab=e3}
N 2040 260 2040 140 {lab=e3}
N 2040 700 2080 700 {lab=e3}
C {lab_wire.sym} 2080 700 0 0 {name=w12 lab=e3}
C {sg13g2_pr/cap_cpara.sym} 2080 730 0 0 {name=CW_e3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2080 760 0 0 {name=l41 lab=vss}
N 2720 0 2720 200 {lab=n4}
N 2720 200 2720 400 {lab=n4}
N 2720 200 2680 200 {lab=n4}
C {lab_wire.sym} 2680 200 0 0 {name=w13 lab=n4}
C {sg13g2_pr/cap_cpara.sym} 2680 230 0 0 {name=CW_n4 model=cparasitic C=4.5f spiceprefix=X}
C {lab_pin.sym} 2680 260 0 0 {name=l42 lab=vss}
P 4 5 2730 -220 4010 -220 4010 1000 2730 1000 2730 -220 {dash=8}
T {bit 4, 240 ohm} 2740 -250 0 0 0.35 0.35 {}
N 2720 0 3340 0 {lab=n4}
N 3340 -100 3340 0 {lab=n4}
N 3340 0 3340 100 {lab=n4}
N 3400 -100 3400 0 {lab=b}
N 3400 0 3400 100 {lab=b}
N 3400 0 4020 0 {lab=b}
C {sg13g2_pr/sg13_hv_pmos.sym} 3370 -120 1 0 {name=SP4 model=sg13_hv_pmos spiceprefix=X w=480u l=0.45u ng=96 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3370 120 3 0 {name=SN4 model=sg13_hv_nmos spiceprefix=X w=160u l=0.45u ng=32 m=1}
N 3370 -100 3400 -100 {lab=b}
N 3370 100 3370 70 {lab=vss}
C {lab_pin.sym} 3370 70 0 0 {name=l44 lab=vss}
N 2740 -140 3370 -140 {lab=d4}
N 2860 140 3370 140 {lab=e4}
N 2720 400 2890 400 {lab=n4}
N 2890 300 2890 400 {lab=n4}
N 2890 400 2890 500 {lab=n4}
N 2950 300 2950 400 {lab=m4}
N 2950 400 2950 500 {lab=m4}
N 2950 400 2980 400 {lab=m4}
N 2980 400 3020 400 {lab=m4}
C {lab_wire.sym} 2980 400 0 0 {name=w14 lab=m4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 280 1 0 {name=TP4 model=sg13_hv_pmos spiceprefix=X w=480u l=0.45u ng=96 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2920 520 3 0 {name=TN4 model=sg13_hv_nmos spiceprefix=X w=160u l=0.45u ng=32 m=1}
N 2920 300 2950 300 {lab=m4}
N 2920 500 2920 470 {lab=vss}
C {lab_pin.sym} 2920 470 0 0 {name=l46 lab=vss}
N 2860 260 2920 260 {lab=e4}
N 2740 540 2920 540 {lab=d4}
C {sg13g2_pr/cap_cpara.sym} 2980 430 0 0 {name=CW_m4 model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 2980 460 0 0 {name=l47 lab=vss}
C {sg13g2_pr/rppd.sym} 3050 400 3 0 {name=U4A model=rppd spiceprefix=X w=16u l=1.58u b=0 body=vss m=1 value=30}
N 3080 400 3140 400 {}
C {sg13g2_pr/rppd.sym} 3170 400 3 0 {name=U4B model=rppd spiceprefix=X w=16u l=1.58u b=0 body=vss m=1 value=30}
N 3200 400 3260 400 {}
C {sg13g2_pr/rppd.sym} 3290 400 3 0 {name=U4C model=rppd spiceprefix=X w=16u l=1.58u b=0 body=vss m=1 value=30}
N 3320 400 3380 400 {}
C {sg13g2_pr/rppd.sym} 3410 400 3 0 {name=U4D model=rppd spiceprefix=X w=16u l=1.58u b=0 body=vss m=1 value=30}
N 3440 400 3500 400 {}
C {sg13g2_pr/rppd.sym} 3530 400 3 0 {name=U4E model=rppd spiceprefix=X w=16u l=1.58u b=0 body=vss m=1 value=30}
N 3560 400 3620 400 {}
C {sg13g2_pr/rppd.sym} 3650 400 3 0 {name=U4F model=rppd spiceprefix=X w=16u l=1.58u b=0 body=vss m=1 value=30}
N 3680 400 3740 400 {}
C {sg13g2_pr/rppd.sym} 3770 400 3 0 {name=U4G model=rppd spiceprefix=X w=16u l=1.58u b=0 body=vss m=1 value=30}
N 3800 400 3860 400 {}
C {sg13g2_pr/rppd.sym} 3890 400 3 0 {name=U4H model=rppd spiceprefix=X w=16u l=1.58u b=0 body=vss m=1 value=30}
N 3920 400 4020 400 {lab=b}
C {sg13g2_pr/sg13_hv_pmos.sym} 2780 760 0 0 {name=MJ4 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 880 0 0 {name=MI4 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
N 2800 700 2800 730 {lab=vdd}
C {lab_pin.sym} 2800 700 0 0 {name=l48 lab=vdd}
N 2800 760 2800 730 {lab=vdd}
N 2800 790 2800 820 {lab=e4}
N 2800 820 2800 850 {lab=e4}
N 2800 910 2800 940 {lab=vss}
C {lab_pin.sym} 2800 940 0 0 {name=l49 lab=vss}
N 2800 880 2800 910 {lab=vss}
N 2800 820 2860 820 {lab=e4}
N 2760 760 2760 820 {lab=d4}
N 2760 820 2760 880 {lab=d4}
N 2740 820 2760 820 {lab=d4}
N 2740 1040 2740 960 {lab=d4}
N 2740 960 2740 820 {lab=d4}
N 2740 820 2740 540 {lab=d4}
N 2740 540 2740 -140 {lab=d4}
N 2740 960 2700 960 {lab=d4}
C {sg13g2_pr/cap_cpara.sym} 2700 990 0 0 {name=CW_d4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2700 1020 0 0 {name=l50 lab=vss}
N 2860 820 2860 700 {lab=e4}
N 2860 700 2860 260 {lab=e4}
N 2860 260 2860 140 {lab=e4}
N 2860 700 2900 700 {lab=e4}
C {lab_wire.sym} 2900 700 0 0 {name=w15 lab=e4}
C {sg13g2_pr/cap_cpara.sym} 2900 730 0 0 {name=CW_e4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2900 760 0 0 {name=l51 lab=vss}
N 4020 0 4020 200 {lab=b}
N 4020 200 4020 400 {lab=b}
N 4020 200 3980 200 {lab=b}
C {sg13g2_pr/cap_cpara.sym} 3980 230 0 0 {name=CW_b model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 3980 260 0 0 {name=l52 lab=vss}
N 4020 0 4140 0 {lab=b}
