v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
P 4 5 -180 -720 460 -720 460 160 -180 160 -180 -720 {dash=8}
P 4 5 480 -720 1260 -720 1260 160 480 160 480 -720 {dash=8}
P 4 5 1320 -720 2100 -720 2100 160 1320 160 1320 -720 {dash=8}
P 4 5 2140 -720 3000 -720 3000 160 2140 160 2140 -720 {dash=8}
T {iccii: ICCII- conveyor with floating current sources} -180 -860 0 0 0.8 0.8 {}
T {bias mirror} -170 -710 0 0 0.4 0.4 {}
T {y input fcs} 490 -710 0 0 0.4 0.4 {}
T {x input fcs} 1330 -710 0 0 0.4 0.4 {}
T {output fcs and compensation} 2150 -710 0 0 0.4 0.4 {}
T {devices on y and xs dump into the rails,
so ref carries no tail difference} 490 100 0 0 0.25 0.25 {}
T {gain node} 1250 -330 0 0 0.25 0.25 {}
T {diode for 20 uA
from bias, fingers twice
as wide for a low
tail saturation voltage} 70 -585 0 1 0.2 0.2 {}
T {20 uA into the
nmos diode} 370 -585 0 0 0.2 0.2 {}
T {nmos diode, fingers
twice as wide} 370 -25 0 0 0.2 0.2 {}
T {30 uA,
1.5 bias units} 730 -585 0 0 0.2 0.2 {}
T {100 um at 0.14 V overdrive
leaves the tail 0.41 V at rest
and 0.15 V at y = mid + 0.45 V,
ss, 3.0 V, -40 C} 730 -405 0 0 0.2 0.2 {}
T {32 um, tail 0.53 V at rest
and 0.24 V at y = mid - 0.45 V} 730 -205 0 0 0.2 0.2 {}
T {30 uA} 730 -25 0 0 0.2 0.2 {}
T {30 uA} 1050 -585 0 1 0.2 0.2 {}
T {ref side drives
the gain node} 1050 -405 0 1 0.2 0.2 {}
T {ref side} 1050 -205 0 1 0.2 0.2 {}
T {30 uA} 1050 -25 0 1 0.2 0.2 {}
T {16 kohm, linear to
0.75 V at 30 uA} 840 -545 0 0 0.2 0.2 {}
T {17.4 kohm, 10 % above RPY
so that the even-order terms
of the two halves cancel} 840 -185 0 0 0.2 0.2 {}
T {copy of MPBY} 1530 -585 0 0 0.2 0.2 {}
T {copy of PY2} 1530 -405 0 0 0.2 0.2 {}
T {copy of NY2} 1530 -205 0 0 0.2 0.2 {}
T {copy of MNBY} 1530 -25 0 0 0.2 0.2 {}
T {copy of MPAY} 1850 -585 0 1 0.2 0.2 {}
T {copy of PY1} 1850 -405 0 1 0.2 0.2 {}
T {copy of NY1} 1850 -205 0 1 0.2 0.2 {}
T {copy of MNAY} 1850 -25 0 1 0.2 0.2 {}
T {copy of RPY} 1640 -545 0 0 0.2 0.2 {}
T {copy of RNY} 1640 -185 0 0 0.2 0.2 {}
T {0.3 V overdrive} 2390 -405 0 0 0.2 0.2 {}
T {0.2 V overdrive,
x pole near 1 GHz} 2390 -205 0 0 0.2 0.2 {}
T {400 uA, 280 uA at the
slow bias, above the
0.26 mA peak at code 0} 2590 -585 0 0 0.2 0.2 {}
T {400 uA} 2590 -25 0 0 0.2 0.2 {}
T {z side} 2670 -405 0 1 0.2 0.2 {}
T {z side} 2670 -205 0 1 0.2 0.2 {}
T {CC 38 fF miller cap over RZ 49.7 kohm:
the zero near 84 MHz takes the pole
of x, so the small cap keeps 60
degrees and lags 3.8 degrees at w0} 2150 -120 0 0 0.2 0.2 {}
N -120 -640 2880 -640 {lab=vdd}
N -120 80 2880 80 {lab=vss}
N 140 -590 140 -640 {lab=vdd}
N 300 -590 300 -640 {lab=vdd}
N 180 -560 220 -560 {lab=ib}
N 220 -560 260 -560 {lab=ib}
N 140 -530 140 -490 {lab=ib}
N 140 -490 220 -490 {lab=ib}
N 220 -490 220 -560 {lab=ib}
N -60 -490 140 -490 {lab=ib}
N 300 -530 300 -60 {lab=nr}
N 300 -60 300 -30 {lab=nr}
N 260 0 220 0 {lab=nr}
N 220 0 220 -60 {lab=nr}
N 220 -60 300 -60 {lab=nr}
N 220 0 180 0 {lab=nr}
N 300 30 300 80 {lab=vss}
N 620 -380 580 -380 {lab=y}
N 580 -380 580 -280 {lab=y}
N 580 -280 580 -180 {lab=y}
N 580 -180 620 -180 {lab=y}
N 520 -280 580 -280 {lab=y}
N 660 -590 660 -640 {lab=vdd}
N 660 -530 660 -490 {lab=spay}
N 660 -490 660 -410 {lab=spay}
N 660 -350 660 -320 {lab=vss}
N 660 -210 660 -240 {lab=vdd}
N 660 -150 660 -130 {lab=snay}
N 660 -130 660 -30 {lab=snay}
N 660 30 660 80 {lab=vss}
N 660 -490 860 -490 {lab=spay}
N 920 -490 1120 -490 {lab=spby}
N 660 -130 860 -130 {lab=snay}
N 920 -130 1120 -130 {lab=snby}
N 1120 -590 1120 -640 {lab=vdd}
N 1120 -530 1120 -490 {lab=spby}
N 1120 -490 1120 -410 {lab=spby}
N 1120 -350 1120 -280 {lab=q}
N 1120 -280 1120 -210 {lab=q}
N 1120 -150 1120 -130 {lab=snby}
N 1120 -130 1120 -30 {lab=snby}
N 1120 30 1120 80 {lab=vss}
N 1120 -280 1460 -280 {lab=q}
N 1460 -590 1460 -640 {lab=vdd}
N 1460 -530 1460 -490 {lab=spbx}
N 1460 -490 1460 -410 {lab=spbx}
N 1460 -350 1460 -280 {lab=q}
N 1460 -280 1460 -210 {lab=q}
N 1460 -150 1460 -130 {lab=snbx}
N 1460 -130 1460 -30 {lab=snbx}
N 1460 30 1460 80 {lab=vss}
N 1460 -490 1660 -490 {lab=spbx}
N 1720 -490 1920 -490 {lab=spax}
N 1460 -130 1660 -130 {lab=snbx}
N 1720 -130 1920 -130 {lab=snax}
N 1920 -590 1920 -640 {lab=vdd}
N 1920 -530 1920 -490 {lab=spax}
N 1920 -490 1920 -410 {lab=spax}
N 1920 -350 1920 -320 {lab=vss}
N 1920 -210 1920 -240 {lab=vdd}
N 1920 -150 1920 -130 {lab=snax}
N 1920 -130 1920 -30 {lab=snax}
N 1920 30 1920 80 {lab=vss}
N 1960 -380 2000 -380 {lab=xs}
N 2000 -380 2000 -240 {lab=xs}
N 2000 -240 2000 -180 {lab=xs}
N 2000 -180 1960 -180 {lab=xs}
N 2000 -240 2060 -240 {lab=xs}
N 1460 -280 2180 -280 {lab=q}
N 2180 -380 2180 -280 {lab=q}
N 2180 -280 2180 -180 {lab=q}
N 2180 -380 2280 -380 {lab=q}
N 2180 -180 2280 -180 {lab=q}
N 2320 -350 2320 -280 {lab=x}
N 2320 -280 2320 -210 {lab=x}
N 2320 -410 2320 -490 {lab=spo}
N 2320 -490 2520 -490 {lab=spo}
N 2520 -490 2740 -490 {lab=spo}
N 2740 -490 2740 -410 {lab=spo}
N 2520 -590 2520 -640 {lab=vdd}
N 2520 -530 2520 -490 {lab=spo}
N 2320 -150 2320 -130 {lab=sno}
N 2320 -130 2520 -130 {lab=sno}
N 2520 -130 2740 -130 {lab=sno}
N 2740 -130 2740 -150 {lab=sno}
N 2520 -30 2520 -130 {lab=sno}
N 2520 30 2520 80 {lab=vss}
N 2740 -350 2740 -210 {lab=z}
N 2740 -210 2960 -210 {lab=z}
N 2320 -280 2400 -280 {lab=x}
N 2400 -280 2960 -280 {lab=x}
N 2180 -180 2180 40 {lab=q}
N 2240 40 2270 40 {lab=xz}
N 2330 40 2400 40 {lab=x}
N 2400 40 2400 -280 {lab=x}
C {iopin.sym} -120 -640 2 0 {name=p1 lab=vdd}
C {iopin.sym} -120 80 2 0 {name=p2 lab=vss}
C {ipin.sym} 520 -280 0 0 {name=p3 lab=y}
C {opin.sym} 2960 -280 0 0 {name=p4 lab=x}
C {ipin.sym} 2060 -240 2 0 {name=p5 lab=xs}
C {opin.sym} 2960 -210 0 0 {name=p6 lab=z}
C {ipin.sym} -60 -200 0 0 {name=p7 lab=ref}
C {ipin.sym} -60 -490 0 0 {name=p8 lab=ib}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -560 0 1 {name=MB model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=2 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -560 0 0 {name=MR model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=2 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 0 0 0 {name=MNR model=sg13_hv_nmos spiceprefix=X w=6u l=1u ng=2 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -560 0 0 {name=MPAY model=sg13_hv_pmos spiceprefix=X w=30u l=1u ng=3 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -560 0 1 {name=MPBY model=sg13_hv_pmos spiceprefix=X w=30u l=1u ng=3 m=1}
C {sg13g2_pr/rppd.sym} 890 -490 3 1 {name=RPY model=rppd spiceprefix=X w=0.5u l=30.5u m=1 b=0 body=vss value=15.8k}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -380 0 0 {name=PY1 model=sg13_hv_pmos spiceprefix=X w=100u l=2u ng=20 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -380 0 1 {name=PY2 model=sg13_hv_pmos spiceprefix=X w=100u l=2u ng=20 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=MNAY model=sg13_hv_nmos spiceprefix=X w=9u l=1u ng=3 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 0 0 1 {name=MNBY model=sg13_hv_nmos spiceprefix=X w=9u l=1u ng=3 m=1}
C {sg13g2_pr/rppd.sym} 890 -130 3 1 {name=RNY model=rppd spiceprefix=X w=0.5u l=33.5u m=1 b=0 body=vss value=17.4k}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -180 0 0 {name=NY1 model=sg13_hv_nmos spiceprefix=X w=32u l=2u ng=8 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -180 0 1 {name=NY2 model=sg13_hv_nmos spiceprefix=X w=32u l=2u ng=8 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -560 0 1 {name=MPAX model=sg13_hv_pmos spiceprefix=X w=30u l=1u ng=3 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -560 0 0 {name=MPBX model=sg13_hv_pmos spiceprefix=X w=30u l=1u ng=3 m=1}
C {sg13g2_pr/rppd.sym} 1690 -490 1 0 {name=RPX model=rppd spiceprefix=X w=0.5u l=30.5u m=1 b=0 body=vss value=15.8k}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -380 0 1 {name=PX1 model=sg13_hv_pmos spiceprefix=X w=100u l=2u ng=20 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -380 0 0 {name=PX2 model=sg13_hv_pmos spiceprefix=X w=100u l=2u ng=20 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 0 0 1 {name=MNAX model=sg13_hv_nmos spiceprefix=X w=9u l=1u ng=3 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=MNBX model=sg13_hv_nmos spiceprefix=X w=9u l=1u ng=3 m=1}
C {sg13g2_pr/rppd.sym} 1690 -130 1 0 {name=RNX model=rppd spiceprefix=X w=0.5u l=33.5u m=1 b=0 body=vss value=17.4k}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 -180 0 1 {name=NX1 model=sg13_hv_nmos spiceprefix=X w=32u l=2u ng=8 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -180 0 0 {name=NX2 model=sg13_hv_nmos spiceprefix=X w=32u l=2u ng=8 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -560 0 0 {name=MPO model=sg13_hv_pmos spiceprefix=X w=400u l=1u ng=40 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 0 0 0 {name=MNO model=sg13_hv_nmos spiceprefix=X w=120u l=1u ng=40 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -180 0 0 {name=M13 model=sg13_hv_nmos spiceprefix=X w=36u l=0.5u ng=6 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 -180 0 1 {name=M14 model=sg13_hv_nmos spiceprefix=X w=36u l=0.5u ng=6 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -380 0 0 {name=M15 model=sg13_hv_pmos spiceprefix=X w=60u l=0.5u ng=10 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 -380 0 1 {name=M16 model=sg13_hv_pmos spiceprefix=X w=60u l=0.5u ng=10 m=1}
C {sg13g2_pr/cap_cmim.sym} 2210 40 1 0 {name=CC model=cap_cmim spiceprefix=X w=5u l=5u m=1}
C {lab_wire.sym} 2255 40 0 0 {name=w12 lab=xz}
C {sg13g2_pr/rppd.sym} 2300 40 1 0 {name=RZ model=rppd spiceprefix=X w=0.5u l=96u m=1 b=0 body=vss value=49.7k}
C {lab_pin.sym} 140 -560 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 300 -560 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 300 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l4 lab=nr}
C {lab_pin.sym} 620 -560 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 660 -560 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 660 -380 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 660 -320 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 660 -180 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 660 -240 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l11 lab=nr}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1160 -560 0 1 {name=l13 lab=ib}
C {lab_pin.sym} 1120 -560 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1160 -380 0 1 {name=l15 lab=ref}
C {lab_pin.sym} 1120 -380 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 1160 -180 0 1 {name=l17 lab=ref}
C {lab_pin.sym} 1120 -180 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1160 0 0 1 {name=l19 lab=nr}
C {lab_pin.sym} 1120 0 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 1420 -560 0 0 {name=l21 lab=ib}
C {lab_pin.sym} 1460 -560 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1420 -380 0 0 {name=l23 lab=ref}
C {lab_pin.sym} 1460 -380 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1420 -180 0 0 {name=l25 lab=ref}
C {lab_pin.sym} 1460 -180 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l27 lab=nr}
C {lab_pin.sym} 1460 0 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1960 -560 0 1 {name=l29 lab=ib}
C {lab_pin.sym} 1920 -560 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1920 -380 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1920 -320 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1920 -180 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1920 -240 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1960 0 0 1 {name=l35 lab=nr}
C {lab_pin.sym} 1920 0 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 2320 -380 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 2320 -180 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 2480 -560 0 0 {name=l39 lab=ib}
C {lab_pin.sym} 2520 -560 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 2480 0 0 0 {name=l41 lab=nr}
C {lab_pin.sym} 2520 0 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 2780 -380 0 1 {name=l43 lab=ref}
C {lab_pin.sym} 2740 -380 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 2780 -180 0 1 {name=l45 lab=ref}
C {lab_pin.sym} 2740 -180 0 0 {name=l46 lab=vss}
C {lab_wire.sym} 780 -490 0 0 {name=w1 lab=spay}
C {lab_wire.sym} 1000 -490 0 0 {name=w2 lab=spby}
C {lab_wire.sym} 780 -130 0 0 {name=w3 lab=snay}
C {lab_wire.sym} 1000 -130 0 0 {name=w4 lab=snby}
C {lab_wire.sym} 1290 -280 0 0 {name=w5 lab=q}
C {lab_wire.sym} 1580 -490 0 0 {name=w6 lab=spbx}
C {lab_wire.sym} 1800 -490 0 0 {name=w7 lab=spax}
C {lab_wire.sym} 1580 -130 0 0 {name=w8 lab=snbx}
C {lab_wire.sym} 1800 -130 0 0 {name=w9 lab=snax}
C {lab_wire.sym} 2630 -490 0 0 {name=w10 lab=spo}
C {lab_wire.sym} 2630 -130 0 0 {name=w11 lab=sno}
