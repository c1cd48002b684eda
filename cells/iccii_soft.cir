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

* compression of the z current: two floating pairs whose linear terms cancel
* by construction. pair n (cross-coupled, full swing) gives -gm/2, pair p
* (twice the devices and tail, half the swing from the rppd divider) gives
* +gm/2, so only device ratios set the cancellation, and what remains rises
* with the cube of v(z)-v(ref) until pair n steers fully. drains sit on z
* and ref, so the signal current returns to mid
XMTN sn nr vss vss sg13_hv_nmos w=24u l=1u ng=16 ; 160 uA, eight bias units
XMTP sp nr vss vss sg13_hv_nmos w=48u l=1u ng=32 ; 320 uA, twice the pair n tail
XMN1 ref z sn vss sg13_hv_nmos w=48u l=1u ng=12 ; 0.23 V overdrive, steers fully near 0.33 V
XMN2 z ref sn vss sg13_hv_nmos w=48u l=1u ng=12 ; z side: current into z rises with v(z)
XMP1 z zh sp vss sg13_hv_nmos w=96u l=1u ng=24 ; two units of XMN1, half the swing
XMP2 ref ref sp vss sg13_hv_nmos w=96u l=1u ng=24 ; ref side of pair p
XPC1 ref ib vdd vdd sg13_hv_pmos w=120u l=1u ng=24 ; 240 uA, half of both tails, into ref
XPC2 z ib vdd vdd sg13_hv_pmos w=120u l=1u ng=24 ; 240 uA into z
XRD1 z zh vss rppd w=0.5u l=96u b=0 ; 50 kohm, halves the swing for pair p
XRD2 zh ref vss rppd w=0.5u l=96u b=0 ; 50 kohm, 2 % of 1/R2 as a fixed load
XCD1 z zh cap_cmim w=9u l=9u ; 0.12 pF trims the divider, cuts the quadrature current of pair p to 1 % of 1/R2
.ends
