.subckt iccii_soft vdd vss y x xs z ref ib
*.pins y:in x:out xs:in z:out ref:in ib:in

* bias
XMB ib ib vdd vdd sg13_hv_pmos w=10u l=1u ng=2 ; diode for the 20 uA from bias, 0.38 V overdrive
XMR nr ib vdd vdd sg13_hv_pmos w=10u l=1u ng=2 ; 20 uA into the nmos diode
XMNR nr nr vss vss sg13_hv_nmos w=3u l=1u ng=2 ; nmos diode, 0.35 V overdrive

* y input fcs
XMPY spy ib vdd vdd sg13_hv_pmos w=10u l=1u ng=2 ; 20 uA pmos tail
XMNY sny nr vss vss sg13_hv_nmos w=3u l=1u ng=2 ; 20 uA nmos tail, equal to the pmos tail
XM1 ref y sny vss sg13_hv_nmos w=2u l=2u ng=1 ; 0.43 V overdrive keeps the pair unsteered over 0.55 V
XM2 q ref sny vss sg13_hv_nmos w=2u l=2u ng=1 ; ref side drives the gain node
XM3 ref y spy vdd sg13_hv_pmos w=12u l=2u ng=2 ; 0.35 V overdrive, headroom for the tail at 3.0 V
XM4 q ref spy vdd sg13_hv_pmos w=12u l=2u ng=2 ; ref side

* x input fcs, a copy of the y fcs
XMPX spx ib vdd vdd sg13_hv_pmos w=10u l=1u ng=2 ; tail
XMNX snx nr vss vss sg13_hv_nmos w=3u l=1u ng=2 ; tail
XM7 ref xs snx vss sg13_hv_nmos w=2u l=2u ng=1 ; copy of XM1
XM8 q ref snx vss sg13_hv_nmos w=2u l=2u ng=1 ; copy of XM2
XM9 ref xs spx vdd sg13_hv_pmos w=12u l=2u ng=2 ; copy of XM3
XM10 q ref spx vdd sg13_hv_pmos w=12u l=2u ng=2 ; copy of XM4

* output fcs
XMPO spo ib vdd vdd sg13_hv_pmos w=160u l=1u ng=32 ; 320 uA tail, above the 0.26 mA peak at code 0
XMNO sno nr vss vss sg13_hv_nmos w=48u l=1u ng=32 ; 320 uA tail
XM13 x q sno vss sg13_hv_nmos w=36u l=0.5u ng=6 ; 0.2 V overdrive, x pole near 1 GHz
XM14 z ref sno vss sg13_hv_nmos w=36u l=0.5u ng=6 ; z side
XM15 x q spo vdd sg13_hv_pmos w=60u l=0.5u ng=10 ; 0.3 V overdrive
XM16 z ref spo vdd sg13_hv_pmos w=60u l=0.5u ng=10 ; z side

* compensation
XCC x q cap_cmim w=8u l=8u ; 70 fF miller cap, follower crossover near 120 MHz

* compression of the z current: a floating cubic conductance from z to ref
* an nmos pair between z and ref, each drain fed by a matched pmos source of
* half the tail, gives a negative conductance -gm/2 with a saturating
* characteristic; rc gives +1/rc. With gm*rc/2 = 1 the linear parts cancel,
* and what remains rises with the cube of v(z)-v(ref): 5 % of 1/R2 at 200 mV
* peak, 11 % at 300 mV, 19 % at 400 mV, towards 2k/rc = 59 % once the pair
* steers fully. The pair's two drains sit on z and ref, so whatever it takes
* from z it gives to ref: its signal current returns to mid, as the floating
* return of the oscillator needs, and the supplies carry none of it
XMNC snc nr vss vss sg13_hv_nmos w=21u l=1u ng=14 ; 140 uA tail, seven bias diodes
XMC1 ref z snc vss sg13_hv_nmos w=30u l=1u ng=4 ; 0.3 V overdrive at 70 uA keeps the cube law out to 400 mV
XMC2 z ref snc vss sg13_hv_nmos w=30u l=1u ng=4 ; z side: current out of z falls as v(z) rises
XPC1 ref ib vdd vdd sg13_hv_pmos w=35u l=1u ng=7 ; 70 uA, half the tail, into the ref side
XPC2 z ib vdd vdd sg13_hv_pmos w=35u l=1u ng=7 ; 70 uA, half the tail, into the z side
XRC z ref vss rppd w=1u l=12.8u b=0 ; 3.38 kohm = 2/gm, the same rppd as the bias resistor, so gm*rc holds over process
.ends
