v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
P 4 5 340 -290 860 -290 860 190 340 190 340 -290 {dash=8}
P 4 5 900 -540 1300 -540 1300 -190 900 -190 900 -540 {dash=8}
P 4 5 1320 -290 1660 -290 1660 190 1320 190 1320 -290 {dash=8}
P 4 5 100 -80 300 -80 300 190 100 190 100 -80 {dash=8}
T {peakdet, crest of v2 against the mean of v2} 60 -680 0 0 0.6 0.6 {}
T {peak hold and dump} 350 -280 0 0 0.35 0.35 {}
T {mean of v2} 910 -530 0 0 0.35 0.35 {}
T {replica} 1330 -280 0 0 0.35 0.35 {}
T {bias mirror} 110 -70 0 0 0.35 0.35 {}
T {follower on v2, 36 um2,
its offset against M3
reads about 1:1 in swing
(1.65 mV sigma); the gate
adds 40 fF to v2} 460 -290 0 0 0.2 0.2 {}
T {hold droop, 0.2 uA,
3/30 um keeps its share
of the reading's offset
against M5 below 1 mV} 640 90 0 0 0.2 0.2 {}
T {200 kOhm into 1.5 pF and the
comparator's 1.9 pF: pk is the
mean of the hold's sawtooth, so
a strobe reads the same level
anywhere in the cycle} 780 -285 0 0 0.2 0.2 {}
T {dump switch} 360 20 0 0 0.2 0.2 {}
T {10 uA dump sink,
a copy of M0} 360 110 0 0 0.2 0.2 {}
T {3.5 pF, with C5 and the
comparator 6.9 pF in all:
a 7 us droop at 200 mV} 720 -30 0 0 0.2 0.2 {}
T {500 kOhm: the v2 load
costs 0.4 % of gain} 980 -490 0 0 0.2 0.2 {}
T {2 pF, 1 us a section,
v2lp ripple below 1 mV} 1060 -360 0 0 0.2 0.2 {}
T {same size as M1} 1440 -260 0 0 0.2 0.2 {}
T {0.4 uA, 0.6 of the crest
current of M1 at 200 mV, where
the reading's drift with
temperature cancels} 1440 90 0 0 0.2 0.2 {}
T {1.5 pF absorbs the sampling
switch kick, as C5 does on pk} 1520 50 0 0 0.2 0.2 {}
T {diode for the 10 uA
input, 0.5 uA a finger} 110 200 0 0 0.2 0.2 {}
T {half wave: M1 holds the upper crest of v2 on pk, M3 follows the mean of v2,
so pk - rep reads the amplitude whatever the dc of v2;
dump sinks 10 uA from the hold so it restarts from the present swing} 350 240 0 0 0.25 0.25 {}
N 60 -200 320 -200 {lab=v2}
N 320 -200 380 -200 {lab=v2}
N 320 -200 320 -190 {lab=v2}
N 320 -500 320 -200 {lab=v2}
N 320 -500 960 -500 {lab=v2}
N 960 -440 960 -400 {lab=lp1}
N 960 -400 1040 -400 {lab=lp1}
N 1040 -400 1120 -400 {lab=lp1}
N 1040 -400 1040 -370 {lab=lp1}
N 1120 -340 1120 -300 {lab=v2lp}
N 1120 -300 1200 -300 {lab=v2lp}
N 1200 -300 1280 -300 {lab=v2lp}
N 1280 -300 1360 -300 {lab=v2lp}
N 1200 -300 1200 -270 {lab=v2lp}
N 1280 -300 1280 -270 {lab=v2lp}
N 1360 -300 1360 -200 {lab=v2lp}
N 1360 -200 1380 -200 {lab=v2lp}
N 420 -170 420 -120 {lab=hold}
N 420 -120 520 -120 {lab=hold}
N 520 -120 620 -120 {lab=hold}
N 620 -120 700 -120 {lab=hold}
N 700 -120 720 -120 {lab=hold}
N 720 -120 720 -200 {lab=hold}
N 720 -200 760 -200 {lab=hold}
N 520 -120 520 -30 {lab=hold}
N 620 -120 620 30 {lab=hold}
N 700 -120 700 -90 {lab=hold}
N 760 -140 760 -120 {lab=pk}
N 760 -120 780 -120 {lab=pk}
N 780 -120 840 -120 {lab=pk}
N 840 -120 1720 -120 {lab=pk}
N 780 -120 780 -90 {lab=pk}
N 840 -120 840 -90 {lab=pk}
N 520 30 520 60 {lab=dn}
N 60 -80 460 -80 {lab=dump}
N 460 -80 460 0 {lab=dump}
N 460 0 480 0 {lab=dump}
N 1420 -170 1420 -60 {lab=rep}
N 1420 -60 1420 30 {lab=rep}
N 1420 -60 1500 -60 {lab=rep}
N 1500 -60 1580 -60 {lab=rep}
N 1580 -60 1720 -60 {lab=rep}
N 1500 -60 1500 -20 {lab=rep}
N 1580 -60 1580 -20 {lab=rep}
N 60 -20 160 -20 {lab=ibias}
N 160 -20 220 -20 {lab=ibias}
N 220 -20 220 30 {lab=ibias}
N 160 -20 160 60 {lab=ibias}
N 160 60 180 60 {lab=ibias}
N 160 60 160 140 {lab=ibias}
N 160 140 260 140 {lab=ibias}
N 260 140 460 140 {lab=ibias}
N 460 140 560 140 {lab=ibias}
N 560 140 1360 140 {lab=ibias}
N 460 90 460 140 {lab=ibias}
N 460 90 480 90 {lab=ibias}
N 560 60 560 140 {lab=ibias}
N 560 60 580 60 {lab=ibias}
N 1360 60 1360 140 {lab=ibias}
N 1360 60 1380 60 {lab=ibias}
N 260 140 260 150 {lab=ibias}
N 420 -230 420 -250 {lab=vdd}
N 1420 -230 1420 -250 {lab=vdd}
N 420 -200 440 -200 {lab=vss}
N 1420 -200 1440 -200 {lab=vss}
N 520 0 540 0 {lab=vss}
N 220 90 220 110 {lab=vss}
N 220 60 240 60 {lab=vss}
N 240 60 240 90 {lab=vss}
N 220 90 240 90 {lab=vss}
N 520 120 520 130 {lab=vss}
N 520 90 540 90 {lab=vss}
N 540 90 540 120 {lab=vss}
N 520 120 540 120 {lab=vss}
N 620 90 620 110 {lab=vss}
N 620 60 640 60 {lab=vss}
N 640 60 640 90 {lab=vss}
N 620 90 640 90 {lab=vss}
N 1420 90 1420 110 {lab=vss}
N 1420 60 1440 60 {lab=vss}
N 1440 60 1440 90 {lab=vss}
N 1420 90 1440 90 {lab=vss}
C {iopin.sym} 60 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} 60 -570 0 1 {name=p2 lab=vss}
C {ipin.sym} 60 -200 0 0 {name=p3 lab=v2}
C {ipin.sym} 60 -20 0 0 {name=p4 lab=ibias}
C {ipin.sym} 60 -80 0 0 {name=p5 lab=dump}
C {opin.sym} 1720 -120 0 0 {name=p6 lab=pk}
C {opin.sym} 1720 -60 0 0 {name=p7 lab=rep}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=M0
l=4u
w=20u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=M1
l=3u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 700 -60 0 0 {name=C1
model=cap_cmim
w=48.5u
l=48.5u
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 760 -170 0 0 {name=R3 model=rppd spiceprefix=X w=0.5u l=389u b=0 body=vss m=1}
C {sg13g2_pr/cap_cmim.sym} 840 -60 0 0 {name=C5
model=cap_cmim
w=32u
l=32u
m=1
spiceprefix=X}
C {lab_pin.sym} 840 -30 1 1 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 60 0 0 {name=M4
l=30u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 90 0 0 {name=M7
l=4u
w=20u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 960 -470 0 0 {name=R1 model=rppd spiceprefix=X w=0.5u l=973u b=0 body=vss m=1}
C {sg13g2_pr/cap_cmim.sym} 1040 -340 0 0 {name=C3
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1120 -370 0 0 {name=R2 model=rppd spiceprefix=X w=0.5u l=973u b=0 body=vss m=1}
C {sg13g2_pr/cap_cmim.sym} 1200 -240 0 0 {name=C4
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -200 0 0 {name=M3
l=3u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 60 0 0 {name=M5
l=30u
w=6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1500 10 0 0 {name=C2
model=cap_cmim
w=32u
l=32u
m=1
spiceprefix=X}
C {lab_pin.sym} 420 -250 3 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -250 3 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -200 2 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -200 2 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 2 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 110 1 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 130 1 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 110 1 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 110 1 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -30 1 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 40 1 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 -310 1 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -210 1 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 180 0 0 {name=CW_ibias model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 260 210 1 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 -60 0 0 {name=CW_pk model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 780 -30 1 1 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1580 10 0 0 {name=CW_rep model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 1580 40 1 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 -160 0 0 {name=CW_v2 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 320 -130 1 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 -240 0 0 {name=CW_v2lp model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 -210 1 1 {name=l13 sig_type=std_logic lab=vss}
