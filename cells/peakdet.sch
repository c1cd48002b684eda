v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
P 4 5 340 -290 860 -290 860 190 340 190 340 -290 {dash=8}
P 4 5 900 -290 1260 -290 1260 190 900 190 900 -290 {dash=8}
P 4 5 100 -80 300 -80 300 190 100 190 100 -80 {dash=8}
T {peakdet, full-wave peak of v2 about mid} 60 -560 0 0 0.6 0.6 {}
T {full-wave peak hold} 350 -280 0 0 0.35 0.35 {}
T {replica} 910 -280 0 0 0.35 0.35 {}
T {bias mirror} 110 -70 0 0 0.35 0.35 {}
T {follower on v2, small
to keep the v2 load
near 10 fF} 460 -290 0 0 0.2 0.2 {}
T {follower on xa,
matches M1} 660 -290 0 0 0.2 0.2 {}
T {same size as M1} 1060 -270 0 0 0.2 0.2 {}
T {hold discharge, 0.2 uA} 560 90 0 0 0.2 0.2 {}
T {three times the
hold discharge} 1060 90 0 0 0.2 0.2 {}
T {diode for the 10 uA
input, 0.5 uA a finger} 110 200 0 0 0.2 0.2 {}
T {6.9 pF gives a 7 us
droop at 200 mV} 720 -30 0 0 0.2 0.2 {}
T {1.5 pF absorbs the
sampling switch kick} 1110 50 0 0 0.2 0.2 {}
T {full wave: the larger of v2 and xa = 2 mid - v2 drives pk,
the replica lifts rep by the same gate-source voltage} 350 230 0 0 0.25 0.25 {}
N 60 -200 320 -200 {lab=v2}
N 320 -200 380 -200 {lab=v2}
N 320 -200 320 -190 {lab=v2}
N 60 -320 240 -320 {lab=xa}
N 240 -320 540 -320 {lab=xa}
N 240 -320 240 -310 {lab=xa}
N 540 -320 540 -200 {lab=xa}
N 540 -200 580 -200 {lab=xa}
N 60 -360 940 -360 {lab=mid}
N 940 -360 940 -300 {lab=mid}
N 940 -300 940 -200 {lab=mid}
N 940 -300 980 -300 {lab=mid}
N 940 -200 980 -200 {lab=mid}
N 420 -170 420 -120 {lab=pk}
N 620 -170 620 -120 {lab=pk}
N 420 -120 520 -120 {lab=pk}
N 520 -120 620 -120 {lab=pk}
N 620 -120 700 -120 {lab=pk}
N 700 -120 780 -120 {lab=pk}
N 780 -120 1320 -120 {lab=pk}
N 520 -120 520 30 {lab=pk}
N 700 -120 700 -90 {lab=pk}
N 780 -120 780 -90 {lab=pk}
N 1020 -170 1020 -60 {lab=rep}
N 1020 -60 1020 30 {lab=rep}
N 1020 -60 1100 -60 {lab=rep}
N 1100 -60 1180 -60 {lab=rep}
N 1180 -60 1320 -60 {lab=rep}
N 1100 -60 1100 -40 {lab=rep}
N 1180 -60 1180 -40 {lab=rep}
N 60 -20 160 -20 {lab=ibias}
N 160 -20 220 -20 {lab=ibias}
N 220 -20 220 30 {lab=ibias}
N 160 -20 160 60 {lab=ibias}
N 160 60 180 60 {lab=ibias}
N 160 60 160 140 {lab=ibias}
N 160 140 260 140 {lab=ibias}
N 260 140 460 140 {lab=ibias}
N 460 140 960 140 {lab=ibias}
N 460 60 460 140 {lab=ibias}
N 460 60 480 60 {lab=ibias}
N 960 60 960 140 {lab=ibias}
N 960 60 980 60 {lab=ibias}
N 260 140 260 150 {lab=ibias}
N 420 -230 420 -250 {lab=vdd}
N 620 -230 620 -250 {lab=vdd}
N 1020 -230 1020 -250 {lab=vdd}
N 420 -200 440 -200 {lab=vss}
N 620 -200 640 -200 {lab=vss}
N 1020 -200 1040 -200 {lab=vss}
N 220 90 220 110 {lab=vss}
N 220 60 240 60 {lab=vss}
N 240 60 240 90 {lab=vss}
N 220 90 240 90 {lab=vss}
N 520 90 520 110 {lab=vss}
N 520 60 540 60 {lab=vss}
N 540 60 540 90 {lab=vss}
N 520 90 540 90 {lab=vss}
N 1020 90 1020 110 {lab=vss}
N 1020 60 1040 60 {lab=vss}
N 1040 60 1040 90 {lab=vss}
N 1020 90 1040 90 {lab=vss}
C {iopin.sym} 60 -480 0 1 {name=p1 lab=vdd}
C {iopin.sym} 60 -450 0 1 {name=p2 lab=vss}
C {ipin.sym} 60 -200 0 0 {name=p3 lab=v2}
C {ipin.sym} 60 -320 0 0 {name=p4 lab=xa}
C {ipin.sym} 60 -360 0 0 {name=p5 lab=mid}
C {ipin.sym} 60 -20 0 0 {name=p6 lab=ibias}
C {opin.sym} 1320 -120 0 0 {name=p7 lab=pk}
C {opin.sym} 1320 -60 0 0 {name=p8 lab=rep}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=M0
l=4u
w=20u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 60 0 0 {name=M4
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 60 0 0 {name=M5
l=10u
w=3u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=M1
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=M2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 700 -60 0 0 {name=C1
model=cap_cmim
w=68u
l=68u
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -200 0 0 {name=M3
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1100 -10 0 0 {name=C2
model=cap_cmim
w=32u
l=32u
m=1
spiceprefix=X}
C {lab_pin.sym} 420 -250 3 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -250 3 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -250 3 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -200 2 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -200 2 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 -200 2 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 110 1 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 110 1 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 110 1 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -30 1 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 20 1 1 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 180 0 0 {name=CW_ibias model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 260 210 1 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 -270 0 0 {name=CW_mid model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 980 -240 1 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 -60 0 0 {name=CW_pk model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 780 -30 1 1 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1180 -10 0 0 {name=CW_rep model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 1180 20 1 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 -160 0 0 {name=CW_v2 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 320 -130 1 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 -280 0 0 {name=CW_xa model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 240 -250 1 1 {name=l13 sig_type=std_logic lab=vss}
