v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
P 4 5 -180 -800 520 -800 520 220 -180 220 -180 -800 {dash=8}
P 4 5 540 -800 1560 -800 1560 220 540 220 540 -800 {dash=8}
P 4 5 1580 -800 2120 -800 2120 220 1580 220 1580 -800 {dash=8}
P 4 5 2140 -800 5120 -800 5120 220 2140 220 2140 -800 {dash=8}
T {bias: constant-gm generator with start-up, supply detector and bias-good} -180 -960 0 0 0.8 0.8 {}
T {constant-gm core} -170 -790 0 0 0.4 0.4 {}
T {start-up and enable} 550 -790 0 0 0.4 0.4 {}
T {output mirrors} 1590 -790 0 0 0.4 0.4 {}
T {bias-good} 2150 -790 0 0 0.4 0.4 {}
T {current comparator} 2160 -670 0 0 0.3 0.3 {}
T {supply detector} 2780 -670 0 0 0.3 0.3 {}
T {bias-good nor} 3130 -670 0 0 0.3 0.3 {}
T {delay} 3620 -670 0 0 0.3 0.3 {}
T {buffer} 4260 -670 0 0 0.3 0.3 {}
T {run nand and driver} 4580 -670 0 0 0.3 0.3 {}
T {pmos mirror,
feeds the diode} 50 -585 0 1 0.2 0.2 {}
T {pmos mirror,
diode} 410 -585 0 0 0.2 0.2 {}
T {unit nmos of the
constant-gm pair} 50 -225 0 1 0.2 0.2 {}
T {four units, gm of
the unit is 1/rs} 410 -205 0 0 0.2 0.2 {}
T {12.7 kohm sets 20 uA,
conveyor gm then
tracks rppd} 470 -110 0 0 0.2 0.2 {}
T {enable
inverter} 580 -440 0 0 0.2 0.2 {}
T {disabled, pmos
gates to vdd} 820 -670 0 0 0.2 0.2 {}
T {weak pull-up, about
1 uA while running} 1090 -585 0 0 0.2 0.2 {}
T {no injection
while disabled} 1030 -290 0 0 0.2 0.2 {}
T {disabled, nmos
gates to vss} 1090 -55 0 0 0.2 0.2 {}
T {ends the injection
once vn rises} 1190 -130 0 0 0.2 0.2 {}
T {start-up injection
into the pmos diode} 1430 -330 0 0 0.2 0.2 {}
T {20 uA to cc_a} 1640 50 0 0 0.2 0.2 {}
T {MSA to MSC hold the
conveyors off until the
supply detector and the
current comparator agree,
so they never start at a
supply they cannot run on} 1590 -470 0 0 0.2 0.2 {}
T {20 uA to cc_b} 1800 50 0 0 0.2 0.2 {}
T {20 uA to cc_c} 1960 50 0 0 0.2 0.2 {}
T {copy of the
core current} 2330 -585 0 0 0.2 0.2 {}
T {replica of the
four units} 2160 0 0 0 0.2 0.2 {}
T {7 % above rs, so cmp rises
once the current passes 87 %} 2160 50 0 0 0.2 0.2 {}
T {holds cmp low
while disabled} 2410 -330 0 0 0.2 0.2 {}
T {holds cmp low while
the start-up is active} 2550 -125 0 0 0.2 0.2 {}
T {comparator inverter} 2560 -640 0 0 0.2 0.2 {}
T {PD pmos drop, RH 25 kohm puts
the threshold near 2.5 V, MT 10 uA
sink, MX pulls low once vd2 is up,
PY 5 uA load} 2780 -80 0 0 0.2 0.2 {}
T {DP slow rise, masks the current
overshoot after the start-up kick,
DN fast fall, CD 1 pF holds the
clamps about 1 us, until the
conveyors have settled from
their own turn-on} 3620 -130 0 0 0.2 0.2 {}
T {estimated wire loads on the kit's cparasitic} 4600 120 0 0 0.25 0.25 {}
N 120 -590 120 -610 {lab=vdd}
N 320 -590 320 -610 {lab=vdd}
N 160 -560 240 -560 {lab=vp}
N 240 -560 280 -560 {lab=vp}
N 120 -530 120 -400 {lab=vn}
N 120 -400 120 -300 {lab=vn}
N 120 -300 120 -230 {lab=vn}
N 120 -400 200 -400 {lab=vn}
N 200 -400 200 -200 {lab=vn}
N 160 -200 200 -200 {lab=vn}
N 200 -200 280 -200 {lab=vn}
N 120 -170 120 -150 {lab=vss}
N 320 -530 320 -340 {lab=vp}
N 320 -340 320 -280 {lab=vp}
N 320 -280 320 -230 {lab=vp}
N 320 -340 240 -340 {lab=vp}
N 240 -340 240 -560 {lab=vp}
N 320 -170 320 -140 {lab=rs}
N 320 -140 320 -110 {lab=rs}
N 320 -50 320 -30 {lab=vss}
N 120 -300 60 -300 {lab=vn}
N 320 -280 420 -280 {lab=vp}
N 320 -140 260 -140 {lab=rs}
N 600 -700 620 -700 {lab=en}
N 620 -700 680 -700 {lab=en}
N 680 -700 800 -700 {lab=en}
N 800 -700 4720 -700 {lab=en}
N 680 -700 680 -560 {lab=en}
N 680 -560 680 -200 {lab=en}
N 680 -560 700 -560 {lab=en}
N 680 -200 700 -200 {lab=en}
N 740 -590 740 -610 {lab=vdd}
N 740 -170 740 -150 {lab=vss}
N 740 -530 740 -380 {lab=enb}
N 740 -380 740 -230 {lab=enb}
N 740 -380 800 -380 {lab=enb}
N 800 -380 960 -380 {lab=enb}
N 800 -700 800 -560 {lab=en}
N 800 -560 820 -560 {lab=en}
N 860 -590 860 -610 {lab=vdd}
N 860 -530 860 -510 {lab=vp}
N 960 -560 980 -560 {lab=enb}
N 960 -560 960 -380 {lab=enb}
N 960 -380 960 -200 {lab=enb}
N 960 -200 980 -200 {lab=enb}
N 960 -200 960 -40 {lab=enb}
N 960 -40 980 -40 {lab=enb}
N 960 -40 960 120 {lab=enb}
N 960 120 2340 120 {lab=enb}
N 1020 -590 1020 -610 {lab=vdd}
N 1020 -170 1020 -150 {lab=vss}
N 1020 -70 1020 -90 {lab=vn}
N 1020 -10 1020 10 {lab=vss}
N 1020 -530 1020 -380 {lab=st}
N 1020 -380 1020 -230 {lab=st}
N 1020 -380 1100 -380 {lab=st}
N 1100 -380 1180 -380 {lab=st}
N 1180 -380 1360 -380 {lab=st}
N 1180 -380 1180 -230 {lab=st}
N 1180 -170 1180 -150 {lab=vss}
N 1360 -380 1360 -200 {lab=st}
N 1360 -200 1380 -200 {lab=st}
N 1360 -200 1360 160 {lab=st}
N 1360 160 2480 160 {lab=st}
N 2480 160 3200 160 {lab=st}
N 1420 -230 1420 -250 {lab=vp}
N 1420 -170 1420 -150 {lab=vss}
N 1680 -130 1680 -140 {lab=ib_a}
N 1680 -140 1720 -140 {lab=ib_a}
N 1720 -140 1760 -140 {lab=ib_a}
N 1680 -10 1680 10 {lab=vss}
N 1840 -130 1840 -140 {lab=ib_b}
N 1840 -140 1880 -140 {lab=ib_b}
N 1880 -140 1920 -140 {lab=ib_b}
N 1840 -10 1840 10 {lab=vss}
N 2000 -130 2000 -140 {lab=ib_c}
N 2000 -140 2040 -140 {lab=ib_c}
N 2040 -140 2080 -140 {lab=ib_c}
N 2000 -10 2000 10 {lab=vss}
N 2260 -590 2260 -610 {lab=vdd}
N 2260 -530 2260 -380 {lab=cmp}
N 2260 -380 2260 -230 {lab=cmp}
N 2260 -170 2260 -140 {lab=rk}
N 2260 -140 2260 -110 {lab=rk}
N 2260 -50 2260 -30 {lab=vss}
N 2260 -140 2200 -140 {lab=rk}
N 2340 120 2340 -200 {lab=enb}
N 2340 -200 2360 -200 {lab=enb}
N 2400 -170 2400 -150 {lab=vss}
N 2480 160 2480 -200 {lab=st}
N 2480 -200 2500 -200 {lab=st}
N 2540 -170 2540 -150 {lab=vss}
N 2260 -380 2330 -380 {lab=cmp}
N 2330 -380 2400 -380 {lab=cmp}
N 2400 -380 2540 -380 {lab=cmp}
N 2540 -380 2640 -380 {lab=cmp}
N 2400 -230 2400 -380 {lab=cmp}
N 2540 -230 2540 -380 {lab=cmp}
N 2640 -560 2660 -560 {lab=cmp}
N 2640 -560 2640 -380 {lab=cmp}
N 2640 -380 2640 -200 {lab=cmp}
N 2640 -200 2660 -200 {lab=cmp}
N 2700 -590 2700 -610 {lab=vdd}
N 2700 -170 2700 -150 {lab=vss}
N 2700 -530 2700 -330 {lab=cmpb}
N 2700 -330 2700 -230 {lab=cmpb}
N 2700 -330 2760 -330 {lab=cmpb}
N 2760 -330 3140 -330 {lab=cmpb}
N 2860 -590 2860 -610 {lab=vdd}
N 2820 -560 2800 -560 {lab=vd1}
N 2800 -560 2800 -500 {lab=vd1}
N 2800 -500 2860 -500 {lab=vd1}
N 2860 -530 2860 -500 {lab=vd1}
N 2860 -500 2860 -470 {lab=vd1}
N 2860 -410 2860 -280 {lab=vd2}
N 2860 -280 2860 -230 {lab=vd2}
N 2860 -170 2860 -150 {lab=vss}
N 2860 -280 2940 -280 {lab=vd2}
N 2940 -280 2940 -200 {lab=vd2}
N 2940 -200 2980 -200 {lab=vd2}
N 2940 -200 2940 -170 {lab=vd2}
N 3020 -170 3020 -150 {lab=vss}
N 3020 -590 3020 -610 {lab=vdd}
N 3020 -530 3020 -380 {lab=low}
N 3020 -380 3020 -230 {lab=low}
N 3020 -380 3080 -380 {lab=low}
N 3080 -380 3170 -380 {lab=low}
N 3260 -590 3260 -610 {lab=vdd}
N 3260 -530 3260 -510 {lab=g1}
N 3260 -510 3260 -490 {lab=g1}
N 3260 -430 3260 -410 {lab=g2}
N 3260 -410 3260 -390 {lab=g2}
N 3260 -510 3360 -510 {lab=g1}
N 3260 -410 3360 -410 {lab=g2}
N 3140 -560 3140 -330 {lab=cmpb}
N 3140 -330 3140 -90 {lab=cmpb}
N 3140 -560 3220 -560 {lab=cmpb}
N 3170 -460 3170 -380 {lab=low}
N 3170 -380 3170 -120 {lab=low}
N 3170 -460 3220 -460 {lab=low}
N 3200 160 3200 -200 {lab=st}
N 3200 -200 3200 -360 {lab=st}
N 3200 -360 3220 -360 {lab=st}
N 3200 -200 3220 -200 {lab=st}
N 3170 -120 3340 -120 {lab=low}
N 3340 -120 3340 -200 {lab=low}
N 3340 -200 3360 -200 {lab=low}
N 3140 -90 3480 -90 {lab=cmpb}
N 3480 -90 3480 -200 {lab=cmpb}
N 3480 -200 3500 -200 {lab=cmpb}
N 3260 -170 3260 -150 {lab=vss}
N 3400 -170 3400 -150 {lab=vss}
N 3540 -170 3540 -150 {lab=vss}
N 3260 -330 3260 -260 {lab=gd}
N 3260 -260 3260 -230 {lab=gd}
N 3260 -260 3400 -260 {lab=gd}
N 3400 -260 3400 -230 {lab=gd}
N 3400 -260 3540 -260 {lab=gd}
N 3540 -260 3540 -230 {lab=gd}
N 3540 -260 3600 -260 {lab=gd}
N 3600 -260 3640 -260 {lab=gd}
N 3640 -560 3660 -560 {lab=gd}
N 3640 -560 3640 -260 {lab=gd}
N 3640 -260 3640 -200 {lab=gd}
N 3640 -200 3660 -200 {lab=gd}
N 3700 -590 3700 -610 {lab=vdd}
N 3700 -170 3700 -150 {lab=vss}
N 3700 -530 3700 -380 {lab=gdb}
N 3700 -380 3700 -230 {lab=gdb}
N 3700 -380 3740 -380 {lab=gdb}
N 3740 -380 3780 -380 {lab=gdb}
N 3780 -560 3800 -560 {lab=gdb}
N 3780 -560 3780 -380 {lab=gdb}
N 3780 -380 3780 -200 {lab=gdb}
N 3780 -200 3800 -200 {lab=gdb}
N 3840 -590 3840 -610 {lab=vdd}
N 3840 -170 3840 -150 {lab=vss}
N 3840 -530 3840 -380 {lab=dly}
N 3840 -380 3840 -230 {lab=dly}
N 3840 -380 3920 -380 {lab=dly}
N 3920 -380 3980 -380 {lab=dly}
N 3980 -380 4280 -380 {lab=dly}
N 4280 -560 4300 -560 {lab=dly}
N 4280 -560 4280 -380 {lab=dly}
N 4280 -380 4280 -200 {lab=dly}
N 4280 -200 4300 -200 {lab=dly}
N 4340 -590 4340 -610 {lab=vdd}
N 4340 -170 4340 -150 {lab=vss}
N 4340 -530 4340 -380 {lab=bgb}
N 4340 -380 4340 -230 {lab=bgb}
N 4340 -380 4380 -380 {lab=bgb}
N 4380 -380 4420 -380 {lab=bgb}
N 4420 -560 4440 -560 {lab=bgb}
N 4420 -560 4420 -380 {lab=bgb}
N 4420 -380 4420 -200 {lab=bgb}
N 4420 -200 4440 -200 {lab=bgb}
N 4480 -590 4480 -610 {lab=vdd}
N 4480 -170 4480 -150 {lab=vss}
N 4480 -530 4480 -380 {lab=bgood}
N 4480 -380 4480 -230 {lab=bgood}
N 4480 -380 4520 -380 {lab=bgood}
N 4520 -380 4560 -380 {lab=bgood}
N 4560 -560 4560 -380 {lab=bgood}
N 4560 -380 4560 -200 {lab=bgood}
N 4560 -560 4600 -560 {lab=bgood}
N 4560 -200 4740 -200 {lab=bgood}
N 4560 -200 4560 -20 {lab=bgood}
N 4560 -20 4600 -20 {lab=bgood}
N 4640 -590 4640 -610 {lab=vdd}
N 4780 -590 4780 -610 {lab=vdd}
N 4640 -530 4640 -480 {lab=runb}
N 4640 -480 4780 -480 {lab=runb}
N 4780 -480 4780 -530 {lab=runb}
N 4780 -480 4780 -420 {lab=runb}
N 4780 -420 4780 -350 {lab=runb}
N 4780 -290 4780 -260 {lab=ga}
N 4780 -260 4780 -230 {lab=ga}
N 4780 -260 4740 -260 {lab=ga}
N 4740 -260 4700 -260 {lab=ga}
N 4780 -170 4780 -150 {lab=vss}
N 4720 -700 4720 -560 {lab=en}
N 4720 -560 4740 -560 {lab=en}
N 4720 -560 4720 -320 {lab=en}
N 4720 -320 4740 -320 {lab=en}
N 4780 -420 4860 -420 {lab=runb}
N 4860 -420 4880 -420 {lab=runb}
N 4880 -560 4920 -560 {lab=runb}
N 4880 -560 4880 -420 {lab=runb}
N 4880 -420 4880 -200 {lab=runb}
N 4880 -200 4920 -200 {lab=runb}
N 4860 -420 4860 -60 {lab=runb}
N 4860 -60 4940 -60 {lab=runb}
N 4940 -60 5060 -60 {lab=runb}
N 4960 -590 4960 -610 {lab=vdd}
N 4960 -170 4960 -150 {lab=vss}
N 4960 -530 4960 -380 {lab=run}
N 4960 -380 4960 -230 {lab=run}
N 4960 -380 5010 -380 {lab=run}
N 5010 -380 5060 -380 {lab=run}
C {iopin.sym} -140 -880 2 0 {name=p1 lab=vdd}
C {iopin.sym} -140 -850 2 0 {name=p2 lab=vss}
C {ipin.sym} 600 -700 0 0 {name=p3 lab=en}
C {opin.sym} 1760 -140 0 0 {name=p4 lab=ib_a}
C {opin.sym} 1920 -140 0 0 {name=p5 lab=ib_b}
C {opin.sym} 2080 -140 0 0 {name=p6 lab=ib_c}
C {opin.sym} 4600 -20 0 0 {name=p7 lab=bgood}
C {opin.sym} 5060 -380 0 0 {name=p8 lab=run}
C {opin.sym} 5060 -60 0 0 {name=p9 lab=runb}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 -200 0 1 {name=M1 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=M2 model=sg13_hv_nmos spiceprefix=X w=8u l=2u ng=4 m=1}
C {sg13g2_pr/rppd.sym} 320 -80 0 0 {name=RS model=rppd spiceprefix=X w=1u l=48.5u m=1 b=0 body=vss value=12.6k}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -560 0 1 {name=P3 model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=2 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -560 0 0 {name=P4 model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=2 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 -40 0 0 {name=MA model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 -40 0 0 {name=MB model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 -40 0 0 {name=MC model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -200 0 0 {name=MS model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -200 0 0 {name=MD model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -560 0 0 {name=PU model=sg13_hv_pmos spiceprefix=X w=0.5u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -200 0 0 {name=MR model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -200 0 0 {name=IN model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -560 0 0 {name=IP model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -560 0 0 {name=PE model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -40 0 0 {name=NE model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -560 0 0 {name=PC model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=2 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -200 0 0 {name=MK model=sg13_hv_nmos spiceprefix=X w=8u l=2u ng=4 m=1}
C {sg13g2_pr/rppd.sym} 2260 -80 0 0 {name=RK model=rppd spiceprefix=X w=1u l=51.9u m=1 b=0 body=vss value=13.5k}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 -200 0 0 {name=MQ model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 -200 0 0 {name=MZ model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 -560 0 0 {name=PD model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {sg13g2_pr/rppd.sym} 2860 -440 0 0 {name=RH model=rppd spiceprefix=X w=0.5u l=48u m=1 b=0 body=vss value=24.8k}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 -200 0 0 {name=MT model=sg13_hv_nmos spiceprefix=X w=1u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -200 0 0 {name=MX model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -560 0 0 {name=PY model=sg13_hv_pmos spiceprefix=X w=1u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 -200 0 0 {name=CI model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 -560 0 0 {name=CJ model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 -200 0 0 {name=GN1 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3380 -200 0 0 {name=GN2 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3240 -200 0 0 {name=GN3 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3240 -560 0 0 {name=GP1 model=sg13_hv_pmos spiceprefix=X w=6u l=0.45u ng=2 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3240 -460 0 0 {name=GP2 model=sg13_hv_pmos spiceprefix=X w=6u l=0.45u ng=2 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3240 -360 0 0 {name=GP3 model=sg13_hv_pmos spiceprefix=X w=6u l=0.45u ng=2 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3680 -200 0 0 {name=DI model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3680 -560 0 0 {name=DJ model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3820 -200 0 0 {name=DN model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3820 -560 0 0 {name=DP model=sg13_hv_pmos spiceprefix=X w=0.5u l=20u ng=1 m=1}
C {sg13g2_pr/cap_cmim.sym} 3920 -350 0 1 {name=CD model=cap_cmim spiceprefix=X w=27u l=27u m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4320 -200 0 0 {name=BI model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4320 -560 0 0 {name=BJ model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4460 -200 0 0 {name=BN model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4460 -560 0 0 {name=BP model=sg13_hv_pmos spiceprefix=X w=4u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4760 -320 0 0 {name=AN1 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4760 -200 0 0 {name=AN2 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4760 -560 0 0 {name=AP1 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4620 -560 0 0 {name=AP2 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4940 -200 0 0 {name=ON model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4940 -560 0 0 {name=OP model=sg13_hv_pmos spiceprefix=X w=4u l=0.45u ng=1 m=1}
C {sg13g2_pr/cap_cpara.sym} 4380 -350 0 0 {name=CW_bgb model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4520 -350 0 0 {name=CW_bgood model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2330 -410 2 1 {name=CW_cmp model=cparasitic C=4f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2760 -300 0 0 {name=CW_cmpb model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3980 -410 2 1 {name=CW_dly model=cparasitic C=3.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 620 -730 2 1 {name=CW_en model=cparasitic C=3.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 800 -350 0 0 {name=CW_enb model=cparasitic C=4f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3360 -480 0 0 {name=CW_g1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3360 -380 0 0 {name=CW_g2 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4700 -290 2 1 {name=CW_ga model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3600 -290 2 1 {name=CW_gd model=cparasitic C=4f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3740 -350 0 0 {name=CW_gdb model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1720 -110 0 0 {name=CW_ib_a model=cparasitic C=1.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1880 -110 0 0 {name=CW_ib_b model=cparasitic C=1.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2040 -110 0 0 {name=CW_ib_c model=cparasitic C=1.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3080 -410 2 1 {name=CW_low model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2200 -110 0 0 {name=CW_rk model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 260 -110 0 0 {name=CW_rs model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 5010 -350 0 0 {name=CW_run model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4940 -30 0 0 {name=CW_runb model=cparasitic C=3.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1100 -350 0 0 {name=CW_st model=cparasitic C=4.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2800 -470 0 0 {name=CW_vd1 model=cparasitic C=2.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2940 -140 0 0 {name=CW_vd2 model=cparasitic C=2.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 60 -270 0 0 {name=CW_vn model=cparasitic C=6.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 420 -250 0 0 {name=CW_vp model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 120 -200 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 120 -150 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 320 -200 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 120 -560 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 120 -610 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 320 -560 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 -610 0 1 {name=l8 lab=vdd}
C {lab_wire.sym} 200 -400 0 0 {name=w1 lab=vn}
C {lab_wire.sym} 240 -340 0 0 {name=w2 lab=vp}
C {lab_wire.sym} 260 -140 0 0 {name=w3 lab=rs}
C {lab_pin.sym} 740 -560 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 740 -610 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 740 -200 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 -150 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 860 -560 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 860 -610 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 860 -510 0 1 {name=l15 lab=vp}
C {lab_pin.sym} 1020 -560 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1020 -610 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 -200 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1020 -150 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1020 -40 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1020 -90 0 1 {name=l21 lab=vn}
C {lab_pin.sym} 1020 10 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1140 -200 0 0 {name=l23 lab=vn}
C {lab_pin.sym} 1180 -200 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1180 -150 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1420 -200 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1420 -250 0 1 {name=l27 lab=vp}
C {lab_pin.sym} 1420 -150 0 1 {name=l28 lab=vss}
C {lab_wire.sym} 1100 -380 0 0 {name=w4 lab=st}
C {lab_wire.sym} 800 -380 0 0 {name=w5 lab=enb}
C {lab_pin.sym} 1640 -40 0 0 {name=l29 lab=vn}
C {lab_pin.sym} 1680 -40 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1680 10 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1800 -40 0 0 {name=l32 lab=vn}
C {lab_pin.sym} 1840 -40 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1840 10 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1960 -40 0 0 {name=l35 lab=vn}
C {lab_pin.sym} 2000 -40 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 2000 10 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 2220 -560 0 0 {name=l38 lab=vp}
C {lab_pin.sym} 2260 -560 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 2260 -610 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 2220 -200 0 0 {name=l41 lab=vn}
C {lab_pin.sym} 2260 -200 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 2260 -30 0 1 {name=l43 lab=vss}
C {lab_wire.sym} 2200 -140 0 0 {name=w6 lab=rk}
C {lab_pin.sym} 2400 -200 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 2400 -150 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 2540 -200 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 2540 -150 0 1 {name=l47 lab=vss}
C {lab_wire.sym} 2330 -380 0 0 {name=w7 lab=cmp}
C {lab_pin.sym} 2700 -560 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 2700 -610 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2700 -200 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 2700 -150 0 1 {name=l51 lab=vss}
C {lab_wire.sym} 2760 -330 0 0 {name=w8 lab=cmpb}
C {lab_pin.sym} 2860 -560 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 2860 -610 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2820 -200 0 0 {name=l54 lab=vn}
C {lab_pin.sym} 2860 -200 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2860 -150 0 1 {name=l56 lab=vss}
C {lab_wire.sym} 2800 -500 0 0 {name=w9 lab=vd1}
C {lab_wire.sym} 2900 -280 0 0 {name=w10 lab=vd2}
C {lab_pin.sym} 3020 -200 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 3020 -150 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 2980 -560 0 0 {name=l59 lab=vp}
C {lab_pin.sym} 3020 -560 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 3020 -610 0 1 {name=l61 lab=vdd}
C {lab_wire.sym} 3080 -380 0 0 {name=w11 lab=low}
C {lab_pin.sym} 3260 -560 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 3260 -610 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 3260 -460 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 3260 -360 0 1 {name=l65 lab=vdd}
C {lab_wire.sym} 3360 -510 0 0 {name=w12 lab=g1}
C {lab_wire.sym} 3360 -410 0 0 {name=w13 lab=g2}
C {lab_pin.sym} 3260 -200 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 3260 -150 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 3400 -200 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 3400 -150 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 3540 -200 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 3540 -150 0 1 {name=l71 lab=vss}
C {lab_wire.sym} 3600 -260 0 0 {name=w14 lab=gd}
C {lab_pin.sym} 3700 -560 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 3700 -610 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 3700 -200 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 3700 -150 0 1 {name=l75 lab=vss}
C {lab_wire.sym} 3740 -380 0 0 {name=w15 lab=gdb}
C {lab_pin.sym} 3840 -560 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 3840 -610 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 3840 -200 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 3840 -150 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 3920 -320 0 1 {name=l80 lab=vss}
C {lab_wire.sym} 3980 -380 0 0 {name=w16 lab=dly}
C {lab_pin.sym} 4340 -560 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 4340 -610 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 4340 -200 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 4340 -150 0 1 {name=l84 lab=vss}
C {lab_wire.sym} 4380 -380 0 0 {name=w17 lab=bgb}
C {lab_pin.sym} 4480 -560 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 4480 -610 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 4480 -200 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 4480 -150 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 4640 -560 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 4640 -610 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 4780 -560 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 4780 -610 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 4780 -320 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 4780 -200 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 4780 -150 0 1 {name=l95 lab=vss}
C {lab_wire.sym} 4780 -420 0 0 {name=w18 lab=runb}
C {lab_wire.sym} 4740 -260 0 0 {name=w19 lab=ga}
C {lab_pin.sym} 4960 -560 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 4960 -610 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 4960 -200 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 4960 -150 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 4380 -320 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 4520 -320 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 2330 -440 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 2760 -270 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 3980 -440 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 620 -760 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 800 -320 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 3360 -450 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 3360 -350 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 4700 -320 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 3600 -320 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 3740 -320 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1720 -80 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1880 -80 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 2040 -80 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 3080 -440 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2200 -80 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 260 -80 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 5010 -320 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 4940 0 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1100 -320 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 2800 -440 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 2940 -110 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 60 -240 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 420 -220 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 -100 0 0 {name=MSA model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1640 -100 0 0 {name=lg0 lab=gd}
C {lab_pin.sym} 1680 -100 0 1 {name=lb0 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 -100 0 0 {name=MSB model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1800 -100 0 0 {name=lg1 lab=gd}
C {lab_pin.sym} 1840 -100 0 1 {name=lb1 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 -100 0 0 {name=MSC model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1960 -100 0 0 {name=lg2 lab=gd}
C {lab_pin.sym} 2000 -100 0 1 {name=lb2 lab=vss}
