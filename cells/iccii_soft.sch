v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
P 4 5 -180 -720 460 -720 460 240 -180 240 -180 -720 {dash=8}
P 4 5 480 -720 1260 -720 1260 240 480 240 480 -720 {dash=8}
P 4 5 1320 -720 2100 -720 2100 240 1320 240 1320 -720 {dash=8}
P 4 5 2140 -720 3000 -720 3000 240 2140 240 2140 -720 {dash=8}
P 4 5 3040 -720 4220 -720 4220 240 3040 240 3040 -720 {dash=8}
T {iccii_soft: ICCII- conveyor with the soft compressor on z} -180 -860 0 0 0.8 0.8 {}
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
T {CC 123 fF miller cap over RZ 24.9 kohm:
the zero near 52 MHz takes the pole
of xa, which the ladder and ca load
most; 58 degrees at code 31, fast} 2150 -120 0 0 0.2 0.2 {}
T {compressor} 3050 -710 0 0 0.4 0.4 {}
T {pair n gives -gm/2 and pair p, five units of pair n on a fifth of
the swing, +gm/2, so only device ratios set the cancellation. pair n
steers fully near 0.3 V while pair p, on 160 mV at an 800 mV swing, stays
nearly linear, so the net conductance rises towards gm/2 and never falls
within the swing. a pair p on half the swing saturated with pair n, and the
conductance peaked near 0.5 V. the tails take what the 2.5 mA supply row
leaves, 120 uA more than before. both pairs are referred to zlp, the mean of z, because an
offset of v2 would otherwise raise their conductance with its square} 3050 100 0 0 0.2 0.2 {}
T {240 uA into z} 3250 -585 0 0 0.2 0.2 {}
T {240 uA, half of both
tails, into ref} 3930 -585 0 0 0.2 0.2 {}
T {200 kohm and 2.5 pF take
the mean of z, corner near
300 kHz. RLP loads z with
1 % of 1/R2 at w0} 3170 -490 0 1 0.2 0.2 {}
T {RD1 80 kohm over RD2 20 kohm, drawn
as eight and two equal segments, gives
pair p a fifth of the swing. 2 % of 1/R2
as a fixed load, no trim cap needed} 3400 -610 0 0 0.2 0.2 {}
T {2.5 pF} 3640 -560 0 0 0.2 0.2 {}
T {40 uA each, 0.15 V
over threshold,
steers fully
near 0.3 V} 3190 -110 0 0 0.2 0.2 {}
T {z side, current into
z rises with v(z)} 3530 -290 0 0 0.2 0.2 {}
T {five units of MN1,
a fifth of the swing} 3800 -290 0 0 0.2 0.2 {}
T {ref side of pair p} 4060 -205 0 0 0.2 0.2 {}
T {80 uA,
four bias units} 3480 -25 0 0 0.2 0.2 {}
T {400 uA, five times
the pair n tail} 3920 -25 0 0 0.2 0.2 {}
N -120 -640 4100 -640 {lab=vdd}
N -120 80 4100 80 {lab=vss}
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
N 2740 -350 2740 -320 {lab=z}
N 2740 -320 2740 -210 {lab=z}
N 2740 -320 2900 -320 {lab=z}
N 2900 -320 2900 -360 {lab=z}
N 2900 -360 2960 -360 {lab=z}
N 2900 -320 3180 -320 {lab=z}
N 2320 -280 2400 -280 {lab=x}
N 2400 -280 2960 -280 {lab=x}
N 2180 -180 2180 40 {lab=q}
N 2240 40 2270 40 {lab=xz}
N 2330 40 2400 40 {lab=x}
N 2400 40 2400 -280 {lab=x}
N 3180 -320 3240 -320 {lab=z}
N 3240 -320 3260 -320 {lab=z}
N 3260 -320 3460 -320 {lab=z}
N 3460 -320 3500 -320 {lab=z}
N 3500 -320 3600 -320 {lab=z}
N 3600 -320 3720 -320 {lab=z}
N 3500 -210 3500 -320 {lab=z}
N 3720 -210 3720 -320 {lab=z}
N 3180 -590 3180 -640 {lab=vdd}
N 3180 -530 3180 -320 {lab=z}
N 3180 -320 3180 -180 {lab=z}
N 3180 -180 3280 -180 {lab=z}
N 3320 -210 3320 -250 {lab=ref}
N 3320 -150 3320 -130 {lab=sn}
N 3320 -130 3410 -130 {lab=sn}
N 3410 -130 3500 -130 {lab=sn}
N 3500 -130 3500 -150 {lab=sn}
N 3410 -30 3410 -130 {lab=sn}
N 3410 30 3410 80 {lab=vss}
N 3760 -180 3780 -180 {lab=zh}
N 3780 -180 3780 -400 {lab=zh}
N 3720 -150 3720 -130 {lab=sp}
N 3720 -130 3850 -130 {lab=sp}
N 3850 -130 3980 -130 {lab=sp}
N 3980 -130 3980 -150 {lab=sp}
N 3850 -30 3850 -130 {lab=sp}
N 3850 30 3850 80 {lab=vss}
N 3980 -210 3980 -250 {lab=ref}
N 3860 -590 3860 -640 {lab=vdd}
N 3860 -530 3860 -500 {lab=ref}
N 3240 -320 3240 -360 {lab=z}
N 3240 -420 3240 -480 {lab=zlp}
N 3460 -320 3460 -340 {lab=z}
N 3460 -400 3460 -420 {lab=zh}
N 3460 -400 3600 -400 {lab=zh}
N 3600 -400 3760 -400 {lab=zh}
N 3760 -400 3780 -400 {lab=zh}
N 3240 -480 3460 -480 {lab=zlp}
N 3460 -480 3540 -480 {lab=zlp}
N 3540 -480 3620 -480 {lab=zlp}
C {iopin.sym} -120 -640 2 0 {name=p1 lab=vdd}
C {iopin.sym} -120 80 2 0 {name=p2 lab=vss}
C {ipin.sym} 520 -280 0 0 {name=p3 lab=y}
C {opin.sym} 2960 -280 0 0 {name=p4 lab=x}
C {ipin.sym} 2060 -240 2 0 {name=p5 lab=xs}
C {opin.sym} 2960 -360 0 0 {name=p6 lab=z}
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
C {sg13g2_pr/cap_cmim.sym} 2210 40 1 0 {name=CC model=cap_cmim spiceprefix=X w=9u l=9u m=1}
C {lab_wire.sym} 2255 40 0 0 {name=w17 lab=xz}
C {sg13g2_pr/rppd.sym} 2300 40 1 0 {name=RZ model=rppd spiceprefix=X w=0.5u l=48u m=1 b=0 body=vss value=24.9k}
C {sg13g2_pr/sg13_hv_nmos.sym} 3390 0 0 0 {name=MTN model=sg13_hv_nmos spiceprefix=X w=24u l=1u ng=8 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3830 0 0 0 {name=MTP model=sg13_hv_nmos spiceprefix=X w=120u l=1u ng=40 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -180 0 0 {name=MN1 model=sg13_hv_nmos spiceprefix=X w=30u l=1u ng=6 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 -180 0 1 {name=MN2 model=sg13_hv_nmos spiceprefix=X w=30u l=1u ng=6 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3740 -180 0 1 {name=MP1 model=sg13_hv_nmos spiceprefix=X w=150u l=1u ng=30 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3960 -180 0 0 {name=MP2 model=sg13_hv_nmos spiceprefix=X w=150u l=1u ng=30 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 -560 0 0 {name=PC1 model=sg13_hv_pmos spiceprefix=X w=240u l=1u ng=24 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3160 -560 0 0 {name=PC2 model=sg13_hv_pmos spiceprefix=X w=240u l=1u ng=24 m=1}
C {sg13g2_pr/rppd.sym} 3460 -370 2 0 {name=RD1 model=rppd spiceprefix=X w=0.5u l=155.2u m=1 b=0 body=vss value=80k}
C {sg13g2_pr/rppd.sym} 3460 -450 2 0 {name=RD2 model=rppd spiceprefix=X w=0.5u l=38.8u m=1 b=0 body=vss value=20k}
C {sg13g2_pr/rppd.sym} 3240 -390 2 1 {name=RLP model=rppd spiceprefix=X w=0.5u l=388u m=1 b=0 body=vss value=200k}
C {sg13g2_pr/cap_cmim.sym} 3620 -510 2 0 {name=CLP model=cap_cmim spiceprefix=X w=41u l=41u m=1}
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
C {lab_pin.sym} 3140 -560 0 0 {name=l65 lab=ib}
C {lab_pin.sym} 3180 -560 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 3820 -560 0 0 {name=l67 lab=ib}
C {lab_pin.sym} 3860 -560 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 3860 -500 0 1 {name=l69 lab=ref}
C {lab_pin.sym} 3320 -180 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 3320 -250 0 1 {name=l71 lab=ref}
C {lab_pin.sym} 3540 -180 0 1 {name=l72 lab=zlp}
C {lab_pin.sym} 3500 -180 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 3370 0 0 0 {name=l74 lab=nr}
C {lab_pin.sym} 3410 0 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 3720 -180 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 3940 -180 0 0 {name=l77 lab=zlp}
C {lab_pin.sym} 3980 -180 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 3980 -250 0 1 {name=l79 lab=ref}
C {lab_pin.sym} 3810 0 0 0 {name=l80 lab=nr}
C {lab_pin.sym} 3850 0 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 3620 -540 0 1 {name=l82 lab=ref}
C {lab_wire.sym} 3540 -480 0 0 {name=w12 lab=zlp}
C {lab_wire.sym} 3760 -400 0 0 {name=w13 lab=zh}
C {lab_wire.sym} 3460 -130 0 0 {name=w14 lab=sn}
C {lab_wire.sym} 3910 -130 0 0 {name=w15 lab=sp}
