v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {midgen: mid-supply divider with the start tap} -280 -640 0 0 0.6 0.6 {}
P 4 5 -300 -520 1060 -520 1060 60 -300 60 -300 -520 {dash=8}
T {divider} -290 -550 0 0 0.35 0.35 {}
P 4 5 1100 -420 2280 -420 2280 80 1100 80 1100 -420 {dash=8}
T {bypass} 1110 -450 0 0 0.35 0.35 {}
C {iopin.sym} -380 -580 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -550 0 0 {name=p2 lab=vss}
C {opin.sym} 2400 -150 0 0 {name=p3 lab=mid}
C {opin.sym} 2400 -330 0 0 {name=p4 lab=tap}
C {sg13g2_pr/rppd.sym} 200 -420 0 0 {name=RT model=rppd spiceprefix=X w=1u l=89.2u b=0 body=vss m=1}
C {sg13g2_pr/rppd.sym} 200 -240 0 0 {name=RM model=rppd spiceprefix=X w=1u l=2.53u b=0 body=vss m=1}
C {sg13g2_pr/rppd.sym} 200 -60 0 0 {name=RB model=rppd spiceprefix=X w=1u l=92u b=0 body=vss m=1}
T {top, 23.3 kohm, 69 uA at 3.3 V} -280 -440 0 0 0.25 0.25 {}
T {keeps the divider under 0.1 mA at 3.6 V} -280 -415 0 0 0.25 0.25 {}
T {727 ohm, 50 mV over mid at 3.3 V} -280 -250 0 0 0.25 0.25 {}
T {bottom, 24 kohm,} -280 -80 0 0 0.25 0.25 {}
T {equals top plus tap segment} -280 -55 0 0 0.25 0.25 {}
C {lab_pin.sym} 200 -480 0 0 {name=l1 lab=vdd}
N 200 -480 200 -450 {lab=vdd}
N 200 -390 200 -330 {lab=tap}
N 200 -330 200 -270 {lab=tap}
N 200 -210 200 -150 {lab=mid}
N 200 -150 200 -90 {lab=mid}
N 200 -30 200 0 {lab=vss}
C {lab_pin.sym} 200 0 0 0 {name=l2 lab=vss}
N 200 -330 1300 -330 {lab=tap}
N 1300 -330 2000 -330 {lab=tap}
N 2000 -330 2400 -330 {lab=tap}
N 200 -150 1000 -150 {lab=mid}
N 1000 -150 1300 -150 {lab=mid}
N 1300 -150 1680 -150 {lab=mid}
N 1680 -150 2060 -150 {lab=mid}
N 2060 -150 2200 -150 {lab=mid}
N 2200 -150 2400 -150 {lab=mid}
C {sg13g2_pr/cap_cmim.sym} 1300 -240 0 0 {name=C4 model=cap_cmim spiceprefix=X w=20u l=20u m=1}
N 1300 -330 1300 -270 {lab=tap}
N 1300 -210 1300 -150 {lab=mid}
T {0.6 pF keeps tap on mid} 1330 -300 0 0 0.25 0.25 {}
T {for fast steps} 1330 -275 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -60 0 0 {name=C1 model=cap_cmim spiceprefix=X w=70u l=70u m=1}
C {sg13g2_pr/cap_cmim.sym} 1680 -60 0 0 {name=C2 model=cap_cmim spiceprefix=X w=70u l=70u m=1}
C {sg13g2_pr/cap_cmim.sym} 2060 -60 0 0 {name=C3 model=cap_cmim spiceprefix=X w=70u l=70u m=1}
N 1300 -150 1300 -90 {lab=mid}
N 1680 -150 1680 -90 {lab=mid}
N 2060 -150 2060 -90 {lab=mid}
N 1300 -30 1300 0 {lab=vss}
N 1300 0 1680 0 {lab=vss}
N 1680 0 2060 0 {lab=vss}
N 1680 -30 1680 0 {lab=vss}
N 2060 -30 2060 0 {lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=l3 lab=vss}
T {three 7.3 pF devices, each under the 5625 um2 limit} 1110 30 0 0 0.25 0.25 {}
T {22 pF in all holds 4 MHz ripple under 2 mV for 1 uA} 1110 55 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2200 -120 0 0 {name=CW_mid model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2200 -90 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 -300 0 0 {name=CW_tap model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 2000 -270 0 0 {name=l5 lab=vss}
T {estimated wire loads} 2020 -390 0 0 0.25 0.25 {}
