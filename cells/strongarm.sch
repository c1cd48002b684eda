v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
P 4 5 -260 -300 1860 -300 1860 720 -260 720 -260 -300 {dash=8}
P 4 5 1110 250 1840 250 1840 700 1110 700 1110 250 {dash=8}
P 4 5 1900 -360 3140 -360 3140 200 1900 200 1900 -360 {dash=8}
P 4 5 3150 -360 4110 -360 4110 380 3150 380 3150 -360 {dash=8}
P 4 5 4140 -60 5040 -60 5040 740 4140 740 4140 -60 {dash=8}
T {strongarm: pmos-input StrongARM comparator with sampled vref} -260 -480 0 0 0.8 0.8 {}
T {clock buffer and non-overlapping phases} -250 -290 0 0 0.4 0.4 {}
T {evaluation delay} 1130 260 0 0 0.4 0.4 {}
T {sampling switches and vref capacitor} 1910 -350 0 0 0.4 0.4 {}
T {strongarm core} 3160 -350 0 0 0.4 0.4 {}
T {output inverters and nand sr latch} 4150 -50 0 0 0.4 0.4 {}
T {estimated wire loads on the kit's cparasitic} -250 690 0 0 0.25 0.25 {}
T {input inverter} 30 -180 0 0 0.2 0.2 {}
T {second inverter} 330 -180 0 0 0.2 0.2 {}
T {nor, sample phase} 840 -180 0 0 0.2 0.2 {}
T {sample delay} 1130 -180 0 0 0.2 0.2 {}
T {sample delay} 1430 -180 0 0 0.2 0.2 {}
T {nor, hold phase} 240 320 0 0 0.2 0.2 {}
T {hold delay, also the
first eval stage} 530 320 0 0 0.2 0.2 {}
T {hold delay} 830 320 0 0 0.2 0.2 {}
T {slow stage, l=2u lets
vref settle on the
sampling cap} 1330 310 0 0 0.2 0.2 {}
T {drives tail
and resets} 1630 320 0 0 0.2 0.2 {}
T {weak, l=8u ramps
the tail on slowly} 1630 645 0 0 0.2 0.2 {}
T {samples rep,
matches M25} 1910 -250 0 0 0.2 0.2 {}
T {samples pk, small
for low injection} 2240 -285 0 0 0.2 0.2 {}
T {trim, scales vref to the
detector's gain at 200 mV, 0.62} 2420 -185 0 0 0.2 0.2 {}
T {sampling cap, 1 pF} 2760 -340 0 0 0.2 0.2 {}
T {bottom plate to vss,
opens after the top plate} 2660 -80 0 0 0.2 0.2 {}
T {bottom plate to
vref for the decision} 2880 0 0 0 0.2 0.2 {}
T {dummy, balances
injection, kickback} 2280 140 0 0 0.2 0.2 {}
T {trim dummy} 2430 140 0 0 0.2 0.2 {}
T {tail switch} 3630 -235 0 0 0.2 0.2 {}
T {input pair,
sized for offset} 3260 -105 0 0 0.2 0.2 {}
T {input pair} 3780 -30 0 0 0.2 0.2 {}
T {latch pmos} 3568 28 0 0 0.2 0.2 {}
T {latch nmos} 3568 228 0 0 0.2 0.2 {}
T {reset} 3160 75 0 0 0.2 0.2 {}
T {reset} 3160 195 0 0 0.2 0.2 {}
T {reset} 4045 75 0 0 0.2 0.2 {}
T {reset} 4045 195 0 0 0.2 0.2 {}
T {set, low when inp wins} 4160 -15 0 0 0.2 0.2 {}
T {reset, balances
the latch load} 4200 335 0 0 0.2 0.2 {}
T {nand} 4440 -20 0 0 0.2 0.2 {}
T {nand} 4440 345 0 0 0.2 0.2 {}
N -200 -200 1660 -200 {lab=vdd}
N -200 140 1660 140 {lab=vss}
N -200 300 1760 300 {lab=vdd}
N -200 640 1760 640 {lab=vss}
N -160 0 -100 0 {lab=clk}
N -100 0 -40 0 {lab=clk}
N -100 0 -100 30 {lab=clk}
N -100 90 -100 140 {lab=vss}
N 20 -90 20 -200 {lab=vdd}
N 20 -30 20 0 {lab=clkb}
N 20 0 20 30 {lab=clkb}
N 20 90 20 140 {lab=vss}
N -20 -60 -40 -60 {lab=clk}
N -40 -60 -40 0 {lab=clk}
N -40 0 -40 60 {lab=clk}
N -40 60 -20 60 {lab=clk}
N 20 0 150 0 {lab=clkb}
N 150 0 200 0 {lab=clkb}
N 200 0 260 0 {lab=clkb}
N 150 0 150 30 {lab=clkb}
N 150 90 150 140 {lab=vss}
N 200 0 200 -80 {lab=clkb}
N 320 -90 320 -200 {lab=vdd}
N 320 -30 320 0 {lab=clkd}
N 320 0 320 30 {lab=clkd}
N 320 90 320 140 {lab=vss}
N 280 -60 260 -60 {lab=clkb}
N 260 -60 260 0 {lab=clkb}
N 260 0 260 60 {lab=clkb}
N 260 60 280 60 {lab=clkb}
N 320 0 450 0 {lab=clkd}
N 450 0 560 0 {lab=clkd}
N 450 0 450 30 {lab=clkd}
N 450 90 450 140 {lab=vss}
N 580 -150 560 -150 {lab=clkd}
N 560 -150 560 0 {lab=clkd}
N 560 0 560 60 {lab=clkd}
N 560 60 580 60 {lab=clkd}
N 620 -180 620 -200 {lab=vdd}
N 620 -120 620 -105 {lab=na}
N 620 -105 620 -90 {lab=na}
N 620 -105 800 -105 {lab=na}
N 620 -30 620 0 {lab=sample}
N 620 0 620 30 {lab=sample}
N 620 0 780 0 {lab=sample}
N 780 0 780 30 {lab=sample}
N 780 0 880 0 {lab=sample}
N 880 0 940 0 {lab=sample}
N 940 0 1060 0 {lab=sample}
N 620 90 620 140 {lab=vss}
N 780 90 780 140 {lab=vss}
N 880 0 880 30 {lab=sample}
N 880 90 880 140 {lab=vss}
N 940 0 940 -80 {lab=sample}
N 1120 -90 1120 -200 {lab=vdd}
N 1120 -30 1120 0 {lab=sampleb}
N 1120 0 1120 30 {lab=sampleb}
N 1120 90 1120 140 {lab=vss}
N 1080 -60 1060 -60 {lab=sample}
N 1060 -60 1060 0 {lab=sample}
N 1060 0 1060 60 {lab=sample}
N 1060 60 1080 60 {lab=sample}
N 1120 0 1250 0 {lab=sampleb}
N 1250 0 1360 0 {lab=sampleb}
N 1250 0 1250 30 {lab=sampleb}
N 1250 90 1250 140 {lab=vss}
N 1420 -90 1420 -200 {lab=vdd}
N 1420 -30 1420 0 {lab=sampled}
N 1420 0 1420 30 {lab=sampled}
N 1420 90 1420 140 {lab=vss}
N 1380 -60 1360 -60 {lab=sampleb}
N 1360 -60 1360 0 {lab=sampleb}
N 1360 0 1360 60 {lab=sampleb}
N 1360 60 1380 60 {lab=sampleb}
N 1420 0 1550 0 {lab=sampled}
N 1550 0 1640 0 {lab=sampled}
N 1550 0 1550 30 {lab=sampled}
N 1550 90 1550 140 {lab=vss}
N -120 500 -40 500 {lab=clkb}
N -20 350 -40 350 {lab=clkb}
N -40 350 -40 500 {lab=clkb}
N -40 500 -40 560 {lab=clkb}
N -40 560 -20 560 {lab=clkb}
N 20 320 20 300 {lab=vdd}
N 20 380 20 395 {lab=nb}
N 20 395 20 410 {lab=nb}
N 20 395 200 395 {lab=nb}
N 20 470 20 500 {lab=hold}
N 20 500 20 530 {lab=hold}
N 20 500 180 500 {lab=hold}
N 180 500 180 530 {lab=hold}
N 180 500 280 500 {lab=hold}
N 280 500 340 500 {lab=hold}
N 340 500 460 500 {lab=hold}
N 20 590 20 640 {lab=vss}
N 180 590 180 640 {lab=vss}
N 280 500 280 530 {lab=hold}
N 280 590 280 640 {lab=vss}
N 340 500 340 420 {lab=hold}
N 520 410 520 300 {lab=vdd}
N 520 470 520 500 {lab=holdb}
N 520 500 520 530 {lab=holdb}
N 520 590 520 640 {lab=vss}
N 480 440 460 440 {lab=hold}
N 460 440 460 500 {lab=hold}
N 460 500 460 560 {lab=hold}
N 460 560 480 560 {lab=hold}
N 520 500 650 500 {lab=holdb}
N 650 500 700 500 {lab=holdb}
N 700 500 760 500 {lab=holdb}
N 650 500 650 530 {lab=holdb}
N 650 590 650 640 {lab=vss}
N 700 500 700 420 {lab=holdb}
N 820 410 820 300 {lab=vdd}
N 820 470 820 500 {lab=holdd}
N 820 500 820 530 {lab=holdd}
N 820 590 820 640 {lab=vss}
N 780 440 760 440 {lab=holdb}
N 760 440 760 500 {lab=holdb}
N 760 500 760 560 {lab=holdb}
N 760 560 780 560 {lab=holdb}
N 820 500 950 500 {lab=holdd}
N 950 500 1040 500 {lab=holdd}
N 950 500 950 530 {lab=holdd}
N 950 590 950 640 {lab=vss}
N 1210 500 1260 500 {lab=holdb}
N 1320 410 1320 300 {lab=vdd}
N 1320 470 1320 500 {lab=evalx}
N 1320 500 1320 530 {lab=evalx}
N 1320 590 1320 640 {lab=vss}
N 1280 440 1260 440 {lab=holdb}
N 1260 440 1260 500 {lab=holdb}
N 1260 500 1260 560 {lab=holdb}
N 1260 560 1280 560 {lab=holdb}
N 1320 500 1450 500 {lab=evalx}
N 1450 500 1560 500 {lab=evalx}
N 1450 500 1450 530 {lab=evalx}
N 1450 590 1450 640 {lab=vss}
N 1620 410 1620 300 {lab=vdd}
N 1620 470 1620 500 {lab=evalb}
N 1620 500 1620 530 {lab=evalb}
N 1620 590 1620 640 {lab=vss}
N 1580 440 1560 440 {lab=evalx}
N 1560 440 1560 500 {lab=evalx}
N 1560 500 1560 560 {lab=evalx}
N 1560 560 1580 560 {lab=evalx}
N 1620 500 1720 500 {lab=evalb}
N 1720 500 1800 500 {lab=evalb}
N 1720 500 1720 530 {lab=evalb}
N 1720 590 1720 640 {lab=vss}
N 1960 -20 1990 -20 {lab=inm}
N 1990 -20 2020 -20 {lab=inm}
N 2020 -20 2020 -90 {lab=inm}
N 2020 -150 2020 -300 {lab=gm}
N 2020 -300 2450 -300 {lab=gm}
N 2450 -300 2590 -300 {lab=gm}
N 2590 -300 2730 -300 {lab=gm}
N 2730 -300 3960 -300 {lab=gm}
N 2100 -220 2160 -220 {lab=inp}
N 2160 -220 2220 -220 {lab=inp}
N 2220 -220 2220 -150 {lab=inp}
N 2220 -90 2220 60 {lab=gp}
N 2220 60 2300 60 {lab=gp}
N 2300 60 2440 60 {lab=gp}
N 2440 60 2580 60 {lab=gp}
N 2580 60 3130 60 {lab=gp}
N 3130 60 3130 -40 {lab=gp}
N 3130 -40 3460 -40 {lab=gp}
N 2730 -240 2730 -200 {lab=bottom}
N 2730 -200 2800 -200 {lab=bottom}
N 2800 -200 2880 -200 {lab=bottom}
N 2880 -200 3000 -200 {lab=bottom}
N 2800 -200 2800 -170 {lab=bottom}
N 3000 -200 3000 -170 {lab=bottom}
N 3000 -110 3000 -90 {lab=vref}
N 3000 -90 3020 -90 {lab=vref}
N 3020 -90 3090 -90 {lab=vref}
N 3600 -190 3600 -220 {lab=vdd}
N 3600 -130 3600 -100 {lab=tail}
N 3500 -100 3600 -100 {lab=tail}
N 3600 -100 3700 -100 {lab=tail}
N 3700 -100 3780 -100 {lab=tail}
N 3500 -100 3500 -70 {lab=tail}
N 3700 -100 3700 -70 {lab=tail}
N 3960 -300 3960 -40 {lab=gm}
N 3960 -40 3740 -40 {lab=gm}
N 3500 -10 3500 20 {lab=dp}
N 3500 20 3500 50 {lab=dp}
N 3700 -10 3700 20 {lab=dm}
N 3700 20 3700 50 {lab=dm}
N 3500 110 3500 140 {lab=lp}
N 3500 140 3500 160 {lab=lp}
N 3500 160 3500 170 {lab=lp}
N 3700 110 3700 120 {lab=lm}
N 3700 120 3700 140 {lab=lm}
N 3700 140 3700 170 {lab=lm}
N 3540 80 3560 80 {lab=lm}
N 3560 80 3560 120 {lab=lm}
N 3560 120 3560 200 {lab=lm}
N 3560 200 3540 200 {lab=lm}
N 3560 120 3700 120 {lab=lm}
N 3660 80 3640 80 {lab=lp}
N 3640 80 3640 200 {lab=lp}
N 3640 200 3660 200 {lab=lp}
N 3640 200 3640 320 {lab=lp}
N 3500 160 3640 160 {lab=lp}
N 3240 20 3360 20 {lab=dp}
N 3360 20 3500 20 {lab=dp}
N 3240 140 3360 140 {lab=lp}
N 3360 140 3500 140 {lab=lp}
N 3700 20 3820 20 {lab=dm}
N 3820 20 4000 20 {lab=dm}
N 3700 140 3820 140 {lab=lm}
N 3820 140 4000 140 {lab=lm}
N 4000 140 4220 140 {lab=lm}
N 3640 320 4180 320 {lab=lp}
N 4180 320 4180 500 {lab=lp}
N 4180 500 4220 500 {lab=lp}
N 4240 80 4220 80 {lab=lm}
N 4220 80 4220 140 {lab=lm}
N 4220 140 4220 200 {lab=lm}
N 4220 200 4240 200 {lab=lm}
N 4280 50 4280 20 {lab=vdd}
N 4280 110 4280 140 {lab=setb}
N 4280 140 4280 170 {lab=setb}
N 4280 230 4280 260 {lab=vss}
N 4280 140 4360 140 {lab=setb}
N 4360 140 4440 140 {lab=setb}
N 4240 440 4220 440 {lab=lp}
N 4220 440 4220 500 {lab=lp}
N 4220 500 4220 560 {lab=lp}
N 4220 560 4240 560 {lab=lp}
N 4280 410 4280 380 {lab=vdd}
N 4280 470 4280 500 {lab=resetb}
N 4280 500 4280 530 {lab=resetb}
N 4280 590 4280 620 {lab=vss}
N 4280 500 4360 500 {lab=resetb}
N 4360 500 4440 500 {lab=resetb}
N 4440 60 4440 140 {lab=setb}
N 4440 140 4440 180 {lab=setb}
N 4440 60 4480 60 {lab=setb}
N 4440 180 4560 180 {lab=setb}
N 4520 30 4520 0 {lab=vdd}
N 4720 30 4720 0 {lab=vdd}
N 4520 90 4520 120 {lab=out}
N 4720 90 4720 120 {lab=out}
N 4520 120 4600 120 {lab=out}
N 4600 120 4720 120 {lab=out}
N 4600 120 4600 150 {lab=out}
N 4720 120 4840 120 {lab=out}
N 4840 120 4890 120 {lab=out}
N 4890 120 4960 120 {lab=out}
N 4600 210 4600 225 {lab=sa}
N 4600 225 4600 240 {lab=sa}
N 4600 225 4680 225 {lab=sa}
N 4760 60 4800 60 {lab=outb}
N 4800 60 4800 330 {lab=outb}
N 4800 330 4800 480 {lab=outb}
N 4800 330 4540 330 {lab=outb}
N 4540 330 4540 270 {lab=outb}
N 4540 270 4560 270 {lab=outb}
N 4840 120 4840 420 {lab=out}
N 4840 420 4840 700 {lab=out}
N 4840 420 4760 420 {lab=out}
N 4840 700 4540 700 {lab=out}
N 4540 700 4540 630 {lab=out}
N 4540 630 4560 630 {lab=out}
N 4440 420 4440 500 {lab=resetb}
N 4440 500 4440 540 {lab=resetb}
N 4440 420 4480 420 {lab=resetb}
N 4440 540 4560 540 {lab=resetb}
N 4520 390 4520 360 {lab=vdd}
N 4720 390 4720 360 {lab=vdd}
N 4520 450 4520 480 {lab=outb}
N 4720 450 4720 480 {lab=outb}
N 4520 480 4600 480 {lab=outb}
N 4600 480 4720 480 {lab=outb}
N 4600 480 4600 510 {lab=outb}
N 4720 480 4760 480 {lab=outb}
N 4760 480 4800 480 {lab=outb}
N 4600 570 4600 585 {lab=sb}
N 4600 585 4600 600 {lab=sb}
N 4600 585 4680 585 {lab=sb}
N 20 -60 20 -90 {lab=vdd}
N 20 60 20 90 {lab=vss}
N 320 -60 320 -90 {lab=vdd}
N 320 60 320 90 {lab=vss}
N 620 -150 620 -180 {lab=vdd}
N 620 60 620 90 {lab=vss}
N 780 60 780 90 {lab=vss}
N 1120 -60 1120 -90 {lab=vdd}
N 1120 60 1120 90 {lab=vss}
N 1420 -60 1420 -90 {lab=vdd}
N 1420 60 1420 90 {lab=vss}
N 20 350 20 320 {lab=vdd}
N 20 560 20 590 {lab=vss}
N 180 560 180 590 {lab=vss}
N 520 440 520 410 {lab=vdd}
N 520 560 520 590 {lab=vss}
N 820 440 820 410 {lab=vdd}
N 820 560 820 590 {lab=vss}
N 1320 440 1320 410 {lab=vdd}
N 1320 560 1320 590 {lab=vss}
N 1620 440 1620 410 {lab=vdd}
N 1620 560 1620 590 {lab=vss}
N 2800 -140 2800 -110 {lab=vss}
N 3600 -160 3600 -190 {lab=vdd}
N 3500 200 3500 230 {lab=vss}
N 3700 200 3700 230 {lab=vss}
N 3240 50 3240 80 {lab=vss}
N 3240 170 3240 200 {lab=vss}
N 4000 50 4000 80 {lab=vss}
N 4000 170 4000 200 {lab=vss}
N 4280 80 4280 50 {lab=vdd}
N 4280 200 4280 230 {lab=vss}
N 4280 440 4280 410 {lab=vdd}
N 4280 560 4280 590 {lab=vss}
N 4520 60 4520 30 {lab=vdd}
N 4720 60 4720 30 {lab=vdd}
N 4600 270 4600 300 {lab=vss}
N 4520 420 4520 390 {lab=vdd}
N 4720 420 4720 390 {lab=vdd}
N 4600 630 4600 660 {lab=vss}
N 2880 -140 2880 -110 {lab=vss}
C {iopin.sym} -200 -200 2 0 {name=p1 lab=vdd}
C {iopin.sym} -200 140 2 0 {name=p2 lab=vss}
C {ipin.sym} 2100 -220 0 0 {name=p3 lab=inp}
C {ipin.sym} 1960 -20 0 0 {name=p4 lab=inm}
C {ipin.sym} 3090 -90 2 0 {name=p5 lab=vref}
C {ipin.sym} -160 0 0 0 {name=p6 lab=clk}
C {opin.sym} 4960 120 0 0 {name=p7 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=M2 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 60 0 0 {name=M3 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -60 0 0 {name=M4 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 60 0 0 {name=M5 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -60 0 1 {name=M6 model=sg13_hv_pmos spiceprefix=X w=4u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -150 0 0 {name=M7 model=sg13_hv_pmos spiceprefix=X w=4u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 60 0 0 {name=M8 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 560 0 0 {name=M9 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 440 0 1 {name=M10 model=sg13_hv_pmos spiceprefix=X w=4u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 350 0 0 {name=M11 model=sg13_hv_pmos spiceprefix=X w=4u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 560 0 0 {name=M12 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 60 0 0 {name=M13 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -60 0 0 {name=M14 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 60 0 0 {name=M15 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -60 0 0 {name=M16 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 560 0 0 {name=M17 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 440 0 0 {name=M18 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 560 0 0 {name=M19 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 440 0 0 {name=M20 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 560 0 0 {name=M21 model=sg13_hv_nmos spiceprefix=X w=1u l=2u m=1 ng=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 440 0 0 {name=M22 model=sg13_hv_pmos spiceprefix=X w=2u l=2u m=1 ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 560 0 0 {name=M23 model=sg13_hv_nmos spiceprefix=X w=0.5u l=8u m=1 ng=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 440 0 0 {name=M24 model=sg13_hv_pmos spiceprefix=X w=4u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -120 0 0 {name=M25 model=sg13_hv_nmos spiceprefix=X w=0.6u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -120 2 1 {name=M26 model=sg13_hv_nmos spiceprefix=X w=0.6u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 -140 0 0 {name=M27 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 -140 0 0 {name=M28 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {sg13g2_pr/cap_cmim.sym} 2730 -270 0 0 {name=C1 model=cap_cmim spiceprefix=X w=26u l=26u m=1}
C {sg13g2_pr/cap_cmim.sym} 2300 90 0 0 {name=C2 model=cap_cmim spiceprefix=X w=26u l=26u m=1}
C {sg13g2_pr/cap_cmim.sym} 2590 -270 0 0 {name=C3 model=cap_cmim spiceprefix=X w=21.1u l=21.1u m=1}
C {sg13g2_pr/cap_cmim.sym} 2440 90 0 0 {name=C4 model=cap_cmim spiceprefix=X w=21.1u l=21.1u m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3580 -160 0 0 {name=M30 model=sg13_hv_pmos spiceprefix=X w=8u l=0.45u m=1 ng=2}
C {sg13g2_pr/sg13_hv_pmos.sym} 3480 -40 0 0 {name=M31 model=sg13_hv_pmos spiceprefix=X w=8u l=1u m=1 ng=2}
C {sg13g2_pr/sg13_hv_pmos.sym} 3720 -40 0 1 {name=M32 model=sg13_hv_pmos spiceprefix=X w=8u l=1u m=1 ng=2}
C {sg13g2_pr/sg13_hv_pmos.sym} 3520 80 0 1 {name=M33 model=sg13_hv_pmos spiceprefix=X w=4u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3680 80 0 0 {name=M34 model=sg13_hv_pmos spiceprefix=X w=4u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 200 0 1 {name=M35 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3680 200 0 0 {name=M36 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 50 0 0 {name=M37 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4020 50 0 1 {name=M38 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 170 0 0 {name=M39 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4020 170 0 1 {name=M40 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4260 200 0 0 {name=M41 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4260 80 0 0 {name=M42 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4260 560 0 0 {name=M43 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4260 440 0 0 {name=M44 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 60 0 0 {name=M45 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4740 60 0 1 {name=M46 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4580 180 0 0 {name=M47 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4580 270 0 0 {name=M48 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 420 0 0 {name=M49 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4740 420 0 1 {name=M50 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4580 540 0 0 {name=M51 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4580 630 0 0 {name=M52 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {sg13g2_pr/cap_cpara.sym} 2880 -170 0 0 {name=CW_bottom model=cparasitic C=2.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -100 60 0 0 {name=CW_clk model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 150 60 0 0 {name=CW_clkb model=cparasitic C=4f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 450 60 0 0 {name=CW_clkd model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3820 50 0 0 {name=CW_dm model=cparasitic C=2.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3360 50 0 0 {name=CW_dp model=cparasitic C=2.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1720 560 0 0 {name=CW_evalb model=cparasitic C=4.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1450 560 0 0 {name=CW_evalx model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2450 -270 0 0 {name=CW_gm model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2580 90 0 0 {name=CW_gp model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 280 560 0 0 {name=CW_hold model=cparasitic C=4f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 650 560 0 0 {name=CW_holdb model=cparasitic C=4f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 950 560 0 0 {name=CW_holdd model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1990 10 0 0 {name=CW_inm model=cparasitic C=1.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2160 -190 0 0 {name=CW_inp model=cparasitic C=1.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3820 170 0 0 {name=CW_lm model=cparasitic C=4.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3360 170 0 0 {name=CW_lp model=cparasitic C=4.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 800 -75 0 0 {name=CW_na model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 200 425 0 0 {name=CW_nb model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4890 150 0 0 {name=CW_out model=cparasitic C=3.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4760 510 0 0 {name=CW_outb model=cparasitic C=3.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4360 530 0 0 {name=CW_resetb model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4680 255 0 0 {name=CW_sa model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 880 60 0 0 {name=CW_sample model=cparasitic C=4.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1250 60 0 0 {name=CW_sampleb model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1550 60 0 0 {name=CW_sampled model=cparasitic C=3.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4680 615 0 0 {name=CW_sb model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4360 170 0 0 {name=CW_setb model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3780 -130 2 0 {name=CW_tail model=cparasitic C=2.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3020 -60 0 0 {name=CW_vref model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} -200 300 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -200 640 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 200 -80 0 0 {name=l7 lab=clkb}
C {lab_pin.sym} 620 -60 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 660 -60 0 1 {name=l10 lab=holdd}
C {lab_pin.sym} 740 60 0 0 {name=l12 lab=holdd}
C {lab_pin.sym} 800 -45 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 940 -80 0 0 {name=l15 lab=sample}
C {lab_pin.sym} 1640 0 0 1 {name=l20 lab=sampled}
C {lab_pin.sym} -120 500 0 0 {name=l21 lab=clkb}
C {lab_pin.sym} 20 440 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 60 440 0 1 {name=l24 lab=sampled}
C {lab_pin.sym} 140 560 0 0 {name=l26 lab=sampled}
C {lab_pin.sym} 200 455 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 340 420 0 0 {name=l29 lab=hold}
C {lab_pin.sym} 700 420 0 0 {name=l32 lab=holdb}
C {lab_pin.sym} 1040 500 0 1 {name=l35 lab=holdd}
C {lab_pin.sym} 1210 500 0 0 {name=l36 lab=holdb}
C {lab_pin.sym} 1800 500 0 1 {name=l41 lab=evalb}
C {lab_pin.sym} 1980 -120 0 0 {name=l42 lab=sample}
C {lab_pin.sym} 2020 -120 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1990 40 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 2180 -120 0 0 {name=l45 lab=sample}
C {lab_pin.sym} 2220 -120 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 2160 -160 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2300 120 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 2440 120 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 2580 120 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 2450 -240 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2590 -240 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 2760 -140 0 0 {name=l53 lab=sampled}
C {lab_pin.sym} 2800 -110 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2880 -110 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 2960 -140 0 0 {name=l57 lab=hold}
C {lab_pin.sym} 3000 -140 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 3020 -30 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 3600 -220 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 3560 -160 0 0 {name=l61 lab=evalb}
C {lab_pin.sym} 3780 -160 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 3500 -40 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 3700 -40 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 3500 80 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 3700 80 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 3500 230 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 3700 230 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 3200 50 0 0 {name=l72 lab=evalb}
C {lab_pin.sym} 3240 80 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 3200 170 0 0 {name=l75 lab=evalb}
C {lab_pin.sym} 3240 200 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 3360 80 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 3360 200 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 4040 50 0 1 {name=l80 lab=evalb}
C {lab_pin.sym} 4000 80 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 4040 170 0 1 {name=l83 lab=evalb}
C {lab_pin.sym} 4000 200 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 3820 80 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 3820 200 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 4280 20 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 4280 260 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 4360 200 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 4280 380 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 4280 620 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 4360 560 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 4520 0 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 4720 0 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 4600 180 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 4600 300 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 4680 285 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 4890 180 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 4520 360 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 4720 360 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 4600 540 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 4600 660 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 4760 540 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 4680 645 0 1 {name=l115 lab=vss}
C {lab_wire.sym} 450 0 0 0 {name=w1 lab=clkd}
C {lab_wire.sym} 800 -105 0 0 {name=w2 lab=na}
C {lab_wire.sym} 200 395 0 0 {name=w3 lab=nb}
C {lab_wire.sym} 1250 0 0 0 {name=w4 lab=sampleb}
C {lab_wire.sym} 1450 500 0 0 {name=w5 lab=evalx}
C {lab_wire.sym} 2580 60 0 0 {name=w6 lab=gp}
C {lab_wire.sym} 2450 -300 0 0 {name=w7 lab=gm}
C {lab_wire.sym} 2880 -200 0 0 {name=w8 lab=bottom}
C {lab_wire.sym} 3700 -100 0 0 {name=w9 lab=tail}
C {lab_wire.sym} 3360 20 0 0 {name=w10 lab=dp}
C {lab_wire.sym} 3820 20 0 0 {name=w11 lab=dm}
C {lab_wire.sym} 3360 140 0 0 {name=w12 lab=lp}
C {lab_wire.sym} 3820 140 0 0 {name=w13 lab=lm}
C {lab_wire.sym} 4360 140 0 0 {name=w14 lab=setb}
C {lab_wire.sym} 4360 500 0 0 {name=w15 lab=resetb}
C {lab_wire.sym} 4680 225 0 0 {name=w16 lab=sa}
C {lab_wire.sym} 4680 585 0 0 {name=w17 lab=sb}
C {lab_wire.sym} 4760 480 0 0 {name=w18 lab=outb}
